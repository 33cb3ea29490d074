# Gain burst resolution

Symptom: the gain burst moved the count by only 6 to 7 at ss_hot over a 64-cycle window (8 uA into 6.8 pF, Kvco 1.2 to 1.5 GHz/V), so one count was 15% of the gain, and TRIM clamped at 31 at every ratio. The five-bit trim covered 4.9:1, where Kvco (1.2 to 4.7 GHz/V) times N (16 to 24) needs about 6:1.

Cause: the move is the difference of two window counts, each off by up to one CLK8 period, and a 32-cycle burst moved VCTRL by only 0.15 V. A longer window alone does not help enough, because 10% needs a move of about 20 counts and 256-cycle windows would put cold start at 4.39 us.

Fix: we raised the count's resolution and the span of the move instead of the window.

- A second Gray counter runs on the falling edge of CLK8, and the comparator adds both, so with the prescaler's 50% duty one count is half a CLK8 period.
- Two bursts measure the gain, 32 cycles away from the target and then 64 toward it, each followed by a window. The move spans 64 cycles of the coarse pump, from VMID - 0.15 V to VMID + 0.15 V at ss_hot (0.18 V at ff_cold), inside the control window.
- The pump gained a sixth trim bit, and TRIM = round(60 N / G) - 8 is clamped to 0..63 with a STATUS flag when it clamps.

| corner | Kvco | move G, half-counts | worst read | TRIM at N = 16 and 24 |
|---|---|---|---|---|
| ss_hot | 1.2 GHz/V | 23.1 | -8.9% | 34, 54 |
| ss_hot | 1.5 GHz/V | 28.8 | +7.5% | 25, 42 |
| tt | 2.5 GHz/V | 52.9 | 3.8% (two half-counts) | 10, 19 |
| ff_cold | 4.7 GHz/V | 110.4 | -2.2% | 1, 5 |

The moves are computed from 8 uA into 6.2 pF times cscale (1.1 at ss_hot, 0.9 at ff_cold). The worst reads are the directed gain test (`tests/rtl/tb_gain.sv`, cases gain_ss_hot and gain_ff_cold) with each window count read one off its rounded value in the worst direction, and every TRIM stays unclamped there (61 at most at ss_hot, 1 at least at ff_cold). The tt row is computed, not simulated.

The gain bursts add 132 cycles to cold start. With three dead-beat corrections, the slowest path (the search ending on band 0 and every correction at its 40-cycle cap) hands off at cycle 941 and locks at about 1007, which is 4.03 us against the 4 us limit. The sequencer first allowed two corrections everywhere, which gives 897 cycles (3.59 us) on that path, and now allows two only after a search that ended on band 0 and three otherwise (939 cycles, 3.76 us at most), for the reason in the note on the dead-beat at ff_cold.
