# Transistor run does not start in lock

Symptom: in the sign-off run of commit 33c5a70 at tt (doc/plots/lock_transient.png, lower plot)
the phase error of the transistor run drifts from -0.4 ns to -1.3 ns before the 1 ns reference step
and then wraps through +-2 ns: the loop slips cycles and only relocks about 230 ns into the run.
The last 16 cycles still meet the lock row (5.65 ps) and the spur is -45.0 dBc, but the run is not
the "started in lock" run the bench intends, and the step response is not a clean 1 ns step.

Cause: the node shunt of the loop decks (1 GOhm from every net to ground) pulled the ring
reference's filter node 12.9 mV low, so the ring ran about 10% fast at the VCTRL that the ring
bench gives for 5 GHz; the loop then pulled VCTRL from 0.318 V down to 0.0975 V, slipping cycles
on the way (doc/notes/loop-node-shunt.md). The starting VCTRL and the divider's release alignment
were right: the first DIV edge came 38 ps before its reference edge.

Fix: the loop decks keep the shunt as large as the operating point allows (1 TOhm at tt and
ss_hot). Standalone loop bench at tt after the fix (`benches/loop.py --corner tt`, commit
ed79421, schematic): the phase error starts at +60 ps, is within 1 ps of zero before the step,
takes the 1 ns step without a cycle slip, overshoots to about +110 ps and settles by about
250 ns (doc/plots/lock_transient.png); lock_error_ps = 0.35, spur -63.8 dBc, VCTRL in the
settling run 0.320 V against 0.318 V from the ring bench.
