# Charge pump: budget of the static phase error with mismatch

The static phase error of a seed is the REF-DIV offset at which the pump's net charge per cycle
is zero, with 15 mV sigma of threshold offset on every device of the PFD and the pump (pfdcp
bench, TRIM 17, VCTRL and VINT held at mid supply). The specification gives the offset per
device, whatever its size, so a device's share can only be cut by splitting it into parallel
devices (sigma over the square root of their number) or by lowering the gm/Id at which its
threshold offset turns into current. Its length alone does nothing to the offset itself.

Symptom: the sign-off run of commit 78adbea gave 9.13, 12.28 and 10.88 ps at tt, ss_hot and
ff_cold (worst of 20 seeds, seed 4, 2 and 8), against the 10 ps stretch limit. At ss_hot the
seeds have a mean of -1.3 ps and a standard deviation of 6.5 ps, the nominal offset is -1.09 ps.

## Where the charge comes from

Three terms add up in the charge that a seed leaves at zero offset:

- the servo offset Vos leaves the idle node off VCTRL, and each changeover moves both source
  drains (up_x and dn_y) between the two, which costs (C_X + C_Y) Vos per cycle;
- the same offset sets DN equal to UP at the idle node's voltage rather than at VCTRL, so the
  currents differ by (g_UP + g_DN) Vos while both are on, for the reset overlap;
- the PFD's own mismatch skews the ends of UP and DN, which is a timing error with no current in
  it.

The overlap term is small. The pump curves of the sign-off run at ss_hot give 16 uS for UP and
22 uS for DN near mid supply, so 38 uS over the 58.5 ps overlap is 2.2 aC per mV, or 0.05 ps per
mV at 43.1 uA. An imposed servo offset of 5 mV either way (the VINT-side inputs of the NMOS pair
moved by +5 mV and those of the PMOS pair by -5 mV, no other mismatch, commit be9b9af at ss_hot)
moved the zero-charge offset from +0.48 to -2.98 ps, 0.35 ps per mV. The drain capacitances carry
the other 0.30 ps per mV, which is 13 fF for C_X + C_Y. Moving both pairs' inputs by the same
+5 mV moved nothing (-1.23 against -1.26 ps), because a threshold step of one sign pulls the NMOS
and the PMOS pair in opposite directions.

Giving seed 2's draws at ss_hot to one group of devices at a time (commit c226ba3, the other
devices at zero, the same short zero-charge search as the bench) splits its -12.28 ps:

| group | devices | zero-charge offset | share |
|---|---|---|---|
| none (nominal) | 0 | -1.12 ps | |
| servo mirrors | 48 | -8.01 ps | -6.89 ps |
| PFD | 67 | -4.03 ps | -2.91 ps |
| servo inputs | 32 | -3.17 ps | -2.05 ps |
| UP reference | 2 | -0.75 ps | +0.37 ps |
| steering switches | 4 | -0.70 ps | +0.42 ps |
| trim DAC | 31 | -1.20 ps | -0.08 ps |
| bias diodes, UP and DN sources, servo tails, coarse pair | 64 | -1.09 to -1.16 ps | 0.05 ps or less |
| every device | 248 | -12.28 ps | |

The shares add up to -12.26 ps. The UP and DN sources barely count, since the servo removes their
mismatch. Of the servo's offset, each input group is eight devices, so each pair carries
15 mV x sqrt(2/8) = 7.5 mV and the two pairs together about 5.3 mV. Each 1:1 mirror carries
15 mV x sqrt(2/4) = 10.6 mV of gate mismatch, which reaches the input scaled by the ratio of the
mirror's gm/Id to the input's. Each pair drives the DN gate through three mirrors, so for both
pairs that is about 13 mV times the ratio. With the 160 nm mirrors near weak inversion the ratio
is close to one, so the mirrors should carry about two and a half times the inputs' share, and
seed 2 gives 3.4 times.

## What would meet 10 ps

Seed 2 at ss_hot needs 2.3 ps less. The reset width cannot give it: the overlap term is a seventh
of the servo's share (about 1.3 ps of seed 2's 8.9 ps), so even no overlap at all would leave
11 ps, and the pulse cannot go much below its 30 ps at ff_cold without a dead zone
(doc/notes/pfd-junction-capacitance.md). Smaller steering switches cut C_X + C_Y but move the
nominal offset the wrong way. The mirrors' gm/Id is the handle: a longer mirror runs at a higher
overdrive for the same current, so its threshold offset becomes less current. The cost is
headroom at the DN gate, which needs to go high at TRIM 63 near the bottom of the window. The
gate area is small beside the filter's capacitors (48 single-fin devices at 1 um instead of
160 nm), and the switching charge, and with it the spur, does not
change. The noise bench was not run on it. Longer mirrors have less flicker noise, and the servo
reaches the DN current only through its lag network, far below the loop bandwidth.

## Attempts

Rows 1 to 5 are the short zero-charge search of the bench on single seeds at ss_hot (commit c226ba3
with the change), which take about 15 s each. The locked points are the bench's own deck at TRIM 63
and VCTRL 0.15 V, where the DN gate is highest. A change that adds no device keeps every draw, so
its seeds compare one to one with the sign-off run.

| change | seeds at ss_hot | UP - DN at TRIM 63, 0.15 V |
|---|---|---|
| none (sign-off run of 78adbea) | 2: -12.28, 4: -10.88, 19: +9.56, 10: +8.75, 8: +8.26 ps | 0.50 % |
| 1. mirrors 480 nm | 2: -10.55, 4: -9.97, 19: +6.47, 10: +7.25, 8: +6.49 ps | |
| 2. mirrors 1 um | 2: -9.91, 4: -9.64, 19: +4.40 ps | +2.07 % |
| 3. mirrors 2 um | 2: -10.96, 4: -10.80 ps | +5.27 % |
| 4. steering switches 8 fins instead of 16 | 2: -11.88, 4: -10.97 ps, nominal -3.22 ps | |
| 5. mirrors eight devices of 2 um (new draws) | 2: -5.13, 4: -9.16, 8: -0.26, 10: +2.51, 19: -8.60, 18: -8.48, 6: -0.98, 9: -1.87 ps | +2.00 % |

At 1 um seed 2's mirror share falls from -6.89 to -4.51 ps and the inputs' share stays at
-2.1 ps. At 2 um the mirrors run out of headroom, the servo no longer holds DN to UP at the bottom
of the window, and the offset grows again. Eight mirror devices of 2 um have the overdrive of four
of 1 um with 1/sqrt(2) of the devices' sigma, but they add 48 devices, so every later draw changes and the
eight seeds above are new samples, no better on their own than row 2.

Row 2 is the design (commit be9b9af). The pfdcp bench on it (schematic, `benches/pfdcp.py
--corner <corner>`, 20 seeds, run standalone, 10 to 12 minutes of wall time a corner) gave:

| figure | ss_hot, 78adbea | ss_hot, be9b9af | ff_cold, 78adbea | ff_cold, be9b9af | tt, 78adbea | tt, be9b9af |
|---|---|---|---|---|---|---|
| static_phase_error_ps (20 seeds) | 12.28 (seed 2) | 9.91 (seed 2) | 10.88 (seed 8) | 8.88 (seed 8) | 9.13 (seed 4) | 8.20 (seed 4) |
| seed spread about the nominal offset (RMS) | 6.29 ps | 4.96 ps | 5.12 ps | 4.13 ps | 5.34 ps | 4.26 ps |
| static_phase_error_nominal_ps | -1.09 | -1.24 | +0.84 | +0.84 | -0.61 | -0.66 |
| up_down_mismatch_pct (worst of TRIM 0, 17, 63) | 0.50 | 2.07 | 1.69 | 0.81 | 0.72 | 0.73 |
| kick_mismatch_pct | 19.3 | 18.95 | 21.16 | 21.75 | 18.8 | 18.67 |
| icp_ua | 43.12 | 43.13 | 67.63 | 67.50 | 54.36 | 54.43 |
| reset_pulse_ps | 58.53 | 58.53 | 32.76 | 32.76 | 43.06 | 43.06 |
| cp_power_uw | 46.02 | 45.84 | 81.72 | 81.55 | 61.58 | 61.42 |

At ss_hot every seed beyond 6 ps moved toward zero, those near zero moved by up to 2.3 ps either
way, and the spread about the nominal offset fell by a fifth at every corner. The row is now met
at all three corners, at ss_hot by only 0.09 ps (seed 2). The locked points hold UP and DN within
2.1 %, against the 5 % of the plan; the loss of headroom shows at TRIM 63 and 0.15 V at ss_hot
(0.50 to 2.07 %), while ff_cold improved (1.69 to 0.81 %). The crossings were not rerun. The model bench
at ss_hot on be9b9af (characterised, schematic) moved no row of the sign-off run of 78adbea
by more than 0.03 deg or 0.02 MHz: relock 358 to 402 ns, bandwidth 11.90 to 13.66 MHz, phase margin 58.18 deg
at least, cold start 3.17 us at most and a band drift margin of 13.6 % (against the old fixed edges
at 0.15 V and vdd - 0.15 V). The noise and loop benches were not run on it.

ASAP7 draws 20 nm gates only, so a 1 um mirror is drawn as a stack of 50 gates, as the 160 nm ones
were stacks of eight. The netlist simulates each as one long channel, and the kit's card need not
give a stack's current for a long channel, so the gain above rests on the long-channel model. A
check with the mirrors written out as stacks, at TRIM 63 and 0.15 V at ss_hot where the headroom is
least, has not been run.
