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
fitted models. The loop model and the noise budget are not built yet; their rows are open (see
signoff/pending).

Every figure below comes from the sign-off run of .ci/run on a clean clone of commit d72b1fb
(SIGNOFF OPEN: every row met except the open rows of signoff/pending; both planted faults caught;
62 minutes). The commits after it change only documents.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| output range low, fmin | <= 4.0 GHz | 3.18 | 2.64 | 3.38 | transistors, ring bench |
| output range high, fmax | >= 6.0 GHz | 8.34 | 6.48 | 9.83 | transistors, ring bench |
| band overlap | >= 2 % | 14.9 | 4.14 | 33.5 | transistors, ring bench |
| the three above with doubled wire loads (stretch) | same | 3.15, 7.97, 15.0 | 2.61, 6.20, 4.06 | 3.35, 9.40, 33.8 | transistors, ring bench |
| band reach margin (the plan's rule, not a row) | >= 0 % | 4.99 | 0.52 | 11.7 | transistors, ring bench |
| divider, every ratio 16 to 24 | >= 6.0 GHz | 9 (sweep top) | 9 | 9 | transistors, divider bench |
| prescaler | >= 6.0 GHz | 12 (sweep top) | 12 | 12 | transistors, divider bench |
| lock after a 1 ns reference step, transistor run (lock_typical, lock) | <= 10 ps | 0.35 | 0.94 | 0.02 | transistors, loop bench transistor run, 110 cycles |
| lock in the settling run (acquisition_lock) | <= 10 ps | 0.81 | 0.69 | 0.95 | loop bench settling run: behavioural ring and dividers, every other block transistors |
| reference spur, last 32 cycles | <= -30 dBc | -63.8 | -57.6 | -78.8 | transistors, loop bench transistor run |
| power of the analog top, locked at 5 GHz | <= 20 mW (tt) | 0.54 | 0.48 | 0.62 | transistors, loop bench transistor run |
| logic bench failures, calibration failure flagged, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | RTL testbench around a behavioural loop stand-in |

The loop bench took 36.4, 33.0 and 35.3 minutes (tt, ss_hot, ff_cold) in that run; the
transistor run starts in lock and takes the 1 ns step without a cycle slip. The planted fault with
the ring's band bits reversed gave band overlaps of -138, -122 and -166 % and so failed the row.
An earlier sign-off run (commit 33c5a70) had lock at 5.65 ps at tt and 12.48 ps at ss_hot, and
stalled at ff_cold: its loop decks loaded the ring reference's filter node with the simulator's
1 GOhm node shunt, which ran the ring 10% fast (doc/notes/loop-node-shunt.md).
doc/plots/tuning_curves.png comes from the ring bench at tt of the run of commit 33c5a70 (the same
ring figures as the run of d72b1fb), and doc/plots/lock_transient.png from a standalone loop bench
at tt (`benches/loop.py --corner tt`) of commit ed79421, whose tt figures the run of d72b1fb
repeated exactly (0.35 ps, 0.81 ps, -63.8 dBc, 0.54 mW).

The rows of the loop model (cold start, relock, bandwidth, phase margin, monitor, model agreement),
the jitter estimate and the logic's flow are not built yet and stand in signoff/pending, as do the
crossings, which a one-off ring run misses (doc/notes/ring-crossings.md).
scripts/results_table.py turns a run's values.csv into a
table of every row at every corner; the full table of the latest run is in
build/signoff/pll/spec/table.md.

The full table of every row at every corner is written by each sign-off run to
build/signoff/pll/spec/table.md. The datasheet is doc/datasheet.md.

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
