# Supply pushing of the ring

Symptom: at a fixed VCTRL the ring ran faster with a higher supply, 6.20 GHz/V for band 8 at mid
control at tt in the sign-off run of 78adbea (4.7 GHz), 2.4 times the window gain, and 7.7 GHz/V
at the fast and hot crossing in an earlier run. With the off-bank holds (ring-bank-hold.md) it
read 6.57 GHz/V at tt.

## Where it comes from

The pushing deck of the ring bench moved the supply of one block or of a group at a time (scratch
runs at tt, band 8 at VCTRL = vdd/2, the ring with the off-bank holds, commit fc1ad69):

| supplies moved | pushing (GHz/V) |
|---|---|
| all | +6.57 |
| ring alone | +15.74 |
| V-to-I alone | -12.54 |
| ring and V-to-I together | +3.21 |
| bias alone | +3.38 |

The large terms of the ring and the V-to-I alone are one effect split in two. VSP is made from
the V-to-I's supply, so moving the ring's supply alone changes the source-gate voltage of its
PMOS starving devices, and moving the V-to-I's alone does the opposite. Moved together, the ring
and the V-to-I give +3.2 GHz/V. The rest is IRING, which rises by 0.85% for 1% of supply in the
bias (+3.4 GHz/V).

Cause: the ring's share comes from stages that were only partly starved. The starving devices
(64 and 48 fins at 40 nm, 4/3 of their diodes) ran at a high overdrive and left little of the
0.7 V to the inverter devices, so part of each edge was set by the inverter's own drive, which
grows with the supply.

## Attempts

Scratch copies, the ring bench's pushing runs at tt (band 8 at mid control), schematic, with the
off-bank holds. Starving devices and their diodes always keep the same length.

| attempt | band 8 (GHz) | pushing (GHz/V) | per GHz (1/V) |
|---|---|---|---|
| holds only (fc1ad69) | 4.759 | 6.57 | 1.38 |
| inverter 96 and 72 fins, fixed load 2.5 fF | 4.517 | 5.01 | 1.11 |
| starving devices and diodes at 80 nm | 4.356 | 7.61 | 1.75 |
| starving devices 128 and 96 fins, diodes 96 and 72 (4/3) | 5.637 | 7.51 | 1.33 |
| as the previous row, with inverter 96 and 72 fins and fixed load 2.5 fF | 5.372 | 5.34 | 0.99 |
| starving devices 128 and 96 fins, diodes 108 and 81 (32/27), inverter 96 and 72, fixed load 2.5 fF | 4.892 | 4.10 | 0.84 |

The longer starving devices raised the overdrive for the same current and made pushing worse.
Wider starving devices at a lower current density, with wider inverter devices and less fixed
load, did best, and the last row was taken. The starving ratio of 32/27 brings the frequencies
back near the old ones. The ring and V-to-I share then falls well below the bias's.

A resistor from VDD into the V-to-I's removal mirror could cancel the bias's term as well. An
estimate gives about 3.7 kOhm, and the current through it follows the mirror diode's
threshold, so it would move by about 40 uA (an eighth of the ring current) from -40 to 125 C and
undo the flat reference. It was not run.

## Attempt that was built and backed out

Starving devices 128 and 96 fins at 40 nm, their diodes 108 and 81 fins (the copy for VSP 81),
inverter devices 96 and 72 fins, fixed load 2.5 fF. Ring bench, schematic, 5 ps step, commit
c7cfe0c against fc1ad69:

| corner | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct | pushing_ghz_per_v (band 8 at mid control) |
|---|---|---|---|---|---|
| tt, holds only (fc1ad69) | 2.624 | 9.293 | 7.31 | 1.75 | 6.57 (4.76 GHz) |
| tt | 2.635 | 9.626 | 9.76 | 3.15 | 4.10 (4.89 GHz) |
| ss_hot, holds only | 1.866 | 6.832 | 4.75 | 0.71 | 5.45 (3.34 GHz) |
| ss_hot | 1.950 | 7.387 | 8.81 | 2.85 | 3.90 (3.58 GHz) |
| ff_cold, holds only | 3.611 | 12.26 | 11.57 | 3.35 | 7.04 (6.54 GHz) |
| ff_cold | 3.474 | 12.25 | 11.26 | 3.82 | 3.85 (6.41 GHz) |

The split at tt now reads +19.37 GHz/V for the ring alone, -19.87 for the V-to-I alone, -0.55 for
the two together and +4.67 for the bias alone, so nearly all that is left comes through IRING. The
ring follows its starving current more closely, which raised the bias's share from +3.4 GHz/V and
the window gain with it: band 8 moves by 3.27 GHz/V from 0.15 V to 0.55 V at tt, where it moved
by 2.45 GHz/V, so pushing is 1.25 times the window gain instead of 2.7. The ring draws 351 uW at
tt (band 8, 4.90 GHz) against 303 uW, and the V-to-I 747 uW against 720 uW.

The off-bank holds share VSP, so each now carries a 108th of the VSP diode's current per fin, and
the off nodes' low points sit 0.33 to 0.35 V above ground at tt. The band step of
ring-bank-hold.md at tt reads +33.8 ps (0.173 UI) from band 7 to 8 and -6.7 ps (0.029 UI) from
band 8 to 7 with this ring.

## Jitter with the starved ring

The starved ring ran through the loop bench at the three corners with every row met (commit
2d00591, schematic), but the noise bench (commit 76cf1f9, schematic) gave rj_ps 4.05 at tt, over
the specification's 4 ps, and 4.80 at ss_hot, against 3.13 and 3.27 in the sign-off run of
6039e9c. At ff_cold its scan stalled (timestep too small). At tt the V-to-I's share rose from 2.10
to 2.71 ps and the ring's from 1.45 to 2.03 ps: the gain from VSN to frequency doubled (15.9 to
34.6 GHz/V) and the ring's impulse sensitivity rose by a third (rms 1.89 to 2.53), since the
edges are now slower and set by the starving devices. The bias's share rose from 1.65 to 2.07 ps.

So the harder starving trades pushing for jitter that the specification does not allow, and it
was backed out (commit 3fa70d3); the off-bank holds stay. Pushing stays at 6.57, 5.45 and
7.04 GHz/V at tt, ss_hot and ff_cold (ring bench of fc1ad69, old pushing window). A way that
keeps the jitter would have to cut the V-to-I's noise gain with the starving (a larger VSN diode
ratio) or take the supply out of the ring (a local regulator), and neither has been tried.

## Cascodes in the bias and the V-to-I

The split was repeated at each corner with the circuit of 2e20636 (scratch copies of the ring
bench's pushing deck, band 8 at mid control, schematic). A further run replaced the V-to-I with
fixed VSN and VSP, VSP held at a fixed distance below the ring's supply, which leaves the ring's
own share:

| supplies moved (GHz/V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| all (sign-off run of ed4f39e; +6.63 in the scratch deck at tt) | +6.63 | +5.49 | +7.06 |
| bias alone | +3.41 | +2.44 | +4.83 |
| ring and V-to-I together | +3.23 | +3.07 | +2.25 |
| ring, with fixed VSN and VSP | +1.29 | +0.84 | +0.81 |

Operating points with one supply moved by 10 mV show where IRING's 0.90% for 1% of supply
(tt) comes from. The core alone gives 0.48%, most of it from the drain-induced barrier lowering
of NRN2, whose drain sits on the PMOS diode and so follows VDD. NRP4, NRQ2 and NIR, each of
which crosses from a diode on one rail to a load on the other, add 0.13%, 0.15% and 0.15%. In
the V-to-I, NRM and NUM raise the VSN current by 0.21% for 1% of supply, and the VSP copy NNG,
whose drain is VSP, lets VSP follow VDD by only 0.91 V/V (0.83 at ss_hot).

### Attempt 1: NMOS cascodes (commit 8ebbd5f)

NRC (64 fins, gate on VR) holds NRN2's drain, NRQC (156 fins, gate on VR) holds NRQ2's drain,
and NNGC (120 fins, gate on VSN) holds NNG's drain, all 20 nm lvt. The lower drain voltages
take current out of these devices, so NRQ2 went to 156 fins and NNG to 45 fins to bring IRING
and the VSP current back. Ring bench and noise bench of commit 8ebbd5f, schematic, 5 ps step:

| corner | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct | pushing_ghz_per_v (band 8) | IRING drift (%) | seeds' IRING sigma (%) |
|---|---|---|---|---|---|---|---|
| tt | 2.580 | 9.269 | 8.24 | 2.14 | 4.64 (4.72 GHz) | 1.08 | 39.9 |
| ss_hot | 1.890 | 6.899 | 4.93 | 0.80 | 4.68 (3.45 GHz) | 1.14 | 41.3 |
| ff_cold | 3.378 | 11.95 | 13.33 | 3.98 | 3.28 (6.24 GHz) | 1.77 | 36.3 |

Every range row holds. The noise bench gave rj_ps 3.37 at tt (ring 1.59, V-to-I 2.24, bias
1.77 ps). IBN and IBP fell by 7% (9.67 and 9.28 uA at tt), because NRN2's lower drain voltage
also lowered the core current. Split at tt: bias +2.08, ring and V-to-I +2.57 GHz/V; at ss_hot
+1.81 and +2.88; at ff_cold +2.29 and +1.01. Pushing fell by 30%, 15% and 53%, short of half at
tt and ss_hot. At ss_hot VSP is 0.25 V, too little for NNG and its cascode, so the VSP copy
still follows the supply. Not taken.

### Attempt 2: diode drains that follow the supply

A series device inside a diode's loop, gated from a node on the other rail, makes the diode's
drain voltage follow VDD like its mirror's output, so that the two drifts cancel or even
reverse. Scratch operating points, tt unless given:

| change | IRING for 1% of supply | IRING at -40, 25, 125 C (uA) |
|---|---|---|
| NRN1's drain through a 4-fin NMOS gated from PQ | +0.09% (the core -0.26%) | 1 and 2 fins, and every size gated from PR, settled at a second operating point, IRING 259 uA with GA near VDD |
| NRQ1's drain through an 8-fin NMOS gated from PR | -0.24% | 127.0, 120.2, 112.9; at ss_hot -16% for 1% at -40 C, NRQ1 in triode |
| NRP2 and NRPQ through series PMOS gated from GA and NQ | -0.26% to -3.2% | 128.6, 118.5, 111.2 at best; 116.6, 100.1, 87.4 at ss_hot |

The cancellation is strong, but the diode's drain sits close to the edge of saturation and its
distance from it moves with temperature, so IRING loses its flat reference by 12% to 33%. Not
taken.

### Attempt 3: resistor from VDD into the removal mirror

A resistor RX of {5.6k*rscale} from VDD to DN on top of attempt 1, with NRM at 90 fins to give
back the 86 uA that it removes, gave 4.08, 4.35 and 2.05 GHz/V at tt, ss_hot and ff_cold
(scratch, band 8 at 4.58, 3.30 and 6.01 GHz). Its current follows NDN's diode voltage, which
moves by only 40 mV from -40 to 125 C, so the VSN current drifted by -1.3%, -4.6% and +0.6%
over temperature against +1.1%, -1.3% and +2.5% for attempt 1. It costs 86 uA for less than
0.6 GHz/V at tt and ss_hot, and to reach half it would need two to three times that current,
so it was not taken.

### PMOS cascodes on the mirror's own gate (scratch only)

A wide slvt PMOS at 20 nm under each PMOS mirror output, gated from the mirror's diode line,
holds the output device's source-drain voltage near the difference of the two gate-source
voltages, about 0.15 to 0.2 V, with no extra bias line. Added to attempt 1 under NRP1, NRP3 and
NRP4 (8 fins each, gate PR) and NIR (316 fins, gate PF), with NRQ2 and NRQC at 190 fins and NIR
at 158 fins, IRING moves by 0.10% for 1% of supply at tt (0.19% at ss_hot, 0.10% at ff_cold),
and pushing reads 2.87, 3.35 and 1.40 GHz/V at tt, ss_hot and ff_cold (scratch, band 8 at 4.70,
3.45 and 6.21 GHz). The same cascode under NUM, gated from UP, left NUM in triode (0.09 to 0.12 V
across it) and cut the VSN current by a third. This version is not finished. The core current
is 11% lower (2.37 uA in NRP2 at tt), so IBN and IBP would fall by about a quarter unless their
mirrors are widened, and IRING now moves by 3.1%, 4.0% and 2.7% from -40 to 125 C at tt, ss_hot
and ff_cold, so the diode stack's share would have to be trimmed again. It has run through
neither the ring bench nor the noise bench, and ss_hot is still above half.

The circuit stays as in 2e20636, and pushing stays at 6.63, 5.49 and 7.06 GHz/V. What is left
at ss_hot comes mostly from the VSP copy, which has only 0.25 V to work in.
