# Boatswain-clock datasheet

Boatswain-clock is the general clock generator of a system on chip: an integer-N charge-pump PLL
on ASAP7 at 0.7 V that multiplies a 250 MHz reference by N = 16 to 24 into a 4.0 to 6.0 GHz clock.
The oscillator is a three-stage current-starved ring with sixteen switched-capacitor bands. Lock
comes in two steps. A digital frequency comparator counts the ring through a divide-by-8
prescaler, picks the band, measures the loop gain and steers a coarse pump until the count
matches, and then the phase-frequency detector and the main pump take over. The same counter
reads out the frequency for the system, and a window detector on the control voltage lets the
logic step the band by one when temperature or supply carries the ring out of its band in lock.

The design is schematic only. No block is drawn, so no figure comes from an extracted layout; the
logic alone goes through the kit's OpenROAD flow. Every figure on this page names the run that
made it and says whether it comes from the schematic, the loop model or an estimate.

## Block diagram

```
              +------------------------------- analog top (spice/pll.sp) --------------------------------+
 REF 250 MHz -+-> PFD --UP/DN--> CP --> LPF --VCTRL--> V2I --VSP/VSN--> RING --> VCOBUF -+--> OUTBUF ----+--> CLKOUT
              |    ^ DIV         ^ UP2/DN2, TRIM   |                      ^ BAND          +--> DIVIDER 2/3 chain --> DIV
              |    | PHOK        |                 +--> VWIN (VHI, VLO)    |               +--> PRESCALER /8 --> CLK8
              +----|-------------|--------------------------|--------------|---------------------------+
                   v             |                          v              |
              LOGIC (pll_ctrl): sequencer, frequency comparator, trim, lock detector, band step, monitor (REF);
                                Gray counters and REF watchdog (CLK8); APB registers (PCLK)
```

## Operating conditions

| parameter | value |
|---|---|
| supply | 0.70 V, +-5 % |
| temperature | -40 to 125 C |
| reference | 250 MHz, CMOS levels |
| divide ratio N | 16 to 24 (DIV register) |
| output | 4.0 to 6.0 GHz into 20 fF |
| corners signed off | tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C, R +20 %, C +10 %), ff_cold (0.735 V, -40 C, R -20 %, C -10 %) |

## Ports

The system sees the ports of the logic and the output clock. The analog top's own pins, between
the logic and the analog blocks, follow.

| port | direction | clock | function |
|---|---|---|---|
| VDD, VSS | supply | | 0.7 V and ground |
| REF | in | | reference clock, 250 MHz |
| CLKOUT | out | | output clock, 4.0 to 6.0 GHz |
| pclk | in | | register bus clock |
| rst_n | in | async | PLL reset, active low; the bias and ring start at its release |
| presetn | in | async | bus reset, active low, bus interface only |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | pclk | APB3 |
| prdata[31:0], pready, pslverr | out | pclk | APB3, PREADY always high |
| lock | out | REF | phase locked, 80 consecutive cycles in the phase window with the last 64-cycle count within LOCK_TOL |
| lol | out | REF | loss of lock, sticky until cleared in STATUS |
| cal_fail | out | REF | calibration failed |
| ref_stop | out | CLK8 | no REF edge for 32 CLK8 cycles |

### Pins of the analog top (spice/pll.sp)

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

## Registers

Offsets are byte addresses. An access to an offset above 0x18, a DIV write outside 16..24, or a THRESH write with RECAL_TOL not above LOCK_TOL + 1, gets PSLVERR and changes nothing.

| offset | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 ENABLE | RW | 1 | 0 holds the loop in reset with the bias off |
| | | 1 RECAL | W | | 1 restarts calibration |
| 0x04 | DIV | 4:0 N | RW | 20 | divide ratio, 16 to 24 |
| 0x08 | FORCE | 0 BAND_EN | RW | 0 | skip the band search and start acquisition from BAND |
| | | 1 TRIM_EN | RW | 0 | apply the forced TRIM instead of the computed trim, when the next calibration sets it |
| | | 2 NO_RECAL | RW | 0 | no recalibration from window counts or the unlock timer |
| | | 3 NO_STEP | RW | 0 | no band step in lock |
| | | 7:4 BAND | RW | 0 | forced band |
| | | 13:8 TRIM | RW | 0 | forced trim |
| 0x0C | STATUS | 0 LOCK | R | 0 | |
| | | 1 LOL | R, W1C | 0 | loss of lock, sticky |
| | | 2 CAL_FAIL | R | 0 | |
| | | 3 REF_STOP | R | 0 | |
| | | 4 FREQ_VALID | R | 0 | FREQ holds a full window |
| | | 5 OUT_OF_RANGE | R | 0 | FREQ further than RANGE_TOL from 32N |
| | | 6 TRIM_CLAMPED | R | 0 | the last computed TRIM was clamped to 0 or 63 |
| | | 7 BAND_LIMIT | R | 0 | a band step was due at band 0 or 15, since hand-off |
| | | 11:8 STATE | R | 0 | sequencer state |
| | | 15:12 BAND_STEPS | R | 0 | band steps since hand-off, saturating at 15 |
| | | 16 STEPPED | R, W1C | 0 | a band step since the bit was last cleared, sticky |
| 0x10 | CODES | 3:0 BAND, 13:8 TRIM, 19:16 P, 31:20 GAIN | R | 8, 17, 4, 0 | codes in use, and the gain move in half-counts |
| 0x14 | FREQ | 11:0 COUNT, 16 VALID, 17 OUT_OF_RANGE | R | 0 | CLK8 cycles in the last 256 REF cycles (f = COUNT x 7.8125 MHz) |
| 0x18 | THRESH | 3:0 LOCK_TOL | RW | 1 | counts, for hand-off and LOCK |
| | | 7:4 RECAL_TOL | RW | 3 | counts, for recalibration, at least LOCK_TOL + 2 |
| | | 15:8 RANGE_TOL | RW | 8 | counts over 256 cycles, for OUT_OF_RANGE |

The sequencer states read in STATUS.STATE are listed in rtl/README.md.

## Operating modes

**Cold start.** At reset release the bias and ring start at once, so the REF watchdog works even
without a reference. The loop filter is held at VMID while the comparator searches the sixteen
bands with 32-cycle windows, and every later window counts 64 cycles. The gain is then measured with two coarse-pump bursts, up to three
dead-beat bursts bring the count to the target, and the main pump's trim is set from the gain
(TRIM = round(60 N / gain) - 8) so that the bandwidth (open-loop unity gain) stays at 6 to 20 MHz at every corner and
ratio. The trim is applied while the phase detector is still off. Hand-off waits until a changed
trim has stood 150 reference cycles, then the divider restarts on a reference edge and the phase
detector takes over. LOCK follows 80 consecutive cycles in the phase window, once a tracking window has counted the frequency within the lock tolerance. The whole sequence
takes 2.4 to 2.9 us in the model bench of the sign-off run of ed4f39e (cold_start below).

**Tracking.** In lock the band follows temperature and supply. When the window detector's VHI or
VLO flag has stayed high for 128 reference cycles with LOCK set, the logic steps the band by one
toward the flag and the phase detector pulls the loop in. The step itself leaves LOCK alone. LOCK holds when the phase stays in its window through the step, and a step that costs the phase window, as a step of 3 to 7 % normally does, clears LOCK and sets LOL. Every step sets STATUS.STEPPED, which stays set until a 1 is written to it.
STATUS.BAND_STEPS counts the steps, STATUS.BAND_LIMIT reports a step that was due beyond band 0
or 15, and FORCE.NO_STEP turns the band step off.

**Loss of lock and recalibration.** A missed phase window, or a tracking window outside the lock tolerance, clears LOCK and sets LOL, and the loop
pulls in with its codes kept (relock below). The logic recalibrates from the band search when two
windows are three or more counts off, when LOCK has stayed clear for 256 cycles, after a write of
CTRL.RECAL or of a new N, and when a stopped reference returns. A bus reset leaves the loop alone.

**Forced codes.** FORCE.BAND_EN and FORCE.TRIM_EN start acquisition from a given band or apply a
given trim, for bring-up.

**Frequency monitor.** FREQ counts CLK8 over 256 reference cycles (f = COUNT x 7.8125 MHz) and
flags a count further than THRESH.RANGE_TOL from 32 N.

Note that the divider's first edge after a restart comes on its 15th input edge at tt and ss_hot
and its 14th at ff_cold (the loop bench's characterisation in the sign-off run of commit 78adbea,
schematic), so the phase detector starts from N - 15 or N - 14 input cycles of phase error at
every hand-off, 1.0 to 1.2 ns at N = 20 and 5 GHz (doc/notes/divider-restart-latency.md).

## Performance

Each row of the specification at each corner, with the margin of its worst value. The transistor
rows come from the schematic netlists of spice/ with junction areas on every device, in ngspice
with the kit's BSIM-CMG models. The model rows come from the real-number loop model around the
logic, with parameters measured on the schematic at the same corner. The jitter comes from the
noise bench, which combines simulated sensitivities with device noise (doc/noise.md), so it is an
estimate.

<!-- results: written by scripts/results_table.py -->

Every figure below comes from commit 0364b33. A blank cell was not measured, and signoff/pending says why. Where a bench prints a row's figure several times at one corner (once a ratio, say), the cell gives the worst of them. The margin is the distance inside the limit of the value nearest it, in the row's unit, negative outside.

| row | limit | tt | ss_hot | ff_cold | unit | worst margin | source |
|---|---|---|---|---|---|---|---|
| range_low | <= 4.0 | 2.625 | 1.881 | 3.595 | GHz | 0.405 at ff_cold | transistors, ring bench, without mismatch |
| range_high | >= 6.0 | 9.294 | 6.853 | 12.24 | GHz | 0.853 at ss_hot | transistors, ring bench, without mismatch |
| band_overlap | >= 2 | 7.316 | 4.504 | 11.67 | % | 2.5 at ss_hot | transistors, ring bench, without mismatch |
| range_low_wire2 | <= 4.0 (stretch) | 2.602 | 1.866 | 3.563 | GHz | 0.437 at ff_cold wire=2 | transistors, ring bench, without mismatch |
| range_high_wire2 | >= 6.0 (stretch) | 8.87 | 6.537 | 11.7 | GHz | 0.537 at ss_hot wire=2 | transistors, ring bench, without mismatch |
| band_overlap_wire2 | >= 2 (stretch) | 8.373 | 5.472 | 12.86 | % | 3.47 at ss_hot wire=2 | transistors, ring bench, without mismatch |
| range_high_slow_cold | >= 6.0 |  | 7.01 |  | GHz | 1.01 at ss_hot temp=-40 | transistors, ring bench, without mismatch |
| band_overlap_slow_cold | >= 2 |  | 4.836 |  | % | 2.84 at ss_hot temp=-40 | transistors, ring bench, without mismatch |
| range_low_fast_hot | <= 4.0 |  |  | 3.401 | GHz | 0.599 at ff_cold temp=125 vdd=0.665 | transistors, ring bench, without mismatch |
| band_overlap_fast_hot | >= 2 |  |  | 6.728 | % | 4.73 at ff_cold temp=125 vdd=0.665 | transistors, ring bench, without mismatch |
| divider_speed | >= 6.0 | 9 | 9 | 9 | GHz | 3 at tt | transistors, divider bench |
| prescaler_speed | >= 6.0 | 14 | 14 | 14 | GHz | 8 at tt | transistors, divider bench |
| lock_typical | <= 10 | 0.8555 |  |  | ps | 9.14 at tt | loop bench transistor run, every block transistors |
| lock | <= 10 | 0.8555 | 1.599 | 0.0715 | ps | 8.4 at ss_hot | loop bench transistor run, every block transistors |
| transistor_count | <= 0 | 0 | 0 | 0 |  | 0 at tt | transistors, loop bench |
| correction_sign | >= 1 | 1 | 1 | 1 |  | 0 at tt | transistors, loop bench |
| acquisition_lock | <= 10 | 0.09461 | 0.001797 | 0.05972 | ps | 9.91 at tt | loop bench settling run: ring and dividers modelled in phase, other blocks transistors |
| reference_spur | <= -30 | -63 | -59.48 | -84.98 | dBc | 29.5 at ss_hot | transistors, loop bench |
| power | <= 20 | 1.327 |  |  | mW | 18.7 at tt | transistors, loop bench |
| power_all_corners | printed (stretch) | 1.327 | 1.035 | 1.829 | mW |  | transistors, loop bench |
| model_agreement | <= 20 | 5.683 | 1.709 | 4.254 | % | 14.3 at tt | loop bench: transistor run against the model started from its state |
| cold_start | <= 4.0 | 2.667 (worst of 9) | 2.643 (worst of 8) | 2.92 (worst of 7) | us | 1.08 at ff_cold | model bench: the real-number model with this corner's block parameters |
| relock | <= 500 | 334 (worst of 9) | 398 (worst of 8) | 254 (worst of 5) | ns | 102 at ss_hot | model bench: the real-number model with this corner's block parameters |
| relock_fast | <= 250 (stretch) | 334 (worst of 9) | 398 (worst of 8) | 254 (worst of 5) | ns | -148 at ss_hot | model bench: the real-number model with this corner's block parameters |
| bandwidth (open-loop unity gain) | >= 6 and <= 20 | 11.16 (worst of 9) | 14.69 (worst of 9) | 9.76 (worst of 9) | MHz | 3.76 at ff_cold | model bench: the real-number model with this corner's block parameters |
| phase_margin | >= 50 | 60.41 (worst of 9) | 56.85 (worst of 9) | 59.53 (worst of 9) | deg | 6.85 at ss_hot | model bench: the real-number model with this corner's block parameters |
| monitor | <= 0.5 | 0.1066 (worst of 17) | 0.1052 (worst of 18) | 0.1455 (worst of 18) | % | 0.354 at ff_cold | model bench: the real-number model with this corner's block parameters |
| jitter | <= 4 | 3.236 |  |  | ps | 0.764 at tt | noise bench: sensitivities simulated on transistors, device noise from .noise (an estimate) |
| jitter_all_corners | printed (stretch) | 3.236 | 3.239 | 3.313 | ps |  | noise bench: sensitivities simulated on transistors, device noise from .noise (an estimate) |
| static_phase_error | <= 10 (stretch) | 8.204 | 9.859 | 8.96 | ps | 0.141 at ss_hot | transistors, pfdcp bench, worst of 20 seeds with 15 mV sigma threshold mismatch on every device of the detector and pump |
| logic_bench | <= 0 | 0 |  |  |  | 0 at tt | RTL testbench around the model with the tt parameter file |
| calibration_failure | >= 1 | 1 |  |  |  | 0 at tt | RTL testbench around the model with the tt parameter file |
| reset_unknowns | <= 0 | 0 |  |  |  | 0 at tt | RTL testbench around the model with the tt parameter file |
| routing | <= 0 | 0 |  |  |  | 0 at tt | the logic through the kit's OpenROAD flow, routed, slow and fast Liberty |
| setup_slack | >= 0 | 0.2241 |  |  | ns | 0.224 at tt | the logic through the kit's OpenROAD flow, routed, slow and fast Liberty |
| hold_slack | >= 0 | 0.01982 |  |  | ns | 0.0198 at tt | the logic through the kit's OpenROAD flow, routed, slow and fast Liberty |
| timing_derate | >= 5 | 5 |  |  | % | 0 at tt | the logic through the kit's OpenROAD flow, routed, slow and fast Liberty |
| range_low_seeds | <= 4.0 | 4.34 (worst of 20) | 2.766 (worst of 20) | 7.032 (worst of 20) | GHz | -3.03 at ff_cold | transistors, seeded ring bench, 15 mV sigma threshold mismatch on every device |
| range_high_seeds | >= 6.0 | 5.564 (worst of 20) | 4.234 (worst of 20) | 7.441 (worst of 20) | GHz | -1.77 at ss_hot | transistors, seeded ring bench, 15 mV sigma threshold mismatch on every device |
| band_overlap_seeds | >= 2 | -1119 (worst of 20) | -897.8 (worst of 20) | -4.597 (worst of 20) | % | -1.12e+03 at tt | transistors, seeded ring bench, 15 mV sigma threshold mismatch on every device |
| ring_runs_seeds | <= 0 | 1 (worst of 2) | 1 (worst of 2) | 0 |  | -1 at tt | transistors, seeded ring bench, 15 mV sigma threshold mismatch on every device |
| model_assertions | <= 0 | 0 | 0 | 0 |  | 0 at tt | model bench: the real-number model with this corner's block parameters |
| band_drift_margin | >= 0 | 3.691 | -14.92 | -0.7975 | % | -14.9 at ss_hot | model bench: the real-number model with this corner's block parameters |
| band_drift_relocks | <= 0 | 0 | 0 | 0 |  | 0 at tt | model bench: the real-number model with this corner's block parameters |
| band_drift_recalibrations | <= 0 | 0 | 0 | 0 |  | 0 at tt | model bench: the real-number model with this corner's block parameters |
| band_drift_reversals | <= 0 | 0 | 0 | 0 |  | 0 at tt | model bench: the real-number model with this corner's block parameters |
| band_drift_losses | <= 0 | 0 | 0 | 0 |  | 0 at tt | model bench: the real-number model with this corner's block parameters |
| band_drift_relock | <= 820 | 528 | 560 | 476 | ns | 260 at ss_hot | model bench: the real-number model with this corner's block parameters |

<!-- end of results -->

## Plots

| plot | contents | made by |
|---|---|---|
| doc/plots/tuning_curves.png | frequency against VCTRL for the sixteen bands, schematic | scripts/plot_tuning.py on the ring bench at tt, sign-off run of commit 01c217a |
| doc/plots/lock_transient.png | phase error after hand-off in the settling run, and after a 1 ns reference step in the transistor run beside the model | scripts/plot_lock.py on the loop bench at tt, sign-off run of commit 01c217a |
| doc/plots/lock_map.png | lock time against initial phase and frequency error, codes kept, model | `make lock-map` with the tt parameter file of commit f6bef9e |
| doc/plots/phase_noise.png | phase noise by source, an estimate from the schematic | scripts/plot_noise.py on the noise bench at tt, sign-off run of commit 01c217a |

## Wire-load study

No block is drawn, so every wire load in the netlists and benches (0.15 fF on a local net, 0.5 fF
between blocks, 2 fF on REF and CLKOUT) scales with the parameter `wire`. `make wire-study` runs
every bench at wire = 2 (the loop bench at tt only) beside the same bench at wire = 1, and gives
each row's margin at both. Figures are from the schematic, except the model bench's, which come
from the loop model with parameters measured on the schematic at the same point. How the study
runs is in doc/wire_study.md. The wire = 1 side is the sign-off run of commit 78adbea, and the
wire = 2 side was run on the same netlists and benches (the later commits named in the legend
changed no circuit or bench). The jitter's other corners are printed only, so the table gives it at tt.
Later commits changed the ring, the bias and the pump's servo mirrors, so the table describes the
design of 78adbea, and where its figures differ from the results table above, the results table
gives the present design. Its bandwidth_mhz is the open-loop unity-gain frequency.

<!-- table: written by scripts/wire_study.py --table (build/wire_study/table.md) -->

Wire study, table written 2026-12-22 21:32 UTC

| corner | bench | figure (rows) | limit | wire 1 | margin | run | wire 2 | margin | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 2.624 | 1.376 | r1 | 2.602 | 1.398 | r2 |
| tt | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 8.898 | 2.898 | r1 | 8.486 | 2.486 | r2 |
| tt | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 10.21 | 8.213 | r1 | 10.85 | 8.845 | r2 |
| ss_hot | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 1.866 | 2.134 | r1 | 1.851 | 2.149 | r2 |
| ss_hot | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 6.548 | 0.548 | r1 | 6.241 | 0.2408 | r2 |
| ss_hot | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 7.347 | 5.347 | r1 | 7.922 | 5.922 | r2 |
| ff_cold | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 3.61 | 0.3899 | r1 | 3.577 | 0.4227 | r2 |
| ff_cold | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 11.79 | 5.793 | r1 | 11.26 | 5.263 | r2 |
| ff_cold | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 14.92 | 12.92 | r1 | 15.78 | 13.78 | r2 |
| tt | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r2 |
| tt | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r2 |
| ss_hot | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r2 |
| ss_hot | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r2 |
| ff_cold | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r2 |
| ff_cold | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r2 |
| tt | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 9.127 | 0.873 | r1 | 10.32 | -0.32 | r2 |
| ss_hot | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 12.28 | -2.28 | r1 | 11.66 | -1.66 | r3 |
| ff_cold | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 10.88 | -0.88 | r1 | 12.04 | -2.04 | r4 |
| tt | model | cold_start_us (cold_start) | <= 4 us | 3.111 (worst of 7) | 0.8885 | r1 | 3.139 (worst of 9) | 0.8605 | r5 |
| tt | model | relock_ns (relock) | <= 500 ns | 338 (worst of 7) | 162 | r1 | 330 (worst of 18) | 170 | r5 |
| tt | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 338 (worst of 7) | -88 | r1 | 330 (worst of 18) | -80 | r5 |
| tt | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 10.4 (worst of 9) | 4.401 | r1 | 11.11 (worst of 9) | 5.111 | r5 |
| tt | model | phase_margin_deg (phase_margin) | >= 50 deg | 60.74 (worst of 9) | 10.74 | r1 | 60.98 (worst of 9) | 10.98 | r5 |
| tt | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1455 (worst of 18) | 0.3545 | r1 | 0.1455 (worst of 18) | 0.3545 | r5 |
| tt | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r5 |
| tt | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 19.78 | 19.78 | r1 | 12.22 | 12.22 | r5 |
| ss_hot | model | cold_start_us (cold_start) | <= 4 us | 3.167 (worst of 8) | 0.8325 | r1 | 3.167 (worst of 9) | 0.8325 | r6 |
| ss_hot | model | relock_ns (relock) | <= 500 ns | 402 (worst of 8) | 98 | r1 | 414 (worst of 18) | 86 | r6 |
| ss_hot | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 402 (worst of 8) | -152 | r1 | 414 (worst of 18) | -164 | r6 |
| ss_hot | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 11.88 (worst of 9) | 5.88 | r1 | 11.2 (worst of 9) | 5.204 | r6 |
| ss_hot | model | phase_margin_deg (phase_margin) | >= 50 deg | 58.21 (worst of 9) | 8.209 | r1 | 58.75 (worst of 9) | 8.753 | r6 |
| ss_hot | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1226 (worst of 18) | 0.3774 | r1 | 0.1794 (worst of 18) | 0.3206 | r6 |
| ss_hot | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r6 |
| ss_hot | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 13.6 | 13.6 | r1 | 7.904 | 7.904 | r6 |
| ff_cold | model | cold_start_us (cold_start) | <= 4 us | 3.344 (worst of 8) | 0.6565 | r1 | 3.32 (worst of 9) | 0.6805 | r7 |
| ff_cold | model | relock_ns (relock) | <= 500 ns | 254 (worst of 5) | 246 | r1 | 258 (worst of 18) | 242 | r7 |
| ff_cold | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 254 (worst of 5) | -4 | r1 | 258 (worst of 18) | -8 | r7 |
| ff_cold | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 9.78 (worst of 9) | 3.78 | r1 | 9.625 (worst of 9) | 3.625 | r7 |
| ff_cold | model | phase_margin_deg (phase_margin) | >= 50 deg | 59.54 (worst of 9) | 9.536 | r1 | 59.47 (worst of 9) | 9.465 | r7 |
| ff_cold | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1618 (worst of 17) | 0.3382 | r1 | 0.1226 (worst of 18) | 0.3774 | r7 |
| ff_cold | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r7 |
| ff_cold | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 26.63 | 26.63 | r1 | 28.1 | 28.1 | r7 |
| tt | loop | lock_error_ps (lock_typical, lock) | <= 10 ps | 0.8723 | 9.128 | r1 | 0.6472 | 9.353 | r8 |
| tt | loop | count_error (transistor_count) | <= 0 | 0 | 0 | r1 | 0 | 0 | r8 |
| tt | loop | correction_sign (correction_sign) | >= 1 | 1 | 0 | r1 | 1 | 0 | r8 |
| tt | loop | acquisition_lock_error_ps (acquisition_lock) | <= 10 ps | 1.029 | 8.971 | r1 | 0.06955 | 9.93 | r8 |
| tt | loop | spur_dbc (reference_spur) | <= -30 dBc | -62.19 | 32.19 | r1 | -63.15 | 33.15 | r8 |
| tt | loop | power_mw (power) | <= 20 mW | 1.332 | 18.67 | r1 | 1.37 | 18.63 | r8 |
| tt | loop | model_error_pct (model_agreement) | <= 20 % | 9.662 | 10.34 | r1 | 7.757 | 12.24 | r8 |
| tt | noise | rj_ps (jitter) | <= 4 ps | 3.134 | 0.866 | r1 | 3.14 | 0.86 | r3 |

- r1: sign-off run of commit 78adbea
- r2: commit 0f2d81d, 2026-12-22 20:57 UTC
- r3: commit b10d00a, 2026-12-22 21:02 UTC
- r4: commit b10d00a, 2026-12-22 21:04 UTC
- r5: commit b10d00a, 2026-12-22 21:09 UTC
- r6: commit b10d00a, 2026-12-22 21:11 UTC
- r7: commit 3b0dff7, 2026-12-22 21:13 UTC
- r8: commit 3b0dff7, 2026-12-22 21:14 UTC
- r9: commit b10d00a, 2026-12-22 21:06 UTC

<!-- end of table -->

## Corner crossings

Each block's shortest bench was also run at the points between the sign-off corners that the
specification's ranges allow: slow devices at -40 C, fast devices at 125 C and 0.665 V, and each
corner's devices with the other corner's passives (`make crossings`). Every row that gates is met
at all four. The table, with the run of each figure, is in doc/notes/crossings.md. Those runs
predate the wider V-to-I and ring reference, and the crossings have not been run since.

## Power by block

From the block benches at tt in the sign-off run of commit 78adbea (.ci/run on a clean clone),
transistors (schematic) with junction areas; the loop figure is the whole analog top.

| block | power | bench |
|---|---|---|
| bias (with the currents it delivers) | 150 uW | ring bench, band 9 at mid control, 5.00 GHz |
| V-to-I | 720 uW | same run |
| ring | 292 uW | same run |
| VCO buffer | 16.2 uW | same run |
| divider, worst ratio | 24.0 uW | divider bench, 6 GHz |
| prescaler | 8.5 uW | same run |
| output buffer into 22 fF | 88.5 uW | same run |
| phase detector | 3.0 uW | pfdcp bench, 250 MHz |
| charge pump, TRIM 17 | 61.6 uW | pfdcp bench, 250 MHz |
| whole analog top, locked at 5 GHz | 1.33 mW | loop bench transistor run, last 32 cycles |

The V-to-I carries twelve times the ring reference's first current, because its mirrors set the
jitter (doc/notes/noise-v2i-bias.md). The whole top still draws far less than the 20 mW limit.

## What is simulated and what is estimated

| part | how it is judged |
|---|---|
| bias, V-to-I, ring, buffers, dividers, phase detector, pumps, filter, window detector | schematic netlists with junction areas, in ngspice at every corner |
| lock after a phase step, spur, power | the whole analog top on transistors with the logic in co-simulation (loop bench transistor run) |
| cold start, relock, bandwidth, phase margin, monitor | the real-number loop model around the logic, with parameters from the block benches at the same corner |
| acquisition in the settling run | every block on transistors but the ring and dividers, which are modelled from the ring bench's curves |
| jitter | an estimate: the ring's impulse sensitivity and the loop's transfer simulated, device noise from .noise at the cycle's bias points (ngspice has no periodic noise analysis) |
| static phase error | the detector and pumps on transistors with threshold mismatch by seed |
| logic timing and routing | the logic through the kit's OpenROAD flow, routed, timed at the slow and fast Liberty corners |
| layout of the analog blocks | not drawn; wire loads are estimates, studied at twice their value |

## Known limits

Figures from the sign-off run of ed4f39e (schematic) unless a row says otherwise.

| limit | effect | where it stands |
|---|---|---|
| supply pushing of 6.6, 5.5 and 7.1 GHz/V at tt, ss_hot and ff_cold (band 8, mid control), 8.1 at the fast and hot crossing | a kept band drifts by -6.8 to +6.0 % over 5 % of supply and -40 to 125 C (ring drift study at tt, commit 3fa70d3), which steps the band in lock at ss_hot and ff_cold at N = 20; every step relocks without a recalibration (model) | band_drift_margin is missed at ss_hot and ff_cold (doc/notes/model-drift-margin.md) |
| threshold mismatch in the ring reference | IRING spreads by 34 to 37 % (one sigma, 20 seeds, ring bench of the sign-off run of 0364b33 at each corner, with 15 mV scaled by the square root of fins times length, gentler than the specification's 15 mV per device), and every band with it | with the specification's 15 mV on every device, the worst of 20 seeds puts band 0 at 0.15 V at 4.34 GHz at tt and 7.03 GHz at ff_cold, and band 15 at vdd - 0.15 V at 5.56 GHz at tt and 4.23 GHz at ss_hot, so range_low_seeds fails at tt and ff_cold, range_high_seeds at tt and ss_hot, band_overlap_seeds at every corner and ring_runs_seeds at tt and ss_hot (seeded ring bench of the sign-off run of 0364b33, schematic); sign-off's range_low, range_high and band_overlap run the ring without mismatch; signoff/pending |
| channels longer than 20 nm | drawn as stacks of 20 nm gates but simulated as one long channel, which carries 1.2 to 2.2 times a stack's current (scratch operating points, tt cards) | doc/devices.md |

## Design pages

| page | contents |
|---|---|
| doc/vco.md | bias, V-to-I, ring and buffer, the ring bench |
| doc/phase_detector_pump.md | phase detector, charge pump and loop filter, the pump characterisation |
| doc/dividers.md | 2/3 chain, prescaler and output buffer, the divider bench |
| doc/noise.md | the jitter estimate and its budget by source |
| rtl/README.md | the control logic, its sequence and its flow |
| doc/design_review.rst | the review of the plan and what covers each finding |
