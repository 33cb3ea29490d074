# Block characterisation within a few minutes a corner

benches/characterise.py measures every parameter of the loop model on transistors at the corner,
and it runs again inside the model bench and the loop bench at every corner. It must therefore
stay near 5 minutes of one core, with at most two ngspice runs at once.

## Ring curves

Symptom: the ring bench's deck with a 15-point VCTRL staircase took 236 s for one band at tt
(`ring.simulate` with 15 levels, band 8, one ngspice run on a quiet machine), so 16 bands would
have taken about an hour of CPU.

Cause: three quarters of that run is the 52 ns start-up of the bias from zero supplies, and each
staircase level waits 0.65 ns and then four periods at 3 ps steps. The whole 2/3 chain hangs on
the buffer as a load, although only its first cell's clock gates load OUTA.

Fix: the characterisation deck starts from an operating point with the ring held in a set state
(`.ic`, node shunt 1 TOhm), so the bias starts settled. VCTRL dwells at 0 V, ramps to vdd in 3 ns,
dwells there and ramps back, once per band, and eight bands share a run. Every output period gives
a point (frequency against the mean VCTRL over that period), and the upward and downward sweeps
are averaged at each grid point, which cancels the lag of the V-to-I converter to first order.
The two sweeps differ by up to 4.1% at tt, so the lag is real, and the average agrees with the
staircase of the ring bench to within 0.17% at every point of band 8 at tt. The divider chain is
replaced as a load by its first cell. A band with one or two edges in a dwell is run again with
dwells three times longer, and a band with no edge at a point gets 0 Hz there.

## Operating point at ff_cold

Symptom: at ff_cold every ring run stopped at its operating point ("Transient op failed,
timestep too small"), and the runs from zero supplies that followed took the characterisation to
7.9 minutes of wall time and 11.0 minutes of CPU.

Cause: the TSPC nets of the loads (the first divider cell and the prescaler). Without them the
operating point converges in about a second. With a node shunt of 100 GOhm instead of 1 TOhm it
converges too, but the shunt loads the ring reference's 13 MOhm filter node and ran band 8 0.06%
to 0.15% fast at tt and 0.2% to 0.4% fast at ff_cold.

Fix: the loads' supply rises in 50 ps after the operating point, so the operating point sees them
unpowered. Band 8 at tt moved by at most 0.02% with this start. At ff_cold it agrees with the run
from zero supplies to within 0.2% at 14 of the 15 points and 0.5% at 0.05 V. A run that still
stalls starts from zero supplies.

## Pump and detector

The pump is fed from the bias block, driven by the PFD through 1 kOhm, and measured as the mean
current into a VCTRL source (100 Ohm) over the middle of a 0.4 ns pulse. Each grid point takes a
DN cycle and an UP cycle of 1.2 ns instead of 4 ns, and VINT is held at mid supply, as in a relock
kick. The reset overlap and the phase window (5 ps steps from 20 to 110 ps) come from a separate
run at TRIM 17 and mid control, and the coarse pair from DC sweeps of VINT in a run of the bias
and the pump alone, with UP and DN idle.

At the rails the mean includes the charge that the source's drain node shares with VCTRL when the
switch closes, so the DN current at 0 V and the UP current at vdd can come out slightly negative.
The file keeps the measured values.

The pump decks stop with "timestep too small" at the first REF edge with a maximum step of 8 ps
or more (trap or gear, KLU or sparse, 1 kOhm or 1 Ohm on REF, itl4 = 60), so they run at 5 ps.
At ff_cold the detector run stalled at 5 ps (13 ns in with trap, 45 ns with gear) and ran through
at 4 ps, so the detector starts at 4 ps. The reset overlap at ff_cold was 32.4 ps at 3 ps and
33.0 ps at 4 ps.

Symptom: with the final pump (38815e5) the detector run at ff_cold stopped in its DC sweeps of
VINT ("DC: Timestep too small; vint = 0.0525", trouble with node ref), after the transient had
finished, and a smaller step could not help a DC sweep. Cause: not isolated further. The sweeps
shared the deck of the PFD, and the message names the PFD's input. Fix: the coarse pair has its
own deck of the bias and the pump, without the PFD, which sweeps in 6.5 s at ff_cold and gives
the same currents at tt to 0.05%.

## Divider

The divider bench's sweep of every ratio over eight frequencies takes about as long as all the
rest, so the characterisation runs N = 16 and N = 24 only, at 6, 7.5 and 9 GHz, and the prescaler
at 6, 9 and 12 GHz. Each limit is the highest step reached without a failure, so 9 GHz and 12 GHz
are sweep tops, not failures. The restart latency must be the same at both ratios. The ring-to-DIV
delay is the divider's CIN-to-DIV delay plus the RING-to-OUTA delay of the buffer, taken from the
ring runs at periods within 10% of 5 GHz.

## Loop filter

The filter is fitted from an AC run at VCTRL with the pump, the V-to-I converter and the bias
attached, so C2 includes the about 1 fF of device and wire load on VCTRL (201.0 fF at tt against
the drawn 200 fF).

Symptom: with the final pump the operating point of this run failed at ff_cold with a node shunt
of 1 TOhm, after about three minutes of gmin and source stepping. Fix: the run starts with a
shunt of 10 GOhm and falls back to 1 GOhm. At tt, 10 GOhm against 1 TOhm moved R, C1 and C2 by
less than 0.002% and the ring's gate load by 0.1%. With the planted fault tests/faults/wrong_c2.patch applied to a copy of the cell
netlist, the fit at tt gave R = 12.0 kOhm, C1 = 6.00 pF and C2 = 2.001 pF.

## Run times

Standalone runs of `benches/characterise.py --corner NAME` with two ngspice runs at once, the final
pump and the code of commit 0966f21, on a machine that other benches kept fully loaded (load
average 8 to 10 on 8 cores):

| corner | wall | CPU | retries |
|---|---|---|---|
| tt | 4.5 min | 8.9 min | none |
| ss_hot | 3.3 min | 6.4 min | none |
| ff_cold | 3.6 min | 7.0 min | none |

The CPU time moves with the load: nearly the same decks at tt took 6.5 to 7.0 minutes of CPU in
earlier runs on a less loaded machine.

About half of the CPU goes into the two ring runs (109 s each in an earlier ss_hot run). In that
run the detector took 56 s at 5 ps, the three curve runs 23 to 31 s each, the divider runs 14 and
22 s, the prescaler 11 s and the small-signal run 4 s. Ramps of 2 ns instead of 3 ns would save a
quarter of the ring time, but they moved the curves of bands 0, 8 and 15 at tt by up to 0.3% near
the top of the window, where the curves bend, so the ramps stay at 3 ns. The aim of 5 minutes of
CPU is missed by 1.4 to 3.9 minutes.
