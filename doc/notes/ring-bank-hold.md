# Off bank nodes of the ring

Symptom: the node between a bank capacitor and its switch (B0 to B3 in each ring stage) had no DC
path while the bank was off. It followed OUT through the bank, dipped about 0.11 V below ground
on every falling edge (band 7 at VCTRL = 0.5 V, tt), and its mean was set by the switch's
leakage and the clamping of those dips, 0.18 V after 40 ns. The dips turned the off switch
slightly on, so an off bank was partly in, by an amount that depended on how long the band had
been held. When a band was switched back in while locked, the charge left on the node went onto
the ring.

Cause: the switches were single NMOS devices to VSS with nothing on the other state.

Fix: while a bank's switch is off, a PMOS switch (1 fin, gated by the switch's own gate line)
connects a small PMOS current source from VDD to the bank node. The source shares VSP with the
ring's starving devices, so its current is a 48th of the VSP diode's per fin and follows the
ring's current over the corners: 6.2 uA at tt, 4.4 uA at ss_hot and 8.3 uA at ff and 125 C, where
bank 0's 3-fin switch leaks 17 nA when off (operating points at mid control). It is sized with the
bank (1, 2, 4 and 8 fins), like the switches. The node then sits at a mean of about 0.62 V at tt
with its low point 0.36 V or more above ground, and the limited current passes little of the node's
swing.

## Frequency of each band

Ring bench at ss_hot (125 C), mid control, schematic. The bands with more banks off moved the
most, which shows how much of an off bank was still in.

| band | 78adbea (GHz) | fc1ad69, holds (GHz) | change |
|---|---|---|---|
| 0 | 2.084 | 2.084 | +0.0% |
| 1 | 2.184 | 2.196 | +0.6% |
| 2 | 2.300 | 2.327 | +1.2% |
| 3 | 2.421 | 2.467 | +1.9% |
| 4 | 2.570 | 2.621 | +2.0% |
| 5 | 2.721 | 2.798 | +2.8% |
| 6 | 2.899 | 3.004 | +3.6% |
| 7 | 3.090 | 3.234 | +4.7% |
| 8 | 3.345 | 3.411 | +2.0% |
| 9 | 3.596 | 3.699 | +2.9% |
| 10 | 3.898 | 4.035 | +3.5% |
| 11 | 4.226 | 4.418 | +4.5% |
| 12 | 4.651 | 4.820 | +3.6% |
| 13 | 5.082 | 5.310 | +4.5% |
| 14 | 5.597 | 5.859 | +4.7% |
| 15 | 6.122 | 6.443 | +5.2% |

Ring bench figures (`benches/ring.py`, schematic, 5 ps step). The 78adbea rows are those of its
sign-off run, whose table does not give the reach margin at tt and ff_cold or the pushing at
ff_cold.

| corner | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct | pushing_ghz_per_v |
|---|---|---|---|---|---|
| tt, 78adbea | 2.624 | 8.898 | 10.21 | | 6.20 |
| tt, fc1ad69 | 2.624 | 9.293 | 7.31 | 1.75 | 6.57 |
| ss_hot, 78adbea | 1.866 | 6.548 | 7.35 | 1.86 | 5.25 |
| ss_hot, fc1ad69 | 1.866 | 6.832 | 4.75 | 0.71 | 5.45 |
| ff_cold, 78adbea | 3.61 | 11.79 | 14.92 | | |
| ff_cold, fc1ad69 | 3.611 | 12.26 | 11.57 | 3.35 | 7.04 |

Band 0 has every bank in and did not move. The top band gained the most, so its step from band
14 grew and the least overlap (bands 14 and 15) fell.

## Band step in lock

`benches/ring_step.py` runs two copies of bias, V-to-I, ring and buffer in one transient (so they
share every time step) at a fixed VCTRL. At 57 ns, 55 ns after the bias enable and so after the
ring reference has settled to 0.1 % at every corner (see the note on the pushing window and the
bias's settling), one copy's band changes. The phase of its ring node against the other copy is
taken back to the middle of the band bits' edge from fits over 59 to 62 ns. The two steps are
those the window detector calls for: band 7 to 8 at 5/7 of vdd (every bank switches) and band 8
to 7 at 2/7 of vdd. A positive step means later edges. The edges are numbered by count, so the
bench fails when an edge interval from 2 ns before the step to the end of the run is more than
0.4 of its copy's period away from that period. A runt or a missing crossing moves an interval by
half a period or more, and the band steps here moved one by at most 0.24.

Schematic, 5 ps step. Every row above the last two comes from the earlier bench, whose step came
38 ns after the enable (40 ns into the run, fits over 42 to 45 ns).

| ring | tt, 7 to 8 | tt, 8 to 7 | ss_hot, 7 to 8 | ss_hot, 8 to 7 |
|---|---|---|---|---|
| floating nodes (c226ba3) | -5.7 ps (-0.026 UI) | -35.0 ps (-0.149 UI) | -26.0 ps (-0.085 UI) | -83.0 ps (-0.252 UI) |
| holds (fc1ad69, bench of 90d8f1b) | +8.3 ps (+0.040 UI) | -14.8 ps (-0.064 UI) | | |
| holds and diode stack (5aaaa6f) | | | +15.3 ps (+0.053 UI) | -29.8 ps (-0.093 UI) |
| holds and starved stages, backed out (ring-supply-pushing.md) | +33.8 ps (+0.173 UI) | -6.7 ps (-0.029 UI) | +27.4 ps (+0.104 UI) | -47.0 ps (-0.152 UI) |
| holds and diode stack, step 38 ns after the enable (ebad84d) | +9.1 ps (+0.045 UI) | -10.3 ps (-0.045 UI) | +15.3 ps (+0.053 UI) | -29.8 ps (-0.093 UI) |
| holds and diode stack, step 55 ns after the enable (ebad84d) | +10.2 ps (+0.050 UI) | -35.3 ps (-0.154 UI) | +6.1 ps (+0.021 UI) | -60.5 ps (-0.191 UI) |

With floating nodes the banks switched out at 40 ns were still drifting 5 ns later, so those fits
are rough figures. With the holds the switched-out nodes reach their mean within 1 ns at tt and
1.5 ns at ss_hot. A bank switched in now carries the held node's charge onto the ring, so the
step that switches banks in (7 to 8) moved later. Every step is far inside what the loop pulls
in after a band step. A first version of the bench fitted from 1 ns after the step, which read
the ss_hot steps of the fourth row as +10.3 and -61.7 ps while the banks were still charging.

The row with the step 38 ns after the enable is the present bench with its step moved back to
40 ns, run on the same tree, and it repeats the 5aaaa6f figures at ss_hot. At tt the change
between the last two rows comes mostly from the ring's phase when the band bits switch, not from the
reference. The kept copy's period was 230.5 ps before the early step and 230.2 ps before the late
one, while the interval that holds the 8 to 7 step was 211.3 ps and 187.9 ps. At ss_hot the kept
copy also ran 0.5 % (7 to 8) and 0.9 % (8 to 7) faster after the late step, which is the
reference's settling. Runs of the same tree with the step moved a quarter period at a time (0,
60, 120 and 180 ps later at tt, 0, 75, 150 and 225 ps at ss_hot) gave these ranges:

| corner | 7 to 8 | 8 to 7 |
|---|---|---|
| tt | +5.9 to +19.6 ps | -35.3 to -8.9 ps |
| ss_hot | -0.1 to +23.3 ps | -60.5 to -33.9 ps |

A figure from one run is therefore one point of a step that depends on the switching phase, and
the range is the figure to compare with the loop's pull-in.

## Other holds tried

Each was run with the band step deck at tt (fits from 1 ns after the step) and, for the first,
the ring bench at tt.

| hold | result |
|---|---|
| PMOS resistor to VDD, 1 fin at 100 nm (17 kOhm) on every bank | ring bench at tt: fmax 9.862 GHz, overlap 4.87%, reach margin 0.75%; uneven steps, because the LSB bank stayed partly in through the resistor; band step +16.0 and -32.8 ps |
| PMOS resistor scaled to the bank (rvt, 100 to 800 nm) | the long channels' capacitance put the small banks partly in again (band 7 at 0.5 V ran at 4.699 GHz against 4.935 with the 100 nm resistor); band step +15.0 and -53.6 ps |
| NMOS follower from VDD gated by the band bit | node mean rose to 0.83 V, still set by leakage, band frequencies as floating; band step -37.2 and -48.9 ps |
