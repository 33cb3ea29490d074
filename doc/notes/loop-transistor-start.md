# Transistor run does not start in lock

Symptom: in the sign-off run of commit 33c5a70 at tt (doc/plots/lock_transient.png, lower plot)
the phase error of the transistor run drifts from -0.4 ns to -1.3 ns before the 1 ns reference step
and then wraps through +-2 ns: the loop slips cycles and only relocks about 230 ns into the run.
The last 16 cycles still meet the lock row (5.65 ps) and the spur is -45.0 dBc, but the run is not
the "started in lock" run the bench intends, and the step response is not a clean 1 ns step.

Cause (not yet proved): the starting state. VCTRL and VINT are set to the characterised 5 GHz
point, but the pump's replica servo and the divider's release alignment start away from their
locked state, so the oscillator starts off frequency once PFD_EN rises.

Fix: not done. Next: start the run from the settling run's final VCTRL, VINT and TRIM, or let the
loop settle for some cycles before the step and check that the error before the step is flat.
