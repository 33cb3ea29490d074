# Noise bench while it was built

Seven failures of the bench itself, each found on its first runs at tt, ss_hot or ff_cold.

Filter noise did not run. Symptom: with the bias block driving VMID, the loop filter's .noise
stopped on "Too many iterations without convergence" after its .ac had run (the operating point
needed gmin stepping, and the noise analysis's own operating point did not get there). Cause: the
filter deck held VCTRL through a 1 MH inductor, so the bias's start-up loop and a floating DC
path met in one operating point. Fix: PRESET is low in that deck, so VMID reaches the filter only
through off gates; a source at vdd/2 stands in for VMID there, and the deck ran.

Reset overlap took too long. Symptom: the first cut took the pump's duty from the
characterisation's detector run (41 cycles of 1.2 ns with the phase window's offsets), which was
still running after three minutes on a loaded machine. Fix: a deck of its own with four aligned
cycles, the detector driving the pump's switches, which runs in about 5 s (41.2 ps at tt).

Linearity check at fixed phases. Symptom: at ss_hot the bench stopped with double kicks that
moved the phase 1.95 and 2.47 times as far as single ones. Cause: the pairs sat at fixed phases
(0.4 and 0.9 of the cycle, the peaks at tt), which at ss_hot fell on a slope of the ISF, and the
first kick of a pair moves the ring's phase, so the second one sees a different ISF. Fix: the
pairs run in a second short transient at the two peaks of the ISF that the main run has just
measured, where it is flat.

Drift in the kick fit. Symptom: at ss_hot the edge fit left 30 fs rms on the edges (8 fs at tt)
and the double kicks read 1.85 and 1.91. Cause: after the start from the operating point the
period still creeps by about 0.07 ps over the 360 periods of the kick run at ss_hot, which the
quadratic drift of the fit did not follow. Fix: the kicks start 8 ns in and the drift is a
polynomial of degree 4 in the edge number, which leaves 2 fs on the same record.

Gain bursts outside the tuning curve. Symptom: at ff_cold the bench stopped with "the burst runs
outside the measured control levels". Cause: the coarse current there (10.9 uA) and C1 (5.4 pF)
swing VCTRL by about 0.26 V either side of VMID in the logic's gain bursts, past the control
window that the tuning curve covered. Fix: the curve runs from 0.08 V to vdd - 0.08 V.

## Operating point with the off-bank holds

Symptom: with the ring's off-bank holds (notes/ring-bank-hold.md) the noise bench at ff_cold
failed in its first deck, the band scan: the operating point found no solution at any step of the
ladder (trap at 4 and 2 ps, gear at 2 ps), "Transient op failed, timestep too small" (commit
3fa70d3, schematic). The same deck with the ring of before the holds found its operating point.

Cause: an off bank's node sits between its hold source, which is in triode near VDD, and an off
switch whose leakage at -40 C is a few picoamperes, and the node shunt of 1 TOhm was too weak to
steer the solver there.

The frozen decks, whose shunt ladder started at 1 TOhm, failed their first operating point at
ff_cold in the same way at every bias point, about 96 s each, and the bench ran into its
15-minute limit (commit 3fa70d3 with the first part of the fix below).

Fix: the VCO decks run with a 100 GOhm node shunt, and the frozen decks' ladder starts there. In scratch operating points of the same deck
at ff_cold, 100, 30 and 10 GOhm all converged (a frozen deck at 100 GOhm in 2 s), and 100 GOhm put VSP and VSN within 0.05 mV of
the values that the ring without holds gives at 1 TOhm.
