# Window detector: threshold offset of a single-stage comparator, and its disabled state

The detector (spice/vwin.sp) compares VCTRL with two taps of a 2:3:2 resistor ladder, 2/7 and
5/7 of the supply, in two five-transistor amplifiers: an NMOS pair for the upper threshold and a
PMOS pair for the lower one, so that each pair works at its own common mode.

## Lower threshold 40 mV high at ss_hot

Symptom: with the amplifier outputs driving the gating NAND and NOR directly, a DC sweep of VCTRL
gave thresholds of 0.2052 / 0.4933 V at tt, 0.2305 / 0.4579 V at ss_hot and 0.2115 / 0.5208 V at
ff_cold, against ladder taps of 0.2000 / 0.5000, 0.1900 / 0.4750 and 0.2100 / 0.5250 V. Super-low
threshold devices in both pairs made ss_hot worse (0.2789 / 0.4268 V).

Cause: a pair's output swings fully only one way. Once the lower comparator trips, its output
follows the tail node (about VCTRL + 0.13 V at ss_hot), because the pair device on that side
carries the whole tail current in triode. The gate after it switches near mid supply, which the
output only reaches 40 mV of VCTRL later.

Fix: a second stage in each comparator, a common-source device matched to the mirror diode and
loaded by half the tail current, so it switches where the pair is balanced. The gates then see a
full swing. The thresholds came within 2 mV of the taps (table below).

## Disabled state

Symptom: the first version had floating internal nodes with EN low, and the operating point of
the scratch deck failed at ff_cold with the detector disabled. Parking every internal node at a
rail then drew 45 uA at ff_cold with EN low.

Cause: with the mirror diodes parked at their rails and the tail nodes parked at the opposite
rail, each input device (gate at VCTRL) conducted from one parking device to the other.

Fix: the tail nodes are no longer parked. The pairs hold them through their own devices, and the
disabled current is 0.14 nA at ff_cold, 1.7 nA at tt and 53 nA at ss_hot.

## Results

Transistors (schematic), from a scratch deck around the detector alone: a DC sweep of VCTRL from
0 V to vdd in 0.5 mV steps with EN high and 1 fF on each output, the thresholds taken where an
output crosses vdd/2, the supply current at VCTRL = 0.35 V with EN high and low, and the delay
from a 1 ns step of VCTRL from 20 mV inside a threshold to 20 mV outside it. Mismatch was not
simulated.

| corner | vdd (V) | lower (V) | upper (V) | from the window edges (mV) | current on / off | delay (ns) |
|---|---|---|---|---|---|---|
| tt | 0.700 | 0.1993 | 0.4983 | 49, 52 | 3.44 uA / 1.7 nA | 1.5 |
| ss_hot | 0.665 | 0.1892 | 0.4728 | 39, 42 | 2.87 uA / 53 nA | 1.8 |
| ff_cold | 0.735 | 0.2092 | 0.5233 | 59, 62 | 4.47 uA / 0.14 nA | 1.2 |

## Reference taps without a wire load

Symptom: every internal node of the detector carried the 0.15 fF wire estimate except the two
ladder taps, VREFH and VREFL, so the doubled wire loads of the wire study left them out too.

Cause: the list of wire loads missed the two nodes that join only the ladder, its capacitors and
the reference gates of the pairs.

Fix: Cw17 and Cw18 on the taps. Beside the 20 fF that each tap already has, they add under 1 %
there. The thresholds come from a DC sweep, which sees no capacitance, and the
window sweep of `benches/characterise.py` (1 mV steps, schematic) gave the same thresholds on the
netlists of c226ba3 and of the fix:

| corner | lower (V) | upper (V) |
|---|---|---|
| tt | 0.19950 | 0.49850 |
| ss_hot | 0.18950 | 0.47255 |
| ff_cold | 0.20950 | 0.52350 |

The 20 fF on each tap is what holds it. In a scratch transient (the detector alone, VCTRL kicked
by 0.35 V across each threshold through 1 kOhm, the fix's netlist at every corner and that of
c226ba3 at tt, which gave the same figures) the taps stayed within 6 mV of their levels at every corner. With the two capacitors
removed they moved by up to 112 mV at tt and 145 mV at ff_cold.
