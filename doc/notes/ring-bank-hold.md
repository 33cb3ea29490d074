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
share every time step) at a fixed VCTRL. At 40 ns one copy's band changes, and the phase of its
ring node against the other copy is taken back to the middle of the band bits' edge from fits
over 42 to 45 ns. The two steps are those the window detector calls for: band 7 to 8 at 5/7 of
vdd (every bank switches) and band 8 to 7 at 2/7 of vdd. A positive step means later edges.
Schematic, 5 ps step:

| ring | tt, 7 to 8 | tt, 8 to 7 | ss_hot, 7 to 8 | ss_hot, 8 to 7 |
|---|---|---|---|---|
| floating nodes (c226ba3) | -5.7 ps (-0.026 UI) | -35.0 ps (-0.149 UI) | -26.0 ps (-0.085 UI) | -83.0 ps (-0.252 UI) |
| holds (fc1ad69, bench of 90d8f1b) | +8.3 ps (+0.040 UI) | -14.8 ps (-0.064 UI) | | |
| holds and diode stack (5aaaa6f) | | | +15.3 ps (+0.053 UI) | -29.8 ps (-0.093 UI) |
| holds and starved stages, backed out (ring-supply-pushing.md) | +33.8 ps (+0.173 UI) | -6.7 ps (-0.029 UI) | +27.4 ps (+0.104 UI) | -47.0 ps (-0.152 UI) |

With floating nodes the banks switched out at 40 ns were still drifting 5 ns later, so those fits
are rough figures. With the holds the switched-out nodes reach their mean within 1 ns at tt and
1.5 ns at ss_hot. A bank switched in now carries the held node's charge onto the ring, so the
step that switches banks in (7 to 8) moved later. Every step is far inside what the loop pulls
in after a band step. A first version of the bench fitted from 1 ns after the step, which read
the ss_hot steps of the last row as +10.3 and -61.7 ps while the banks were still charging.

The step comes 38 ns after the bias enable, before the reference has settled to 0.1 % at ss_hot
(ring-pushing-window.md). Both copies share that settling, so it does not show in their agreement
before the step, but it bends both copies' frequency over the fit, and the fitted step carries
some of it. The bench also numbers the edges after the step by count, so a runt or a missing
crossing in the 2 ns after the step would move the result by a whole period; neither is checked
yet. The figures are therefore a size for the step, not a precise value.

## Other holds tried

Each was run with the band step deck at tt (fits from 1 ns after the step) and, for the first,
the ring bench at tt.

| hold | result |
|---|---|
| PMOS resistor to VDD, 1 fin at 100 nm (17 kOhm) on every bank | ring bench at tt: fmax 9.862 GHz, overlap 4.87%, reach margin 0.75%; uneven steps, because the LSB bank stayed partly in through the resistor; band step +16.0 and -32.8 ps |
| PMOS resistor scaled to the bank (rvt, 100 to 800 nm) | the long channels' capacitance put the small banks partly in again (band 7 at 0.5 V ran at 4.699 GHz against 4.935 with the 100 nm resistor); band step +15.0 and -53.6 ps |
| NMOS follower from VDD gated by the band bit | node mean rose to 0.83 V, still set by leakage, band frequencies as floating; band step -37.2 and -48.9 ps |
