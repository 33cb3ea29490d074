# Drift margin after the reference and ring repairs

Symptom: band_drift_margin, the least distance of VCTRL from the window detector's thresholds
while the model bench drifts the ring by the measured drift with the codes kept, went below zero
once the ring reference's 20 nm diode stack and the ring's off-bank holds were in. It read 9.24,
4.11 and 18.10 % at tt, ss_hot and ff_cold in the sign-off run of 6039e9c. Every drift run still
relocked after its band step with no recalibration and no reversal, so only this row failed.

Attempts (model bench, characterisation on the schematic at each corner):

| tree | measured drift | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| diode stack alone (merged tree of 6a3c59f) | -6.21 / +5.94 % | | -0.33 % | |
| stack and harder-starved ring (bc05513) | -7.73 / +5.51 % | -0.83 % | 3.30 % | |
| stack and off-bank holds (5aaaa6f) | -6.84 / +5.96 % | 3.69 % | -14.92 % | -0.80 % |

The harder-starved ring was backed out for its jitter (ring-supply-pushing.md). In every failing
run the slow drift took VCTRL over the high threshold at N = 20 and the band stepped once. At
ss_hot with the holds the figure also takes in VCTRL's swing after the step, down to 0.147 V
(the locked-only margin was -1.23 %).

Cause: at ss_hot the window no longer spans the drift. The detector's thresholds there are 0.1895
and 0.4725 V, and band 12, where N = 20 locks, has a gain of 2.16 GHz/V, so the whole window
covers 0.61 GHz, 12.2 % of 5 GHz. The measured drift spans 12.8 % (-6.84 to +5.96 %), so no lock
point in the window can take both drifts without a band step, whatever band the search chooses.
At tt and ff_cold the window covers about 19 and 22 %, and the row depends on where in the window
the chosen band puts VCTRL at lock (0.400 V at ff_cold and 0.305 V at tt in the last row).

Fix: none yet. The drift is almost all supply pushing (notes/ring-drift.md, notes/ring-supply-
pushing.md), so the row needs pushing cut without the jitter that the starved ring cost, or more
gain at ss_hot. The row stays on the pending list with these figures, and the band step that the
drift calls for is judged by the drift rows, which passed in every run above.
