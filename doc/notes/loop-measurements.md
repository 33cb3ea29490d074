# Loop bench measurements that could not fail

Four measurements of the loop bench passed records that they should have failed. Each is now
measured as below, and each has its unit tests in tests/test_measure.py and
tests/test_loop_bench.py.

## Lock error against a moving mean

Symptom: a phase error still drifting at 1.2 ps a cycle read 9.0 ps and passed the 10 ps lock row,
although its last value lies 18 ps from its first in the window.

Cause: lock_error took the departure of the last 16 phase errors from their own mean, which sits in
the middle of a ramp.

Fix: the settled value is the mean of the record's last four reference cycles
(measure.settled_value), and lock_error is the largest departure of the last 16 cycles from it. The
same ramp now reads 16.2 ps. measure.settle_time uses the same settled value, so the lock rows and
the model's lock times share one definition. Both loop runs use it.

## A slipped divider was invisible

Symptom: removing one DIV edge, or adding one, left the lock error at 0 ps.

Cause: each REF edge was paired with its nearest DIV edge and the error wrapped into half a period,
so a record with a cycle slip still gave a clean row of errors.

Fix: measure.phase_errors still takes the signed time from each REF edge to its nearest DIV edge
(DIV later is positive), and it fails the record when any of these holds:

- a REF edge has no DIV edge within half a period;
- the DIV edges from half a period before the first REF edge to half a period after the last are
  not as many as the REF edges;
- two consecutive errors differ by more than half a period.

An error that passes through zero after the 1 ns step is normal and gives a figure. The settling
run's record starts with the first REF edge after hand-off (PFD_EN rising), and both runs keep only
the REF edges whose half period ends inside the simulated time.

## Nothing judged the count or the sign

Symptom: a loop locked at N = 19 (4.75 GHz) passed every loop row, because the transistor run
printed its count and its correction without a limit.

Cause: the rows did not exist, and the count was taken over eight reference cycles from hand-off,
which reads one off on a correct circuit when a CLK8 edge sits near the closing REF edge.

Fix: count_error counts CLK8 rising edges from the first DIV edge after hand-off up to the eleventh
(measure.count_error) and prints the absolute difference from 10 N / 8, so a count too high and a
count too low both exceed the row's max 0. Both clocks come from the same ring edges, so the count
is exact whatever the delays. correction_sign is +1 when the mean of VCTRL over the ten reference
cycles after the 1 ns late step lies below its mean over the cycle before, and -1 otherwise
(measure.correction_sign). Averaging over whole cycles keeps the pump's ripple out of the decision.
The bench also checks that the REF column shows the step where the deck put it, so a swapped column
fails instead of giving a count.

## Nominal blocks in the settling run

Symptom: the settling run's dividers restarted on the 14th ring edge with 35 ps of delay, and the
ring's gate load was 8 fF, at every corner. The transistor run's TRIM came from a copy of the
logic's trim formula in the bench.

Fix: the bench runs the characterisation at its corner first and takes the divider's restart
latency and delay (div_restart_edges, div_delay_s), the ring's gate load (ring_gate_load_f) and the
band's curve (vsn_grid_v against the band's frequencies) from it. ring_dividers.sv has no default
for the two divider values, so a compile without them fails. The band, TRIM, VCTRL and VINT of the
transistor run come from the model's cold start at N = 20, and the model then answers the same 1 ns
step from the same start (model_error_pct).
