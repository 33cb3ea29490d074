# Loop decks: the node shunt ran the ring 10% fast

Symptom: in the sign-off run of commit 33c5a70 the transistor run did not start in lock (see
loop-transistor-start.md). Its DIV edges came every 3.64 to 3.86 ns against a 4 ns reference,
so the ring ran about 10% fast at the VCTRL that the ring bench gives for 5 GHz, and the loop
settled with VCTRL at 0.0975 V at tt and 0.097 V at ss_hot, below the pump's 0.15 V window.
The settling run also ended low (0.240 V at tt against 0.318 V from the ring bench).

Cause: the loop decks set `.option rshunt=1e9` (1 GOhm from every net to ground), which the PFD's
operating point at -40 C needs (pfd-operating-point.md). The ring reference's filter node in the
bias (13 MOhm into 0.25 pF) carries no other DC current, so the shunt pulled it 12.9 mV below its
mirror gate. An operating point of bias and V-to-I alone at tt gave 0.08 mV between the two nets
without the shunt and 12.9 mV with it; IRING's gate then moved from 0.320 V to 0.330 V and VSN
from 0.421 V to 0.439 V. The ring bench has no shunt and measured the unshifted ring, so the two
disagreed. The bias itself is sound: its real leakage across the filter resistor is 0.08 mV at
tt and 0.26 mV at ss_hot (same operating point, no shunt).

Fix: the loop decks try the shunt as large as the operating point allows: 1 TOhm (13 uV on the
filter node) first, then 30 GOhm and 10 GOhm, each tried only when the run before it stalls
(boatswain/spice.py run_ladder). The bench prints the shunt that each run used
(transistor_run_shunt_ohm, settling_run_shunt_ohm). Checked with the transistor deck for 1.5 ns
at each corner: 1 TOhm converges at tt and ss_hot, and ff_cold needs 30 GOhm (1 TOhm and 100 GOhm
fail its operating point); 30 GOhm failed the operating point at tt, so no single value serves.
With 1 TOhm at tt the filter node sits 0.07 mV from its mirror gate and VSP and VSN match the
ring bench (0.265 V and 0.423 V at VCTRL 0.3185 V).

The settling run at ff_cold (standalone loop bench, commit ed79421) failed its operating point at
1 TOhm and stalled part way at 30 GOhm and at 10 GOhm with a 5 ps step (491 ns and 975 ns, "singular
matrix" at the pump's UP source node before each), then ran through at 10 GOhm and 3 ps in 48
minutes: acquisition_lock_error_ps = 0.69, VCTRL 0.348 V against 0.358 V from the ring bench (the
10 GOhm shunt leaves about 1.3 mV on the filter node). A separate run of the same deck at 10 GOhm
and 4 ps also ran through (0.95 ps, 31 minutes), so the settling run now goes from 1 TOhm at 5 ps
straight to 10 GOhm at 4 ps, then 3 ps. The bench took 54 minutes at ff_cold with the old ladder,
29 at tt and 29 at ss_hot.

## ff_cold after the junction areas

Symptom: in the sign-off run of commit 562f837 (.ci/run on a clean clone), the settling run at
ff_cold failed its operating point at every step of its ladder (1 TOhm at 5 ps, 10 GOhm at 4 ps
and at 3 ps). The log reports a singular matrix at the V-to-I's UP node, then gmin and source
stepping fail. The loop bench at ff_cold gave no figure, so the sign-off failed.

Cause: not traced. That commit is the first with junction areas on every device, the flat pump
reference and the window detector in the settling deck, and the operating point at ff_cold lost
its convergence at 10 GOhm with them.

Fix: both ladders end with 1 GOhm at 3 ps. The settling deck of that run, cut to a 20 ps
transient, stalls in its operating point at 10 GOhm and converges at 1 GOhm. The 1 GOhm shunt
loads the ring reference's 13 MOhm filter node (13 mV and a ring 10% fast in the transistor run at
tt, above), so it is only the last resort. The full settling run at ff_cold with it has not run
in this session.

## The settling run from zero

The standalone ff_cold settling run of commit e191b46 at 1 GOhm did pass its operating point and
ran for an hour before the session ended, so 1 GOhm was never shown to finish. Two more findings
led away from the shunt altogether:

- The sign-off run of 562f837 at tt stalled at 2.169 us of 2.641 us at 10 GOhm and 3 ps, on a
  reference edge with the loop near lock ("trouble with node vdd#branch"), after its operating
  point had failed at 1 TOhm. Each stall part way repeats a run of up to 50 minutes.
- The NaN operating point that KLU gives at ff and -40 C shows in the pump characterisation too
  (klu-operating-point.md).

Fix: the settling run needs no operating point. Its logic holds everything in reset for 45 ns, and
the filter is preset to VMID for the whole band search, so it starts from zero node voltages
(`tran ... uic`) with the node shunt at 1 TOhm, and its ladder now changes the integration method
instead of the shunt: gear at 5 ps, then trap at 5 ps, then gear at 4 ps. Checked with the
settling decks of the sign-off run of 562f837 (the same circuits as now), changed only in their
numerics and run on their own, all to the end (2.641 us), from the schematic:

| corner | numerics | acquisition_lock_error_ps | band, TRIM | VCTRL at the end |
|---|---|---|---|---|
| ff_cold | gear, 5 ps, uic | 1.02 | 3, 6 | 0.406 V |
| tt | gear, 5 ps, uic | 0.757 | 9, 11 | 0.330 V |
| tt | trap, 5 ps, uic | 0.500 | 9, 11 | 0.330 V |
| ss_hot | gear, 5 ps, uic | 0.506 | 13, 24 | 0.278 V |

Each took 60 to 75 minutes with nine to twelve simulators sharing the eight cores. A larger step (20 ps,
trap or gear) stalled in the first 10 ns at ff_cold, on the first falling reference edges, so the
step stays at 5 ps. The transistor run keeps its operating point and its shunt ladder, because it
starts in lock from the model's codes and control voltage.
