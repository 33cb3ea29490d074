# Ring bench: a band slower than its place gave no value

Symptom: in the sign-off run of commit 33c5a70 the planted fault ring_band_bits_reversed was not
caught. At ss_hot the faulted ring bench stopped with "band 8, VCTRL 0.000 V: 2 CLKOUT edges in
the window", so band_overlap had no value at that corner instead of a failing one.

Cause: each window holds four periods of its band at zero control at typical, sized from the
band's place in the bank. With the bits reversed, band 8 runs as band 1, about 1.8 times slower
than its window expects at ss_hot, and two edges fell in the window against the three that the
bench needs.

Fix: benches/ring.py measures every band whose window held fewer than three edges again, in a
second run of just those bands with windows three times longer, and fails only if that run is
still short. The same faulted bench at ss_hot then ran bands 8, 10, 12 and 14 again and printed
overlap_pct = -122.4 (fails the row) in 609 s. Tests: short_bands finds the slow window in
either order, and the long schedule's windows are three times longer.
