# Pushing window and the bias's settling

Symptom: the ring bench took its pushing from two runs of band 8 at mid control, one at each
supply 10 mV from nominal, over 36 to 40 ns of the deck (the enable rises at 2 ns). The ring
reference is not settled by then. In scratch transients of benches/ring_reference.sp from a dead
start with the enable at 1 ns (netlist of ed4f39e, schematic, 20 ps step), IRING 35 ns after the
enable was 4.2 % below its final value at ss_hot and 3.8 % below at ss_hot and -40 C. It came
within 0.1 % of its final value 38.0, 54.8, 51.0 and 47.2 ns after the enable at tt, ss_hot,
ss_hot at -40 C and ff_cold at -40 C. With the netlist of 3fa70d3 (10 ps step), the two
supplies' IRING differed by 3.56 % over the old window against 3.07 % settled at ss_hot, and by
2.64 against 2.60 % at tt.

Cause: the bench assumed that both runs settle alike, so that their difference would be good
before the bias had settled. At ss_hot it is not, and the error is about a sixth of the bias's
share of pushing.

Fix: the pushing window is 56 to 60 ns of the deck, 54 to 58 ns after the enable, where IRING is
within about 0.1 % of its final value at every corner in the transients above. The sign-off run of
ed4f39e, the first with this window, gives 6.63, 5.49 and 7.06 GHz/V at tt, ss_hot and ff_cold.
Pushing figures of earlier runs in the oscillator page and the notes come from the old window.
