# PFD and pump: reset pulse and zero-charge offset after the junction areas

Every transistor now carries junction area and perimeter in proportion to its fins (commit
908a46b), so each drain and source has the junction capacitance that the kit's cards had left out.

## Symptom

The pfdcp bench at tt on commit fd85281 (standalone, schematic, bias block feeding the PFD and the
pump) moved well away from the sign-off run of commit 6875948:

| figure | 6875948 | fd85281, with junctions |
|---|---|---|
| reset_pulse_ps | 42.6 | 61.0 |
| static_phase_error_nominal_ps | +1.78 | -5.56 |
| static_phase_error_ps (20 seeds) | 9.04 | 15.15 |
| spread of the 20 seeds (standard deviation) | 4.25 ps | 5.93 ps |
| phok_settle_ps | 73 | 940 |
| pfd_power_uw | 2.29 | 2.96 |

The pump's own figures hardly moved (locked UP and DN 0.79 % apart, icp_ua 54.3). A short
detector deck at the other two corners gave a reset pulse of 82.8 ps at ss_hot and 46.3 ps at
ff_cold, with zero-charge offsets of -7.66 and -2.54 ps, so ss_hot was far outside 30 to 60 ps.

## Cause

Two effects add up. The PFD's own junctions slow every stage of the reset loop (AOI, reset
driver, arm and clear devices, output inverters), and the reset pulse grows by 18 ps at tt and
26 ps at ss_hot. The pump's junctions sit mostly on the two switching nodes, the drains of the UP
and DN sources with the sources of their 16-fin switches (96 and 80 fins). Each changeover moves
those nodes between the idle node and VCTRL, and an aligned comparison now leaves about 0.3 fC of
net UP charge at tt, which the loop cancels by letting DIV lead. The same capacitance multiplies
the servo's offset with mismatch, which is why the seeds spread wider (see the switching-offset
note, item 5). Taking the junctions off one block at a time in the short deck at tt separates the
two:

| netlist | reset pulse | zero-charge offset |
|---|---|---|
| junctions everywhere | 61.0 ps | -5.60 ps |
| no junctions in the PFD | 42.6 ps | -3.40 ps |
| no junctions in the pump | 61.0 ps | +1.21 ps |

The mechanism inside the pump was not split further.

## Fix

The reset loop is made faster where the junctions cost most, and the pulse-ending inverters are
sized so that UP ends about 5 ps before DN, which cancels the pump's extra UP charge. Changes in
`spice/pfd.sp`: the AOI's NMOS stack (Naoin1, Naoin2) from 1 to 2 fins, the clear devices (Nup_clr,
Ndn_clr) from 2 to 3 fins, Nupn1n from 1 to 3 fins and Ndnn1n from 1 to 2 fins.

## Attempts

Each row is the short detector deck (bias block, PFD and pump, TRIM 17, VCTRL at mid supply, three
warm-up cycles and offsets of -10 to 10 ps in 5 ps steps, no mismatch), about one minute a run.
Reset pulse and zero-charge offset at each corner where it was run; "arm" is Nup_arm_n and
Ndn_arm_n.

| variant | tt | ss_hot | ff_cold |
|---|---|---|---|
| junctions, unchanged | 61.0 ps, -5.60 ps | 82.8 ps, -7.66 ps | 46.3 ps, -2.54 ps |
| AOI and arm 2 fins | 48.8 ps, -5.80 ps | | |
| as above, Nupn1n and Ndnn1n 2 fins | 45.3 ps, -2.92 ps | | |
| as above, Rupt 10 kOhm | 45.2 ps, -2.36 ps | | |
| as above, Rdnt 10 kOhm instead | 45.1 ps, -2.51 ps | | |
| AOI and arm 2 fins, Nupn1n 2 fins | 47.8 ps, -0.77 ps | | |
| AOI and arm 2 fins, Nupn1n 3, Ndnn1n 2 fins (A) | 45.4 ps, -0.12 ps | 62.0 ps, -0.46 ps | 34.3 ps, +1.72 ps |
| A, reset driver 4 fins | | 61.1 ps, -0.43 ps | 33.9 ps, +1.74 ps |
| A, reset driver 4 fins, clear devices 3 fins | 40.4 ps, -0.57 ps | 54.7 ps, -1.24 ps | 30.8 ps, +1.38 ps |
| A, reset driver 4 fins, Nupn1n 4 fins | | 61.8 ps, +2.23 ps | |
| A, clear devices 3 fins (B) | | 55.6 ps, -1.27 ps | 31.1 ps, +1.35 ps |
| B, arm back to 1 fin (the design) | 43.1 ps, -0.66 ps | 58.5 ps, -1.31 ps | 32.8 ps, +1.32 ps |
| B, AOI back to 1 fin | | 69.3 ps, -1.16 ps | 39.1 ps, +1.47 ps |

The resistors of the true outputs barely move the offset, and the reset driver barely moves the
pulse. The chosen variant keeps both sides of the pulse at 30 ps or more at ff_cold (UP 30.6 ps),
where a short pulse risks a dead zone, at the cost of 58.5 ps at ss_hot.

## Result

The pfdcp bench on commit e9a7ed4 (standalone, schematic, 20 seeds) against the sign-off run of
commit 6875948, before the junction areas:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset_pulse_ps | 42.6 to 43.1 | 56.9 to 58.5 | 33.2 to 32.8 |
| static_phase_error_nominal_ps | +1.78 to -0.61 | +1.56 to -1.28 | +3.03 to +1.36 |
| static_phase_error_ps (20 seeds) | 9.04 to 9.12 | 8.76 to 10.05 | 13.94 to 16.03 |
| seed spread (standard deviation) | 4.25 to 5.32 ps | 4.56 to 4.82 ps | 4.56 to 6.51 ps |
| up_down_mismatch_pct | 0.80 to 0.73 | 1.97 to 1.95 | 1.46 to 1.27 |
| phok_window_ps | 50 to 55 | 80 to 90 | 30 to 35 |
| pfd_power_uw | 2.29 to 3.02 | 2.16 to 2.82 | 2.69 to 3.50 |

The reset pulse and the nominal offset are back, but the seeds spread wider, because the
junctions also add to the capacitance that turns the servo's offset into charge. So the static
phase error misses its 10 ps stretch limit at ss_hot by 0.05 ps and at ff_cold by 6 ps, where it
had missed by 4 ps before. Nothing was tried against that spread yet (see the static mismatch
note).

The phase window widened by 5 to 10 ps and was left alone. At tt the comparison at -60 ps, the
first one outside the window, now lands on the flop's decision point, and PHOK falls 0.92 ns after
the REF edge (phok_settle_ps 922, 73 before). That is within the 1.5 ns that the logic allows,
and it was the same before the resize (940 ps).
