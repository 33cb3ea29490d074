# Model bench: an assertion hid the planted fault's phase margin

Symptom: in the sign-off run of commit d13696a the planted fault wrong_c2 (C2 at C1/3) was not
caught. At tt and ff_cold the model bench printed phase margins of about 26 degrees, but at
ss_hot the underdamped loop raised LOCK at 3.901 us, before the phase error settled at 3.957 us
(N = 21, relock from -2 ns), and the bench exited with status 1 on that assertion. signoff then
had no value at ss_hot and counted the row as an error, not as a move from pass to fail, so the
fault failed ("no item of spec:phase_margin went from pass to fail").

Cause: the bench turned any model assertion into its exit status, which throws away every figure
of the corner, including the phase margin (21.2 degrees at ss_hot in that run's log).

Fix: the bench prints every figure and the assertion count as model_assertions, and the
configuration holds that figure at 0 with a row of its own, so an assertion still fails the
sign-off while the other rows keep their values. The clean run of d13696a printed
model_assertions = 0 at all three corners. The fix was not run through a whole sign-off: it came
after the only CI run of this work.
