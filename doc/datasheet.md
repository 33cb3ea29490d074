# Boatswain-clock datasheet

Boatswain-clock is a 4.0 to 6.0 GHz integer-N ring PLL on ASAP7 at 0.7 V. It multiplies a
250 MHz reference by N = 16 to 24, locks in two steps (a digital frequency comparator with a
coarse pump, then the phase detector) and reads out its own frequency. This page is preliminary:
the design is schematic only, the noise budget is not built yet, and every figure names the run
that made it.

## Operating conditions

| parameter | value |
|---|---|
| supply | 0.70 V +-5% |
| temperature | -40 to 125 C |
| reference | 250 MHz, CMOS levels |
| divide ratio N | 16 to 24 (DIV register) |
| output | 4.0 to 6.0 GHz into 20 fF |
| process corners signed off | tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C, R +20%, C +10%), ff_cold (0.735 V, -40 C, R -20%, C -10%) |

## Pins of the analog top (spice/pll.sp)

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V and ground |
| REF | in | reference clock |
| CLKOUT | out | output clock |
| BAND[3:0] | in | ring band, 0 slowest |
| TRIM[5:0] | in | main pump current, Icp = Iu (8 + TRIM), Iu about 2 uA, TRIM 0 to 63 |
| P[3:0] | in | divider setting, N = 16 + P |
| UP2, DN2 | in | coarse pump into the filter capacitor |
| PFD_EN | in | enables the phase detector |
| PRESET | in | holds the loop filter at VMID |
| DIV_RST | in | holds the divider in reset |
| BIAS_EN | in | enables the references, the ring and so CLK8 |
| CLK8 | out | ring divided by 8, to the counter |
| PHOK | out | phase-window flag, sampled on the falling reference edge |
| VHI, VLO | out | VCTRL above 5/7 or below 2/7 of vdd (window detector, enabled by PFD_EN), read by the logic through synchronisers |

The logic's ports, its sequence and its register map are in rtl/README.md. The system sees
an APB3 slave on its own clock, and the status outputs LOCK, LOL (sticky), CAL_FAIL and REF_STOP.

## Lock sequence

After reset the bias and the ring start at once, so the watchdog runs even without a reference.
The loop filter is held at VMID while the comparator searches the band over 64-cycle windows. The
gain is then measured with the filter released: a 32-cycle coarse burst away from the target and a
64-cycle burst toward it, each followed by a window counted in half CLK8 periods, so the move spans
both sides of VMID and reads to better than 10% at every corner. Up to three dead-beat bursts (two
when the search ended on band 0) bring the count to the target, and the pump trim is set from the
gain so that Icp Kvco / N meets its target (TRIM = round(60 N / gain) - 8, STATUS.TRIM_CLAMPED when
it clamps at 0 or 63). The new trim is applied as soon as it is computed, while the detector is
still off, and hand-off comes at least 150 reference cycles after a changed trim, so that the
pump's DN servo has followed the new UP current. At hand-off the divider restarts on a reference
edge and the phase detector takes over. LOCK follows 80 consecutive cycles inside the phase window. A missed window only clears
LOCK and sets LOL; the loop recalibrates when the count is three or more off in two windows, when
LOCK has stayed clear for 256 cycles, after a ratio change and when a stopped reference returns. A
bus reset leaves the configuration and the loop alone.

In lock the band follows temperature and supply. When VHI or VLO has stayed high for 128
reference cycles with LOCK set, the logic steps the band by one toward the flag and the phase
detector pulls the loop in again; the step clears LOCK but not LOL. A step back needs both flags
low for a whole dwell, so one drift gives one step. STATUS.BAND_STEPS counts the steps,
STATUS.BAND_LIMIT reports a step that was due beyond band 0 or 15, and FORCE.NO_STEP turns the
band step off (rtl/README.md). The margin of the kept band over the drift is the project's own row
band_drift_margin, judged on the model with the drift that the ring drift study measured.

The cold-start and relock rows are judged on the real-number loop model around the logic, with
parameters from the block benches at each corner (the model bench). Their figures are in the
README's results table.

Note that the divider's first edge after a restart comes on the 14th input edge (divider bench),
so the phase detector starts from (N - 14) input cycles of phase error at every hand-off, about
1.2 ns at N = 20 (doc/notes/divider-restart-latency.md).

## Performance

The main figures, with the run that made each, are in the README's results table. A sign-off run
writes every row at every corner to build/signoff/pll/spec/table.md.

## Corner crossings

Each block's shortest bench was also run, outside CI, at the points between the sign-off corners
that the specification's ranges allow: slow devices at -40 C, fast devices at 125 C and 0.665 V,
and each corner's devices with the other corner's passives (`make crossings`). Every row that
gates is met at all four; only the stretch rows on relock time (262 to 414 ns against 250 ns,
model) and static phase error (10.4 to 14.4 ps against 10 ps at three crossings, schematic) miss
there, as they do at the corners. The pump current and bandwidth hold with the codes of a cold
start kept from -40 to 125 C: bandwidth 7.15 to 14.7 MHz and phase margin 56.9 deg or more
(model). The table, with the run of each figure, is in doc/notes/crossings.md.

## Wire-load study

No block is drawn, so every wire load in the netlists and benches (0.15 fF on a local net, 0.5 fF
between blocks, 2 fF on REF and CLKOUT) scales with the parameter `wire`. `make wire-study` runs
every bench at wire = 2 (the loop bench at tt only) beside the same bench at wire = 1, and gives
each row's margin at both. Figures are from the schematic (transistors), except the model
bench's, which come from the real-number model with parameters measured on the schematic at the
same point. How the study runs is in doc/wire_study.md.

<!-- table: written by scripts/wire_study.py --table (build/wire_study/table.md) -->

Wire study, table written 2026-12-21 18:17 UTC

| corner | bench | figure (rows) | limit | wire 1 | margin | run | wire 2 | margin | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 2.67 | 1.33 | r1 | 2.646 | 1.354 | r2 |
| tt | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 8.983 | 2.983 | r1 | 8.569 | 2.569 | r2 |
| tt | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 10.06 | 8.06 | r1 | 10.74 | 8.742 | r2 |
| ss_hot | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 1.908 | 2.092 | r1 | 1.892 | 2.108 | r3 |
| ss_hot | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 6.617 | 0.6168 | r1 | 6.308 | 0.3084 | r3 |
| ss_hot | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 6.929 | 4.929 | r1 | 7.395 | 5.395 | r3 |
| ff_cold | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 3.654 | 0.3455 | r1 | 3.62 | 0.3798 | r4 |
| ff_cold | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 11.93 | 5.927 | r1 | 11.39 | 5.389 | r4 |
| ff_cold | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 14.94 | 12.94 | r1 | 15.89 | 13.89 | r4 |
| tt | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r5 |
| tt | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r5 |
| ss_hot | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r5 |
| ss_hot | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r5 |
| ff_cold | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r6 |
| ff_cold | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r6 |
| tt | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 9.127 | 0.873 | r1 | 10.32 | -0.32 | r7 |
| ss_hot | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 12.28 | -2.28 | r1 | 11.66 | -1.66 | r7 |
| ff_cold | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 10.88 | -0.88 | r1 | 12.04 | -2.04 | r7 |
| tt | model | cold_start_us (cold_start) | <= 4 us | 3.135 (worst of 8) | 0.8645 | r1 | 3.135 (worst of 9) | 0.8645 | r8 |
| tt | model | relock_ns (relock) | <= 500 ns | 334 (worst of 8) | 166 | r1 | 338 (worst of 18) | 162 | r8 |
| tt | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 334 (worst of 8) | -84 | r1 | 338 (worst of 18) | -88 | r8 |
| tt | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 9.737 (worst of 9) | 3.737 | r1 | 9.243 (worst of 9) | 3.243 | r8 |
| tt | model | phase_margin_deg (phase_margin) | >= 50 deg | 60.9 (worst of 9) | 10.9 | r1 | 60.98 (worst of 9) | 10.98 | r8 |
| tt | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1289 (worst of 18) | 0.3711 | r1 | 0.1344 (worst of 18) | 0.3656 | r8 |
| tt | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r8 |
| tt | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 21.2 | 21.2 | r1 | 12.21 | 12.21 | r8 |
| ss_hot | model | cold_start_us (cold_start) | <= 4 us | 3.175 (worst of 8) | 0.8245 | r1 | 3.179 (worst of 9) | 0.8205 | r9 |
| ss_hot | model | relock_ns (relock) | <= 500 ns | 390 (worst of 8) | 110 | r1 | 418 (worst of 18) | 82 | r9 |
| ss_hot | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 390 (worst of 8) | -140 | r1 | 418 (worst of 18) | -168 | r9 |
| ss_hot | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 13.62 (worst of 9) | 6.376 | r1 | 11.54 (worst of 9) | 5.539 | r9 |
| ss_hot | model | phase_margin_deg (phase_margin) | >= 50 deg | 58.3 (worst of 9) | 8.296 | r1 | 59.04 (worst of 9) | 9.042 | r9 |
| ss_hot | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1455 (worst of 18) | 0.3545 | r1 | 0.1559 (worst of 18) | 0.3441 | r9 |
| ss_hot | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r9 |
| ss_hot | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 10.41 | 10.41 | r1 | 4.544 | 4.544 | r9 |
| ff_cold | model | cold_start_us (cold_start) | <= 4 us | 3.392 (worst of 8) | 0.6085 | r1 | 3.32 (worst of 9) | 0.6805 | r10 |
| ff_cold | model | relock_ns (relock) | <= 500 ns | 258 (worst of 6) | 242 | r1 | 258 (worst of 18) | 242 | r10 |
| ff_cold | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 258 (worst of 6) | -8 | r1 | 258 (worst of 18) | -8 | r10 |
| ff_cold | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 9.53 (worst of 9) | 3.53 | r1 | 9.596 (worst of 9) | 3.596 | r10 |
| ff_cold | model | phase_margin_deg (phase_margin) | >= 50 deg | 59.48 (worst of 9) | 9.478 | r1 | 59.49 (worst of 9) | 9.492 | r10 |
| ff_cold | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1196 (worst of 18) | 0.3804 | r1 | 0.149 (worst of 18) | 0.351 | r10 |
| ff_cold | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r10 |
| ff_cold | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 13.62 | 13.62 | r1 | 27.07 | 27.07 | r10 |
| tt | loop | lock_error_ps (lock_typical, lock) | <= 10 ps | 0.3629 | 9.637 | r1 | 0.579 | 9.421 | r11 |
| tt | loop | count_error (transistor_count) | <= 0 | 0 | 0 | r1 | 0 | 0 | r11 |
| tt | loop | correction_sign (correction_sign) | >= 1 | 1 | 0 | r1 | 1 | 0 | r11 |
| tt | loop | acquisition_lock_error_ps (acquisition_lock) | <= 10 ps | 0.7565 | 9.243 | r1 | 0.519 | 9.481 | r11 |
| tt | loop | spur_dbc (reference_spur) | <= -30 dBc | -65.34 | 35.34 | r1 | -63.06 | 33.06 | r11 |
| tt | loop | power_mw (power) | <= 20 mW | 0.5742 | 19.43 | r1 | 0.5988 | 19.4 | r11 |
| tt | loop | model_error_pct (model_agreement) | <= 20 % | 13.04 | 6.958 | r1 | 10.78 | 9.218 | r11 |

- r1: sign-off run of commit 1a530c0
- r2: commit 319adc3, 2026-12-21 14:14 UTC
- r3: commit 319adc3, 2026-12-21 14:27 UTC
- r4: commit 319adc3, 2026-12-21 14:41 UTC, with local changes to benches/loop.py
- r5: commit fb90674, 2026-12-21 15:38 UTC, with local changes to signoff/pending
- r6: commit fb90674, 2026-12-21 15:45 UTC, with local changes to signoff/pending
- r7: commit fb90674, 2026-12-21 15:48 UTC, with local changes to signoff/pending
- r8: commit fb90674, 2026-12-21 15:51 UTC, with local changes to signoff/pending
- r9: commit 9d48548, 2026-12-21 16:02 UTC
- r10: commit cbcb310, 2026-12-21 16:12 UTC
- r11: commit 2a3a53f, 2026-12-21 15:02 UTC

<!-- end of table -->

## Power by block

From the block benches at tt in the sign-off run of commit 1a530c0 (.ci/run on a clean clone),
transistors (schematic) with junction areas; the loop figure is the whole analog top.

| block | power | bench |
|---|---|---|
| bias (with the currents it delivers) | 48.9 uW | ring bench, band 9 at mid control, 5.06 GHz |
| V-to-I | 60.2 uW | same run |
| ring | 294 uW | same run |
| VCO buffer | 16.2 uW | same run |
| divider, worst ratio | 24.0 uW | divider bench, 6 GHz |
| prescaler | 8.5 uW | same run |
| output buffer into 22 fF | 88.5 uW | same run |
| phase detector | 3.0 uW | pfdcp bench, 250 MHz |
| charge pump, TRIM 17 | 61.6 uW | pfdcp bench, 250 MHz, with the servo's 2 uA tails and the DN gate's 1 pF |
| whole analog top, locked at 5 GHz | 0.574 mW | loop bench transistor run, last 32 cycles |

The whole top draws far less than the 20 mW limit and the plan's 3.5 mW budget, mostly because the
ring runs on about 0.4 mA; the noise bench, not built yet, will tell whether that current is
enough for the jitter row.

## Design pages

| page | contents |
|---|---|
| doc/vco.md | bias, V-to-I, ring and buffer, the ring bench |
| doc/phase_detector_pump.md | phase detector, charge pump and loop filter, the pump characterisation |
| doc/dividers.md | 2/3 chain, prescaler and output buffer, the divider bench |
| rtl/README.md | the control logic and its registers |
| doc/design_review.rst | the review of the plan and what covers each finding |
| doc/notes/ | every design failure met so far, with its cause and fix |
