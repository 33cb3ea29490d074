# Pushing window and the bias's settling

Symptom: the ring bench took its pushing from two runs of band 8 at mid control, one at each
supply 10 mV from nominal, over 36 to 40 ns after the bias enable. The ring reference is not
settled by then. In scratch transients of benches/ring_reference.sp from a dead start
(schematic, 20 ps step, commit 2d00591, whose V-to-I diodes were larger), IRING at 36 ns was
4.2 % below its final value at ss_hot and within 1 % only after 45 ns. With the netlist of commit
3fa70d3 (10 ps step), the two supplies' IRING differed by 3.56 % over the window against 3.07 %
settled at ss_hot, and by 2.64 against 2.60 % at tt.

Cause: the bench assumed that both runs settle alike, so that their difference would be good
before the bias had settled. At ss_hot it is not, and the error is about a sixth of the bias's
share of pushing.

Fix: the pushing window is 56 to 60 ns after the enable, where IRING is within 0.1 % of its
final value at tt, ss_hot (125 and -40 C) and ff_cold in the transients of 2d00591 (39 to 56 ns). The pushing figures of earlier runs, in the
oscillator page and the notes, come from the old window.
