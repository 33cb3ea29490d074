# Ring range after junction areas

Symptom: once every transistor carried its junction area and perimeter (commit 908a46b), the ring
bench at commit fd85281 lost the top of its range. ss_hot topped out at 4.92 GHz against the
6.0 GHz of range_high. Ring bench, transistors, wire 1:

| corner | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct | before the junctions (fmin, fmax, overlap) |
|---|---|---|---|---|---|
| tt | 2.923 | 6.423 | 14.73 | 4.98 | 3.18, 8.34, 14.9 |
| ss_hot | 2.396 | 4.923 | 5.00 | 1.03 | 2.64, 6.48, 4.13 |
| ff_cold | 3.156 | 7.799 | 31.83 | 10.98 | 3.38, 9.83, 33.5 |

Cause: the ring devices are wide (64 and 48 fins for the inverter, 3 to 24 fins for the bank
switches), and their drains now add junction capacitance to every ring node in proportion to
their fins, besides the off switches' junctions in series with their banks. Band 15, whose node had only its 12 fF fixed
load, slowed the most (0.77 of its old frequency at tt, against 0.92 for band 0). The per-fin
estimate of about 5.5 GHz at ss_hot on the pending list was optimistic.

The flat ring reference (notes/bias-ring-reference.md) makes it harder. The old reference ran
1.33 times its 25 C value at 125 C, which made up for slow silicon at ss_hot. The flat one follows
the process alone, 0.77 of tt at ss and 1.27 at ff (0.735 V), so ss_hot lost another 7%.

## Attempts

We ran scratch copies of the ring bench on band 0 and band 15 only (about 3 minutes each) at the
three corners and at the two crossings (ss at -40 C and 0.665 V, ff at 125 C and 0.665 V). All
attempts use the flat reference.

| attempt | fixed load | bank (fF) | tt band 0 at 0.15 V | tt band 15 at vdd - 0.15 V | ss_hot band 15 at vdd - 0.15 V | other |
|---|---|---|---|---|---|---|
| 1: flat reference only | 12 fF | 1.8 to 14.4 | 2.882 | 6.374 | 4.570 | |
| 2: fixed load cut | 2 fF | 1.8 to 14.4 | 3.656 | 10.123 | 7.536 | ff at 125 C band 0 4.618, ss at -40 C band 15 7.713 |
| 3: bank x1.25, dummy inverters | 5 fF | 2.25 to 18 | 2.950 | 8.559 | 6.272 | |
| 4: bank x1.33 | 4 fF | 2.4 to 19.2 | 2.891 | 8.998 | 6.628 | ss_hot band 14/15 overlap 7.4% |
| 5: bank x1.5 | 4 fF | 2.7 to 21.6 | 2.670 | 8.985 | 6.618 | ff_cold band 0 3.655 (3.947 with attempt 4) |

Attempt 2 showed how far the corners spread with a flat reference. Against tt, the ring ran 0.74
at ss_hot, 0.76 at the slow and cold crossing and 1.26 at the fast and hot one (band 15 and band 0
at the window edges), so the tt span from band 0 at 0.15 V to band 15 at vdd - 0.15 V must be at
least about 2.9, where attempt 1 had 2.2. The fixed load went down to raise the top and the bank
went up to keep the bottom. With a binary bank the top band's step grows as the fixed load
shrinks (8.6% from band 14 to band 15 at ss_hot in attempt 4), and the control window still
covers it there.

Attempt 4 met every row in the full ring bench (commit 65d9c5f), but ff_cold proved the fastest
point (1.37 of tt, not the 1.26 of the fast and hot crossing) and fmin there was 3.947 GHz, 1.3%
inside the limit. Attempt 5 took the bank up by another eighth, which moves band 0 and leaves
band 15 almost where it was.

## Fix

Fixed load 4 fF (was 12 fF), bank 2.7, 5.4, 10.8 and 21.6 fF through the same switches, and the
dummy buffers on the inner nodes became real inverters (the restoring inverter followed by one
12 and 9 fin inverter for the buffer's three branches) instead of an inverter into 1 fF. Ring
bench after the fix, transistors, wire 1, commit 477ba48 at the three corners and the slow and
cold crossing, commit aa4ed75 (pump currents only) at the fast and hot one, the crossings under
`signoff sim`:

| point | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct |
|---|---|---|---|---|
| tt | 2.670 | 8.985 | 10.07 | 2.95 |
| ss_hot | 1.908 | 6.618 | 6.92 | 1.66 |
| ff_cold | 3.655 | 11.93 | 14.90 | 4.70 |
| slow and cold crossing | 1.878 | 6.764 | 6.95 | 1.64 |
| fast and hot crossing | 3.444 | 10.21 | 9.46 | 2.66 |

Attempt 4 (commit 65d9c5f) read 2.891, 9.006, 10.69 and 3.24 at tt, 2.070, 6.628, 7.56 and 1.96
at ss_hot, 3.947, 11.95, 15.56 and 4.98 at ff_cold, and at the crossings 2.041, 6.777, 7.79 and
2.03 (slow and cold) and 3.710, 10.23, 10.03 and 2.92 (fast and hot).

The top band now runs faster than before at ff_cold (12.26 GHz at VCTRL = vdd against 8.14),
which the prescaler must follow. The band that holds 6.0 GHz nearest mid control at ff_cold
(band 7) reaches 6.97 GHz with VCTRL at vdd, close to the 7.2 GHz that the plan allows at the
pump's rail, and the highest band whose window holds 6.0 GHz (band 9) reaches 7.95 GHz. The
divider divides to 9 GHz and more at every corner.
