# Where the cold start spends its time

The slowest cold start in the sign-off run of 78adbea was 3.344 us, at ff_cold and N = 17 (model, schematic characterisation). Against the specification's 4 us that passes, but it is above 3 us at every corner (worst 3.111 us at tt, 3.167 us at ss_hot). A state trace of the sequencer in the same model run (the record's reset at 9.5 ns, REF period 4 ns) splits it as follows.

| phase | REF cycles | time (ns) |
|---|---|---|
| reset synchroniser and PRESET | 34 | 136 |
| band search, five windows of 4 + 64 cycles (band 0 needs the fifth) | 342 | 1368 |
| burst away from the target | 32 | 128 |
| base window | 69 | 276 |
| burst toward the target (twice as long) | 64 | 256 |
| gain window | 69 | 276 |
| first dead-beat burst | 27 | 108 |
| check window | 69 | 276 |
| second dead-beat burst | 4 | 16 |
| check window, within tolerance | 69 | 276 |
| hand-off (TRIM had stood its 150 cycles) | 1 | 4 |
| loop settling to the lock definition | 56 | 224 |
| total | 836 | 3344 |

Nine counting windows take 618 of the 836 cycles, and the search alone 342. The windows count half CLK8 periods against 16N over 64 cycles, a resolution of 0.26 to 0.39 % of frequency, which the gain measurement and the dead-beat need. The search only decides whether a band lies above or below the target and which of two neighbours is nearer, with bands 2 to 10 % apart, for which 32 cycles (0.52 to 0.78 %) are enough.

## Trial with shorter search windows

On a copy of the logic (rtl/ unchanged), the search windows were cut to 32 cycles and compared with 8N, the counts doubled for the choice between neighbours, and every other window kept at 64 cycles. The model's cold start with the characterisations of f9b6f5a (the pump tables of 78adbea without the reset overlap) then gave, worst over the ratios 16 to 24:

| corner | rtl/ as it is | search windows of 32 cycles |
|---|---|---|
| tt | 3.108 us | 2.603 us |
| ss_hot | 3.155 us | 2.635 us |
| ff_cold | 3.344 us | 2.700 us |

Every run locked with no assertion. The band came out the same at every ratio and corner but one (tt, N = 18, band 7 for 8, the other neighbour within one count), and TRIM moved by at most one step. The saving is 32 cycles a search window, 128 to 160 cycles (0.51 to 0.64 us). The logic's own bench was not run on that copy.

## Search windows of 32 cycles in the logic

The change is now in rtl/ (commit 2aea98e): the window comparator counts the search's windows over 32 cycles and doubles each count, so the search compares with T = 16N as before and stores counts in the same scale for the choice between neighbours. The gain, base, check and tracking windows keep 64 cycles. The search takes 146 cycles instead of 274, or 182 instead of 342 when it ends on band 0. The logic bench (`signoff sim signoff/pll.toml logic --corner tt`, model at tt) passed every case, and its cold-start cases check every search window at 32 cycles and every other window at 64. The flow on the same tree routed clean with setup slack 224 ps and hold slack 19.8 ps.

The model bench (`signoff sim signoff/pll.toml model`, schematic characterisation, tree of commit 2aea98e) gave these cold starts, with the same bench at tt on the tree of commit 101208e, before the change, for comparison:

| N | tt, 101208e | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 16 | 2.952 us | 2.428 us | 2.416 us | 2.680 us |
| 17 | 2.936 us | 2.464 us | 2.428 us | 2.700 us |
| 18 | 3.084 us | 2.504 us | 2.560 us | 2.548 us |
| 19 | 3.072 us | 2.540 us | 2.584 us | 2.604 us |
| 20 | 3.076 us | 2.556 us | 2.564 us | 2.600 us |
| 21 | 3.100 us | 2.588 us | 2.612 us | 2.600 us |
| 22 | 3.096 us | 2.592 us | 2.628 us | 2.568 us |
| 23 | 3.108 us | 2.604 us | 2.612 us | 2.580 us |
| 24 | 3.096 us | 2.592 us | 2.636 us | 2.624 us |
| worst | 3.108 us | 2.604 us | 2.636 us | 2.700 us |

The worst cases in the sign-off run of 6039e9c were 3.107, 3.155 and 3.344 us, so the cold start is now under 3 us at every ratio and corner that was run, by 0.30 us at the worst. Every run locked with no model assertion. At tt the band was the same as on 101208e at every ratio but N = 18 (band 7 for 8, as in the trial), and TRIM moved by one step at N = 16, 18 and 20. The other rows moved little against the sign-off run of 6039e9c: relock 338, 390 and 254 ns, phase margin 60.34, 56.65 and 59.48 deg, bandwidth 10.84 to 12.62, 13.16 to 14.84 and 9.62 to 10.39 MHz, monitor error 0.129, 0.108 and 0.146 %, drift margin 9.25, 4.11 and 18.10 %, no drift relock, recalibration or reversal, and the slowest relock after a band step 520, 560 and 476 ns (tt, ss_hot, ff_cold).
