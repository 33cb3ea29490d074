# Lock at ss_hot missed in the transistor run

Symptom: in the sign-off run of commit dc73d27 (loop bench, transistor run, 110 reference cycles,
1 ns reference step at cycle 12) the phase error at ss_hot still moved over the last 16 cycles:
lock_error_ps = 12.48 against the specification's 10 ps, settled value -10.4 ps. tt gave 5.65 ps
and ss_hot's settling run 0.62 ps. With the earlier pump (before the replica servo) the same run
at tt gave 0.26 ps.

Cause (not yet proved): the pump's servo holds the idle node at VINT and slews at about
0.25 mV/ns, so after the step's VCTRL kick the DN current stays off its UP partner for a long time
(kick mismatch 28.9% at ss_hot, 18.7% at tt in the pump characterisation). The tail it leaves is
slower than the 110-cycle run. ss_hot also has the lowest oscillator gain (1.54 GHz/V) with TRIM at
its top code (31), so the loop is at the bottom of its bandwidth there.

Attempt 1 (this run): 12.48 ps, missed. Next: run the ss_hot transistor run long enough to see the
tail's time constant, then either a faster servo or a longer transistor run, within the bench's
time budget.

Attempt 2 (standalone loop bench at ss_hot, `benches/loop.py --corner ss_hot`, commit ed79421,
schematic): 0.94 ps, met. The cause of the miss was not the pump's servo but the node shunt of the
loop deck, which ran the ring 10% fast and parked VCTRL at 0.097 V, below the pump's 0.15 V window
(doc/notes/loop-node-shunt.md). With the shunt at 1 TOhm the run starts in lock and settles with
VCTRL near its characterised 0.272 V; settled phase error -0.57 ps, spur -57.6 dBc.

The ff_cold transistor run of commit dc73d27 stopped at 0.91 ns with "timestep too small" at a
4 ps maximum step. The transistor run now starts at 3 ps (18 ns a wall minute at tt against 20.7
at 4 ps); at ff_cold its operating point needs the 30 GOhm shunt, and the standalone run of
commit ed79421 then ran through: lock_error_ps = 0.02.
