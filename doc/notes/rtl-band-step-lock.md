# LOCK cleared by every band step

## Symptom
In lock, each band step cleared LOCK for at least 80 reference cycles, even when PHOK held all the
way through it, and no status bit said why. LOL stayed clear, so software that polled LOCK saw it
fall and rise again with nothing to explain it. The failing case is a temperature drift that steps
the band once while the loop is locked.

## Cause
`pll_ctrl` fed the band step into the lock detector's restart, which cleared both the PHOK run and
LOCK, and the detector left LOL alone on that cycle because the loss was meant. The only trace was
STATUS.BAND_STEPS, which clears when the loop leaves tracking.

## Fix
A step now restarts only the PHOK run, and LOCK follows PHOK and the window count as it does at any
other time. A step onto a band of nearly the same frequency keeps LOCK. A step of 3 to 7%, which
costs PHOK within a few cycles, clears LOCK and sets LOL like any other loss, because the output
clock has left lock. Every step sets STATUS.STEPPED (bit 16), which stays set until a 1 is written
to it, as LOL does. The automatic recalibrations stay held off until LOCK has held for a full run of
80 PHOK cycles after the step (the lock detector's `settled`), or for 512 cycles at most, as before.

The logic case step_held scales the next band to the locked frequency and steps onto it: LOCK
holds, LOL stays clear and STEPPED sets and clears on its write. drift_slow, drift_fast and
window_pulse require LOL exactly when a step cost LOCK and STEPPED after the steps, and no LOCK loss
away from a step. With the logic of commit c226ba3, step_held and drift_slow fail.

The drift runs of the model bench at tt and ss_hot (tree of commit b691210) stepped no band, so the
band step path is covered by the logic cases alone. Their band_drift_margin_pct, 19.8% and 13.6%,
equals that of the logic of commit c226ba3 with the same parameter files.
