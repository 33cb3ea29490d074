# Recalibration tolerance at or under the lock tolerance

## Symptom
A THRESH write with RECAL_TOL at or under LOCK_TOL (RECAL_TOL = 0 among them) made the loop
recalibrate without end: each calibration handed off and the tracking windows started the next
one. With RECAL_TOL = LOCK_TOL + 1 the loop can recalibrate in the same way, but only on two
windows in a row read at the edge of the lock tolerance, and no run shows it.

## Cause
A window is within the lock tolerance at up to 2 LOCK_TOL + 1 half-counts off and beyond the
recalibration tolerance from 2 RECAL_TOL half-counts on. With RECAL_TOL at or under LOCK_TOL the
two overlap, so a window good enough for hand-off also counts as off. With RECAL_TOL = LOCK_TOL + 1
they only touch, and one half-count of reading noise on a window at the edge of the lock tolerance
is enough. The register block took any value.

## Fix
`pll_regs` answers a THRESH write with RECAL_TOL <= LOCK_TOL + 1 with PSLVERR and keeps the old
value, as it already did for DIV writes outside 16 to 24. The reset value (LOCK_TOL 1, RECAL_TOL 3)
meets the rule. The logic case pslverr_thresh writes six such values in lock and requires PSLVERR,
an unchanged THRESH and no recalibration for 600 cycles, and then accepts three good values.
