# Bias diode stack and the drift margin

Symptom: with the ring reference's 26 nm diode replaced by a 2-fin 20 nm rvt diode beside a stack
of three 1-fin 20 nm gates (core pair 122 fins instead of 128), the model bench at ss_hot on the
merged tree of 6a3c59f gave band_drift_margin_pct -0.33 %. The measured fast drift ran VCTRL from
0.378 V down to 0.1886 V, past the window detector's low threshold of 0.1895 V, and the band
stepped once. The same tree with the old spice/bias.sp gave 4.10 % (VCTRL 0.306 to 0.201 V,
TRIM 21 against 22 with the stack).

Cause: not found. The stack moved IRING at 25 C by 0.35 % at ss_hot on the ring bench, which
alone would move the locked VCTRL by a few millivolts, not the 70 mV by which the run's highest
VCTRL rose. The trim came out one code higher, so the calibration took a different path.

Fix: none yet. The stack is not in the netlist; the row review-R4-1 in signoff/pending holds it
open. The next step is to compare the two runs' hand-off states and the characterised tuning
curves at ss_hot band 13.
