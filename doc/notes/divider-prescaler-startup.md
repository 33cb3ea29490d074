# Prescaler failed its first step in the low sweep at the fast and hot crossing

Symptom: `benches/divider.py --crossing ff_hot --low` (ff, 0.665 V, 125 C, schematic with
junction areas, commit b3ff740) failed the prescaler at 3 GHz and passed it at every lower step
down to 0.3 GHz, so the bench printed no prescaler_fmin_ghz and exited 1. The first CLK8 interval
held 4 input edges and every later one 8. The first CLK8 edge came at 0.45 ns, during the supply
ramp's settling, 14 ns before the 3 GHz step proper.

Cause: the bench, not the prescaler. The prescaler has no reset, so after power-up it starts in
any of its eight states, and the interval up to its first toggle of the last stage can hold 1 to
8 input edges. The schedule's 64 warm-up cycles run at the first swept frequency, and every
interval at that frequency was counted, the first one included. The corner runs had not hit it
because their first CLK8 edge came before the clock started or after a full count.

Fix: the prescaler and output buffer are counted only from the 33rd input edge on (commit
5f4b80f). The 32 warm-up cycles after it still count at the first frequency, so a prescaler
that divides wrongly there still fails. The logic counts CLK8 over reference windows that start
after the 32 PRESET cycles, long after the prescaler's first toggle, so nothing changes in the
design.
