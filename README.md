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
of spice/ simulated in ngspice with the kit's BSIM-CMG models; no block is drawn, so no figure
comes from an extracted layout. "Behavioural" marks a run that replaces the ring and dividers by
fitted models, and "model" the real-number loop model around the logic, with its parameters
measured on transistors at the same corner by benches/characterise.py. The noise budget and the
logic's flow are not built yet; their rows are open (see signoff/pending).

The figures below come from the sign-off run of .ci/run on a clean clone of commit 1a530c0,
with an empty HOME: junction areas on every transistor (doc/devices.md), the resized ring, the
flat ring and pump references, the window detector and band step, and the loop bench's settling
run started from zero (doc/notes/loop-node-shunt.md). Its specification check ended OPEN, with
only the rows of the noise bench and the logic's flow failing, both listed in signoff/pending, in
6417 s; the whole run took longer than CI's 120 minutes (doc/notes/loop-runtime.md).

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| output range low, fmin | <= 4.0 GHz | 2.67 | 1.91 | 3.65 | transistors, ring bench |
| output range high, fmax | >= 6.0 GHz | 8.98 | 6.62 | 11.9 | transistors, ring bench |
| band overlap | >= 2 % | 10.1 | 6.93 | 14.9 | transistors, ring bench |
| the three above with doubled wire loads (stretch) | same | 2.65, 8.57, 10.7 | 1.89, 6.31, 7.40 | 3.62, 11.4, 15.9 | transistors, ring bench |
| fmin and overlap at ff_cold, 125 C, 0.665 V (crossing) | <= 4.0 GHz, >= 2 % | | | 3.44, 9.46 | transistors, ring bench |
| fmax and overlap at ss_hot, -40 C (crossing) | >= 6.0 GHz, >= 2 % | | 6.76, 6.94 | | transistors, ring bench |
| IRING at -40, 25 and 125 C (printed, not a row) | | 9.14, 9.19, 9.20 uA | 7.05, 7.07, 7.04 uA | 11.69, 11.69, 11.70 uA | transistors, ring bench |
| supply pushing, band 8 at mid control (printed, not a row) | | 6.23 GHz/V | 5.17 GHz/V | 6.76 GHz/V | transistors, ring bench |
| band reach margin (the plan's rule, not a row) | >= 0 % | 2.92 | 1.66 | 4.70 | transistors, ring bench |
| divider, every ratio 16 to 24 | >= 6.0 GHz | 9 (sweep top) | 9 | 9 | transistors, divider bench |
| prescaler | >= 6.0 GHz | 14 (sweep top) | 14 | 14 | transistors, divider bench |
| cold start, worst of N = 16 to 24 | <= 4 us | 3.14 | 3.18 | 3.39 | model bench |
| relock from 2 ns of either sign, worst of N = 16 to 24 | <= 500 ns | 334 | 390 | 258 | model bench |
| relock (stretch) | <= 250 ns | 334 | 390 | 258 | model bench |
| bandwidth after trim, N = 16 to 24 | 6 to 20 MHz | 9.74 to 11.9 | 12.9 to 13.6 | 9.53 to 10.2 | model bench |
| phase margin after trim, worst of N = 16 to 24 | >= 50 deg | 60.9 | 58.3 | 59.5 | model bench |
| monitor readout against the model's frequency, worst | <= 0.5 % | 0.13 | 0.15 | 0.12 | model bench, logic around the model |
| assertions raised in the model runs (model_assertions, the project's row) | 0 | 0 | 0 | 0 | model bench |
| kept-band drift margin, ring drifting -6.21 % and +5.94 % with codes kept (band_drift_margin, the project's row) | >= 0 % | 21.2 | 10.4 | 13.6 | model bench |
| lock after a 1 ns reference step, transistor run (lock_typical, lock) | <= 10 ps | 0.363 | 1.49 | 0.0275 | transistors, loop bench transistor run, 110 cycles |
| CLK8 count between the 1st and 11th DIV edge, against 10 N / 8 (transistor_count) | 0 | 0 | 0 | 0 | transistors, loop bench transistor run |
| sign of the correction after the late step (correction_sign) | +1 | +1 | +1 | +1 | transistors, loop bench transistor run |
| model against transistors on the 1 ns step (model_agreement) | <= 20 % | 13.0 | 14.1 | 6.46 | loop bench: transistor run and the model from its state |
| lock in the settling run (acquisition_lock) | <= 10 ps | 0.757 | 0.506 | 1.02 | loop bench settling run: behavioural ring and dividers, every other block transistors |
| reference spur, last 32 cycles | <= -30 dBc | -65.3 | -57.7 | -85.4 | transistors, loop bench transistor run |
| power of the analog top, locked at 5 GHz | <= 20 mW (tt) | 0.574 | 0.448 | 0.771 | transistors, loop bench transistor run |
| static phase error, worst of 20 mismatch seeds (stretch) | <= 10 ps | 9.13 | 12.3 | 10.9 | transistors, pfdcp bench, 15 mV sigma delvtrand |
| logic bench failures, calibration failure flagged, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 (standalone, commit 57e726b) | | | RTL testbench around the model with the tt parameter file |

The loop bench's transistor run now steps at 5 ps instead of 3 ps (doc/notes/loop-step.md). The
sign-off run of commit 17205bf, on the same netlists, gave these loop figures at tt / ss_hot /
ff_cold, transistors: lock 0.436 / 1.85 / 0.0944 ps, reference spur -63.9 / -57.2 / -81.3 dBc,
power 0.575 / 0.449 / 0.773 mW, model against transistors 12.2 / 15.1 / 5.76 %, transistor count 0
and correction sign +1 at every corner. Its settling runs (660 cycles) gave the acquisition_lock
figures of the table again; the settling run is now 620 cycles, and the same records read to 620
cycles give 0.0014 / 1.01 / 0.766 ps (doc/notes/loop-settling-length.md). The ring and divider
rows of that run equal those of the table. Its model bench rows differ a little from those of
1a530c0 on the same netlists (relock 330 / 386 / 254 ns, cold start 3.14 / 3.18 / 3.13 us), a
difference not traced yet. That .ci/run took 145 minutes on an 8-core machine, over CI's 120
(doc/notes/loop-runtime.md).

In the run of 1a530c0 the loop bench took 90.0, 89.4 and 87.8 minutes (tt, ss_hot, ff_cold), its settling
runs 80.5, 79.3 and 79.0 minutes on gear at 5 ps with no stall, and its transistor runs 63 to 68
minutes. Before the run, the wrong C2 was checked once with the model bench at ss_hot on a copy
of 57e726b, whose netlists are those of this run (phase margin 20.8 degrees, caught), and the
reversed band bits with the ring bench at tt on a copy of the ring's final netlist (band overlap
-197.3 %, caught). `make crossings` and `make wire-study` have run on this design; their tables
are in doc/notes/crossings.md and doc/wire_study.md.

doc/plots/tuning_curves.png comes from the ring bench at tt of the sign-off run of commit 562f837 (the ring bench gave the same figures in the run of 1a530c0)
(`scripts/plot_tuning.py` on that run's ring_curves.csv), doc/plots/lock_transient.png
from a standalone loop bench at tt of commit ed79421, before the model and the six-bit pump, and
doc/plots/lock_map.png from `make lock-map` (model, tt parameter file of commit 93a7856).

The full table of every row at every corner is written by each sign-off run to
build/signoff/pll/spec/table.md, and scripts/results_table.py turns a run's values.csv into the
same table. The datasheet is doc/datasheet.md.

## Commands

Set-up is part of both commands (a Python virtual environment in build/venv with the packages
of requirements.txt).

| command | what it does |
|---|---|
| `make signoff` | the main job: `signoff run signoff/pll.toml`, every bench at every corner, the planted faults, the locked limits |
| `make test` | the tests: unit tests of the measurements and benches, then the whole sign-off run, whose logic bench runs the logic tests in Icarus |

While designing, one bench at one corner: `make ring CORNER=tt`, `make loop CORNER=ss_hot`,
`make divider`, `make pfdcp`, `make model`, and `make plots` after a ring and a loop run at the same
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
Icarus Verilog 13), Icarus Verilog, Yosys with read_slang, GNU make and Python 3 with venv. The
kit is found under $PDK_ROOT (asap7). .ci/run installs what the distribution provides and checks
for the rest.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit per analog block, and the analog top pll.sp |
| rtl/ | the control logic (SystemVerilog), with its own README and register map |
| benches/ | the benches that signoff runs (loop, pfdcp, ring, model, divider), the block characterisation that feeds the model, behavioural stand-ins for the first closed loop, the loop bench's logic wrapper |
| model/ | the real-number loop model around the logic (SystemVerilog), its testbench, and the tt parameter file that the logic tests read (generated) |
| boatswain/ | the ngspice runner and the measurements that the benches use |
| tests/ | unit tests, logic tests (tests/rtl, the logic bench), planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design pages, the design review table, notes on every design failure, plots |
| scripts/ | plot scripts |
