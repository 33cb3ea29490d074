# Ring bench at a 5 ps step

Symptom: the sign-off run of commit 17205bf took 145 minutes on an 8-core machine, over CI's 120
(loop-runtime.md). The ring bench sits on its longest path twice: signoff starts the ring bench's
eight points first and the loop bench only when they end (14 to 21 minutes in), and the planted
fault with the band bits reversed runs the ring bench again after the specification check, where
its slow bands are measured a second time with longer windows (about 23 minutes a corner, two
corners at a time).

Cause: the ring bench stepped at 3 ps, about 100 000 time points for its 260 ns, and nearly every
step sat at the maximum.

Fix: the bench starts its ladder at 5 ps, the maximum step of the loop bench's two runs; 3 ps,
2 ps and gear stay behind it for a stall. Standalone runs of `python3 benches/ring.py --corner tt`
(schematic, three runs on an otherwise idle 8-core machine), against the same deck at 3 ps:

| | 3 ps | 5 ps |
|---|---|---|
| wall time, whole bench | 1059 s | 716 s |
| fmin_ghz | 2.66974 | 2.66874 (-0.037 %) |
| fmax_ghz | 8.98299 | 8.9406 (-0.47 %) |
| overlap_pct | 10.0605 | 10.0261 |
| reach_margin_pct | 2.92089 | 2.83283 |
| band 0 / 8 / 15 at mid control | 3.0206 / 4.7319 / 8.3344 GHz | -0.05 / -0.10 / -0.37 % |
| pushing_ghz_per_v | 6.230 | 6.203 |

The 3 ps figures of this standalone run equal those of the sign-off run of 17205bf to every printed
digit. At 5 ps every band reads slower, by 0.05 % at the bottom band and 0.37 % at the top, where
a 9 GHz period holds 22 steps. The ranges and overlaps that the bench's rows judge have more
margin than that at every point of the sign-off run of 17205bf: the least is fmax 6.31 GHz at the
slow corner against 6.0 GHz, where the top band runs at 6.3 GHz and the step error is smaller
still. benches/ring_drift.py, a study outside sign-off whose drift the model bench uses, keeps
its own 3 ps ladder.

## The planted fault on one point

The planted fault with reversed band bits was judged on the band overlap row at its three
corners. In the sign-off run of 17205bf two of them had bands that run too slow for their windows
under the fault (tt: band 12; ss_hot: bands 8, 10, 12 and 14), each corner measured those again in
a second run with its own bias start, and signoff ran the three corners two at a time: 42 minutes,
the last part of CI. ff_cold needed no second run there.

Fix: the fault is judged on the overlap row of the fast and hot crossing (ff_cold at 125 C and
0.665 V), one point. `signoff sim signoff/pll.toml ring --corner ff_cold --at temp=125 --at
vdd=0.665` on a copy with the fault's patch applied and the bench at 5 ps (schematic, five ngspice
runs on the machine) gave overlap_pct = -164.2 against the row's 2, with no band measured again,
in 775 s. The same copy at ss_hot and -40 C measured bands 4, 8, 10, 12 and 14 again and was
stopped before its end; at tt (`benches/ring.py --corner tt`) it measured bands 12 and 14 again,
gave -196.2, and took 960 s alone.
