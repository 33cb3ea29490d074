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

Every figure below comes from the sign-off run of .ci/run on a clean clone of commit 6875948,
with an empty HOME (exit 0, 98 minutes of wall time, SIGNOFF OPEN: the spec check was open only
on the rows of signoff/pending, and all three planted faults were caught; 80 minutes for the spec
check and 17.8 for the faults). The commits after it change documents, the reasons on
signoff/pending and the benches' time limits, which are now at least twice each bench's wall time
in that run.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| output range low, fmin | <= 4.0 GHz | 3.18 | 2.64 | 3.38 | transistors, ring bench |
| output range high, fmax | >= 6.0 GHz | 8.34 | 6.48 | 9.83 | transistors, ring bench |
| band overlap | >= 2 % | 14.9 | 4.13 | 33.5 | transistors, ring bench |
| the three above with doubled wire loads (stretch) | same | 3.15, 7.98, 15.0 | 2.61, 6.20, 4.06 | 3.35, 9.40, 33.8 | transistors, ring bench |
| fmin and overlap at ff_cold, 125 C, 0.665 V (crossing; fmin open) | <= 4.0 GHz, >= 2 % | | | 4.79, 5.77 | transistors, ring bench |
| fmax and overlap at ss_hot, -40 C (crossing; fmax open) | >= 6.0 GHz, >= 2 % | | 5.42, 21.5 | | transistors, ring bench |
| band reach margin (the plan's rule, not a row) | >= 0 % | 4.99 | 0.51 | 11.7 | transistors, ring bench |
| divider, every ratio 16 to 24 | >= 6.0 GHz | 9 (sweep top) | 9 | 9 | transistors, divider bench |
| prescaler | >= 6.0 GHz | 12 (sweep top) | 12 | 12 | transistors, divider bench |
| cold start, worst of N = 16 to 24 | <= 4 us | 3.12 | 3.19 | 3.35 | model bench |
| relock from 2 ns of either sign, worst of N = 16 to 24 | <= 500 ns | 326 | 450 | 250 | model bench |
| relock (stretch) | <= 250 ns | 326 | 450 | 250 | model bench |
| bandwidth after trim, N = 16 to 24 | 6 to 20 MHz | 11.4 to 12.1 | 9.84 to 13.7 | 9.07 to 9.68 | model bench |
| phase margin after trim, worst of N = 16 to 24 | >= 50 deg | 60.9 | 58.3 | 59.3 | model bench |
| monitor readout against the model's frequency, worst | <= 0.5 % | 0.15 | 0.12 | 0.09 | model bench, logic around the model |
| assertions raised in the model runs (model_assertions, the project's row) | 0 | 0 | 0 | 0 | model bench |
| lock after a 1 ns reference step, transistor run (lock_typical, lock) | <= 10 ps | 0.767 | 1.63 | 0.0007 | transistors, loop bench transistor run, 110 cycles |
| CLK8 count between the 1st and 11th DIV edge, against 10 N / 8 (transistor_count) | 0 | 0 | 0 | 0 | transistors, loop bench transistor run |
| sign of the correction after the late step (correction_sign) | +1 | +1 | +1 | +1 | transistors, loop bench transistor run |
| model against transistors on the 1 ns step (model_agreement) | <= 20 % | 8.52 | 13.1 | 8.68 | loop bench: transistor run and the model from its state |
| lock in the settling run (acquisition_lock) | <= 10 ps | 0.502 | 0.504 | 0.737 | loop bench settling run: behavioural ring and dividers, every other block transistors |
| reference spur, last 32 cycles | <= -30 dBc | -65.7 | -57.1 | -81.4 | transistors, loop bench transistor run |
| power of the analog top, locked at 5 GHz | <= 20 mW (tt) | 0.533 | 0.482 | 0.613 | transistors, loop bench transistor run |
| static phase error, worst of 20 mismatch seeds (stretch) | <= 10 ps | 9.04 | 8.76 | 13.9 | transistors, pfdcp bench, 15 mV sigma delvtrand |
| logic bench failures, calibration failure flagged, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | RTL testbench around the model with the tt parameter file |

The loop bench took 67.4, 61.1 and 70.1 minutes (tt, ss_hot, ff_cold) in that run; the tt and
ff_cold settling runs ran at 10 GOhm and a 4 ps step after their operating point failed at the
1 TOhm node shunt. All three planted faults were caught: the wrong C2 by phase_margin (20.9
degrees at ss_hot), the ring's band bits reversed by band_overlap (-165.5 % at ff_cold) and the
252-cycle monitor window by the logic bench (12 failures).

The acquisition_lock row had regressed at ss_hot and ff_cold in the run of d13696a (12.5 and
12.0 ps), when the pump was resized for its sixth trim bit. The logic changed TRIM on the
reference edge that enabled the detector, and the pump's servo then took about 300 ns to bring the
DN source after the UP source (doc/notes/cp-servo-settling.md). The servo's tails are now 2 uA
instead of 0.5 uA, and the logic applies TRIM when it is computed and hands off 150 reference
cycles later. The faster servo first stepped its DN gate within the pump bench's 1 ns test pulses
(locked UP and DN 6.3 / 3.8 / 9.2 % apart in the sign-off run of c1a91aa, against the plan's 5 %);
1 pF on the DN gate fixed that, and the run quoted here reads 0.80 / 1.97 / 1.46 % (pfdcp bench,
transistors). The ring's
crossings miss as expected until the ring's reference is made flat over temperature
(doc/notes/ring-crossings.md); at ss_hot and -40 C the ring bench ran past its 40-minute limit
because most bands gave too few edges in a window.

doc/plots/tuning_curves.png comes from the ring bench at tt of the run of commit 33c5a70 (the ring
figures of the run of d13696a are the same to 0.02 points of overlap), doc/plots/lock_transient.png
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
