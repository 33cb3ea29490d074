# Boatswain-clock

Boatswain-clock is the general clock generator of a system on chip: an integer-N charge-pump PLL
that multiplies a 250 MHz reference by N = 16 to 24 into a 4.0 to 6.0 GHz clock. It is built on
the ASAP7 FinFET kit at 0.7 V, for -40 to 125 C, as a pre-layout design on predictive models.
The oscillator is a three-stage current-starved inverter ring with sixteen switched-capacitor
bands. Lock comes in two steps. A digital frequency comparator counts the prescaled ring over
reference windows, picks the band and drives a coarse charge pump (UP2/DN2) until the count
matches, then hands the loop to the phase-frequency detector and the main pump, restarting the
divider on a reference edge. The same counter serves as an on-chip frequency monitor.

```
 REF 250 MHz --+--> PFD --UP/DN--> CP --> LPF --VCTRL--> V2I --VSP/VSN--> RING --> VCOBUF -+--> OUTBUF --> CLKOUT (20 fF)
               |     ^ DIV          ^ UP2/DN2 (VINT), TRIM                  ^ BAND          +--> DIVIDER (4 x 2/3) --> DIV
               |     |              |                                       |               +--> PRESCALER /8 --> CLK8
               +--> LOGIC: sequencer, comparator, trim, lock, monitor (REF); Gray counter, REF watchdog (CLK8); registers (PCLK)
```

## Results

Every figure names the run that made it. "Transistors" means the hand-written schematic netlists
of spice/ simulated in ngspice with the kit's BSIM-CMG models and junction areas on every device;
no analog block is drawn, so no figure comes from an extracted layout. "Model" is the real-number
loop model around the logic, with its parameters measured on transistors at the same corner by
benches/characterise.py. The settling run's ring and dividers are modelled in phase from the ring
bench's curves, with every other block on transistors. The jitter is an estimate that combines the
ring's simulated impulse sensitivity and the loop's transfer with device noise from .noise
(doc/noise.md), and the logic's rows come from its run through the kit's OpenROAD flow.

The figures below come from the sign-off run of .ci/run on a clean clone of commit 0364b33, with
an empty HOME. It ended SIGNOFF OPEN, and every row that failed is on the pending list,
signoff/pending. Every row of the nominal netlist that gates is met at every corner but
band_drift_margin, which is missed at ss_hot (-14.9 %) and ff_cold (-0.80 %)
(doc/notes/model-drift-margin.md). The range rows of the ring bench run without mismatch. With
the specification's 15 mV threshold offset on every device instance of the oscillator path, the
seeded ring bench's rows (range_low_seeds, range_high_seeds, band_overlap_seeds and
ring_runs_seeds) fail in some of the 20 seeds at every corner (doc/notes/ring-seeded-range.md).
All four planted faults were caught (the monitor window by the logic bench with 12 failures, the
reversed band bits by band_overlap_fast_hot at -172 %, the wrong C2 by phase_margin at 19.2 deg
at ss_hot, and the congested floorplan by routing with 3188 violations). The specification check
took 3708 s, the faults 959 s, and the whole of .ci/run 78 minutes and 520 CPU minutes on an
8-core machine (doc/notes/loop-runtime.md). The fast relock, a stretch row, is still missed
(398 ns at ss_hot against 250 ns), and the pending list also holds the ring's supply pushing, the
ring reference's mismatch spread, the long channels simulated as one channel and CI's 90-minute
aim on the slower machine of the runtime note.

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

The plots in doc/plots come from the sign-off run of 01c217a, whose netlists and benches are
those of 0364b33 for these plots: tuning_curves.png (`scripts/plot_tuning.py` on the
ring bench's curves at tt), lock_transient.png (`scripts/plot_lock.py` on the loop bench at tt),
phase_noise.png (`scripts/plot_noise.py` on the noise bench at tt); lock_map.png comes from
`make lock-map` (model, tt parameter file of commit f6bef9e). The datasheet is doc/datasheet.md.

## Commands

Set-up is part of both commands (a Python virtual environment in build/venv with the packages
of requirements.txt).

| command | what it does |
|---|---|
| `make signoff` | the main job: `signoff run signoff/pll.toml`, every bench at every corner, the planted faults, the locked limits |
| `make test` | the tests: unit tests of the measurements and benches, then the whole sign-off run, whose logic bench runs the logic tests in Icarus |

While designing, one bench at one corner: `make ring CORNER=tt`, `make ring-seeds CORNER=ff_cold`,
`make loop CORNER=ss_hot`,
`make divider`, `make pfdcp`, `make model`, `make noise`, `make flow` (no corner), and `make plots` after a ring and a loop run at the same
corner. `make rtl-test` runs the logic tests alone, and `make lock-map` maps the model's lock time
against initial phase and frequency error into doc/plots/lock_map.png.

Two studies run outside CI. `make crossings` runs each block's shortest bench once at the
crossings of the specification's ranges (slow and cold, fast and hot at low supply, and passives
against transistors), with results in doc/notes/crossings.md. `make wire-study` reruns the benches
with every wire load doubled and tabulates each margin at wire = 1 and wire = 2
(doc/wire_study.md).

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, which holds
every figure to the specification's limits (signoff/pll.limits.toml, copied unchanged from the
locked limits). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending.

It also needs ngspice 45 with OSDI and d_cosim (the logic runs inside the loop bench through
Icarus Verilog 13), Icarus Verilog, Yosys with read_slang, OpenROAD with the stock
OpenROAD-flow-scripts in $FLOW_HOME, GNU make and Python 3 with venv. The
kit is found under $PDK_ROOT (asap7). .ci/run installs what the distribution provides and checks
for the rest.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit per analog block, and the analog top pll.sp |
| rtl/ | the control logic (SystemVerilog), with its own README and register map |
| benches/ | the benches that signoff runs (loop, pfdcp, ring, ring_seeds, model, divider, noise, flow), each circuit in a plain ngspice deck (benches/*.sp) that its script fills in and runs, the block characterisation that feeds the model, behavioural stand-ins for the first closed loop, the loop bench's logic wrapper |
| model/ | the real-number loop model around the logic (SystemVerilog), its testbench, and the tt parameter file that the logic tests read (generated) |
| boatswain/ | the ngspice runner and the measurements that the benches use |
| tests/ | unit tests, logic tests (tests/rtl, the logic bench), planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design pages, the design review table, notes on every design failure, plots |
| scripts/ | plot scripts, the studies, the results table |
| flow/ | the logic's OpenROAD flow settings, its timing constraints and the routed timing script |
