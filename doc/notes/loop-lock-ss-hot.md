# Lock at ss_hot missed in the transistor run

Symptom: in the sign-off run of commit dc73d27 (loop bench, transistor run, 110 reference cycles,
1 ns reference step at cycle 12) the phase error at ss_hot still moved over the last 16 cycles:
lock_error_ps = 12.48 against the specification's 10 ps, settled value -10.4 ps. tt gave 5.65 ps
and ss_hot's settling run 0.62 ps. With the earlier pump (before the replica servo) the same run
at tt gave 0.26 ps.

Cause (not yet proved): the pump's servo holds the idle node at VINT and slews at about
0.25 mV/ns, so after the step's VCTRL kick the DN current stays off its UP partner for a long time
(kick mismatch 28.9% at ss_hot, 18.7% at tt in the pump characterisation). The tail it leaves is
slower than the 110-cycle run. ss_hot also has the lowest oscillator gain (1.54 GHz/V) with TRIM at
its top code (31), so the loop is at the bottom of its bandwidth there.

Attempt 1 (this run): 12.48 ps, missed. Next: run the ss_hot transistor run long enough to see the
tail's time constant, then either a faster servo or a longer transistor run, within the bench's
time budget.

The ff_cold transistor run of the same sign-off run stopped at 0.91 ns with "timestep too small"
at a 4 ps maximum step. The bench now repeats a stalled run at 3 ps and then 2 ps; a standalone
ff_cold run got past the stall at 3 ps but was stopped before its end to free the machine for CI.
