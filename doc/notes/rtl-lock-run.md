# LOCK before the lock definition at ss_hot

## Symptom
After the junction areas and the flat pump reference, the model bench at ss_hot counted two
assertions (model_assertions = 2 against its limit of 0, parameter file characterised at commit
aa4ed75 plus the drift change, run in build/coord_model/ss_hot2):

- N = 22 cold start: LOCK at 3.129 us, phase error settled at 3.153 us
- N = 18 relock from +2 ns: LOCK at 3.695 us, settled at 3.699 us

tt and ff_cold counted none.

## Cause
LOCK followed 64 consecutive PHOK cycles (256 ns). The phase window is a chain of gate delays and
is widest at ss_hot, 90 ps in the characterisation (80 ps before the junction areas). At N = 22 the
phase error entered it at about 90 ps and then decayed with a time constant of about 77 ns, close
to the loop's zero (R C1 = 14.4 kOhm x 6.6 pF at ss_hot). 256 ns after entering the window it was
still 6 to 7 ps outside the 10 ps band of the lock definition.

## Fix
LOCK now needs 80 consecutive PHOK cycles (rtl/lock_detect.sv, RUN), 64 ns more. The same
parameter files then give no assertion at ss_hot or tt (build/coord_model/ss_hot_run80 and
tt_run80). The model's cold start and relock figures did not move (ss_hot cold start 3.02 to
3.18 us, relock 362 to 390 ns), because they are read from the phase error, not from LOCK. The
logic tests check the run length in every case and in the directed case lock_run.

A window that does not widen at the slow corner would be the better fix. It is described, untried,
in the phase detector page.
