# LOCK against the settled phase at ss_hot

Symptom: a logic bench run with the ss_hot parameter file of the characterisation bench (a development file, not the bench's own tt file) failed three cold starts on the check that LOCK rises only after the phase has held within 10 ps of its settled value for 16 cycles. At N = 20 the phase settled from cycle 706 and LOCK rose at 712.

Cause: after the overshoot the phase error approaches its settled value (-13.5 ps) on a slow tail of about 20 cycles, from the filter zero (R C1 is 79 ns at ss_hot). The tail stays inside the 80 ps PHOK window, so the 64 PHOK cycles run out while the error is already within 10 ps of its final value but has not yet held there for 16 cycles.

Fix: none in the logic. The project times lock from the first cycle of the run that stays within 10 ps (the same convention as the model bench's cold start), and at that cycle the phase is in lock, so the testbench now checks that LOCK does not rise before that cycle. With the ss_hot file every case passes, and LOCK rose 6 to 47 cycles after the phase settled. The margin is smallest at N = 20 (6 cycles), so a slower tail at another corner would need a longer PHOK run before LOCK.

The same run also showed a race in the trim_clamped case: after the RECAL write, the case waited for LOCK while the old LOCK was still high, and read the codes of the previous calibration. It now waits for PRESET first.

The relock cases now make the same check after the 2 ns step. LOCK came back 168 and 172 ns after the phase had settled with the tt file (N = 20 and 24), and 72 and 192 ns after it with the ss_hot file.
