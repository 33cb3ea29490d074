# Noise bench while it was built

Three failures of the bench itself, each found on its first runs at tt or ss_hot.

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
