# PFD: no operating point at -40 C, and a false one elsewhere

Found while bringing up `spice/pfd.sp` with `benches/pfdcp.py` (schematic, transistors).

1. Symptom: the operating point of the PFD, alone or with the pump, ended in NaN on every net at
   ff_cold, and also at tt and ss models run at -40 C ("dynamic gmin stepping failed", "source
   stepping failed", then "Transient op failed"). At 25 C it converged through source stepping.
   Taking the output drivers out made it converge, but so did no smaller change, and gear, KLU,
   gmin, itl1 and the stepping counts did not help. Cause: the first Newton step starts with every
   internal net at 0 V. At -40 C the stack nets between two off devices (the TSPC set stacks, the
   AOI and flop stacks) then have almost no conductance, because the device model adds no gmin
   across the channel, and the first solve is singular. Fix: the bench decks set
   `.options rshunt=1e9` (1 GOhm from every net to ground, 0.35 nA at most, a time constant of
   1 us on a 1 fF net against a 4 ns cycle). With it the operating point converges at all three
   corners. The closed-loop decks that hold this PFD will need the same option at ff_cold.
2. Symptom: with the shunt, the operating point at ff_cold came out with UP at 0.03 V, DN at
   0.65 V and the reset net at 0.35 V. The pump then started with DN on, the servo drove its DN gate
   to 0.72 V, and from there it recovers at about 0.25 mV/ns, so the first microsecond of every
   run was wrong. Cause: the reset loop (outputs, AOI, reset, arm nets) has a metastable DC point
   with every net near mid supply, and the dynamic net up_b had no DC path at all while REF was low
   and UP high. Fix: a full keeper on up_b and dn_b (a weak NMOS beside the weak PMOS), so both
   states are static, and the bench holds PFD_EN low at the operating point (reset asserted, one
   static state) and raises it 1 ns before the first REF edge. The operating point then has
   UP = DN = 0 and the servo settled (tt, ff_cold detector runs).
3. While searching for the cause of item 1, the always-on transmission gate that matches the UP
   and DN output delays was replaced by an 8 kOhm resistor. The resistor was not the fix, but it
   is a plain delay element and it stays.
