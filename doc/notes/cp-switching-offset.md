# Charge pump: offset and dead zone at small phase errors

Found in the first detector runs of `benches/pfdcp.py` at tt (schematic, transistors, TRIM 17,
VCTRL at mid supply).

1. Symptom: 0.236 fC of net charge per cycle at zero REF-DIV offset, a zero-charge offset of
   -10.5 ps, and a slope of only 16 to 30 uA (charge per picosecond of offset) within 10 ps of
   zero, against 50 uA beyond 25 ps. Cause: UPB came one inverter after UP, so at turn-on the
   PMOS idle switch opened before the output switch closed and the source drain (up_x) floated up
   to 0.67 V, then dumped its charge into VCTRL. The DN side had the same fault at turn-off. Fix:
   each complementary pair is made with equal delay (the true output through a resistor of one
   inverter delay instead of an inverter), and the drivers are skewed so that each pump switch
   makes before it breaks (UP side strong NMOS, DN side strong PMOS).
2. Symptom: after item 1, still 0.14 fC at zero offset and 7 uA of slope within 10 ps. Cause: the
   idle node (vrep) had only parasitic capacitance. In the few picoseconds when one source was on
   VCTRL and the other still idle, the idle node swung by up to 0.2 V, and the drain of the idle
   source followed it, so at the next switch its charge went into VCTRL. Fix: 2 pF on the idle
   node and a lag network (12 kOhm, 4 pF) on the servo output, so that the servo stays stable with
   the slow idle node. Result: -0.2 to +0.1 ps zero-charge offset at tt and a slope of 48 uA from
   -20 to +20 ps.
3. Symptom: with 1 pF on the idle node and a 25 kOhm, 0.7 pF lag network, a 1 ns DN pulse
   delivered 56 uA against 50 uA for a 1 ns UP pulse. Cause: during a DN-only pulse the UP current
   charges the idle node, and the proportional path of the servo raises the DN gate while the
   pulse lasts. The error goes as the servo crossover times the pulse width. Fix: 2 pF, 12 kOhm and
   4 pF, a crossover near 10 MHz. The 1 ns pulses then differed by up to 3.3 % at tt and 4.8 % at
   ff_cold (locked points at TRIM 17).
4. Symptom: with the servo comparing the idle node against VCTRL, a step of VCTRL from 0 V to
   0.35 V left the DN gate at 0.68 V and the servo needed over a microsecond to come back (the
   integrator slews at about 0.25 mV/ns). A relock kicks VCTRL by about 0.35 V, so every relock
   would wind the servo up. Fix: the servo follows VINT, which moves slowly, and VCTRL returns to
   VINT between pulses. The full pump curves are therefore measured with VINT held at mid supply
   and VCTRL swept, as in a kick (`pump_curves.csv`, rows with vint_v at mid supply). A start-up
   from a DN gate at 0 V is still slow (open, see the design note).
5. Symptom: with 15 mV threshold mismatch, the static phase error reached 13.15 ps at ss_hot
   (seed 3 of 20, pfdcp bench). Giving the mismatch to groups of devices alone showed
   the servo input pairs worth -8.2 ps, the PFD -5.0 ps and the pump sources and switches -1.5 ps.
   Cause: the servo offset leaves the idle node off VCTRL, and each switching moves the source
   drains between the two, which costs (C_X + C_Y) times the offset from VCTRL every cycle.
   Longer loads in the servo did not change it (-8.3 ps). Fix: each servo input is four devices
   in parallel, which halves the offset. Seed 3 then gave -8.8 ps and seed 2 -3.4 ps (from
   -12.4 ps). The final figures are in the design note.
6. Symptom: with the split servo inputs the locked mismatch at ff_cold reached 5.09 % at 0.3675 V
   (pfdcp bench, 1 ns pulses), against the 5 % limit. Cause: the wider input pairs raised the servo
   transconductance, and with it the proportional step of item 3. Fix: 8 kOhm and 6 pF in the lag
   network (the same zero, two thirds of the proportional gain). The same locked point then gave
   3.39 % at ff_cold and 2.36 % at 0.35 V at tt (locked-point deck alone), and a 50 mV step of VINT
   settled in about 15 cycles with 2.6 mV of overshoot at ff_cold.
