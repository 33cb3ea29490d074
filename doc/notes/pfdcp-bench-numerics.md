# pfdcp bench: numerics and wall time

1. Symptom: `spice.read_table` rejected the raw transient output ("time is not strictly
   increasing"), with pairs of equal time points at PWL breakpoints even at 12 digits. Cause:
   ngspice stores some breakpoints twice. Fix: the charge is integrated in ngspice (`integ`) on
   the raw points, and the deck writes a linearised table (2 ps for the detector deck, 10 ps for
   the others); cycle charges are read from the integral at quiet instants, 2.5 ns after each REF
   edge.
2. Symptom: "timestep too small" at ff_cold with a 5 ps maximum step, at DIV edges of the curve
   decks (the node named was the VINT source) and at the phase-window boundary in the detector
   deck; at tt with trap and a 10 ps step at the first REF edge. Fix: gear integration, and every
   deck that stops on a collapsed step is run again at 2 ps and then 1 ps. The detector deck starts
   at 2 ps. A larger node shunt (`rshunt=1e8`) let the ff_cold curve deck pass at 5 ps, but it
   moved the pump current by 0.5 % (1e7: 5 %), so the shunt stays at 1 GOhm.
3. Symptom: after the servo inputs were split, the ff_cold curve deck stopped at 2 ps as well,
   exactly where the VCTRL source began a step (16 ns, VCTRL from 0 to 0.05 V), naming the VINT
   source, and the run went on at 1 ps. Cause: VCTRL and VINT were ideal sources straight on the
   pump. Fix: 100 Ohm in series with each (5 mV at 50 uA, and the charge is still read at the
   source). The same deck then ran at 5 ps. Moving the sweep ends 2 mV inside the rails also
   passed, but took 2.3 times as long.
4. Missed target, wall time under 8 minutes a corner with two ngspice processes:

   | corner | wall time | run |
   |---|---|---|
   | tt | 6 min 28 s | pfdcp bench, before the split servo inputs |
   | ss_hot | 5 min 52 s | pfdcp bench, before the split servo inputs |
   | ff_cold | 16 min 41 s | pfdcp bench, before the split servo inputs |
   | ff_cold | 11 min 8 s | pfdcp bench, 100 Ohm in the control sources |
   | tt | 6 min 31 s | pfdcp bench, five-bit pump |
   | ss_hot | 6 min 49 s | pfdcp bench, five-bit pump |
   | ff_cold | 10 min 5 s | pfdcp bench, five-bit pump |

   The machine carried three to four other ngspice runs at the same time. At ff_cold the three
   curve decks still stop once at 5 ps (at DIV edges, naming REF) and finish at 2 ps, which costs
   about 2.8 times the CPU time of a 5 ps run. The bench runs about 370 reference cycles in all:
   52 in the detector deck, 164 in the three curve decks, 36 to 40 in the locked points and 120 in
   the 20 seeds. The ff_cold target stays missed; starting the curve decks at 2 ps at -40 C would
   save the lost first attempt (about a minute), not the 2.8 times.
5. Wall time of the six-bit pump (commit 6df0018). The bench now feeds the blocks from the bias
   block, runs three times as many locked points (TRIM 0, 17 and 63), and the pump has 181
   transistors instead of 102. It runs two ngspice processes at a time, because one would take about 28 minutes at
   tt, over the 20 minutes that a command bench should take at one corner. The machine carried
   six to eight other ngspice runs (load average 8 to 10 on 8 cores).

   | corner | wall time | simulator CPU | run |
   |---|---|---|---|
   | tt | 14 min 44 s | 28.4 min | `benches/pfdcp.py --corner tt`, standalone |
   | ss_hot | 19 min 38 s | 36.4 min | `signoff sim` of the bench |

   | ff_cold | 24 min 34 s | 48.8 min | `signoff sim` of the bench |

   At ff_cold the three curve decks again stalled at 5 ps and were repeated at 2 ps.
