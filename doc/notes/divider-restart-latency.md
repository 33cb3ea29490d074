# Divider restart: first DIV edge 14 input cycles after DIV_RST

Symptom: in the first transistor run the first DIV edge came 2.9 ns after DIV_RST fell, and the
detector saw -909 ps of phase error at the first reference edge (tt, N = 20, 5 GHz). The
behavioural chain of the settling run gave its first edge one input cycle after release.

Cause: the four-cell 2/3 chain leaves reset in a state from which its first output edge comes
on the 14th input edge (15 when the release falls late in the input cycle), at every ratio and
corner (divider bench). The logic releases DIV_RST on a reference edge, so at hand-off DIV leads
REF by (N - 14) input cycles: about 1.2 ns at N = 20 and 2 ns at N = 24. The phase detector
removes this like a reference step after every hand-off.

Fix: the behavioural chain (benches/logic/ring_dividers.sv) now gives its first edge on the 14th
input edge, so the settling run shows the same error at hand-off as the transistor chain would.
The transistor run, which starts in lock, releases DIV_RST 13.5 input cycles and 35 ps ahead of
the reference edge it aligns to. The chain itself is unchanged. A reset state that gives the
first edge after N input cycles would remove the error at hand-off; it is not done yet.
