# Ring bench and bias: runs stalled or failed to start

Five failures were met while bringing up `benches/ring.py` and `spice/bias.sp`
(schematic, transistors). Each is listed with its symptom, cause and fix.

1. Symptom: the bias alone, enabled through 1 kOhm with a 30 ps edge, stopped with "timestep too
   small" a few picoseconds after the edge at a 20 ps maximum step (tt, ss_hot and ff_cold), and
   at ff_cold also at 5 ps. Changing reltol, abstol, gmin, itl4 or the solver did not help, and
   the stall moved whenever any device or capacitor was changed. Cause: the enable switches
   every branch at once, and the gate lines of the constant-gm core (PG, NG) and the divider tap
   VMID had only the 0.15 fF wire load, so they moved in femtoseconds. Fix: 50 fF on PG and NG
   and 100 fF on VMID. The bias alone then ran at 2, 3, 4, 5, 10 and 20 ps at all three corners,
   from an operating point and from zero (36 runs). A wider matrix that enabled the bias at a
   slightly different time still stalled once at ss_hot with a 20 ps step, so decks that hold
   the bias on transistors should stay at 5 ps or below.
2. Symptom: the ring bench's operating point did not converge (NaN on every divider net, "source
   stepping failed"), first at tt for the deck that starts in band 1 and then at ff_cold for
   both. Cause: the ring has no stable operating point of its own and the TSPC divider behind it
   has nets that are nearly floating at DC. Fix: the deck starts from zero (`uic`) with the
   supplies and logic inputs ramped up over 50 ps, the ring nodes set by `.ic`, the divider in
   reset for the first 3 ns and every deck in band 0 until the bias has settled.
3. Symptom: at ff_cold the ring bench stalled about 11 ns after the enable (4 ps step, trap).
   The node that ngspice named was always the first net of the deck (bias nets, or the
   divider's when the divider was listed first), so the name carried no information. Removing
   the divider cleared the stall, while holding it in reset, gear, KLU, itl4 = 100 and the
   tolerances did not. Cause: the TSPC stall recorded for the divider bench (its dynamic nets
   barely conduct at -40 C while the ring, still starting, clocks it slowly). Fix: 3 ps
   maximum step, and as in the divider bench a run that stops on "timestep too small" is
   repeated at 2 ps and then with gear at 2 ps, and the bench says so on stderr.
4. Symptom: at 3 ps, tt and ff_cold then both stalled at 58.32 ns, exactly where VCTRL started
   its 25 ps step from 0.25 to 0.35 V, naming the branch of the VCTRL source. Cause: an ideal
   voltage step straight onto the V-to-I gates. Fix: the control voltage comes through 1 kOhm
   into 50 fF with 100 ps ramps, like a filter output. The same tt deck then ran past that
   point at 3 ps.
5. Symptom: the first bench run, at a 3 ps step and 60 ns of bias start, took 5.3 minutes at tt.
   Fix: the bands are split odd and even between the two runs so that both carry the same
   load, each window holds four periods at typical zero control instead of a fixed 1 ns, and
   the band change settles in 0.3 ns (one period, measured). See the design note for the
   resulting wall time.
