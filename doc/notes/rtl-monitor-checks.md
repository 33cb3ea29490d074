# Monitor checks that could not fail

Symptom: a monitor stuck at its target count, or an out-of-range flag stuck low, passed every logic case.

Cause: FREQ was only compared in lock, where the ring runs at exactly 32N and a stuck readout reads the same, and OUT_OF_RANGE was only checked to be 0. STATUS and FREQ also crossed to PCLK through separate synchronisers (the flags bit by bit), so a read of both could disagree for a cycle.

Fix: the testbench counts CLK8 rising edges itself over the same 256 reference cycles as the readout and compares every FREQ read with that count, within one. The monitor_away case parks the loop in CAL_FAIL with the pumps idle and moves the ring to 0.96 to 1.15 of 32N, so FREQ is compared away from its target and OUT_OF_RANGE both sets and clears. A good recalibration then clears it in lock. In the logic, the STATUS flags and the FREQ count now cross as one word through one `sync_bus`, which takes a word only when two successive samples agree. The planted 252-cycle window fails 12 cases of the logic bench (a standalone run of `tests/rtl/run.sh --figures` on a patched copy of commit 5dbf05c with model/params_tt.txt).
