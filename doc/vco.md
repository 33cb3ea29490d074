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
| IRING | out | sources about 9.3 uA into the V-to-I's NMOS diode |
| VMID | out | vdd/2 from a 2 x 15 kOhm divider (7.5 kOhm Thevenin, 9 kOhm at ss_hot) with 100 fF |

The pump currents come from a constant-gm loop (21 kOhm in the source of a 4x device), so they
follow 1/(mu R^2) as the pump wants. The ring must not follow that law, so IRING has its own
loop. A weak-inversion pair (16 and 128 fins) puts UT ln 8 across a triode device whose gate
overdrive is set by a saturated diode in a third branch carrying the same current. The branch
current then goes as mu Cox UT^2, with no resistor and no threshold in it, and holds 9.2 to 9.4 uA
over the three corners. The history of this loop is in notes/bias-ring-reference.md.

IRING passes a 13 MOhm, 0.25 pF filter (49 kHz at tt) that keeps the reference's noise out of the
ring. A transmission gate shorts the resistor after BIAS_EN rises, for about 70 ns at tt (50 ns
at ff_cold, 90 ns at ss_hot); the time comes from a 500 kOhm, 200 fF delay inside the block. IRING settles within 1% 20 ns after
the enable at tt. BIAS_EN low pulls every gate line to its rail, so all currents stop, VMID
included. Both loops have a start-up device that pulls the PMOS gate line down until the NMOS
side conducts.

## V-to-I

| port | direction | function |
|---|---|---|
| VCTRL | in | control voltage, higher gives a higher frequency |
| IRING | in | reference current into a 4-fin diode |
| VSP | out | gate voltage of the ring's PMOS starving devices |
| VSN | out | gate voltage of the ring's NMOS starving devices |

A mirror of 3 x IRING sets the ring current at mid control. Two degenerated branches move it:
an NMOS with 46 kOhm in its source adds current above about 0.2 V, and a PMOS with 46 kOhm in its
source takes current away below about 0.5 V. Together they move the ring current by about
15% each way over the 0.15 V to vdd - 0.15 V window at tt (10% at ss_hot, 20% at ff_cold), fairly
linearly, and keep going (flatter) from 0 V to vdd. The sum lands on the 3-fin VSN diode, and a
copy of it on the 4-fin VSP diode, both at 40 nm and a sixteenth of the ring's starving devices. A VCTRL step reaches VSN in about 0.2 ns and
VSP in about 0.35 ns, and the ring frequency has settled 0.6 ns after the step.

## Ring

| port | direction | function |
|---|---|---|
| VSP, VSN | in | starving gate voltages from the V-to-I |
| BAND0 .. BAND3 | in | band, LSB first; each enters through an inverter; band 0 is slowest |
| OUT | out | ring node driving the buffer |

| device (each stage) | size | why |
|---|---|---|
| PMOS starving | 64 fins, 40 nm | sixteen times the VSP diode, twice minimum length |
| inverter | 64 and 48 fins, 20 nm | strong enough that the starving devices set the current at ss_hot |
| NMOS starving | 48 fins, 40 nm | sixteen times the VSN diode |
| fixed load | 12 fF | sets the top band |
| bank | 1.8, 3.6, 7.2, 14.4 fF | each through an NMOS switch of 3, 6, 12, 24 fins to VSS |

A bank is switched in while its band bit is low, so band 0 has all 27 fF in and runs slowest.
The two inner nodes carry a dummy of the buffer's input inverter and 0.35 fF of extra wire, so
every node sees the same load as OUT with its 0.5 fF wire between blocks. The ratio of the
inverter devices to the starving devices was the fix for the ss_hot range
(notes/ring-range-ss-hot.md).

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

`benches/ring.py` runs bias, V-to-I, ring and buffer with the real divider, prescaler and output
buffer as loads, 20 fF plus 2 fF times wire on CLKOUT, 0.5 fF times wire on every net between
blocks, and the pump's reference diodes on IBN and IBP. BIAS_EN rises through 1 kOhm at 2 ns, the
P bits (N = 20) and DIV_RST are held through 1 kOhm, and the bands step through 1 kOhm with 25 ps
edges. One ngspice run takes every band, even bands first and then odd, after a single 52 ns wait
for the bias (doc/notes/ring-bench-runtime.md has the run times before and after). Then for every
band VCTRL steps through 0, 0.15, 0.25, vdd/2, 0.45, vdd - 0.15 and vdd (up in one band,
down in the next), through 1 kOhm and 50 fF with 100 ps ramps. After 0.65 ns of settling the
frequency is fitted to the CLKOUT rising edges over four periods of the band. The runs start from
zero supplies (`uic`); notes/ring-bench-numerics.md explains why, and the fall-back to smaller
steps.

The bench prints the specification's figures (fmin_ghz, fmax_ghz, overlap_pct), the reach margin
of the architecture's rule (each band must reach half its largest step to a neighbour plus 0.8% above and
below its mid-control frequency), and per band the mid-control frequency and both reaches. The
curves go to ring_curves.csv in the run folder (band, vctrl_v, vsp_v, vsn_v, f_ghz and
vco_supply_ua, the supply current of bias, V-to-I, ring and buffer together).

```
python3 benches/ring.py --corner ss_hot --wire 2 --out build/ring/ss_hot_wire2
```

## Results

Ring bench, transistors (schematic), 3 ps maximum step, trap, none of the runs needed the
fall-back. Wall time is for two ngspice runs side by side on a shared machine, as the bench ran
before it became one run; the one-run bench reads the same to 0.02 points of overlap.

| corner | wire | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct | wall (s) |
|---|---|---|---|---|---|---|
| tt | 1 | 3.183 | 8.341 | 14.89 | 4.99 | 279 |
| ss_hot | 1 | 2.635 | 6.477 | 4.14 | 0.52 | 336 |
| ff_cold | 1 | 3.383 | 9.826 | 33.54 | 11.68 | 371 |
| tt | 2 | 3.149 | 7.975 | 15.01 | 5.04 | 315 |
| ss_hot | 2 | 2.608 | 6.197 | 4.06 | 0.47 | 305 |
| ff_cold | 2 | 3.347 | 9.402 | 33.77 | 11.79 | 338 |

The limits are fmin 4.0 GHz or less, fmax 6.0 GHz or more and overlap 2% or more, and the reach
margin must not be negative. Every row holds at both wire loads. The tightest figures are the
ss_hot reach margin (about half a percent) and fmax at ss_hot with doubled wire loads (3% over
6.0 GHz). The wall time is over the 4 minutes aimed at.

Block power at tt, mid control, band 8 (5.10 GHz), from each block's own supply in the same run:

| block | power (uW) | budget (uW) |
|---|---|---|
| bias (with the currents it delivers) | 63.7 | 60 |
| V-to-I | 61.2 | 200 |
| ring | 266.0 | 1500 |
| buffer | 12.6 | 200 |
| divider, prescaler and output buffer as loads | 91.2 | |

Gain of the window (0.15 V to vdd - 0.15 V) at the band nearest 5 GHz: 2.65 GHz/V at tt (3.0 GHz/V
at mid control), 1.2 to 1.5 GHz/V at ss_hot and 4.0 to 4.7 GHz/V at ff_cold. The spread comes
from the degeneration resistors (the V-to-I gain goes as 1/R) and from the ring, which is less
starved at ss_hot. The pump trim must cover it.

| block | devices |
|---|---|
| bias | 44 |
| V-to-I | 11 |
| ring | 36 (12 at the top level, 8 in each stage) |
| buffer | 8 |

The planted fault tests/faults/ring_band_bits_reversed.patch wires BAND3 where BAND0 belongs and
so on. Applied to a copy of the repository it gave overlap_pct = -22.9 at tt (fmin and fmax
unchanged), so the band overlap row fails.

## Known limits

- The ring reference is not flat over temperature (0.77 to 1.33 of its 25 C value from -40 to
  125 C at tt). It cancels against process at the three sign-off corners, but the crossings miss
  the range (slow and cold 5.42 GHz top, fast and hot 4.79 GHz bottom), and a band drifts by
  about 0.14% per degree after calibration. See notes/ring-crossings.md and notes/ring-drift.md.
- The bias takes about 64 uW at tt against the architecture's 60 uW.
- The bench's windows hold three periods down to 0.8 of the tt frequency at 0 V control. Slower
  points (band 0 at 0 V at slow and cold) stop the bench on a window with too few edges.
- The bench takes 4.6 to 6.2 minutes a corner on two cores, over the 4 minutes aimed at.
