# Held band steps and stray losses of LOCK in the drift checks

## Symptom
The model bench's drift figures counted a band step that kept LOCK as a relock of zero whenever no
UNLOCK followed it before the next step or the end of the record, so a step 5 ns before the end
passed as held. A loss of LOCK that no step explained was never counted: one between the first
LOCK and the first step, a second one after a step's LOCK had come back, and any loss at all in
the two runs at the measured drift, which take no step.

The logic test step_held bounded the relock hold-off after a held step only from above, so a
hold-off that ended at once passed. A copy of the logic with the hold-off cut to nothing (band_step
leaving `relocking` on the next cycle, or lock_detect not restarting its PHOK run on a step) ended
it 2 cycles after the step and passed the old case. The step monitor that drift_slow and drift_fast
use judged a held step only once it had kept LOCK for 512 cycles, so a held step followed by
another step inside 512 cycles was left with no relock and check_steps failed it. It also took a
second loss after a step's LOCK had returned, or a loss within 512 cycles of the start of a drift,
as the step's own and did not count it.

## Cause
Both checks treated the interval from one step to the next as the step's, with no minimum time to
show that LOCK held and no place for a loss that came outside a step's relock.

## Fix
In the model bench a step with LOCK high just before it is watched for 512 REF cycles (2048 ns)
from its own instant, or up to the next step, hand-off or end if that comes first, and owns the
first UNLOCK in that time. 512 cycles is the logic's own relock time-out, and it covers the 80-cycle PHOK run and more than two 64-cycle tracking windows,
so a loss from the phase or from the window count shows inside it. A step with no UNLOCK in the
watch is a relock of zero. A held step cut short by the next step is judged up to that step,
because any later loss then belongs to the next step or counts as a loss without a step, so it is
counted once and never twice. A held step cut short by a recalibration has no relock, since LOCK
never showed it held (that run also fails the recalibration row). A held step less than 2048 ns
before the end of the record fails the bench. A step taken with LOCK already low owns no UNLOCK,
and its relock runs to the next LOCK. Every other UNLOCK is printed in
`band_drift_losses_without_step` and raised as an assertion line, so the model_assertions row
(max 0) gates it. An UNLOCK or a drift start before the first LOCK fails the record, since the
testbench prints neither and the figures would miss part of the run.

In the logic tests, step_held now takes two held steps about 210 cycles apart (the earliest the
logic allows: a PHOK run, then a dwell). Each hold-off must end between 80 and 84 cycles after its
step. The design ends it once the lock detector's run, restarted by the step, has counted 80 PHOK
cycles, and the testbench sees 82. The step monitor now counts a held step as a relock of zero when
the next step comes while LOCK is still high, and counts as stray any loss after a step's LOCK has
returned or been judged held, and any loss before the first step of a drift.

## Checks run
Unit tests in tests/test_model.py cover a held step 2049 ns, 2047 ns and 5 ns before the end, a
late loss inside the watch, a held step cut short by a step and by a recalibration, losses before
the first step, after a relock, at a step already unlocked, after the watch, in a run without a
step and with no return, UNLOCK and drift start before the first LOCK, and the count and assertions
in both orders of the runs. The new tests fail on the previous bench code.

`bash tests/rtl/run.sh` on commit 60e12f5 passed all 39 cases (240 s, one at a time), with step_held
showing hold-offs of 82 and 82 cycles and steps 209 cycles apart. drift_slow and drift_fast gave
the same steps and relocks as before and no stray loss. The planted copies of the logic whose
hold-off ends at once fail the new step_held, and the new step_held with the old step monitor fails
with no relock for the first step. The previous drift records of the model bench at tt, ss_hot and
ff_cold (every step loses LOCK at the step) give the same relocks under the new code and no loss
without a step.

The model bench at tt (`signoff sim signoff/pll.toml model --corner tt`, drift code of commit
2f20115, schematic characterisation) gave band_drift_margin_pct 9.24 %, no step without relock, no
recalibration, no reversal, band_drift_losses_without_step 0, band_drift_relock_worst_ns 524 and
model_assertions 0, the same drift figures as the sign-off run of 6039e9c. Each of the four steps of
the stepped runs lost LOCK 8 ns after the step and relocked 496 to 524 ns after it. The records of
that run give the same figures under the drift code of commit b701e84.
