# Bench decks

The circuits of the ring, divider, pfdcp, characterisation and noise benches are plain ngspice
decks in benches/, each opening with a title line that names its testbench. A script reads its deck, fills
in the fields written between @ signs (`@vdd@`, `@t_stop@`, a computed PWL schedule) and runs it
through `spice.bench_deck`. Every deck has the same corner fields. `.include @header@` and
`.include @netlist@` point at $SIGNOFF_HEADER and $SIGNOFF_NETLIST under signoff, or at the
files written from the corner table outside it, and `@wire@` sets the wire factor to 1 where the
header does not. `@spice@` is the folder of the parent blocks and `@folder@` the run folder. A
field that the script leaves empty, or a value that no field takes, stops the run.

| deck | script | circuit |
|---|---|---|
| ring.sp | ring.py | bias, V-to-I, ring and buffer with the divider, prescaler and output buffer as loads, every band over the control levels |
| ring_band.sp | ring.py, ring_drift.py | one band at a fixed VCTRL and supply (pushing, drift) |
| ring_reference.sp | ring.py | the bias with the V-to-I as IRING's load, swept over temperature from 25 C, nominal and with mismatch seeds |
| ring_step.sp | ring_step.py | two copies of bias, V-to-I, ring and buffer, one of which changes its band (phase step in lock) |
| divider.sp | divider.py, characterise.py | the 2/3 chain at one ratio |
| prescaler.sp | divider.py, characterise.py | the prescaler and the output buffer |
| pfdcp.sp | pfdcp.py | PFD, pump and bias for the curves, tracking, detector and mismatch runs |
| characterise_ring.sp | characterise.py | the ring's curves against VCTRL |
| characterise_pump.sp | characterise.py | the pump's curves and the detector's reset and window |
| characterise_coarse.sp | characterise.py | DC sweeps of the coarse pair |
| characterise_window.sp | characterise.py | DC sweep of the window detector |
| characterise_small_signal.sp | characterise.py | filter admittance and the ring's gate load (AC) |
| noise_vco.sp | noise.py | bias, V-to-I, ring and buffer in transient: band scan, tuning curve, reference run and charge kicks |
| noise_frozen.sp | noise.py | the ring held at one of the sixteen points of its cycle (.noise of each node's current and of the frequency) |
| noise_pump_points.sp | noise.py | the pump's operating points at a trim code |
| noise_pump.sp | noise.py | the pump's noise with UP and DN both on |
| noise_reset.sp | noise.py | detector and pump with REF and DIV aligned (the reset overlap) |
| noise_filter.sp | noise.py | the loop filter's impedance and noise on VCTRL |

The PWL sources of every bench are written by three helpers of boatswain/spice.py: `pwl` (each
bench keeps its own number format), `stepped` (a level held and moved with a ramp) and `clock`. The
loop bench fills its decks with the same `fill` as the others.

Every fixed time keeps the spelling that the old code wrote (5e-11 rather than 50p). With 50p,
2n and 3n in the ring deck, ten of the ring bench's 65 figures moved in the sixth digit (reach
figures, 9.34695 against 9.34686 % at band 9, schematic at tt), although the values are the same
to the precision written.

## Check against the Python decks

We compared the decks of commit 4cd89cf, where the scripts built them as strings, with those of
commit 17f407e. A scratch script wrote every deck that each bench can run (every rung of each
numerics ladder, the long-window rerun, the low and crossing sweeps of the divider, the curves,
tracking, detector and mismatch runs of pfdcp, all of the characterisation) from both trees for the
same corner and run folders. After dropping the title, comment and blank lines and the inline
comments and collapsing spaces, the 56 decks of each tree are the same text line for line, in the
same order, at tt, at ff_cold and at ss_hot with wire 1.2. Only zero is written as 0 where the old
code wrote 0.0. The one exception is outside sign-off: the ring drift study's deck at 0.95 times
0.7 V sets the ring's start node to 0.665 V where the old one wrote 0.6649999999999999 V.

## Runs at tt

Each bench ran once on the old code and once on the new, standalone
(`python3 benches/<bench>.py --corner tt --out <folder>`, schematic), with other simulations on
the machine. The decks that the two runs wrote into their run folders are the same text by the
comparison above, and every printed figure is the same to every digit. Wall times are those of
the whole bench.

| bench | old (4cd89cf) | new (17f407e) | figures | example |
|---|---|---|---|---|
| ring | 5.0 min | 4.9 min | 65 equal, ring_curves.csv equal | fmax 8.9406 GHz, overlap 10.0261 %, pushing 6.20296 GHz/V |
| divider | 3.1 min | 3.2 min | 9 equal, table.txt equal | fmax 9 GHz, divider power 24.01 uW |
| characterise | 2.6 min | 2.6 min | 26 equal, params.txt equal | kvco 1.639 to 3.724 GHz/V, R 12 kOhm |
| pfdcp | 11.5 min | 10.6 min | 20 equal, both tables equal | icp 54.36 uA, reset pulse 43.06 ps, static phase error 9.127 ps |

Runs of the intermediate commits, which spelt the fixed times as 50p and 0.5n, gave the same
divider, characterisation and pfdcp figures. Only the ring bench moved, as above.

## The noise bench

The noise bench built its decks as strings until commit 53dcb88. Its decks are now the six above.
Two things changed in the circuit text. The kicks, one current source a kick before, are one PWL
source a stage node (the kicks never overlap, so the current into each node is the same). Every
bias point's deck runs the small AC check of the gain from VCTRL to the frequency, where only the
first one did. The check still uses the first point's gain. The scan and tuning decks of the two
versions are the same text apart from a VCTRL source left unconnected while VMID drives VCTRL, and
three kick sources of zero.

Runs at tt, schematic: the sign-off run of 78adbea (its noise bench at tt) against
`benches/noise.py --corner tt` on the new decks, alone on the machine.

| figure | 78adbea | new decks |
|---|---|---|
| rj_ps | 3.13402 | 3.13402 |
| rj_ring_ps, rj_v2i_ps, rj_bias_ps | 1.4504, 2.09567, 1.64961 | 1.4504, 2.09567, 1.64961 |
| rj_pump_ps, rj_filter_ps | 0.607583, 0.48605 | 0.607583, 0.48605 |
| band, trim, vctrl_v | 9, 11, 0.350607 | 9, 11, 0.350607 |
| bandwidth_mhz, phase_margin_deg | 11.9717, 69.5105 | 11.9717, 69.5105 |
| kick_fit_residual_fs | 7.73446 | 7.73393 |
| kick_linearity_min, max | 1.99066, 2.00334 | 1.99076, 2.00344 |
| isf_rms_node0, node1, node2 | 1.88564, 1.88143, 1.89341 | 1.88562, 1.88144, 1.89341 |
| wall, CPU minutes | 11.0, 4.06 (in CI) | 4.1, 4.12 |

Every figure of the jitter, the loop and the locked point is the same to every digit printed. The
kick figures moved in the fifth digit, because the merged kick sources change the order of the
solver's elements; the ISF that they give changed by 0.001 % and the jitter not at all.
