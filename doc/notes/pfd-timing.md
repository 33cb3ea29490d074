# PFD: phase window and reset pulse across the corners

Found with the detector run of `benches/pfdcp.py` (schematic, transistors) and a PFD-only deck.

1. Symptom: the first phase window, a flop clocked by UP-or-DN delayed by an RC stage and
   sampling UP-and-DN (NOR of the outputs), was 20 to 30 ps wide at tt with 3 fF, and 65, 110 and
   30 ps at tt, ss_hot and ff_cold with 7 fF. In the PFD-only deck at ff_cold PHOK stayed low even
   at zero offset. Cause: the window was the delay chain less the reset loop, so the difference of
   two delays that scale differently, and at ff_cold the 30 ps UP-or-DN pulse of an aligned
   comparison did not get through the RC stage at all. Sampling up_a (low from the reset until REF
   falls) instead had the same pulse problem. Fix: the flop is clocked by REF-or-DIV delayed (a
   2 ns wide pulse) and samples REF-and-DIV, so the window is the delay chain alone. Result: 50 to
   55 ps at tt, 80 to 85 ps at ss_hot and 30 to 35 ps at ff_cold (3 fF, pfdcp bench at each corner). The spread
   is that of a gate delay over the corners.
2. Symptom: measured at half supply on the UP and DN ports, the reset pulse was 26 ps on UP at
   ff_cold and 65 ps on DN at ss_hot, outside 30 to 60 ps. Cause: the output drivers are skewed on
   purpose (item 1 of the pump offset note), so each single-ended port is narrow or wide by the
   skew. Fix: the bench times each side where its complementary pair crosses, which is when the
   pump steers its current, and the reset driver was made stronger (3 fins). Result: 33.3 ps at
   ff_cold, 42.7 ps at tt and 57.1 ps at ss_hot, the mean of the UP and DN pulses.
3. Symptom: at ff_cold with a 5 ps maximum step, the detector deck stopped with "timestep too
   small" 138 ps after the second edge of a comparison at 55 to 60 ps offset, where the window
   flop samples just as its data changes. Its output stage also fought the keeper for 30 ps.
   Fix: the output stage has 2 fins against the keeper, and the bench runs the detector deck at a
   2 ps maximum step (1 ps on a second failure).
