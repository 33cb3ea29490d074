# Both window flags high taken as quiet

## Symptom
With both window flags high at once, `band_step` counted the loop as quiet, so after a band step up
a dwell of both flags re-armed the step back down.

## Cause
The quiet counter restarted only on `flagged`, the exclusive OR of the two flags, which is low
both when neither flag is set and when both are.

## Fix
The quiet counter now restarts on either flag. Both flags high, which only a faulty detector gives,
is neither a flag nor quiet. The logic case step_both_flags steps the band up, forces both flags
high for two dwells and then `vctrl_low` alone for three, and requires the band to stay; a quiet
dwell afterwards still re-arms the step down.
