# Logic tests

`bash run.sh` builds the RTL with Icarus and runs every case below, one at a time. The cases of `tb_pll.sv` close the loop around the real-number model `pll_model` (model/pll_model.sv) with the tt parameter file model/params_tt.txt, which the characterisation bench writes from transistor runs. `RTL_PARAMS` points the run at another parameter file, `RTL_JOBS` runs several cases at once, and `+trace` on a case prints each sequencer state with its cycle.

The cases shape the model only through its knobs, and the band step cases also force the window flags on the testbench's nets. `freq_scale` and `band_scale` place a band at a given distance from the target at VMID, computed from the model's own `table_frequency`, `gain_scale` sets the tuning slope about VMID, `coarse_scale` and `pump_scale` weaken the pumps, and `phok_forced` drives PHOK directly.

Every case also checks that no output is ever unknown once reset is released, that LOCK never rises before 80 consecutive PHOK cycles, and that the sequencer's count_ok stays low in tracking until the first tracking window has ended (a check on the logic's own net, since with an 80-cycle run LOCK cannot rise before that window anyway). A cold start must bring the phase within 10 ps of its settled value (the mean of the last four cycles of the record) and hold it to the end of the record from cycle 1000 (4 us) at the latest, with at least 16 cycles held, and LOCK must not rise before the first cycle of that settled run. In a cold start the band search must count four or five windows (the fifth only for band 0) of exactly 32 cycles each and end 36 cycles a window plus two after it starts, or plus one when its band 15 trial reads below the target and band 15 is kept with no choice between neighbours. Every other window must count 64 cycles. The gain bursts must be 32 cycles away from the target and 64 toward it, dead-beat bursts at most 40, TRIM must equal round(60 N / gain) - 8 from the gain in CODES, and STATUS.TRIM_CLAMPED must be set exactly when that was clamped.

FREQ is checked against the testbench's own count of CLK8 rising edges over the same 256 reference cycles (the readout samples the counter three REF edges late), within one count, and OUT_OF_RANGE against the distance of that count from 32N. In lock FREQ must also be within 0.5% of 32N.

| case | N | what it shows |
|---|---|---|
| cold_n16_band0 | 16 | band 0 reads 2.5% above the target, so every band reads above it; the search ends on band 0, counts it, keeps it and acquires downward |
| cold_n16_band_top, cold_n20_band_top, cold_n24_band_top | 16, 20, 24 | bands rescaled to 10% steps with 7% reach per 0.2 V, the target 2% under band 8, where band 7 can't reach it; band 8 is chosen |
| cold_n20 | 20 | ordinary cold start on the model's own table; the band nearest the target at VMID is chosen |
| cold_n20_curved | 20 | the coarse pump runs at half strength through the first dead-beat burst, as a tuning curve whose slope there differs from the one measured would, so acquisition needs two dead-beat corrections |
| cold_n24_band15 | 24 | band 15 reads 187 against 192 at mid control and is acquired upward |
| cal_fail_reach | 24 | band 15 is 20% short of the target at VMID and still short at the top rail: CAL_FAIL after three corrections, pumps and PFD off, DIV_RST and PRESET held, then RECAL runs it again to CAL_FAIL |
| cal_fail_band0 | 16 | band 0 is 35% above the target: CAL_FAIL at band 0 after two corrections, one fewer because the search needed its fifth window |
| cal_fail_no_gain | 20 | the ring does not tune (`gain_scale` 0): CAL_FAIL after the gain window |
| search_within_one | 20 | band 5 sits 0.25% above the target, within one count, and both gain bursts still run and set TRIM |
| relock_2ns, relock_2ns_n24 | 20, 24 | a 2 ns REF step a few cycles before a window ends drops LOCK and sets LOL, with no recalibration and the band kept; LOCK returns, not before the phase has settled again, and a write clears LOL |
| stuck_off | 20 | after hand-off the loop is held 1.5 counts off with no pump; recalibration starts 256 cycles after hand-off |
| ref_stop | 20 | REF stops in lock: REF_STOP rises, LOCK clears, LOL sets, FREQ and the range flag are invalid and the coarse pump is off, all with no REF edge; after REF returns the loop recalibrates and relocks, and LOL stays set |
| ref_absent | 20 | REF is absent from reset: BIAS_EN rises at reset release, CLK8 runs only then, REF_STOP rises and reads back; the loop locks once REF starts |
| ratio_change | 20 | rewriting the same N changes nothing; DIV = 22 in lock restarts from PRESET with P = 6 and locks at 32 x 22 |
| lock_run | 20 | forced PHOK: 79 good cycles and a miss give no LOCK; LOCK rises on the 80th good cycle after the miss |
| apb_ref_stopped | 20 | with REF stopped every register read completes at once, and a write reads back |
| pslverr_div | 20 | DIV writes of 15, 25, 0, 31 and 255 get PSLVERR and change nothing, an unmapped offset gets PSLVERR, and 16 and 24 are accepted |
| pslverr_thresh | 20 | in lock, THRESH writes of 0x0801, 0x0800, 0x0811, 0x0821, 0x08FE and 0x08FF (RECAL_TOL not above LOCK_TOL + 1) get PSLVERR, THRESH keeps 0x0831, and for 600 cycles LOCK holds with no recalibration; 0x0A42, 0x10F1 and 0x0831 are accepted and read back |
| lock_window | 20 | in lock with FORCE.NO_RECAL, the main pump off, PHOK forced high and the ring pushed 3% fast: LOCK clears and LOL sets within two windows, and LOCK stays clear for 500 cycles with no recalibration; back on frequency it relocks, and the same push with NO_RECAL clear also clears LOCK and sets LOL before the recalibration |
| force_band | 20 | FORCE set at reset (band 4, TRIM 20) skips the search; FORCE over the bus and RECAL move it to band 6 with TRIM 12 |
| enable_off | 20 | CTRL.ENABLE low stops the bias and CLK8 without a false REF_STOP; high again gives a new cold start |
| monitor_away | 20 | the loop parked in CAL_FAIL with the pumps idle, the ring at 0.96, 0.994, 1.0, 1.007, 1.05 and 1.15 of 32N: FREQ matches the count each time, and OUT_OF_RANGE sets and clears with the distance; after a good RECAL it clears in lock |
| trim_clamped | 24 | a tuning slope of 0.5 GHz/V: TRIM clamps at 63 and sets TRIM_CLAMPED; a RECAL at the nominal slope clears it |
| apb_reset | 20 | locked at N = 22 with LOL set and THRESH changed, a bus reset (and a DIV write during it) leaves DIV, THRESH, ENABLE, P, LOCK and LOL alone and starts no recalibration |
| drift_slow, drift_fast | 20 | in lock with the codes kept, `freq_scale` ramps by -20% (or +20%) over 4000 cycles, holds for 2000 and ramps back: every band step is by one in the direction of the drift, at least a dwell after the last, with LOCK back within 512 cycles, none while the drift is held, STATUS.BAND_STEPS matches, and there is no recalibration; the way back ends within one band of the start. LOCK is lost only within 512 cycles after a step and before that step's LOCK has returned, LOL is set exactly when a step cost LOCK, and STATUS.STEPPED is set. A step that keeps LOCK for 512 cycles, or up to the next step, counts as held |
| window_pulse | 20 | `vctrl_high` forced for 120 cycles, under the 128-cycle dwell, moves nothing; `vctrl_low` forced for 148 cycles steps the band down by exactly one, LOCK returns, STATUS.STEPPED is set and LOL is set exactly when the step cost LOCK |
| step_held | 20 | the two bands above the locked one are scaled to the same frequency at the present VCTRL and `vctrl_high` forced until the band has stepped twice, the second step about 210 cycles after the first: LOCK never falls, LOL stays clear, BAND_STEPS is 2, the relock hold-off ends between 80 and 84 cycles (one PHOK run) after each step, the step monitor judges each step held by itself, and STATUS.STEPPED is set, survives a write of 0 and clears on a write of 1 |
| step_both_flags | 20 | after a forced step up and its relock, both flags forced high for two dwells and then `vctrl_low` alone for three leave the band alone; both low for a dwell and then `vctrl_low` step it back down |
| band_limit_top, band_limit_bottom | 24, 16 | locked on band 15 (or 0) with `vctrl_high` (or `vctrl_low`) forced for three dwells: the band stays, BAND_LIMIT sets, BAND_STEPS and STEPPED stay 0 and LOCK holds |
| no_step | 20 | with FORCE.NO_STEP, `vctrl_high` forced for three dwells leaves the band alone |
| gain_ss_hot, gain_ff_cold, gain_clamp | 16, 24 | `tb_gain.sv`, below |
| reset_unknowns | | `tb_reset.sv`: reset from unknown with every clock stopped, with clocks, in operation and with clocks stopped again; every output known and at its reset value |

`tb_gain.sv` runs the sequencer and the pump trim alone, with a window engine that reads each count from a synthetic loop (8 uA into 6.2 pF times the corner's capacitor scale, and a linear Kvco). The windows after the two gain bursts are read one count off their rounded values in the worst direction, both ways, with the target above and below VMID. gain_ss_hot uses 1.2 and 1.5 GHz/V at cscale 1.1 and gain_ff_cold 4.7 and 3.0 GHz/V at cscale 0.9, at N = 16 and 24, and each requires the gain within 10% of the true move, TRIM unclamped and equal to the formula. gain_clamp needs TRIM 63 with the flag at 0.6 GHz/V and N = 24, and TRIM 0 with the flag at 9 GHz/V and N = 16.

At commit 5dbf05c with model/params_tt.txt, every case passed (`failures = 0`, `calibration_failure_flagged = 1`, `reset_unknown_outputs = 0`), in 116 s of wall time one case at a time, and the same through `signoff sim signoff/pll.toml logic --corner tt`. With the planted 252-cycle monitor window applied to a copy, 12 cases failed. Runs of the same RTL and testbench with the ss_hot and ff_cold parameter files of the characterisation and model benches (development files under build/, not part of the bench) also passed every case.

With the band step cases added (commit 3fe3801), all 35 cases passed in 153 s of wall time at two at a time (`RTL_JOBS=2`), with `failures = 0`, `calibration_failure_flagged = 1` and `reset_unknown_outputs = 0`.

With the later lock and band step changes (a step keeps LOCK while PHOK holds and sets STATUS.STEPPED, a window outside tolerance clears LOCK, tracking starts with count_ok low, both window flags high are not quiet, and the THRESH rule), all 39 cases passed on the tree of commit c438b50 in 184 s one at a time, with `failures = 0`, `calibration_failure_flagged = 1` and `reset_unknown_outputs = 0`. The cold-start and relock cases gave the same hand-off, settling and LOCK cycles as on commit c226ba3. The same testbench run against the logic of commit c226ba3 failed step_held, pslverr_thresh, lock_window, step_both_flags and drift_slow (the other cases were not run that way).

With step_held taking two held steps, the hold-off bounded below as well as above, and the step monitor judging a held step up to the next step, all 39 cases passed on commit 60e12f5 in 240 s one at a time (`failures = 0`, `calibration_failure_flagged = 1`, `reset_unknown_outputs = 0`). step_held also passed with the ss_hot and ff_cold parameter files of the model bench (bands 13 to 15 and 4 to 6). A copy of the logic whose relock hold-off ends 2 cycles after a step passes the earlier step_held and fails this one.

With the band search cut to 32-cycle windows, all 39 cases passed on the tree of commit 2aea98e in 192 s one at a time, with `failures = 0`, `calibration_failure_flagged = 1` and `reset_unknown_outputs = 0`, and the same through `signoff sim signoff/pll.toml logic --corner tt`. The search took 146 cycles (182 with the fifth window) instead of 274 (342), and the seven cold-start cases handed off at cycles 575 to 616 and settled their phase 2.37 to 2.60 us after reset release, against 630 to 776 and 2.74 to 3.22 us on the tree of commit 101208e. Every case chose the same band as before. The gains moved by at most one half-count and TRIM by at most one step, since the windows now fall at other points of the ring's phase, and cold_n24_band15 needed one more dead-beat correction (4 bursts instead of 3) and still handed off 55 cycles earlier. Against the logic of commit 101208e the window check fails (four search windows of 64 cycles, a search of 274 cycles).

A case that fails after a fix attempt is listed in `known_misses.txt` with its reason. The runner still prints it, as MISS, and counts it in `failures`, but does not exit non-zero for it.

With the search's end checked to the cycle (two after its last window, one when band 15 is kept), all 39 cases passed on commit f9407c3 in 160 s one at a time (`failures = 0`, `calibration_failure_flagged = 1`, `reset_unknown_outputs = 0`). cold_n24_band15 kept band 15 in 145 cycles, cold_n16_band0 took 182 with its fifth window and the other cold starts 146. A copy of the logic that holds the band 15 result back by one cycle fails cold_n24_band15, which the earlier check of one or two cycles let pass. The testbench's shared `cycles` counter is advanced in its own block on the same REF edge as the blocks that read it, so those reads can be one cycle high or low. The band search is therefore timed with its own edge count.
