# Ring range at ss_hot: first sizing missed fmax, overlap and reach

Symptom: with the first ring sizing (inverter devices 32 and 24 fins, starving devices 64 and 48
fins at 40 nm, V-to-I degeneration 40 kOhm) the ring bench (transistors, schematic, 3 ps step,
wire 1) gave these figures.

| corner | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct |
|---|---|---|---|---|
| tt | 2.807 | 8.134 | 12.07 | 3.23 |
| ss_hot | 2.181 | 5.891 | 1.15 | -1.06 |

ss_hot missed the specification's 6.0 GHz and 2% overlap, and the reach rule. Band 15 ran at
0.75 of its tt frequency at mid control, and the control window moved it by only +4.6% and -4.0%
against +10% and -11% at tt.

Cause: the ring was not starved enough at ss_hot. A ring bench with ideal bias currents showed
that a 30% change of the starving current moved band 15 by 0.59% per percent at tt but only 0.42%
per percent at ss_hot, because the minimum-length inverter devices in series with the starving
devices took most of the 0.665 V headroom. The V-to-I gain also falls at ss_hot (resistors +20%).

Fix: the inverter devices were doubled (64 and 48 fins), which raised the sensitivity to 0.81%
(tt) and 0.66% (ss_hot) per percent and the ss_hot to tt frequency ratio from 0.76 to 0.84 in the
ideal-current bench. The degeneration went from 40 to 50 kOhm to bring the tt gain back near
the architecture's Kvco. Ring bench after the fix (same settings):

| corner | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct |
|---|---|---|---|---|
| tt | 2.994 | 7.973 | 16.50 | 5.72 |
| ss_hot | 2.532 | 6.305 | 5.28 | 1.06 |

Tripling the inverter devices gave a still higher sensitivity (0.90 and 0.78) but cut the span of
the bands (band 15 over band 0 fell from 2.4 to 2.0), so it was not taken.

## Margin at ss_hot with doubled wire loads

With that sizing the stretch rows at wire 2 were met at ss_hot, but fmax only just (ring bench,
ss_hot, wire 2, 3 ps step): fmin 2.507 GHz, fmax 6.037 GHz, overlap 5.27%, reach margin 1.04%.
Doubling the wire loads costs band 15 about 4.4% (tt, 7.989 to 7.638 GHz) because its node has
the least fixed capacitance. To win margin, the V-to-I's fixed mirror went from 2.75 to 3.0 times
IRING and the degeneration from 50 to 46 kOhm, so the ring current rose by 9% with the same
relative control range. At ss_hot, wire 2, this gave fmin 2.608 GHz, fmax 6.197 GHz, overlap
4.06% and reach margin 0.47%: the ring is less starved at the higher current, so only about a
third of the extra current shows as frequency and the control range shrinks. The trade was kept
because fmax is a row of the specification and the reach rule still holds.
