# Ring at the crossings: slow and cold, fast and hot

## With the flat ring reference

The ring reference is now flat over temperature (notes/bias-ring-reference.md), and the ring was
resized for its junction capacitance (notes/ring-junctions.md). Both crossings meet their rows.
Ring bench under `signoff sim` at each crossing, every other setting pinned to the process
corner's (transistors, schematic, wire 1):

| crossing | commit | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct |
|---|---|---|---|---|---|
| slow and cold (ss, 0.665 V, -40 C, 1.2, 1.1) | 477ba48 | 1.878 | 6.764 | 6.95 | 1.64 |
| fast and hot (ff, 0.665 V, 125 C, 0.8, 0.9) | aa4ed75 | 3.444 | 10.21 | 9.46 | 2.66 |

Commit aa4ed75 changed only the pump currents, so IRING and the ring are the same in both.
The two crossings took 712 and 637 s, and no band needed the longer windows.

IRING at the crossing's own process and supply, from the same runs (operating points):

| crossing | -40 C | 25 C | 125 C |
|---|---|---|---|
| slow and cold (ss, 0.665 V) | 7.05 | 7.07 | 7.04 |
| fast and hot (ff, 0.665 V) | 10.74 | 10.75 | 10.72 |

Against tt (ring bench of commit 477ba48) the ring now runs at 0.75 at the slow and cold crossing
(band 15 at vdd - 0.15 V) and 1.29 at the fast and hot one (band 0 at 0.15 V). The extremes are
at the sign-off corners themselves, 0.74 at ss_hot and 1.37 at ff_cold, where IRING is 1.27 times
its tt value. So k_slow is 0.74 and k_fast 1.37, a spread of 1.86. The tt span from band 0 at
0.15 V to band 15 at vdd - 0.15 V is 3.37, which covers 1.5 times that spread with about 20% to
spare.

## Before: the first reference

The ring bench was run once at the two crossings of process and temperature, both at the low
supply, with the passives at the values of the process corner they came with (transistors,
schematic, 3 ps step, wire 1, the bench's own functions called by a scratch script that builds
the corner).

| crossing | process | vdd (V) | temp (C) | rscale, cscale | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct |
|---|---|---|---|---|---|---|---|---|
| slow and cold | ss | 0.665 | -40 | 1.2, 1.1 | 1.815 | 5.417 | 21.37 | 7.61 |
| fast and hot | ff | 0.665 | 125 | 0.8, 0.9 | 4.789 | 10.685 | 5.77 | 1.23 |

Both miss the specification's range: slow and cold tops out at 5.42 GHz (band 15 at
vdd - 0.15 V), and fast and hot cannot go below 4.79 GHz (band 0 at 0.15 V). Against tt the ring
runs at about 0.63 (slow and cold, band 15 at mid control) and 1.43 (fast and hot, band 0), a
spread of 2.3 where the architecture allows 1.6. The slow and cold run stopped its summary on a window
with too few edges, because band 0 at 0 V ran at 1.6 GHz, below what the windows are sized for;
its figures above were read from the same waveforms with the window widened by 0.3 ns.

Cause: the ring reference is strongly temperature and process dependent. IRING at the operating
point (bias alone, 4-fin diode load):

| point | IRING (uA) | against tt 25 C |
|---|---|---|
| tt, 0.70 V, -40 C | 7.24 | 0.77 |
| tt, 0.70 V, 25 C | 9.36 | 1 |
| tt, 0.70 V, 125 C | 12.46 | 1.33 |
| ss_hot | 9.28 | 0.99 |
| ff_cold | 9.19 | 0.98 |
| ss, 0.665 V, -40 C | 5.52 | 0.59 |
| ff, 0.665 V, 125 C | 14.11 | 1.51 |

At the three sign-off corners the temperature and process terms cancel, which is why those rows
pass with margin. At the crossings they add. A first look at the sizing of the reference pair
(operating point only, not yet through the ring bench) showed that a smaller, more strongly
inverted pair lowers both terms: with 2 and 16 fins instead of 16 and 128 the current moves 0.86
and 1.15 over temperature at tt, and 0.64 and 1.28 at the two crossings. That alone does not
close the gap, and it gives up the cancellation at the sign-off corners, so the tt span would
have to widen to about 3.4 (for example 2.6 to 8.8 GHz) to cover the spread.

That first reference was listed as a miss until the flat reference and the wider tt span above
replaced it. The span came out at 3.37 (2.67 to 8.99 GHz), close to that estimate.
