# Dividers and output buffer

The oscillator buffer has three branches, and each drives one block of this page. OUTA clocks the
2/3 chain (`divider`), whose DIV goes to the phase detector. OUTB clocks the divide-by-8
prescaler, whose CLK8 runs the frequency counter in the logic. OUTC drives the output buffer into
the 20 fF CLKOUT line. Everything is single-phase-clock (TSPC) or static CMOS on lvt devices at
minimum length, with 0.15 fF of wire load on every internal net, stack nets included. Every
device carries junction area and perimeter in proportion to its fins, and its netlist line gives
the reason for its size.

## 2/3 chain

The chain is the usual modulus chain of four identical 2/3 cells. Each cell divides its input by 2,
or by 3 once per chain cycle when both its P bit and its MODIN are high. The last cell has MODIN
tied high, and each cell's MODOUT feeds the MODIN of the cell before it, so the division ratio is
N = 16 + 8 P3 + 4 P2 + 2 P1 + P0. The loop uses N = 16 to 24 (P from 0 to 8). The form follows the
gated 2/3 cells of "Design and Analysis of Agile Frequency Synthesizers for Mobile
Communications", sections 4.3.1 and 5.4.2.

### The cell

A cell holds two TSPC flops clocked by CIN: the output flop (OUT) and the modulus flop (MOD).
MODOUT is OUT and MOD, made as a NOR of the two inverted flop outputs. There are four states:

| state | OUT | MOD | MODOUT | next state |
|---|---|---|---|---|
| low | 0 | 0 | 0 | modulus if MODIN, else high |
| high | 1 | 0 | 0 | low |
| modulus | 1 | 1 | 1 | swallow if P, else low |
| swallow | 0 | 1 | 0 | low |

So OUT' = not OUT and not MOD, and MOD' = (not OUT and not MOD and MODIN) or (MODOUT and P). A
cell samples MODIN only when it leaves the low state, which is the edge on which its OUT rises.
The next cell is clocked by that OUT, so its MODOUT moves two flop delays after the sampling edge
and is stable for a whole output period before the next sample. MODOUT is high for exactly one
input period of its cell in each chain cycle. No state change moves OUT and MOD in opposite
directions, so MODOUT has no logic hazard, and between its pulses DIV stayed within 1 mV of
ground in the tt and ss_hot bench runs at N = 16, 17 and 24.

Both next-state functions are built into the first stage of their flop. The stack order matters
more than the sizes (see doc/notes/div23-charge-sharing.md):

- the clock device sits next to the output in the third stage of every flop, so a stored output
  is cut off from its stack while the clock is low;
- in the MOD first stage, the static P device is at the top of the swallow stack and the slow
  MODIN device at the top of the modulus stack, so no stack net joins the dynamic node at another
  voltage during the high phase.

P and RST enter through an inverter in each cell; P is inverted twice because both networks of
the MOD first stage need it true. RST high forces both flop outputs of every cell to the low state
through a pull-up on each inverted output and a series device in its pull-down. The later cells'
clocks stop low during reset. CIN keeps running in the first cell, and the series devices keep
its output stages from fighting the pull-ups.

### DIV and the reset latency

DIV is MODOUT of the first cell through two inverters. It is a positive pulse one input period
wide (about 110 to 250 ps over 4 to 9 GHz), and it rises a fixed delay after a CIN rising edge
(44 ps at tt, 60 ps at ss_hot, 34 ps at ff_cold). DIV_RST high holds DIV low.

After DIV_RST falls, the first DIV rising edge follows the 14th or the 15th CIN rising edge
counted from the release, at every ratio. The cells leave reset when the RST inverter inside each
of them turns, so the count depends on where that falls in the CIN cycle: 14 when it falls early
enough in the CIN high phase for the first cell to act before CIN falls, 15 otherwise. With the
bench's release through 1 kOhm and 0.5 fF, at 4 GHz:

| release, share of the period after a CIN rising edge | 0.2 | 0.3 | 0.4 | 0.45 | 0.5 | 0.55 |
|---|---|---|---|---|---|---|
| tt, first DIV edge after CIN edge number | 14 | 14 | 14 | 15 | 15 | 15 |
| ss_hot | 14 | 14 | 15 | 15 | 15 | 15 |

Runs: `benches/divider.py --corner tt --ratios 16,24 --steps 4,6 --release-phase X` (and the
same at ss_hot), commit b3ff740; N = 16 and 24 gave the same count in every run. The junction
capacitance slows the RST inverters, so the change from 14 to 15 now comes earlier in the cycle
than before the junction areas (between 0.45 and 0.55 at tt, between 0.4 and 0.45 at ss_hot).
The bench releases at 0.4, so it reads 14 at tt and ff_cold and 15 at ss_hot. Before the
junction areas a release at 0.05 also gave 15 at tt, because the CIN edge that starts the high
phase crosses half the supply just after the release time and is counted; that point was not
rerun.
The hand-off releases DIV_RST on a REF edge, where the CIN phase is not known, so the first DIV
edge lands 14 or 15 CIN periods (plus the DIV delay) after the release: 3.5 to 3.75 ns at 4 GHz,
2.3 to 2.5 ns at 6 GHz. The uncertainty is one CIN period, which the detector sees as an initial
phase error.

## Prescaler

Three TSPC toggle flops in series, each clocked by the inverted state of the one before, divide
CIN by 8. An inverter buffers the last state onto CLK8. The prescaler has no reset, since the
counter needs only the CLK8 rate. A toggle flop's output changes at every clock edge, so the
output-stage hazard of the TSPC flop cannot show on CLK8.

## Output buffer

Three inverters of 2, 6 and 20 fins per device drive CLKOUT, so CLKOUT is OUTC inverted. The
first stage loads OUTC like a 2-fin inverter. Into 20 fF and the 2 fF line the last stage gives
20 to 80% edges of 19 ps (rise) and 16 ps (fall) at tt, 29 and 22 ps at ss_hot, and 13 and 12 ps
at ff_cold.

## Devices

| block | devices | of which |
|---|---|---|
| div23 | 44 | two flops with logic 32, NOR 4, OUT inverter 2, input inverters 6 |
| divider | 180 | four div23 and a 4-device DIV buffer |
| prescaler | 29 | three toggle flops of 9, output inverter 2 |
| outbuf | 6 | |

## Results

The divider bench (`benches/divider.py`, circuits in `benches/divider.sp` and
`benches/prescaler.sp`) drives CIN from a pulse source through an inverter sized like one branch of
the oscillator buffer (4 and 3 fins) with 0.5 fF of wire, loads DIV with an inverter like the
detector's input and CLK8 with a counter-like inverter, and loads CLKOUT with 20 fF and the 2 fF
line. Each ratio is one run. CIN steps through the swept frequencies, and each step lasts exactly N
input periods and starts on the CIN edge that a DIV edge follows, so every DIV interval sees a
single frequency. A step passes when every DIV interval timed wholly at its frequency holds exactly
N CIN edges. fmax_ghz is the highest step reached from 4 GHz without a failure at any ratio. The
prescaler is counted the same way over steps of 32 periods, from the 33rd input edge on, because it
has no reset and its first interval after power-up can hold any count from 1 to 8
(doc/notes/divider-prescaler-startup.md).

All figures below are from the schematic on transistors, with junction areas. The netlists are
those of commit fd85281 in every run quoted. The two speed rows and the wall times come from the
bench of commit ff4f457 (`signoff sim signoff/pll.toml divider` at ss_hot and ff_cold,
`benches/divider.py --corner tt` at tt), the rest from standalone runs of fd85281 and b3ff740,
whose pass marks up to 12 GHz and figures are the same. The limits above the sweep tops come from
`--steps 9,10,11,12,13,14`.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| fmax_ghz (every ratio 16 to 24, sweep top 9) | 9 | 9 | 9 | GHz |
| prescaler_fmax_ghz (sweep top 14) | 14 | 14 | 14 | GHz |
| chain, highest step from 9 to 14 GHz | 14 or more | 11 | 14 or more | GHz |
| reset_latency_cycles_n16, n20, n24 | 14 | 15 | 14 | CIN periods |
| divider_power_uw at 6 GHz, worst ratio | 24.0 | 21.6 | 27.9 | uW |
| prescaler_power_uw at 6 GHz | 8.5 | 7.5 | 9.8 | uW |
| outbuf_power_uw at 6 GHz into 22 fF | 88.5 | 78.1 | 99.9 | uW |
| bench wall time, one ngspice process | 5.3 | 4.3 | 5.2 | min |

The ring sets the sweep tops. At ff_cold, where it is fastest, band 15 reaches 11.95 GHz at the
top of the control window, and the highest band that holds 6.0 GHz inside the window reaches
7.83 GHz with VCTRL at the supply (ring runs of commit 65d9c5f, transistors). The prescaler must
count in every band the search can pick, so its sweep goes to 14 GHz. DIV only matters once the
detector is enabled at hand-off, in the locked band, so the chain's 9 GHz leaves it 15 % above
the ring. The model's divider and prescaler limits come from the characterisation's shorter
sweeps of the same decks. The chain first fails at ss_hot, where the odd ratios count N + 1 from
12 GHz on. P0 sets the swallow of the first cell, which runs at CIN, and the even ratios still
divided at 14 GHz.

The junction areas left every pass mark of the three corners where it was. The sign-off run of
commit 6875948, before them, read 9 and 12 GHz (the sweep tops then) at every corner, and this
page's earlier standalone runs read a latency of 14 at every corner and passed every ratio and step
of a sweep to 14 GHz at ss_hot. The junction capacitance raised the chain's power by 50 to 60 %
(15.2, 13.4 and 18.3 uW before), the prescaler's by 50 to 60 % (5.3, 4.7 and 6.4 uW) and the output
buffer's by 4 to 20 % (79.3, 75.1 and 83.3 uW), and it lengthened the DIV delay from 34 to 44 ps at
tt and from 45 to 60 ps at ss_hot.

### Lowest working frequency

A TSPC flop holds its state on dynamic nets for half a clock period, and the last cells of the
chain run at an eighth to a sixteenth of CIN, so leakage sets a lowest input frequency. The
`--low` option sweeps down from 3 GHz (3, 2, 1.5, 1, 0.7, 0.5 and 0.3 GHz) at N = 16 and 24 and
reports the lowest step reached without a failure.

| run | chain | prescaler |
|---|---|---|
| ss_hot | 0.5 GHz (fails at 0.3) | 0.3 GHz or lower |
| ff_cold at 125 C and 0.665 V (`--crossing ff_hot`) | 1.0 GHz (fails at 0.7) | 0.3 GHz or lower |

These are runs of commits b3ff740 and 5f4b80f, with junction areas. Before them the chain held down
to 1.0 GHz at ss_hot and 1.5 GHz at the crossing. The lower limits now are most likely due to the
junction capacitance, which holds the dynamic nets longer. tt and ff_cold were not rerun; before
the junction areas both reached 0.3 GHz or lower, chain and prescaler. The loop never runs the ring
below about 3 GHz, so the worst case keeps a factor of 3.

### Crossings and doubled wire loads

The crossings are the corners' own process and passives at the other end of the temperature
range: ss_hot at -40 C, and ff_cold at 125 C and 0.665 V. The rows come from `signoff sim
signoff/pll.toml divider --corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at
vdd=0.665` with the bench of commit ff4f457, and the standalone `--crossing ss_cold` and
`--crossing ff_hot` of fd85281 and b3ff740 gave the same figures up to 12 GHz. The limits above
the sweep tops and the doubled wire loads come from standalone runs of b3ff740, whose prescaler sweep stopped at
12 GHz. All are transistors.

| run | fmax_ghz | prescaler_fmax_ghz | chain, highest step from 9 to 14 GHz | latency | divider_power_uw |
|---|---|---|---|---|---|
| ss_hot at -40 C | 9 | 14 | 12 | 14 | 19.7 |
| ff_cold at 125 C and 0.665 V | 9 | 14 | 14 or more | 14 | 24.5 |
| ss_hot with every wire load doubled (`--wire 2`) | 9 | 12 (top) | not run | 15 | 26.5 |
| tt with every wire load doubled (`--wire 2`) | 9 | 12 (top) | not run | 14 | 29.3 |

At ss_hot and -40 C the even ratios fail first, from 13 GHz on, and the prescaler divided at
14 GHz at both crossings. Doubled wire loads raise the chain's power by about a fifth (24.0 to
29.3 uW at tt) and leave the speed figures and the latency where they were. The output buffer
followed CIN up to 12 GHz in both. Before the junction areas both crossings read 9 and 12 GHz,
the sweep tops then.
