Design review
=============

The plan was reviewed before design work from the specification and the plan alone. Concrete
cases were worked through it (headroom, range, stability and start-up at the worst corner, the
logic's sequences, the CPU time of the longest run), and only faults that could be shown were
reported. A second reading of the plan later added the cases R2-1 to R2-6.
Nothing was simulated in either review. A review of the first transistor loop (its netlists,
benches, measurements, logic and tests, with short runs of its own) added R3-1 to R3-16. A reading of the sign-off run of 4cd89cf (its netlists, logic and
measurements, with runs of its own) added R4-1 to R4-10, and a seeded run of the oscillator path
added R5-1; a reading of the documents against it added R5-2. The table keeps each case, the fix taken
and what covers it now. "Not covered yet" names the part of the project that will cover it.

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
       corner. Logic tests: target just under the top of a band, end bands. Model bench:
       cold_start_us at every ratio 16 to 24 at every corner.
   * - 2
     - TRIM came from the residual acquisition steps, 2 to 9 counts read with one count of
       quantisation, so the gain could err by 67%; a search that landed within one count measured
       no gain at all.
     - serious
     - A fixed 32-cycle coarse burst, applied even when the count is already close, moves the
       count by at least 13 and measures the gain to about 8%.
     - Logic test where the search lands within one count. Model bench: bandwidth_mhz and
       phase_margin_deg after trim at every ratio and corner. The burst itself was replaced (R3-4).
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
       because IRING still moved 0.77x to 1.33x from -40 to 125 C on the first reference. The
       crossings are now a study outside CI (`make crossings`, doc/notes/crossings.md), and the
       ring bench's crossing rows range_high_slow_cold and range_low_fast_hot run in sign-off.
   * - 5
     - Loss of lock fired during every 2 ns relock; restarting calibration there made relock a
       cold start and lost the codes.
     - serious
     - A missed PHOK only clears LOCK and sets sticky LOL. Recalibration needs a count three or
       more off in two consecutive windows.
     - Logic test of a 2 ns step that drops LOCK without recalibrating. Model bench: relock_ns
       from 2 ns of either sign at every ratio and corner.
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
       corners). Model bench: relock at N = 24 with the measured divider and prescaler limits.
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
     - Logic tests time the cold start in reference cycles. Model bench: cold_start_us at every
       ratio and corner. With the two-burst gain measurement (R3-4) a third correction took the
       slowest cold start to 4.03 us, so at most two are allowed.
   * - 10
     - A 2 ns relock kicks VCTRL about 0.35 V outside the characterised window.
     - moderate
     - Ring, V2I and pump are characterised from 0 V to vdd.
     - benches/characterise.py measures every band, the pump at TRIM 0, 17 and 63 and the coarse
       pair from 0 V to vdd at the corner, and the model reads them (model_agreement row).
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
     - The planted fault monitor_window_252, caught by the logic bench.
   * - 14
     - The slowest relock is at the high R C1 corner, not at the lowest bandwidth.
     - moderate
     - Statement corrected; relock_fast stays printed.
     - Model bench: relock_ns against the relock_fast stretch row at every corner.
   * - R2-1
     - Band reach has no allowance for drift after calibration. A band chosen at -40 C midway
       between two bands keeps only 0.8% of control range; heating to 125 C can drive VCTRL out of
       the window and lose lock.
     - serious
     - The worst fixed-band drift over temperature and supply is to be added to the reach rule.
     - benches/ring_drift.py measured band 9 at mid control on the tt model moving from -20.1%
       (-40 C, 0.665 V) to +20.5% (125 C, 0.735 V) on the first reference, far beyond any reach
       allowance (doc/notes/ring-drift.md). The reference's slope was nulled since (R3-12, R4-1),
       and the window detector's band step takes the rest (R3-13); band_drift_margin judges the
       drift that is left and is on the pending list (doc/notes/model-drift-margin.md).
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
     - Logic test "LOCK not before 64 PHOK cycles"; every logic case checks that LOCK does not
       rise before the phase error has held within 10 ps of its settled value for 16 cycles. The
       model bench times cold start and relock from the phase error.
   * - R3-1
     - The lock error was taken against the mean of its own 16 cycles, so a loop still drifting at
       1.2 ps a cycle read 9.0 ps and passed, where its departure from the final value is 18 ps.
     - serious
     - The settled value is the mean of the run's last four reference cycles, in the transistor
       run, the settling run and the model's lock timing (measure.settled_value, lock_error,
       settle_time).
     - tests/test_measure.py: test_drifting_loop_reads_from_the_settled_value (a 1.2 ps/cycle ramp
       reads 16 ps or more), test_settled_value_is_the_last_four, test_drifting_loop_never_settles.
       Rows lock, lock_typical, acquisition_lock.
   * - R3-2
     - phase_errors paired each REF edge with its nearest DIV edge, so one deleted or one inserted
       DIV edge left the lock error at 0 ps. A rule of one DIV edge in every reference cycle would
       in turn give no figure for a correct loop (DIV 3 ps early, or a step overshooting through
       zero).
     - serious
     - Signed error to the nearest DIV edge within half a period. A record whose DIV edges don't
       number its REF edges, or whose consecutive errors jump by more than half a period, raises.
       The settling run's record starts at hand-off.
     - tests/test_measure.py: test_div_late_and_early (DIV 3 ps early reads -3 ps),
       test_step_that_overshoots_through_zero, test_deleted_div_edge_fails,
       test_inserted_div_edge_fails, test_jump_over_half_a_period_fails;
       tests/test_loop_bench.py: test_extra_div_edge_fails.
   * - R3-3
     - Nothing judged the transistor run's count or the sign of its correction, so a loop locked
       at N = 19 (4.75 GHz) passed every loop row. A count over ten reference cycles can also read
       one off on a correct circuit when a CLK8 edge sits near the closing REF edge.
     - serious
     - The loop bench prints count_error (CLK8 rising edges between the first and the eleventh DIV
       edge after hand-off against 10 N / 8, from the same ring edges, so exact) and
       correction_sign (+1 when VCTRL falls within ten cycles of the 1 ns late-reference step),
       judged by the locked rows transistor_count and correction_sign.
     - tests/test_measure.py: test_correct_chain_counts_exactly, test_wrong_ratio_either_way,
       test_wrong_prescaler_ratio, test_swapped_columns, test_falling_and_rising,
       test_flat_is_not_a_correction. Rows transistor_count and correction_sign at every corner.
   * - R3-4
     - The gain burst moved the count only 6 to 7 at ss_hot over 64 cycles (I2 8 uA into 6.8 pF,
       Kvco 1.2 to 1.5 GHz/V), where one count is 15% of the gain, and TRIM clamped at 31 at every
       ratio; the loop needs about 6:1 of pump range. A 128-cycle window can't give 10% either,
       and 256-cycle windows would take cold start past 4 us.
     - serious
     - The count runs in half CLK8 periods (a second Gray counter on the falling edge), and two
       bursts (32 cycles away from the target, then 64 toward it) span both sides of VMID, about
       26 half-counts at ss_hot. The pump has a sixth TRIM bit (Icp = Iu (8 + TRIM), TRIM 0 to 63),
       and STATUS.TRIM_CLAMPED reports a clamped TRIM. At most two dead-beat corrections, so the
       slowest cold start stays under 4 us.
     - Logic tests gain_ss_hot and gain_ff_cold (N = 16 and 24, counts one off in the worst
       direction: gain within 10%, TRIM unclamped), gain_clamp, trim_clamped, cold_n20_curved
       (both corrections used). Model rows cold_start, bandwidth and phase_margin at every ratio
       and corner.
   * - R3-5
     - The monitor checks could not fail. FREQ was only compared in lock, where it equals 32N, and
       OUT_OF_RANGE only checked to be 0, so a monitor stuck at its target passed all 23 cases.
     - serious
     - FREQ is compared with the testbench's own CLK8 count over the same 256 cycles at
       frequencies away from 32N, and the flags and the count cross to PCLK as one word.
     - Logic test monitor_away (0.96 to 1.15 of 32N, OUT_OF_RANGE set and cleared); model row
       monitor at several frequencies; the planted 252-cycle monitor window.
   * - R3-6
     - An APB reset on its own put DIV back to 20, restarted the loop at N = 22 and cleared sticky
       LOL.
     - serious
     - The configuration and the crossing toggles reset from the PLL's reset only.
     - Logic test apb_reset (locked at N = 22 with LOL set, a bus reset leaves N, LOCK and LOL).
   * - R3-7
     - The settling run's dividers and the ring's gate load were nominal values, and the
       transistor run's TRIM came from a Python copy of the logic's formula, so a change in the
       logic or a corner's divider could not reach the loop bench.
     - moderate
     - The divider restart, its delay and the ring's gate load come from the characterisation at
       the corner, and the transistor run starts from the band, TRIM and VCTRL of the model's cold
       start around the logic.
     - tests/test_loop_bench.py: test_divider_and_load, test_ring_gain,
       test_release_puts_the_first_div_edge_on_the_aligned_reference_edge. Loop bench at every
       corner.
   * - R3-8
     - Under signoff, a missing SIGNOFF_RSCALE or SIGNOFF_CSCALE fell back to 1, so the passive
       spread could vanish from every bench without a failure.
     - moderate
     - A missing or garbled passive spread under signoff raises.
     - tests/test_spice_runner.py: test_missing_passive_spread_fails,
       test_garbled_passive_spread_fails.
   * - R3-9
     - The logic bench closed its loops around a stand-in whose divider gave its first edge N
       cycles after release; the real chain gives it on the 14th edge, which moved cold start at
       N = 24 from 565 to 594 cycles.
     - serious
     - The logic bench runs around the real-number model (model/pll_model.sv) with the tt
       parameter file that the characterisation writes from transistor runs.
     - Logic bench (every case of tests/rtl around pll_model); model rows at every corner.
   * - R3-10
     - CI took 62 minutes on 8 cores, about 270 CPU minutes, because signoff counts one core per
       command bench while the ring, divider, loop and logic benches ran two or three simulators
       each, so the loop benches started late. A rerun beside two other simulations failed: the
       divider bench was still at N = 21 after its 10-minute limit.
     - serious
     - Loop bench first; the divider bench runs one simulator with a coarse sweep; the logic
       tests run once, as the logic bench, one case at a time; every bench's limit at least twice
       its wall time measured in CI.
     - CI wall time, each bench's wall time and the CPU minutes in doc/notes/loop-runtime.md.
   * - R3-11
     - No transistor carries junction area or perimeter, so the kit's cards give no junction
       capacitance. The ring at ss_hot, band 15, top of the window ran at 6.48 GHz as drawn and
       about 5.5 GHz with a per-fin junction estimate, below the 6.0 GHz row.
     - serious
     - Junction area and perimeter per fin on every device from one stated geometry, and the
       ring's range restored.
     - Every transistor in spice/ and in the bench decks carries ASEJ, ADEJ, PSEJ and PDEJ from
       the one per-fin geometry of doc/devices.md, which tests/test_junction.py checks device by
       device. The ring's fixed load and bank were resized (doc/notes/ring-junctions.md), and
       the ring rows hold at every corner and at both crossings (ring bench).
   * - R3-12
     - IRING moved 0.77x to 1.33x from -40 to 125 C, because the triode device and its diode have
       different lengths, so a fixed band drifted by -20% to +20% and the crossings missed the
       range.
     - serious
     - Null the slope by sizing; a VCTRL window detector and a band step where the ring alone
       can't hold the drift.
     - The diode that biases the triode device is now an rvt device of 3 fins at 26 nm, which
       nulls the slope (doc/notes/bias-ring-reference.md). The ring bench prints IRING at -40,
       25 and 125 C at its corner, and the crossing rows range_high_slow_cold and
       range_low_fast_hot run in sign-off. A fixed band drifted -6.2 % to +5.9 %, almost all
       of it from the supply, in the study of aa4ed75 (-6.84 % to +5.96 % at 3fa70d3,
       doc/notes/ring-drift.md).
   * - R3-13
     - The logic sees only CLK8 and PHOK, which are good in lock whatever VCTRL is, so it can never
       step the band when VCTRL nears a window edge after a supply or temperature drift.
     - serious
     - A VCTRL window detector read through synchronisers, with a band step after a dwell.
     - spice/vwin.sp flags VCTRL at 2/7 and 5/7 of the supply, and the logic steps the band
       after a 128-cycle dwell in lock (rtl/band_step.sv, doc/notes/rtl-band-step.md). Logic
       tests drift_slow, drift_fast, window_pulse, band_limit_top, band_limit_bottom and
       no_step, and the row band_drift_margin (model bench, a drift run with the codes kept).
   * - R3-14
     - The pump currents follow the constant-gm reference (1/mu) while Kvco barely moves, so a
       loop trimmed at -40 C with slow passives reaches 20.6 to 26 MHz and 41 to 49 degrees at
       125 C with codes kept. The per-corner trim in CI can't see this.
     - serious
     - The pump reference tracks Kvco over temperature, or is flat.
     - IBN and IBP are mirrored from the flat ring reference, and the constant-gm core is gone.
       `make crossings` runs the model trimmed at one temperature end and run at the other, at
       both passive extremes (doc/notes/crossings.md).
   * - R3-15
     - A wrong loop filter capacitor (C2 at C1/3) would pass every row that takes R, C1 and C2 from
       nominal values.
     - moderate
     - The characterisation fits R, C1 and C2 from a simulation of the filter netlist at the
       corner, and the model takes them from there.
     - The planted fault wrong_c2 (phase margin about 26 degrees at tt, against 50). In the
       sign-off run of d13696a it was not caught, because an assertion at ss_hot ended the model
       bench without figures; the assertions are now a figure of their own (model_assertions),
       not yet run through a whole sign-off.
   * - R3-16
     - The trim DAC covered 8 to 39 units (4.9:1), short of the 6:1 that the spread of Kvco and N
       needs.
     - serious
     - A sixth trim bit, a 32-unit leg, so Icp = Iu (8 + TRIM) over 8 to 71 units.
     - pfdcp bench curves at TRIM 0, 17 and 63; characterisation of the pump at TRIM 0, 17 and 63
       at every corner.
   * - R4-4a
     - The window detector's reference taps VREFH and VREFL carried no wire load, while every
       other internal net of the block had 0.15 fF, so the study at twice the wire loads left them
       out.
     - minor
     - 0.15 fF times the wire factor on each tap (spice/vwin.sp).
     - The characterisation's window sweep gives the same thresholds before and after at the three
       corners (0.1995 and 0.4985 V at tt, schematic); doc/notes/vwin-comparator.md.
   * - R4-4b
     - The pump had a VMID port that nothing inside it used, wired in every deck.
     - minor
     - The port is gone from the pump, its behavioural model, the top netlist and every bench deck.
     - pfdcp bench at tt on the netlist of commit a075624: static phase error 9.127 ps, as in the
       sign-off run of 78adbea; noise bench at tt on the same: 3.13402 ps, unchanged.
   * - R4-4c
     - The loop filter's R1, C1 and C2 and the window ladder had no reason beside their values.
     - minor
     - A reason beside each: bandwidth, zero, pole and phase margin, spur, ladder current, and the
       taps' hold through a kick of VCTRL.
     - The noise bench's linear loop at tt, commit a075624 (11.97 MHz, 69.51 degrees); a transient of the detector
       alone holds each tap within 6 mV through a 0.35 V step of VCTRL (112 mV without its
       capacitor).
   * - R4-4d
     - VMID's source resistance was 7.5 kOhm (9 at ss_hot) on the ring page and 7.95 (9.67) on
       the filter's, and 9.7 in the filter netlist.
     - minor
     - 7.95 kOhm at tt, 9.67 at ss_hot and 6.33 at ff_cold, written the same in both pages and
       both netlists. The ring page had left out the enable switches in series.
     - An AC run and operating points at plus and minus 1 uA of the bias block (schematic, three
       corners), which agree.
   * - R4-5
     - Each band step in lock cleared LOCK for at least 80 reference cycles, even while PHOK held,
       and nothing recorded why. Failing case: temperature drift that steps the band once while
       locked.
     - moderate
     - A step only restarts the PHOK count and leaves LOCK to PHOK and the count window. A step
       that does cost the phase window clears LOCK and sets LOL like any other loss. Every step
       sets the sticky STATUS.STEPPED (bit 16, write 1 to clear), and the recalibration hold-off
       after a step ends after a full PHOK run or 512 cycles.
     - Logic cases step_held, drift_slow, drift_fast, window_pulse, band_limit_top and
       band_limit_bottom; doc/notes/rtl-band-step-lock.md.
   * - R4-8
     - A THRESH write with RECAL_TOL = 0, or any RECAL_TOL not above LOCK_TOL + 1, made the loop
       recalibrate forever.
     - serious
     - Such a write gets PSLVERR and the register keeps its value.
     - Logic case pslverr_thresh (THRESH = 0x0800, 0x0801, 0x0811, 0x0821, 0x08FE, 0x08FF);
       doc/notes/rtl-thresh-order.md.
   * - R4-9
     - Once LOCK was set, a tracking window outside tolerance no longer cleared it, and tracking
       began with count_ok forced high before its first window. Failing case: a loop 3 % off with
       PHOK met, with and without FORCE.NO_RECAL.
     - serious
     - A tracking window outside the lock tolerance clears LOCK and sets LOL, and hand-off starts
       tracking with count_ok low, so LOCK waits for the first window.
     - Logic case lock_window, and a check of count_ok in every logic case. The model bench at tt
       and ss_hot gave the same cold start and relock as before (the first window ends before the
       80-cycle PHOK run); doc/notes/rtl-window-lock.md.
   * - R4-10a
     - Both window flags high at once counted as quiet in the band step and re-armed the opposite
       step.
     - minor
     - The quiet count restarts on either flag.
     - Logic case step_both_flags; doc/notes/rtl-window-flags-both.md.
   * - R4-7
     - The settling run's acquisition_lock figure judged only the spread of its last 16 phase
       errors about the mean of the last four, so it passed a loop settled 400 ps off, one still
       slewing at 0.55 ps a cycle, one whose LOCK never rose and one with CAL_FAIL set. The
       sign-off run of 78adbea read 0.090 ps at ff_cold from a settling run that ended with LOCK
       low, and the model's relocks passed with a LOCK that never came back.
     - serious
     - One definition, measure.acquisition_lock, for the settling run and every model cold start
       and relock: LOCK high and CAL_FAIL low at the end, a spread within 10 ps, a settled value
       within 60 ps (the detector's longest reset pulse) and a fitted slope within 0.125 ps a cycle
       (10 ps over the 80 PHOK cycles that LOCK waits for). The settling run grew from 620 to 700
       cycles so that LOCK rises before its end.
     - tests/cases/lock/acquisition_lock.csv through AcquisitionLockTest, SettlingFiguresTest and
       LockAtTheEnd; the model bench's record path on copies with LOCK held low, LOCK lost after
       the first step and CAL_FAIL set, each refused. Loop bench at tt (e671969, schematic):
       acquisition_lock 0.054 ps; settling run at ff_cold: LOCK rose 62 cycles before the end
       (doc/notes/loop-acquisition-lock.md).
   * - R4-6
     - A band step that never relocked could not fail sign-off: the drift run's steps without
       relock, its relock time after a step and its recalibrations were printed as information
       only, and the measured drift took no band step at all (band_drift_steps 0 in the sign-off
       run of 78adbea), so the step path was never run in the model.
     - serious
     - Two more drift runs, 20 % either way over 40 us, make the logic step. Four figures over all
       the drift runs are rows of the project's configuration: steps without relock (0),
       recalibrations (0), reversals (0) and the slowest return of LOCK after a step (820 ns: the
       relock row's 500 ns plus the 80 PHOK cycles that LOCK waits for). A stepped run that takes
       no step raises an assertion and leaves the relock figure out, so both rows fail. A step
       that keeps LOCK counts as a relock of zero.
     - Rows band_drift_relocks, band_drift_recalibrations, band_drift_reversals and
       band_drift_relock (model bench, every corner); test_model Drift cases;
       doc/notes/model-drift-rows.md.
   * - R4-10b
     - The model bench's drift margin was measured from fixed 0.15 V edges rather than the window
       detector's own thresholds.
     - moderate
     - The margin is the least distance of VCTRL from the thresholds that the characterisation
       measures (vwin_low_v, vwin_high_v), as a share of the distance between them, and the bench
       fails if the model ran with other thresholds. The figure fell to 9.2, 4.1 and 18.1 % at tt,
       ss_hot and ff_cold (model bench on the tree of df1bfc4), from 19.8, 13.6 and 26.6 against
       the fixed edges in the sign-off run of 78adbea.
     - Row band_drift_margin; test_model Drift cases test_margin_known_answer,
       test_nearer_threshold_in_both_orders and test_record_thresholds_must_match.
   * - R4-1
     - The ring reference's temperature null rests on a 26 nm rvt diode (spice/bias.sp), a length
       that ASAP7's 20 nm gates can't draw, and the slope moves about 1.7 % a nanometre of length.
       The bias comment also calls IBP flat, where it falls 4 to 5 % over temperature.
     - moderate
     - An rvt diode of 2 fins at 20 nm beside a stack of three 1-fin 20 nm gates, each gate
       written out, nulls the slope: IRING drift 0.87, 0.35 and 0.70 % at tt, ss_hot and ff_cold
       (ring bench of commit cd6fc44, schematic). The IBP comment gives its measured fall. The
       device page states how every channel longer than 20 nm is drawn (a stack of 20 nm gates),
       and that these are still simulated as one long channel, which carries 1.2 to 2.2 times a
       stack's current (scratch operating points); that stays open in signoff/pending. The
       seeded reference run also found a 35 % spread of IRING (R4-1b, open).
       doc/notes/bias-ring-reference.md, doc/devices.md.
     - The ring bench's reference run at every corner prints the IRING drift and the 20 seeds'
       spread, which no row judges (the seeded ring rows of R5-1 judge the range with 15 mV on
       every device); tests test_ring_bench.
   * - R4-1b
     - Found with R4-1's seeded run: threshold mismatch in the bias block (20 seeds, 15 mV for one
       fin at 20 nm scaled by the square root of the area, gentler than the specification's 15 mV
       per device) spreads IRING at 25 C by 35.4, 36.7 and
       33.6 % (one sigma) at tt, ss_hot and ff_cold, mostly from the 1-fin triode device, and the
       ring's bands move with it.
     - serious
     - Open. Every core device enlarged and written out as 20 nm gate stacks cut the spread to
       4.27, 4.25 and 4.31 % with the drift kept under 0.82 % (commit f7b7244, ring bench reference
       points, schematic), but the larger devices slow the reference's start (IRING 6.3 % high at
       tt and 8.8 % at ss_hot 36 ns after the enable, still 1.7 % off at 60 ns at tt), inside the
       ring bench's windows and the settling run's start, so it is not in the netlist.
       doc/notes/bias-ring-reference.md, item 7.
     - Not covered yet: the ring bench prints the seeds' spread, and no row judges it.
   * - R4-2
     - A switched-out bank node in the ring stage floats: it follows the ring output below ground
       (-0.11 V at tt, band 7) and is set in DC only by leakage, so an off bank is partly in, and a
       band switched back in while locked dumps its charge on the ring.
     - serious
     - A VSP-mirrored current source on every off node, turned on by a 1-fin switch while the bank
       is off, holds the node's lowest point at 0.36 V or more (spice/ring.sp). At 125 C (ring
       bench at ss_hot, commit fc1ad69, schematic) the bands with most banks off ran 2 to 5 %
       faster than with floating nodes, which shows how much of an off bank had been in. A band
       step in lock moves the phase by +8.3 and -14.8 ps at tt (the holds of fc1ad69, band-step
       bench of 90d8f1b) and +15.3 and -29.8 ps at ss_hot (commit 5aaaa6f, with the diode stack),
       against -5.7 and -35.0, -26.0 and -83.0 ps floating (schematic). The holds left the noise bench's operating point at ff_cold
       without a solution at a 1 TOhm node shunt, now 100 GOhm (doc/notes/noise-bench.md).
       doc/notes/ring-bank-hold.md.
     - Ring bench rows at every corner; benches/ring_step.py (tests/test_ring_step.py) for the
       step, outside sign-off; the loop, model and noise benches of the sign-off run of ed4f39e,
       where every row but band_drift_margin was met with the holds.
   * - R4-3
     - Supply pushing is about 6.2 GHz/V at tt and 7.7 GHz/V at the fast and hot crossing, 2.4
       times the tuning gain, and the reasons beside the ring's starving devices say they starve
       it.
     - serious
     - Open. Starving devices of 128 and 96 fins at a lower overdrive, larger inverters and a 2.5 fF
       fixed load gave 4.10, 3.90 and 3.85 GHz/V at tt, ss_hot and ff_cold (ring bench of commit
       c7cfe0c, schematic), and the loop bench met every row with it, but the noise bench gave
       4.05 ps of jitter at tt, over the specification's 4 ps (commit 76cf1f9), so it was backed
       out. Pushing is 6.63, 5.49 and 7.06 GHz/V with the off-bank holds (ring bench of the sign-off
       run of ed4f39e, taken once the reference has settled, doc/notes/ring-pushing-window.md).
       Three more attempts on the bias and the V-to-I were not kept: NMOS cascodes gave 4.64, 4.68
       and 3.28 GHz/V with 3.37 ps of jitter at tt (commit 8ebbd5f, schematic), diode drains that
       follow the supply lost the reference's flat temperature curve, and a resistor into the
       removal mirror gave 4.08, 4.35 and 2.05 GHz/V for 86 uA (scratch). The reasons beside the
       ring's starving devices now say that the stages are lightly starved.
       doc/notes/ring-supply-pushing.md.
     - pushing_ghz_per_v, printed by the ring bench at every corner; signoff/pending.
   * - R5-1
     - With 15 mV on every device instance of the bias, V-to-I and ring, the range and band overlap
       fail in some seeds at every corner.
     - serious
     - Open after four attempts, none kept (doc/notes/ring-seeded-range.md).
     - range_low_seeds, range_high_seeds and band_overlap_seeds (benches/ring_seeds.py);
       signoff/pending.
   * - R5-2
     - Documents gave IRING's spread without its gentler mismatch reading, no bandwidth definition,
       and two static phase errors.
     - minor
     - Reading, open-loop unity gain and one sign-off figure stated.
     - tests/test_results_table.py.
