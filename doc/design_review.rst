Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
specification and the plan. They worked concrete cases through it (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported
only faults they could show. A second reading of the plan later added the cases R2-1 to R2-6.
Nothing was simulated in either review. The table keeps each case, the fix taken and what covers it
now. "Not covered yet" names the part of the project that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The band search kept a bit while the count was below target, so it could end a whole band
       step low. With a 10% step and a 14% band range the top of each interval was out of reach,
       and at ss_hot, N = 24, band 15 failed at once.
     - serious
     - After the search, band b is compared with b + 1 and the nearer is kept. Each band must
       reach half its largest step plus one count (0.8%) either side of mid control. CAL_FAIL is
       raised only after acquisition fails.
     - Ring bench: band_NN_reach_up_pct, band_NN_reach_down_pct and reach_margin_pct at every
       corner. Logic tests: target just under the top of a band, end bands. Model cold start at
       N = 16 and 24: not covered yet (model bench).
   * - 2
     - TRIM came from the residual acquisition steps, 2 to 9 counts read with one count of
       quantisation, so the gain could err by 67%; a search that landed within one count measured
       no gain at all.
     - serious
     - A fixed 32-cycle coarse burst, applied even when the count is already close, moves the
       count by at least 13 and measures the gain to about 8%.
     - Logic test where the search lands within one count. Model bandwidth and phase margin after
       trim: not covered yet (model bench).
   * - 3
     - Three quarters of the ring current came unfiltered from a 20 uA bias branch, so bias and
       V2I noise took the jitter to about 6 ps against 4 ps.
     - serious
     - RC filter under 100 kHz on the ring's current reference, shorted during the bias wait; low
       gm/Id V2I output devices; bias and V2I each budgeted at -90 dBc/Hz.
     - Built into bias (49 kHz filter on IRING) and v2i. Jitter by source: not covered yet
       (noise bench).
   * - 4
     - The ring current followed the constant-gm reference, so at the crossings the ring moved by
       up to 2x and lost the 4 to 6 GHz span.
     - serious
     - The ring current comes from a resistor-free reference (IRING); the tt span is sized from
       the worst crossing.
     - Ring bench at the three corners. A one-off crossing run (doc/notes/ring-crossings.md)
       misses the range: slow and cold tops out at 5.42 GHz, fast and hot bottoms at 4.79 GHz,
       because IRING still moves 0.77x to 1.33x from -40 to 125 C. Listed as pending; the
       crossing make target is not built.
   * - 5
     - Loss of lock fired during every 2 ns relock; restarting calibration there made relock a
       cold start and lost the codes.
     - serious
     - A missed PHOK only clears LOCK and sets sticky LOL. Recalibration needs a count three or
       more off in two consecutive windows.
     - Logic test of a 2 ns step that drops LOCK without recalibrating. Model relock at every
       ratio: not covered yet (model bench).
   * - 6
     - With the registers on the reference clock, a stopped reference stalled the bus and
       REF_STOP could never be read; the holdover claim was false.
     - serious
     - Registers on the system's APB clock behind synchronisers, REF_STOP from the CLK8 watchdog,
       no holdover claim, recovery by recalibration.
     - Logic tests: APB reads with REF stopped, REF_STOP set, relock after REF returns.
   * - 7
     - A 2 ns relock at N = 24 drives the ring to about 7 GHz; a divider that drops edges there
       latches the loop at the rail.
     - serious
     - The divider must work up to the ring's frequency with VCTRL at the pump's rail (about
       7.2 GHz) and the prescaler above band 15 at mid control; the model drops edges beyond the
       measured limits.
     - Divider bench fmax figures (every ratio divides to the 9 GHz top of the sweep at the three
       corners). Model relock at N = 24: not covered yet (model bench).
   * - 8
     - A 1.5 us transistor loop would take about 44 minutes a corner.
     - serious
     - The loop bench splits into a settling run (behavioural ring and dividers) and a transistor
       run of about 130 cycles started in lock, with its minutes set.
     - Loop bench wall time, recorded in doc/notes/loop-runtime.md: 27.6 minutes at tt with the
       transistor run cut to 110 cycles and run beside the settling run.
   * - 9
     - The cold-start table left out the burst cycles, and eight acquisition windows allowed a
       4.03 us cold start.
     - moderate
     - Bursts counted, at most three corrections, worst success 3.6 us.
     - Logic tests time the cold start in reference cycles. Model cold start at every corner:
       not covered yet (model bench).
   * - 10
     - A 2 ns relock kicks VCTRL about 0.35 V outside the characterised window.
     - moderate
     - Ring, V2I and pump are characterised from 0 V to vdd.
     - Ring bench writes ring_curves.csv from 0 V to vdd; the pump characterisation writes
       pump_curves.csv. The model that reads them: not covered yet.
   * - 11
     - The CI estimate left out the fault reruns and the mismatch seeds.
     - moderate
     - Faults aimed at short benches, 20 seeds each a short zero-charge search.
     - CI wall time recorded in doc/notes/loop-runtime.md.
   * - 12
     - At 15 mV per device and gm/Id of 10, UP and DN differ by about 30% sigma, about 36 ps of
       static phase error.
     - moderate
     - Pump sources split into 16 or more parallel devices at low gm/Id.
     - Built into cp. static_phase_error (stretch) from the pump characterisation with mismatch
       seeds.
   * - 13
     - A planted 63-cycle comparator window would not move the monitor, which keeps its own
       window.
     - moderate
     - Plant a 252-cycle monitor window against the logic bench instead.
     - Not covered yet (the monitor fault comes with the logic bench).
   * - 14
     - The slowest relock is at the high R C1 corner, not at the lowest bandwidth.
     - moderate
     - Statement corrected; relock_fast stays printed.
     - Not covered yet (model bench).
   * - R2-1
     - Band reach has no allowance for drift after calibration. A band chosen at -40 C midway
       between two bands keeps only 0.8% of control range; heating to 125 C can drive VCTRL out of
       the window and lose lock.
     - serious
     - The worst fixed-band drift over temperature and supply is to be added to the reach rule.
     - Still open and listed as pending. benches/ring_drift.py measured band 9 at mid control on
       the tt model moving from -20.1% (-40 C, 0.665 V) to +20.5% (125 C, 0.735 V), far beyond any
       reach allowance (doc/notes/ring-drift.md); the ring reference's temperature slope is the
       cause and is still to be fixed.
   * - R2-2
     - A loop one or two counts off frequency never recalibrates, because recalibration needs
       three counts off.
     - serious
     - Recalibration also starts when LOCK has stayed clear for 256 reference cycles after
       hand-off or loss of lock.
     - Logic test "stuck one count off".
   * - R2-3
     - LOCK stays set when REF stops, because lock_detect is clocked by REF.
     - serious
     - REF_STOP clears LOCK, sets LOL and marks FREQ and the range flag invalid without a REF
       edge.
     - Logic test "REF stopped after lock".
   * - R2-4
     - With REF dead from reset, BIAS_EN never rises, CLK8 never runs and REF_STOP never sets.
     - serious
     - BIAS_EN follows reset release directly, without a REF edge.
     - Logic test "REF absent from reset" with CLK8 depending on BIAS_EN.
   * - R2-5
     - A DIV write while locked keeps the old band, and the type II loop can settle with VCTRL
       outside the pump's window.
     - serious
     - Every accepted DIV write that changes N restarts from PRESET and band search.
     - Logic test "ratio change while locked".
   * - R2-6
     - LOCK (16 PHOK cycles in a 60 ps window) can assert while the phase error is still 28 ps
       from settled at the high-R C1 corner.
     - moderate
     - LOCK needs 64 consecutive PHOK cycles. The model is to time lock from the phase error
       itself.
     - Logic test "LOCK not before 64 PHOK cycles". The model's timing: not covered yet.
