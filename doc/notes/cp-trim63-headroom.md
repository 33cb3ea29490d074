# Charge pump: UP and DN match at TRIM 63

With the sixth trim bit the pump must carry Iu (8 + 63), about 142 uA, within 0.15 V of either
rail. The figures below are the worst |UP - DN| over their mean from the locked-point decks of
`benches/pfdcp.py`, run alone on the pump with ideal 10 uA bias currents (schematic,
transistors), at VCTRL = VINT of 0.15 V, mid supply and vdd - 0.15 V. A positive value means UP
is larger.

1. Symptom: the first version of the sixth leg, with the five-bit sizes, gave +24.3 % at TRIM 63
   and 0.15 V at tt (UP 140.9 uA, DN 110.4 uA), and +53 % at ss_hot. UP fell to 93 uA at 0.55 V.
   Cause: the DN switch (lvt, 8 fins) dropped 115 mV at 142 uA, which left the DN source 35 mV,
   and the servo ran its DN gate to the rail. At the top, the UP source had about 0.1 V across
   it. Fix: the DN switch became slvt with 16 fins (51 mV at 142 uA) and the DN source 16 lvt
   devices. The sources were first widened to 16 x 8 fins (UP) and 16 x 5 fins (DN) with a 24-fin
   UP switch, and then brought back to 16 x 4 and 16 x 3 fins with a 16-fin UP switch for the
   static phase error (see the static mismatch note). The UP source stays soft at the top of the
   window, because an ASAP7 PMOS loses about 2 % of its current for every 10 mV below 0.12 V
   across it, whatever its width.
2. Symptom: with the stronger DN source, DN beat UP by 12.6 % at TRIM 63 and 0.55 V at tt, and by
   7.8 % at TRIM 0. Cause: the NMOS input pair of the servo pulled the DN gate down directly, so
   the gate could not go below the pair's tail (about 0.35 V at VINT = 0.55 V). The idle node then
   sat 22 mV below VINT and the DN source stayed too strong. Fix: the NMOS pair is folded through
   two mirrors, like the PMOS pair, and the DN gate now reaches 0.25 V. The same corner gave
   -4.4 %.
3. Symptom: with the folded servo and the original compensation (2 pF idle node, 8 kOhm and 6 pF
   lag network), ff_cold gave -9.3 % at TRIM 63 and mid supply, and -5.9 % at TRIM 17. Cause: the
   stronger DN source raised the servo's proportional step during a 1 ns DN pulse (item 3 of the
   switching-offset note). Fix: 4 pF on the idle node and 4 kOhm with 12 pF in the lag network.
   The worst at ff_cold became -2.9 %. A 24 pF lag capacitor gave the same figures.
4. Symptom: even then the decks gave +6.0 % at TRIM 63 and 0.15 V at ss_hot and -4.4 % at
   0.515 V. Cause: the 100 Ohm in series with the VCTRL source, which stops a step of that
   source collapsing at ff_cold, moved VCTRL by 14 mV up in the UP pulse and down in the DN
   pulse, so each source was measured 28 mV away from the other, where both are near triode.
   Fix: the locked points, which hold VCTRL still, use 10 Ohm. The same decks then gave +0.03 %
   and -0.58 %. The kick curves keep 100 Ohm.
5. Symptom: the larger switches moved the zero-charge offset of the nominal detector deck at tt
   from 0.29 ps to 1.54 ps, and to 2.84 ps with a 24-fin DN switch. Cause: the PFD's output
   drivers were sized for the old switch gates, so the slow edge of each pair is later. Fix: the
   DN switch stays at 16 fins, and the UP switch went back to its five-bit size of 16 fins. The
   PFD drivers were not resized.
6. Open: after a 50 mV step of VINT, the servo at TRIM 0 overshoots by 13.7 mV and settles in about
   400 ns at ff_cold, against 7 mV and 150 ns for the five-bit design (a step deck of the pump
   alone, run on the pump of commit df918c7, which has the final compensation). The crossover falls with the DN transconductance, and TRIM 0 sets it. VINT moves far
   slower than this in a locked loop.

The figures of the final design at each corner are in the design page.
