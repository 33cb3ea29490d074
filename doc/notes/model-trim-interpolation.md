# Pump current between the characterised trims

Symptom: the first model bench run on the tt parameter file reported that the TRIM 17 tables lie up to 23.4% from the straight line between the TRIM 0 and TRIM 63 tables (18.7% at ss_hot, 5.3% at ff_cold). The worst points are the window edges, DN at 0.15 V and UP at 0.55 V.

Cause: the pump's current is linear in TRIM only while its output devices have headroom. At TRIM 63 the wide DAC leg leaves the current source's saturation first near the rails (UP falls from 136 uA at 0.35 V to 90 uA at 0.55 V at tt, while TRIM 17 only falls from 51 to 43 uA), so a line from TRIM 0 to 63 underestimates every trim in between near the edges. The logic sets TRIM 11 to 13 at tt and 28 to 31 at ss_hot. At tt, with VCTRL locked between 0.30 and 0.38 V, the straight line gave a pump current 4 to 5% below the piecewise one (for example 39.8 against 41.5 uA at TRIM 12 and 0.343 V).

Fix: the model and the bench's loop-gain calculation interpolate piecewise linearly through TRIM 0, 17 and 63. The bench still prints trim17_interpolation_error_pct, the straight line's worst miss inside the control window, so a pump change that bends the DAC further shows up. The bandwidth after trim moves up by about the same share, because it goes nearly as the pump current.
