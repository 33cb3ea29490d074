# Drift runs as rows

Symptom: the model bench printed the drift runs' steps without relock, recalibrations and slowest relock as plain figures that no row judged, so a band step that never relocked could not fail sign-off. The relock row only covers reference-phase steps. In the sign-off run of 78adbea the drift runs took no band step at any corner, so even those figures said nothing about a step. The drift margin was also measured from fixed edges at 0.15 V and vdd - 0.15 V, while the logic acts on the window detector's flags, whose thresholds sit 40 to 60 mV inside them (0.1995 and 0.4985 V at tt, 0.1895 and 0.4725 V at ss_hot, 0.2095 and 0.5235 V at ff_cold in the characterisation of 78adbea).

Cause: the drift that the ring drift study measures (-6.21 % and +5.94 %) moves VCTRL by about 0.1 V from lock, which stays inside the detector's thresholds, so the two drift runs never exercised the band step. The figures for the step were left as information when the runs were added.

Fix: the bench runs two more drift runs, -20 % and +20 % over the same 40 us, and prints four figures over all four runs for rows to judge: `band_drift_steps_without_relock`, `band_drift_recalibrations`, `band_drift_reversals` (a step against the one before it, with no hand-off between) and `band_drift_relock_worst_ns`. A stepped run that takes no step raises an assertion, which fails the assertions row, and when neither stepped run took a step the relock figure is left out as well, which fails the relock row. A step that keeps LOCK counts as a relock of zero (how long it must keep it is in doc/notes/drift-held-steps.md). `band_drift_margin_pct` now comes from the measured drift alone and is measured against the detector's thresholds, read from the characterisation (`vwin_low_v`, `vwin_high_v`); the bench fails when the model ran with other thresholds than those. tests/test_model.py covers the margin with known answers on both thresholds, the reversal count in both orders, a recalibration between two opposite steps, and missing or mismatched thresholds.

## Relock limit after a band step

A band step that costs the phase window clears LOCK, and LOCK returns only after 80 consecutive cycles of PHOK (the lock detector's run, 320 ns). The relock row allows 500 ns to the lock definition, by which time the phase error has settled within 10 ps, well inside PHOK's window of 60 to 90 ps. A loop that relocks from a band step as fast as the relock row asks therefore has LOCK back within 500 + 320 = 820 ns, and that is the limit we give `band_drift_relock_worst_ns`. The 2 ns steps of the same runs show the lag of LOCK behind the lock definition at ss_hot: LOCK came back 424 to 472 ns after the step where the lock definition was met after 350 to 390 ns.

## Figures

These runs used the logic of commit c226ba3, in which every band step cleared LOCK. Model bench (`signoff sim signoff/pll.toml model`), real-number model with the characterisation of each corner (schematic): tt on commit 21d3280 and ff_cold on 2da96fc (the bench code of df1bfc4 in both), ss_hot from the drift code of df1bfc4 on the parameter file of the run of commit f9b6f5a (the same characterisation).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band_drift_margin_pct (%) | 9.24 | 4.10 | 18.08 |
| band_drift_steps_without_relock | 0 | 0 | 0 |
| band_drift_recalibrations | 0 | 0 | 0 |
| band_drift_reversals | 0 | 0 | 0 |
| band_drift_relock_worst_ns | 524 | 560 | 476 |
| band steps, slowing and speeding | 2, 2 | 2, 2 | 3, 2 |
| relock after each step (ns) | 496 to 524 | 532 to 560 | 456 to 476 |

The stepped runs pass a threshold on purpose. Their VCTRL stayed within 0.171 and 0.532 V over all three corners, inside 0.15 V to vdd - 0.15 V. Against the old fixed edges the measured drift's margin reads 14.0 % at ss_hot on the same parameters (13.6 % in the sign-off run of 78adbea). Against the detector's thresholds it reads 9.24, 4.10 and 18.08 % (19.78, 13.6 and 26.63 % against the fixed edges in the sign-off run of 78adbea).

In the sign-off run of 6039e9c, with the logic that keeps LOCK through a step while PHOK holds,
the drift rows gave band_drift_margin_pct 9.24, 4.11 and 18.10 %, no step without relock, no
recalibration, no reversal, and band_drift_relock_worst_ns 524, 560 and 476 ns at tt, ss_hot and
ff_cold (model bench, schematic characterisation). LOCK still fell about 8 ns after every step of
the stepped runs, so the relock of zero for a step that keeps LOCK was not exercised there.
