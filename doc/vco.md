# Oscillator path: bias, V-to-I, ring and buffer

The oscillator is a three-stage current-starved ring whose current comes from a resistor-free
reference in the bias block. The V-to-I converter copies that reference and adds or removes
about a fifth of it with VCTRL, and hands the ring two gate voltages, VSP and VSN, for its
starving devices. Sixteen bands come from a binary capacitor bank on every ring node. The buffer
squares the ring's slow edges up and feeds the divider, the prescaler and the output buffer on
separate branches. Every block is schematic SPICE on ASAP7 devices, and every figure below comes
from transistor simulation of the schematic.

## Bias

| port | direction | function |
|---|---|---|
| BIAS_EN | in | high enables every current; enters through an inverter |
| IBN | out | sources 10 uA into the pump's NMOS diode |
| IBP | out | sinks 10 uA from the pump's PMOS diode |
| IRING | out | sources about 111 uA into the V-to-I's NMOS diode (tt) |
| VMID | out | vdd/2 from a 2 x 15 kOhm divider with 100 fF, 7.95 kOhm source resistance at tt (9.67 kOhm at ss_hot, 6.33 kOhm at ff_cold) |

Every current comes from one resistor-free loop. A weak-inversion pair (16 and 122 fins) puts
UT ln 7.6 across a triode device (lvt, 1 fin, 20 nm) whose gate overdrive is set by a saturated
diode in a third branch carrying the same current. The diode is rvt and drawn from 20 nm gates
alone: 2 fins beside a stack of three 1-fin gates. Its threshold moves with temperature
differently from the triode device's, and with the stack's share of the current the difference
cancels the slope of UT ln 7.6, so IRING moves by less than 0.9% from -40 to 125 C at every
corner. It follows the process instead, 0.77 of tt at ss and 1.28 at ff, and no resistor enters
it. The pump currents used to come from a
constant-gm loop, which went as 1/(mu R^2) and rose by half from -40 to 125 C while the ring's
gain stayed put, so a loop trimmed cold ran fast and short of phase margin when hot. They are now
mirrored from the same core as IRING (IBN through its own PMOS diode, IBP from the output stage's
NMOS diode), 10.4 and 10.0 uA at tt. IBN holds within 0.8% over temperature, but IBP falls by
2.6 to 4.0%. The history of the loop is in notes/bias-ring-reference.md. The ring bench's
reference points (operating points of the bias with the V-to-I on IRING and 2-fin 100 nm diodes
on IBN and IBP, transistors, schematic, bias of commit cd6fc44) give:

| current (uA) | tt, -40 / 25 / 125 C | ss_hot, -40 / 25 / 125 C | ff_cold, -40 / 25 / 125 C |
|---|---|---|---|
| IRING (into the V-to-I) | 110.60, 111.27, 111.58 | 85.33, 85.63, 85.34 | 141.75, 142.14, 142.74 |
| IBN | 10.39, 10.44, 10.44 | 8.01, 8.01, 7.96 | 13.33, 13.36, 13.38 |
| IBP | 10.07, 10.02, 9.80 | 7.78, 7.71, 7.48 | 12.88, 12.79, 12.55 |

Threshold mismatch spreads IRING far wider than temperature does. With 20 seeds in the bias
block, with 15 mV scaled by the square root of fins times length, gentler than the
specification's 15 mV per device, IRING at 25 C has a standard deviation of 35.4% of its mean at
tt, 36.7% at ss_hot and 33.6% at ff_cold (ring bench of the sign-off run of 0364b33, schematic),
mostly from the triode device and the diode. With the specification's 15 mV on every device the
spread is wider, and the range rows fail in some seeds at every corner (see the range under
threshold mismatch below). This is open (notes/bias-ring-reference.md, item 7).

IRING passes a 3.25 MOhm, 2 pF filter (24 kHz at tt; 13 MOhm and 0.25 pF in the first cut, see
notes/noise-v2i-bias.md) that keeps the reference's noise out of the
ring. A transmission gate shorts the resistor after BIAS_EN rises, for about 70 ns at tt (50 ns
at ff_cold, 90 ns at ss_hot); the time comes from a 500 kOhm, 200 fF delay inside the block. With the first cut's filter IRING settled within 1% 20 ns after
the enable at tt; with the present one the ring's frequency is within 1% 40 ns after it at tt and
30 ns after it at ff_cold, since the pump-side diode and its driver were widened to charge the
larger capacitor within the short. BIAS_EN low pulls every gate line to its rail, so all currents stop, VMID
included. VMID's source resistance counts the enable switches in series with each resistor,
which add about 0.45 kOhm at tt to the resistors' 7.5 kOhm (AC runs and operating points with
1 uA drawn from VMID and then sunk into it, bias block of commit c226ba3, schematic). A start-up
device pulls the PMOS gate line down until the NMOS side conducts. The pump currents do not pass
the filter and are within 1% 10 ns after the enable.

## V-to-I

| port | direction | function |
|---|---|---|
| VCTRL | in | control voltage, higher gives a higher frequency |
| IRING | in | reference current into a 24-fin, 60 nm diode |
| VSP | out | gate voltage of the ring's PMOS starving devices |
| VSN | out | gate voltage of the ring's NMOS starving devices |

A mirror of 3 x IRING sets the ring current at mid control. Two degenerated branches move it:
an NMOS with 3.83 kOhm in its source adds current above about 0.2 V, and a PMOS with 3.83 kOhm in its
source takes current away below about 0.5 V. Together they move the ring current by about
15% each way over the 0.15 V to vdd - 0.15 V window at tt (10% at ss_hot, 20% at ff_cold), fairly
linearly, and keep going (flatter) from 0 V to vdd. The sum lands on the 36-fin VSN diode, and a
copy of it on the 48-fin VSP diode, both at 40 nm and three quarters of the ring's starving devices.
The first cut had these diodes at a sixteenth and every other device twelve times narrower, which
put most of the loop's random jitter in the V-to-I (doc/noise.md, notes/noise-v2i-bias.md); the
figures of this page below come from that first cut unless a run says otherwise. A VCTRL step reaches VSN in about 0.2 ns and
VSP in about 0.35 ns, and the ring frequency has settled 0.6 ns after the step.

## Ring

| port | direction | function |
|---|---|---|
| VSP, VSN | in | starving gate voltages from the V-to-I |
| BAND0 .. BAND3 | in | band, LSB first; each enters through an inverter; band 0 is slowest |
| OUT | out | ring node driving the buffer |

| device (each stage) | size | why |
|---|---|---|
| PMOS starving | 64 fins, 40 nm | 4/3 of the 48-fin VSP diode, twice minimum length |
| inverter | 64 and 48 fins, 20 nm | strong enough that the starving devices set the current at ss_hot |
| NMOS starving | 48 fins, 40 nm | 4/3 of the 36-fin VSN diode |
| fixed load | 4 fF | sets the top band, with the devices' own junctions |
| bank | 2.7, 5.4, 10.8, 21.6 fF | each through an NMOS switch of 3, 6, 12, 24 fins to VSS |
| bank hold | PMOS switch of 1 fin, PMOS source of 1, 2, 4, 8 fins at 40 nm on VSP | holds an off bank's node near VDD |

A bank is switched in while its band bit is low, so band 0 has all 40.5 fF in and runs slowest.
While a bank is off, its hold sources up to 6 uA a fin (tt) into the node between capacitor and switch,
so the node stays near VDD instead of following OUT below ground, and the off switch stays off
(notes/ring-bank-hold.md).
The two inner nodes carry a copy of the buffer (its 3 and 2 fin input inverter, then one 12 and
9 fin inverter standing for its three branches) and 0.35 fF of extra wire, so every node sees the
same load as OUT with its 0.5 fF wire between blocks. The ratio of the inverter devices to the
starving devices was the fix for the ss_hot range (notes/ring-range-ss-hot.md). The junctions of
these wide devices weigh as much as the fixed load did, which is why the fixed load went from 12
to 4 fF and the bank grew by half (notes/ring-junctions.md).

## Buffer

| port | direction | function |
|---|---|---|
| IN | in | ring OUT |
| OUTA | out | divider CIN |
| OUTB | out | prescaler CIN |
| OUTC | out | output buffer IN |

A 3 and 2 fin inverter restores the edges and drives three 4 and 3 fin branch inverters, one per
load, so a load's kickback does not reach the ring node directly.

## Ring bench

The deck `benches/ring.sp`, which `benches/ring.py` fills in and runs, holds bias, V-to-I, ring
and buffer with the real divider, prescaler and output buffer as loads, 20 fF plus 2 fF times wire
on CLKOUT, 0.5 fF times wire on every net between blocks, and the pump's reference diodes on IBN
and IBP. BIAS_EN rises through 1 kOhm at 2 ns, the
P bits (N = 20) and DIV_RST are held through 1 kOhm, and the bands step through 1 kOhm with 25 ps
edges. One ngspice run takes every band, even bands first and then odd, after a single 52 ns wait
for the bias (doc/notes/ring-bench-runtime.md has the run times before and after). Then for every
band VCTRL steps through 0, 0.15, 0.25, vdd/2, 0.45, vdd - 0.15 and vdd (up in one band,
down in the next), through 1 kOhm and 50 fF with 100 ps ramps. After 0.65 ns of settling the
frequency is fitted to the CLKOUT rising edges over five periods of the band at tt, which leaves
at least three periods at ss_hot and the slow and cold crossing (about 0.72 of tt). The runs
start from zero supplies (`uic`); notes/ring-bench-numerics.md explains why, and the fall-back
to smaller steps.

Cheap runs follow the main one. The bias, with the V-to-I as IRING's load and the pump's
diodes on IBN and IBP, is solved at 25 C and swept from there to -40 and to 125 C in 5 C steps
at the corner's process and supply, which gives IRING, IBN and IBP over temperature (an
operating point from scratch at -40 C did not always converge). The same runs once for each of
20 seeds of threshold mismatch in the bias block, one after another. Then band 8 at VCTRL = vdd/2
runs twice for 60 ns with every supply 10 mV below and then 10 mV above vdd, and the difference of
the two frequencies over 56 to 60 ns (54 to 58 ns after the enable) gives the supply pushing.
Separate runs are needed because the reference's filter holds IRING for microseconds after a
supply step, and the window waits for the reference to settle, since the two runs do not settle
alike (notes/ring-pushing-window.md).

The bench prints the specification's figures (fmin_ghz, fmax_ghz, overlap_pct), the reach margin
of the architecture's rule (each band must reach half its largest step to a neighbour plus 0.8% above and
below its mid-control frequency), per band the mid-control frequency and both reaches,
iring_m40_ua, iring_25_ua and iring_125_ua with iring_drift_pct (highest less lowest over the 25 C
value) and the same for IBN and IBP, the seeds' spread of IRING at 25 C (iring_seeds_25_sigma_pct,
iring_seeds_25_low_pct and iring_seeds_25_high_pct against their mean) and their worst drift
(iring_seeds_drift_worst_pct and its seed), and pushing_ghz_per_v with its band and frequency.
`--reference-only` runs the bias's points and seeds alone, and iring_seeds.csv holds every seed.
The curves go to ring_curves.csv in the run folder (band, vctrl_v, vsp_v, vsn_v, f_ghz and
vco_supply_ua, the supply current of bias, V-to-I, ring and buffer together).

```
python3 benches/ring.py --corner ss_hot --wire 2 --out build/ring/ss_hot_wire2
```

## Results

Ring bench of commit 477ba48, transistors (schematic), 3 ps maximum step, trap, none of the runs
needed the fall-back, one bench at a time beside other simulations. The crossings ran under
`signoff sim` with every other setting pinned to the process corner's, the slow and cold one at
commit 477ba48 and the fast and hot one at commit aa4ed75, which changed only the pump currents.

| point | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct | IRING at -40, 25, 125 C (uA) | pushing (GHz/V) | wall (s) |
|---|---|---|---|---|---|---|---|
| tt | 2.670 | 8.985 | 10.07 | 2.95 | 9.14, 9.18, 9.20 | 6.23 | 694 |
| ss_hot | 1.908 | 6.618 | 6.92 | 1.66 | 7.05, 7.07, 7.04 | 5.17 | 720 |
| ff_cold | 3.655 | 11.93 | 14.90 | 4.70 | 11.69, 11.69, 11.70 | 6.76 | 829 |
| slow and cold (ss, 0.665 V, -40 C) | 1.878 | 6.764 | 6.95 | 1.64 | 7.05, 7.07, 7.04 | 6.10 | 712 |
| fast and hot (ff, 0.665 V, 125 C) | 3.444 | 10.21 | 9.46 | 2.66 | 10.74, 10.75, 10.72 | 7.66 | 637 |

With the off-bank holds (notes/ring-bank-hold.md) and the reference's 20 nm diode stack, the ring
bench of the sign-off run of ed4f39e (schematic, 5 ps step) gives the rows below, with the
pushing taken once the reference has settled (notes/ring-pushing-window.md).

| point | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct | pushing (GHz/V) | IRING drift (%) | seeds' IRING sigma, scaled mismatch (%) |
|---|---|---|---|---|---|---|---|
| tt | 2.625 | 9.294 | 7.32 | 1.75 | 6.63 | 0.87 | 35.4 |
| tt, wire 2 | 2.602 | 8.870 | 8.37 | 2.19 | 6.49 | | |
| ss_hot | 1.881 | 6.853 | 4.50 | 0.60 | 5.49 | 0.35 | 36.7 |
| ss_hot, wire 2 | 1.866 | 6.537 | 5.47 | 1.05 | 5.38 | | |
| slow and cold (ss, 0.665 V, -40 C) | 1.840 | 7.010 | 4.84 | 0.69 | 6.28 | | |
| ff_cold | 3.595 | 12.24 | 11.67 | 3.40 | 7.06 | 0.70 | 33.6 |
| ff_cold, wire 2 | 3.563 | 11.70 | 12.86 | 3.82 | 6.93 | | |
| fast and hot (ff, 0.665 V, 125 C) | 3.401 | 10.44 | 6.73 | 1.49 | 8.12 | | |

The limits are fmin 4.0 GHz or less, fmax 6.0 GHz or more and overlap 2% or more, and the reach
margin must not be negative. Every row above holds with 10% or more to spare on fmin and 8.9% on fmax.
These rows are measured without mismatch. The seeds' IRING sigma takes 15 mV scaled by the square
root of fins times length, gentler than the specification's 15 mV per device; with 15 mV on every
device the range is lost in some seeds (the range under threshold mismatch, below).
fmax is band 15 at VCTRL = vdd.

Block power at tt, mid control, band 9 (5.15 GHz), from each block's own supply in the ring bench
of the sign-off run of 01c217a (schematic):

| block | power (uW) | first-cut budget (uW) |
|---|---|---|
| bias (with the currents it delivers) | 150.4 | 60 |
| V-to-I | 720.3 | 200 |
| ring | 303.4 | 1500 |
| buffer | 16.7 | 200 |
| divider, prescaler and output buffer as loads | 111.0 | |

The bias and the V-to-I are over their first-cut budgets. Those budgets were set for the first
reference, whose IRING was about 9 uA. IRING is now about 111 uA (NIR alone draws about 78 uW) and
the V-to-I mirrors three times that onto VSN, because the ring's base current comes from it. The
whole loop draws 1.33 mW at tt in the loop bench of the same run, far inside the specification's 20 mW, so the
budgets were not revised, and the overrun is left on record here.

Gain of the window (0.15 V to vdd - 0.15 V) at the band nearest 5 GHz: 2.62 GHz/V at tt (2.97 GHz/V
at mid control), 2.35 GHz/V at ss_hot and 2.86 GHz/V at ff_cold. The flat reference narrowed the
spread (it was 1.2 to 1.5 GHz/V at ss_hot and 4.0 to 4.7 GHz/V at ff_cold), because the ring's
current no longer rises with temperature at ss_hot and falls at ff_cold.

| block | devices |
|---|---|
| bias | 39 |
| V-to-I | 11 |
| ring | 64 (16 at the top level, 16 in each stage) |
| buffer | 8 |

## Range under threshold mismatch

The seeded ring bench (benches/ring_seeds.py) checks the range and the band order on 20 fixed
seeds. Each seed gives every transistor instance of the bias, the V-to-I, the three ring stages and
the buffer its own threshold offset, drawn from 15 mV sigma whatever the device's size, as the
specification states it; every ring stage gets its own copy of ring_stage for that. The deck is
the oscillator path as the top wires it, with the output buffer into 20 fF and the divider's and
prescaler's inputs as 1 fF each. It starts from its operating point at band 15 and the top of the
window, kicks the ring, and steps through every band at 0.15 V and vdd - 0.15 V, five typical
periods a window after 0.5 ns of settling. Bands short of edges run again alone with windows
three and nine times longer, and a window still short then holds a stopped ring. Every seed's
fmin_ghz, fmax_ghz, overlap_pct and stopped_windows is printed and judged by range_low_seeds,
range_high_seeds, band_overlap_seeds and ring_runs_seeds. The bench took 20 to 23 minutes a
corner on one core in the sign-off run of 0364b33.

Seeded ring bench of the sign-off run of 0364b33 (netlists of f837540), schematic:

| corner | fmin, worst seed (GHz) | fmax, worst seed (GHz) | least overlap (%) | band 0 at 0.15 V, sigma | band 15 at vdd - 0.15 V, sigma |
|---|---|---|---|---|---|
| tt | 4.340 | 5.564 | -1119 | 50.4 % | 23.2 % |
| ss_hot | 2.766 | 4.234 | -898 | 41.1 % | 18.1 % |
| ff_cold | 7.032 | 7.441 | -4.60 | 54.2 % | 25.6 % |

None of the four rows is met, and signoff/pending lists them. In seed 4 at tt and ss_hot the ring
stops in band 15 at 0.15 V, and that window's frequency bound gives the large negative overlaps.
The spread comes mostly from the ring reference, whose current rests on about 53 mV, and from the
single-instance mirrors on the way to VSN. notes/ring-seeded-range.md has the analysis and four
attempts at it.

## Supply pushing

At a fixed VCTRL the ring runs faster with a higher supply. The ring bench prints the pushing at
every corner, for band 8 at mid control: 6.63, 5.49 and 7.06 GHz/V at tt, ss_hot and ff_cold, and
6.28 and 8.12 GHz/V at the slow and cold and the fast and hot crossings (schematic, sign-off run
of ed4f39e).
Starving the stages harder cut it to 4.10, 3.90 and 3.85 GHz/V, but raised the jitter at tt to
4.05 ps, over the specification's 4 ps, so that ring is not taken (notes/ring-supply-pushing.md).
Moving one block's supply at a time in the bench's pushing deck (scratch runs, tt) shows where it
comes from:

| supply moved | before (commit fd85281) | flat reference, old ring | commit aa4ed75 |
|---|---|---|---|
| bias | +4.19 | +2.86 | +3.31 |
| V-to-I | -11.09 | -11.18 | -12.92 |
| ring | +13.76 | +13.67 | +15.85 |
| buffer | | -0.01 | -0.02 |
| all together | +6.85 | +5.35 | +6.23 |

The ring itself is the source. Its starving currents do not move with the supply (VSP follows
VDD through its PMOS diode and VSN is tied to ground), but the stages are only lightly starved
and their inverters get faster with more headroom. The V-to-I takes most of it back, because
the resistor of its lower branch returns to VDD, so a higher supply takes more current away at a
fixed VCTRL. The reference adds what its mirrors pass on, 0.85% of IRING for 1% of supply. The
flat reference cut that share by a third, and it was the one cheap step. Longer mirrors in the
reference did not help (notes/bias-ring-reference.md), and starving the ring harder kept the range
but cost jitter (notes/ring-supply-pushing.md). With less fixed load the ring's own term grew faster than the V-to-I's, and
band 8 moved from 4.36 to 4.74 GHz, so the total is back near its old value. The 9.2 GHz/V of notes/ring-drift.md is band 9 over
5% of supply either way, on the ring before junctions.

The planted fault tests/faults/ring_band_bits_reversed.patch wires BAND3 where BAND0 belongs and
so on. Applied to a copy of commit 477ba48 it gave overlap_pct = -197.3 at tt (fmin and fmax
unchanged, band 12 measured again with longer windows, 932 s), so the band overlap row fails. Sign-off judges
the fault on the overlap row of the fast and hot crossing, where no band is measured again: on a
faulted copy with the bench at 5 ps it gave -164.2 there (schematic, notes/ring-bench-step.md).

## Known limits

- With the specification's 15 mV on every device instance the range and the band order are lost
  in some seeds at every corner (the seeded ring bench above). The rows of the ring bench run
  without mismatch.
- The reference is flat over temperature but follows the process, so the ring runs at about
  0.74 of tt at ss_hot and 1.37 at ff_cold. The tt span (3.37 from band 0 at 0.15 V to band 15
  at vdd - 0.15 V) covers that with 8% to 10% to spare at each end. An extracted layout will run
  slower than the schematic, and nothing here allows for it.
- Supply pushing is 5.5 to 8.1 GHz/V at band 8 over the corners and crossings (sign-off run of
  ed4f39e). The loop corrects it, but a kept band drifts with the supply by -6.8 to +6.0 %
  (notes/ring-drift.md), which at ss_hot is more than the detector's window spans, so the band
  steps in lock (notes/model-drift-margin.md).
- The binary bank makes the top band's step the largest, and the reach margin at ss_hot is 0.60%
  (sign-off run of ed4f39e).
- The bench takes 11.5 to 14 minutes a corner on one core beside other simulations. Its windows hold three periods down
  to 0.6 of the tt frequency at 0 V control, and a slower band is measured again with longer
  windows.
