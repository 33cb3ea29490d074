# Ring bench: run time

The ring bench now measures all sixteen bands in one ngspice run. It used to split them into even
and odd bands over two runs side by side, and each run spent its first 52 ns waiting for the bias
to settle, about a third of its simulated time. One run does that wait once. It takes the even
bands first, exactly as the first of the old runs did, and then the odd bands from band 1, whose
sweep starts at 0 V where band 14 ends. Every band but band 1 therefore follows the same band at
the same control level as before. The run simulates 246 ns against 2 x 149 ns, and the maximum
step of 3 ps sets the number of time points. The CPU time fell by 28% at tt and at ss_hot.
signoff counts one core for each bench, and the bench now takes one.

## Before and after

Command `/usr/bin/time -v python3 benches/ring.py --corner CORNER --out FOLDER`, other simulations
running on the machine. CPU time is the user and system time of ngspice and Python together.
The old bench needed an absolute `--out` because ngspice runs inside the run folder, and the bench
now resolves the folder itself.

| run | benches/ring.py of commit | corner | processes | simulated time | load average | wall | CPU |
|---|---|---|---|---|---|---|---|
| before | b08dfad | tt | 2 | 298 ns | 4 to 5 | 7.0 min | 13.7 min |
| before | b08dfad | ss_hot | 2 | 298 ns | 6 to 8 | 7.1 min | 12.8 min |
| after | 4aac8f0 | tt | 1 | 246 ns | 6 to 8 | 9.8 min | 9.8 min |
| after | 4aac8f0 | ss_hot | 1 | 246 ns | 7 to 8 | 9.4 min | 9.3 min |
| after | a5644a3 | ff_cold | 1 | 246 ns | 9 to 10 | 13.2 min | 10.7 min |

The ff_cold run took the bands in the order 0, 2, 1, 3, 4, 6 and so on (commit a5644a3), which
simulates the same 246 ns. None of the runs needed the smaller fall-back step. On an idle core
the wall time is close to the CPU time, about 10 to 11 minutes at every corner.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold after |
|---|---|---|---|---|---|
| fmin_ghz | 3.18265 | 3.18265 | 2.63504 | 2.63504 | 3.38258 |
| fmax_ghz | 8.34107 | 8.34046 | 6.47748 | 6.47772 | 9.82845 |
| overlap_pct | 14.8933 | 14.8879 | 4.14346 | 4.12767 | 33.5261 |
| reach_margin_pct | 4.99381 | 4.99192 | 0.52376 | 0.50620 | 11.7297 |

At ff_cold the figures match the sign-off run of commit d72b1fb (3.38, 9.83, 33.5 and 11.7). The
block powers come from band 8 at tt and band 12 at ss_hot, both even, and are unchanged to the
last printed digit.

## How much a figure may move

The bench is deterministic, so the same deck gives the same figures to the last digit, and the
even bands indeed read exactly as before. The odd bands moved, for two reasons.

1. Path. A band's frequency depends on the way the bench reached it, by up to 0.1%. A run of
   bands 0, 8 and 15 alone at tt read band 8 at 0 V as 4.1768 GHz after a step down from 0.15 V,
   where the bench reads 4.1812 GHz just after the band change. Band 1 now follows band 14
   instead of the bias wait in band 0 and reads 0.04% to 0.08% lower at tt and 0.01% to 0.03%
   lower at ss_hot, at every control level.
2. Time. The odd bands are now measured 99 ns later in the run. Without band 1 they moved
   by 92 ppm rms (at most 371 ppm) at tt and by 161 ppm rms (at most 424 ppm) at ss_hot, in
   both directions. We have not looked for the cause of either effect.

For scale, half of a window's edges give a frequency that differs from the other half by 110 ppm
rms at tt and 180 ppm rms at ss_hot. The largest change of a judged figure is at ss_hot, where
band 13 at vdd - 0.15 V read 152 ppm lower. It sets both the least overlap (with band 14 at
0.15 V) and the least reach (band 13 upwards), which fell by 0.016 and 0.018 percentage points.

## Planted fault

With the band bits reversed, the bands that run slower than their windows expect are measured
again in a second run with windows three times longer, which repeats the 52 ns bias wait. We ran
the faulted bench of commit 4aac8f0 on a patched copy of the tree at ss_hot and ff_cold, side by
side, with a load average of 7 to 9.

| corner | bands measured again | overlap_pct | wall | CPU |
|---|---|---|---|---|
| ss_hot | 8, 10, 12 and 14 | -122.4 | 18.4 min | 17.3 min |
| ff_cold | none | -165.5 | 13.3 min | 12.0 min |

The row fails at both corners, as it must. The faulted run at ss_hot is the longest ring run we
have, so it sets the bench's time limit.

## What was tried and not kept

| change | result | kept |
|---|---|---|
| 0.55 ns of settling after each control step instead of 0.65 ns | the record showed the ring within 0.02% after 0.55 ns, but in a full run at ss_hot band 14 at 0.15 V read 242 ppm high and overlap_pct fell from 4.143 to 4.112 | no |
| 4 ps maximum step instead of 3 ps | bands 0, 8 and 15 at tt ran 0.02% to 0.22% slower, band 15 by 0.13% to 0.22% | no |
| a shorter bias wait | at ss_hot band 0 still rose by 0.03% between 40 ns and the first window at 53 ns, and band 0 at 0.15 V is fmin | no |
| bands in the order 0, 2, 1, 3, 4, 6, 5, 7 and so on, never more than two bands a change | band 1 read as low as now, seven bands followed another band than before, and at ss_hot the overlap and reach fell by 0.016 and 0.017 points, as now | no, the even bands would no longer read exactly as before |

The four control levels that no figure uses (0 V, 0.25 V, 0.45 V and vdd) take four sevenths of
the windows. We kept them because they show that every band starts and tunes over the whole
control range, and they give the tuning table and ring_curves.csv. The windows also stay at four
periods of typical zero control, so that the slowest band at ss_hot still gets three.
