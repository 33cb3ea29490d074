# Dead-beat short of the tolerance at ff_cold

Symptom: a logic bench run with the ff_cold parameter file of the model bench (a development file, not the bench's own tt file) ended search_within_one in CAL_FAIL. The gain window read 56 half-counts below the target, the first dead-beat burst of 34 cycles left the count 6 high, and the second, of 4 cycles, left it 3 low, one outside the tolerance of 2 half-counts, after which two corrections were all the sequencer allowed.

Cause: at ff_cold one cycle of the coarse pump moves the count by about 1.8 half-counts near VMID, where the tuning curve is steepest, against the 1.64 measured as the average over the 0.4 V of the gain bursts. A dead-beat burst therefore overshoots by about 11%, and its last cycle is almost as large as the whole tolerance window of ±2 half-counts, so a count can step over the window. The tolerance had also become tighter than before, because a whole count (LOCK_TOL = 1) became 2 half-counts without room for the reading's own half-count.

Fix: two changes.

- The lock tolerance allows one more half-count for the reading, so a window is within it at up to 2 LOCK_TOL + 1 half-counts (about 1.5 counts at LOCK_TOL = 1, still inside the two counts that a one-count tolerance in whole counts allowed before).
- The sequencer allows three corrections again, and two only after a search that needed its fifth window (the band 0 path), which keeps the slowest cold start at 3.76 us.

With these, every case passes with the tt, ss_hot and ff_cold files. The cold_n20_curved case, which halves the coarse pump through the first dead-beat burst, needed three corrections at ff_cold (hand-off at cycle 809, phase settled at 3.41 us).
