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

Every run locked with no assertion. The band came out the same at every ratio and corner but one (tt, N = 18, band 7 for 8, the other neighbour within one count), and TRIM moved by at most one step. The saving is 32 cycles a search window, 128 to 160 cycles (0.51 to 0.64 us). The logic's own bench has not been run with the change.
