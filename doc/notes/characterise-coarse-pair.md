# Coarse pair sweep lost its operating point at ff_cold

## Symptom
After the pump's servo tails went from 0.5 to 2 uA (commit 6875948's parent, see
cp-servo-settling.md), the model bench's characterisation failed at ff_cold. The coarse pair's DC
sweep of VINT stopped on its first point (VINT = 0, UP2 on) with "timestep too small" in the
operating point, so the corner had no parameter file and every model row had no figure. tt and
ss_hot were unaffected.

## Cause
The sweep holds VCTRL and VINT through 100 Ohm and leaves the pump's servo and idle nodes to find
their own level from a 1 TOhm node shunt. With the stronger tails the operating point at ff_cold
no longer converged from there. We did not trace which node fails. A 10 GOhm shunt converges at
every corner.

## Fix
benches/characterise.py tries the node shunts of COARSE_SHUNTS in turn (1 TOhm, then 10 GOhm)
and moves on only when the run stalled. 10 GOhm leaks at most 70 pA at 0.7 V, and the sweep with
both switches off, which the deck subtracts, carries the same leakage. model/params_tt.txt was
regenerated with the new pump. The fallback has no unit test of its own. run_ladder, which it uses, is covered in tests/test_spice_runner.py.
