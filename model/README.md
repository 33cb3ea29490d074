# Loop model

`pll_model.sv` is a real-number model of everything on the analog side of `pll_ctrl`: bias, V-to-I, ring, pumps, filter, PFD, divider and prescaler. Every number in it comes from the parameter file that `benches/characterise.py` writes from the transistor benches of one corner, read at time 0 through `+params=PATH`. The logic around it is the unchanged RTL of rtl/. `tb_model.sv` closes the loop and runs the scenarios, and `benches/model.py` compiles both with the RTL, runs them and turns their records into figures.

## Equations

The ring runs at the band's table value at VCTRL, interpolated linearly over the VCTRL grid (0 V to vdd) and held at the end values outside it. The hooks scale it as

f = (f_b(VMID) + gain_scale (f_b(VCTRL) - f_b(VMID))) band_scale[b] freq_scale.

The phase is the integral of f, taken by Simpson's rule over each step between events. A rising edge is scheduled by Newton's method on that integral, so the edge times do not drift with the step size. Only edges that move an output (CLK8, DIV) become events. The others are counted in passing.

The filter is R from VCTRL to VINT, C2 on VCTRL and C1 on VINT, with the corner's rscale and cscale already in the file. With both pump currents held, the total charge ramps and the difference VCTRL - VINT relaxes with tau = R C1 C2 / (C1 + C2), so a step is exact in closed form. The currents are evaluated at the start of each step, and a step is cut short so that neither node moves more than 2 mV while a pump is on. PRESET holds both nodes at VMID.

| current | into | value |
|---|---|---|
| main UP | VCTRL | up_trim00 + (up_trim63 - up_trim00) TRIM / 63 at VCTRL, times pump_scale |
| main DN | out of VCTRL | the same from the dn tables |
| coarse UP2 | VINT | up2_a at VINT, times coarse_scale |
| coarse DN2 | out of VINT | dn2_a at VINT, times coarse_scale |

A source gives no current once its node is past its own rail. Every current needs BIAS_EN.

The PFD sets UP on a REF edge and DN on a DIV edge while PFD_EN is high, and clears both pfd_reset_s after the later of the two. An edge that arrives during the reset is lost. PHOK is decided 0.75 ns after each REF edge, high when the last REF and DIV edges were closer than phok_window_s. The logic samples it on the REF falling edge, which the 0.75 ns keeps clear even in the 2 ns period of a -2 ns reference step.

The window detector's flags `vctrl_high` and `vctrl_low` are VCTRL above `vwin_high_v` and below `vwin_low_v`, while PFD_EN and BIAS_EN are high, updated whenever the model advances (at least every REF edge). The characterisation measures both on the detector's transistors. A file without them gets 2/7 and 5/7 of vdd, the detector's ladder taps, which the transistor sweeps of doc/notes/vwin-comparator.md match within 2 mV at every corner. The flags have no hysteresis and no delay, where the circuit takes 1 to 2 ns.

The divider gives its first DIV edge on the div_restart_edges-th ring edge after DIV_RST falls and then one every N = 16 + P edges, each div_delay_s after its ring edge. The prescaler toggles CLK8 every four ring edges. Above div_fmax_hz the divider misses every other ring edge, and above prescaler_fmax_hz the prescaler does. The divider bench reports the top of its sweep when nothing failed, so in practice neither limit is reached.

## Hooks

| name | kind | use |
|---|---|---|
| `vctrl`, `vint`, `frequency`, `phase` | real | present state (V, Hz, ring cycles); call `update()` first to bring them to the present time |
| `freq_scale`, `band_scale[16]`, `gain_scale` | real | scale the tuning curves, default 1 |
| `pump_scale`, `coarse_scale` | real | scale the main and the coarse pump currents, default 1 |
| `phok_forced`, `phok_value` | bit | force PHOK |
| `vmid`, `vdd` | real | from the file |
| `table_frequency(band, volts)` | function | the file's frequency, no scale applied |
| `set_voltages(vctrl, vint)` | function | move both filter nodes now |
| `set_phase(cycles)` | function | set the ring phase |
| `phase_kick(seconds)` | function | move the ring's phase as a reference step of -seconds would; positive makes the ring late |
| `assertions` | int | count of model assertions |

A write to `vctrl` or `vint` from a testbench takes effect at once, like `set_voltages`. A negative `phase_kick` can pass several ring edges, which then come out together.

## Assertions

Each prints a line starting with `ASSERTION` and is counted. The record's `@ ASSERTIONS` line gives the total, and the bench fails on any.

| check | where |
|---|---|
| VCTRL or VINT more than 5 mV outside 0 V to vdd | model, every step |
| the divider or the prescaler takes two edges in a row above its limit | model, every counted edge |
| LOCK rises while the last 16 phase errors are more than 10 ps from their own mean | testbench, at LOCK |
| LOCK rises before the phase error has stayed within 10 ps of its settled value for 16 cycles | bench, from the record |

The testbench checks the weaker run-time condition, because the settled value (the mean of the last four cycles) is only known at the end of the run. The bench checks the full definition from the record.

## Scenarios

`+scenario=cold +ratio=N` resets the logic and runs to lock. `+relock=1` then delays the reference by 2 ns, waits for LOCK, and advances it by 2 ns. `+monitor=1` then turns recalibration off (FORCE.NO_RECAL), idles both pumps and reads FREQ at lock, with the ring scaled by 0.97, 1.02 and 1.045, and with VCTRL 0.1 V either side of VMID. One image holds a `pll_ctrl` for every ratio, since DIV_RESET is a parameter, and only the selected one is clocked.

`+drift_pct=P` (with `+scenario=cold`) runs the drift instead of the relock and the readout. After the lock tail, `freq_scale` is ramped by P percent over `+drift_us` (20 by default) one REF cycle at a time with the codes kept, and held for 500 cycles. VCTRL is sampled on both REF edges from the first LOCK to the end, and its range goes into the `VRANGE` line, once over the whole run and once over the cycles with LOCK set. `+no_step=1` sets FORCE.NO_STEP first, for comparison.

`+scenario=start` drives the model directly, as the loop bench's transistor run does: the codes and voltages given, REF edge k at 1 ns + 4 ns k (delayed by `+ref_step` from `+step_cycle` on), DIV_RST released and PFD_EN raised so that the first DIV edge meets REF edge `+align_cycle` (`+phase` later), and `+cycles` reference periods in all. `+align_ring=1` also sets the ring's phase at release so the first edge lands exactly.

Every record line starts with `@ `. Times are in ns.

| line | fields |
|---|---|
| `RUN` | scenario, ratio |
| `RESET`, `STOP`, `END` | time |
| `HANDOFF`, `RELEASE` | time, band, trim |
| `REF`, `DIV` | edge time, from hand-off to STOP |
| `LOCK`, `UNLOCK`, `CALFAIL` | time |
| `STEP` | time of the first shifted REF edge, step in s |
| `STATE` | time, label, band, trim, VCTRL, VINT, frequency |
| `FREQ` | time, count, logic's frequency, model's mean frequency over the same 256 cycles, label |
| `ASSERTIONS` | count |
| `VWIN` | lower and upper window thresholds (V) |
| `BAND` | time, band, on every band change in tracking after the first LOCK |
| `DRIFT` | start and end of the ramp, scale reached |
| `VRANGE` | lowest and highest VCTRL from the first LOCK to the end of a drift run, then the same while LOCK is set (V) |

The FREQ count taken on REF edge E holds the Gray counter's samples from edges E - 259 and E - 3, so the model's mean is taken over that window. A probe of the model's own CLK8 edges matched the count exactly with that lag on every readout it was checked on (a development run at N = 20).

## Results

The figures below come from the model with parameters that `benches/characterise.py` measured on transistors (schematic) at each corner, each from one standalone run of `python3 benches/model.py --corner CORNER`. Every run used the final pump netlist (commit 38815e5) and the logic of 6885376. The ff_cold run is on commit 0966f21, whose characterisation reaches the small-signal operating point at -40 C that the earlier script missed with this pump. Each range covers the nine ratios 16 to 24, and relock covers both signs of the 2 ns step.

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| cold start (us) | <= 4.0 | 2.74 to 2.85 | 2.68 to 2.89 | 3.03 to 3.35 |
| relock (ns) | <= 500 | 310 to 326 | 366 to 450 | 242 to 246 |
| bandwidth after trim (MHz) | 6 to 20 | 11.4 to 12.1 | 9.8 to 13.7 | 9.1 to 9.8 |
| phase margin (deg) | >= 50 | 60.9 to 61.3 | 58.3 to 62.5 | 59.3 to 59.6 |
| monitor error (%) | <= 0.5 | 0.12 at most | 0.15 at most | 0.17 at most |
| TRIM chosen | | 11 to 13 | 26 to 30 | 3 to 4 |
| wall time (min), of which the model | | 5.7, 0.8 | 4.5, 0.7 | 4.6, 0.6 |

No run raised an assertion. LOCK rose 0.01 to 0.18 us after the phase error had met the lock definition. The 250 ns relock stretch row is missed at tt and ss_hot. The planted fault tests/faults/wrong_c2.patch (C2 = 2 pF) gave phase margins of 25.3 to 26.2 degrees at tt on a patched copy of commit 84709ce. `make lock-map` draws doc/plots/lock_map.png from the tt parameter file (commit 0cfad59): at N = 20 with the codes kept, the loop locks in 60 to 340 ns from any start within 1.8 ns and 2% of lock, and six of the 35 starts go through a cycle slip on the way.

## Drift runs

The bench runs four drift runs at N = 20 alongside the ratio runs, each ramped over 40 us with the codes kept. Two ramp the ring by the drift that the ring drift study measured, -6.84% and +5.96% (doc/notes/ring-drift.md), and two by -20% and +20%, far enough that the window detector's flags step the band two or three times (doc/notes/model-drift-rows.md).

| figure | runs | meaning |
|---|---|---|
| `band_drift_margin_pct` | measured drift | least distance of VCTRL from the nearer of the window detector's thresholds (`vwin_low_v`, `vwin_high_v` of the characterisation) over the distance between them; negative once a threshold was passed |
| `band_drift_steps_without_relock` | all four | band steps after which LOCK did not rise before the next step, recalibration or the end |
| `band_drift_recalibrations` | all four | hand-offs after the first LOCK |
| `band_drift_reversals` | all four | band steps against the direction of the step before, with no hand-off between |
| `band_drift_relock_worst_ns` | all four | slowest return of LOCK after a band step, zero for a step that kept LOCK; left out when no stepped run took a step |
| `band_drift_losses_without_step` | all four | UNLOCK events after the first LOCK that no band step owns; each also raises an assertion |

A step with LOCK high just before it owns the first UNLOCK from the step (its own instant included) up to the next step, hand-off or the end, and its relock runs from the step to the next LOCK. The watch ends 512 REF cycles (2048 ns, the cap on the logic's relock hold-off) after it, and a step with no UNLOCK in that time is a relock of zero. Such a step cut short by the next step counts as held up to it, one cut short by a recalibration has no relock, and one less than 512 cycles before the end of the record fails the bench, since nothing shows that LOCK held. A step taken with LOCK already low owns no UNLOCK. Any other UNLOCK (before the first step, a second one after a step's relock, one after a held step's watch, or one in a run without a step) is a loss without a step.

The bench fails when a record's `VWIN` line differs from the characterisation's thresholds, since the margin would then be measured against thresholds the model did not use. It also prints, for each run, the margin, the margin counted only while LOCK is set, the number of steps and the VCTRL range. The measured drift's margin says how much of the window the drift leaves, and it is below zero where the drift steps the band (doc/notes/model-drift-margin.md); a stepped run passes a threshold on purpose, so its margin is printed only.

## What it leaves out

Noise of any kind, supply and temperature drift within a run (the drift run scales only the ring), the pump's switching charge and its output resistance within a step, the V-to-I's and the ring's settling after a VCTRL change (about 0.6 ns on transistors), the PFD's dead zone beyond its reset width, leakage of the filter nodes, and the loading of VCTRL by anything but C2. The ring has no startup: BIAS_EN gives the table frequency at once.
