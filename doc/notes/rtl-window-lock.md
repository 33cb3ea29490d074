# LOCK kept through a window outside tolerance

## Symptom
Once LOCK was set, a tracking window outside the lock tolerance no longer cleared it. A loop at the
wrong frequency with PHOK still met (for example a phase detector whose flag is stuck high) kept
LOCK until the second such window started a recalibration, and kept it for good with
FORCE.NO_RECAL set. Tracking also began with the sequencer's count_ok high before any tracking
window had been read.

## Cause
The lock detector used count_ok only as a condition for setting LOCK, and cleared LOCK only on a
missed PHOK. The sequencer set count_ok at hand-off, from the check window read with the loop
still open. With a run of 80 PHOK cycles and the first window ending 65 cycles after hand-off, that
second fault was latent, but it would let a shorter run set LOCK on no count at all.

## Fix
A tracking window outside the lock tolerance now clears LOCK and sets LOL, as a missed PHOK does,
and hand-off sets count_ok low, so LOCK waits for the first tracking window. The logic case
lock_window pushes the ring 3% fast with the main pump off and PHOK forced, with NO_RECAL set and
clear: LOCK clears and LOL sets within two windows, and LOCK does not return while the count is off.
Every case checks that count_ok stays low in tracking until the first window has ended.

Waiting for the first window did not move LOCK. The model bench at tt (`signoff sim signoff/pll.toml
model --corner tt` on the tree of commit b691210, model figures) gave cold starts of 2.94 to
3.11 us and LOCK 3.18 to 3.27 us after reset over N = 16 to 24, and the logic of commit c226ba3 run
with the same parameter file gave the same 170 figures. At ss_hot (same bench and tree) the cold
starts were 2.92 to 3.17 us and every figure again matched the logic of commit c226ba3. The first tracking window ends 65 cycles
after hand-off, before a run of 80 PHOK cycles can.
