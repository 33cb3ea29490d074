# Control logic

The logic calibrates the loop, hands it to the PFD, watches lock and reads out the frequency. The top is `pll_ctrl`. It counts the ring through the divide-by-8 prescaler (CLK8) over reference windows, picks one of the 16 bands, measures the loop gain with two coarse-pump bursts, steers the coarse pump (UP2/DN2) until the count matches the target, sets the pump trim from the measured gain, and then releases the divider and enables the PFD. The same counter feeds the 256-cycle frequency readout.

Three asynchronous clocks meet here.

| domain | clock | contents | period to time at |
|---|---|---|---|
| REF | `ref_clk`, 250 MHz | sequencer, window comparator, pump trim, lock detector, band step, readout, counter samples | 4 ns |
| CLK8 | `clk8`, ring / 8 | two 12-bit Gray counters (rising and falling edge), REF watchdog | 0.8 ns (a 10 GHz ring), 0.4 ns from the rising to the falling edge |
| PCLK | `pclk`, system APB clock | registers | system's |

Every crossing goes through `sync_cell` (two flops), `sync_bus` (two flops per bit, and a word is taken only when two successive samples agree) or a toggle through `sync_cell`. The Gray counters are sampled bit by bit, which is safe because only one bit of each moves at a time. The clocks should be constrained as asynchronous groups. The falling-edge counter leaves reset on a rising edge of CLK8, so its recovery check is a half-cycle path. REF_STOP, a CLK8 flop, also gates LOCK, LOL, FREQ_VALID, UP2 and DN2 directly, because those must change with REF stopped.

`rst_n` clears every flop asynchronously, and each domain leaves reset on its own second clock edge (`reset_sync`). The configuration registers (CTRL, DIV, FORCE, THRESH), the crossing toggles and the status synchronisers reset from `rst_n` only. `presetn` resets only the bus interface. While it is low, no transfer is taken and reads return zero, so a bus reset never retunes or restarts a running loop. BIAS_EN is `rst_n` AND CTRL.ENABLE with no flop in between, so the bias, the ring and CLK8 start at reset release even when REF is absent, and the watchdog can then raise REF_STOP.

## Ports

| port | dir | domain | function |
|---|---|---|---|
| `ref_clk`, `clk8`, `pclk` | in | | the three clocks |
| `rst_n` | in | async | PLL reset, active low |
| `presetn` | in | async | APB bus reset, active low, bus interface only |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | PCLK | APB3 |
| `prdata[31:0]`, `pready`, `pslverr` | out | PCLK | APB3, PREADY always high |
| `phok` | in | REF falling edge | PFD phase-window flag |
| `vctrl_high`, `vctrl_low` | in | async | window detector: VCTRL above its upper or below its lower threshold |
| `band[3:0]`, `trim[5:0]`, `p[3:0]` | out | REF | ring band (0 slowest), pump trim (Icp = Iu (8 + TRIM)), divider setting (N = 16 + P) |
| `up2`, `dn2` | out | REF | coarse pump |
| `pfd_en`, `preset`, `div_rst` | out | REF | PFD enable, filter preset to VMID, divider reset |
| `bias_en` | out | async | bias enable |
| `lock`, `lol`, `cal_fail` | out | REF | status, also in STATUS |
| `ref_stop` | out | CLK8 | no REF edge for 32 CLK8 cycles |

## Counting

The comparator counts in half CLK8 periods. One Gray counter runs on each edge of CLK8, both are sampled on every REF edge, and the comparator takes the sum of their moves over a window. The prescaler is a chain of toggle stages, so each half of CLK8 lasts four ring periods apart from the difference between its rise and fall delays. One step of the sum is therefore half a CLK8 period, so a 64-cycle window reads C = f_vco x 64 ns against the target T = 16N (256 to 384). The band search counts 32-cycle windows instead and doubles each count before comparing it with T, so its counts step by two half-counts (0.52 to 0.78 % of frequency from N = 24 to 16). That is enough to tell on which side of the target a band lies and which of two neighbours 2 to 10 % apart is nearer, and it saves 32 cycles a search window. Every other window counts 64 cycles, because the gain measurement and the dead-beat need the finer step. The lock and recalibration tolerances in THRESH stay in whole CLK8 periods. A window is within the lock tolerance when it is at most 2 LOCK_TOL + 1 half-counts off, which allows one half-count for the reading itself, and beyond the recalibration tolerance when it is at least 2 RECAL_TOL half-counts off. RECAL_TOL must therefore be at least LOCK_TOL + 2. With less, a window inside the lock tolerance, or one half-count outside it from the reading alone, also counts as off by the recalibration tolerance, and a loop that has just been handed off can recalibrate again and again. A THRESH write that breaks the rule (RECAL_TOL = 0 among them) gets PSLVERR and leaves the register as it was. The readout uses the rising-edge counter alone, so FREQ counts whole CLK8 periods over 256 cycles.

## Sequence

After reset the sequencer holds PRESET (and DIV_RST) for 32 cycles. PRESET stays high through the band search, so every band is counted with VCTRL at VMID. The search sets one band bit per 36-cycle measurement (4 settling cycles and a 32-cycle window), from the top bit, keeping a bit while the doubled count is below T. It ends on the highest band b below T. Band b + 1 has then always been counted, and b too unless it is band 0, so one more window is needed only there. The nearer of b and b + 1 is kept.

Acquisition releases PRESET and measures the gain with two bursts, even when the count is already within one. The first runs B = 32 cycles away from the target and is followed by a window, the second runs 2B = 64 cycles toward it and is followed by the gain window. The move between these two windows spans 2B cycles of the coarse pump, from B cycles below VMID to B cycles above it. At 8 uA into 6.2 pF times cscale that is 0.15 V (ss_hot) to 0.18 V (ff_cold) either side of VMID, inside the control window at every corner. The move G, in half-counts, is the gain stored in CODES.GAIN.

If the gain window is outside the lock tolerance, a dead-beat burst of round(2B |E| / G) cycles (40 at most) starts from where the second burst ended, followed by a check window. This repeats up to three times, or twice when the search ended on band 0 and needed its fifth window, so that this path is never the slowest. A gain under 8 half-counts, or a count still off after the last check, ends in CAL_FAIL. That state disables both pumps, holds PRESET and DIV_RST, and stays until a RECAL or DIV write. The trim is applied as soon as the trim divider has it, while the PFD is still off, and hand-off waits until a changed TRIM has stood for 150 REF cycles (TRIM_SETTLE, 0.4 us at the fastest reference, 6 GHz / 16), so that the pump's DN servo has followed the new UP current (doc/notes/cp-servo-settling.md). At hand-off DIV_RST falls and PFD_EN rises on the same REF edge. The band is chosen with its count nearest the target at VMID, so the second burst usually ends about B cycles past the target, and one correction of about 32 cycles brings it back.

TRIM = round(60 N / G) - 8, which is round(K N / G') - 8 with G' = G / 64 half-counts a cycle and K = 0.94. A quotient outside 8..71 is clamped to TRIM 0 or 63 and sets STATUS.TRIM_CLAMPED. K puts the corner extremes in the middle of the pump's range. At ss_hot (Kvco 1.2 GHz/V, 6.8 pF) G is 23 half-counts and N = 24 needs TRIM 54. At ff_cold (Kvco 4.7 GHz/V, 5.6 pF) G is 110 and N = 16 needs TRIM 1. Both stay unclamped with each window count one off in the worst direction (TRIM 61 and 1). At tt (Kvco 2.5 GHz/V) N = 20 gives TRIM 15, which is Icp = 46 uA. In the logic bench around the model at tt, the cold start at N = 20 measured G = 62 and set TRIM 11.

The gain resolution is set by the two counts, each off by up to one half-count. At ss_hot, the lowest gain, that is 2 in 23, or 8.7%. At tt it is 3.8% and at ff_cold 1.8%.

| step | REF cycles |
|---|---|
| reset synchroniser and PRESET | 2 + 32 |
| band search | 4 x 36, plus 2 |
| band choice, only when the search ends on band 0 | 36 |
| burst away, window, burst toward, gain window | 32 + 69 + 64 + 69 |
| dead-beat burst and check window, up to three times (twice after the band 0 window) | up to 41 + 69 each |
| trim divider, from the end of the gain window | 14 |
| hand-off, waiting until a changed TRIM has stood 150 cycles | up to 150 |
| phase within 10 ps of its settled value for 16 cycles | about 66 |

| path | hand-off | lock | time |
|---|---|---|---|
| no correction | 579 | 645 | 2.58 us |
| one correction of 32 cycles, the usual path | 579 | 645 | 2.58 us |
| three corrections of 40 cycles | 745 | 811 | 3.24 us |
| band 0 and two corrections of 40 cycles | 671 | 737 | 2.95 us |
| band 0 and three corrections of 40 cycles, which the sequencer does not allow | 781 | 847 | 3.39 us |

The sequencer allows one correction fewer after a search that ended on band 0. The rule dates from 64-cycle search windows, with which the last row took 4.03 us, over the specification's 4 us, and it now keeps that path faster than three corrections after a four-window search. The hand-off cycles come from the state sequence in the testbench (`+trace`), and the 66 settling cycles are the plan's. In the logic bench of commit 2aea98e (`bash tests/rtl/run.sh`, the real-number model with model/params_tt.txt, so model figures at tt), the seven cold-start cases settled their phase 13 to 62 cycles after hand-off and 2.37 to 2.60 us after reset release, and LOCK rose 48 to 74 cycles after that. The model bench on the tree of commit 2aea98e (`signoff sim signoff/pll.toml model`, schematic characterisation at each corner) gave cold starts of 2.43 to 2.60 us over N = 16 to 24 at tt, 2.42 to 2.64 us at ss_hot and 2.55 to 2.70 us at ff_cold (doc/notes/cold-start-phases.md).

Once handed off, back-to-back 64-cycle windows run. LOCK is set after 80 consecutive PHOK cycles (PHOK sampled on the REF falling edge) while the last window is within the lock tolerance. Tracking starts with no window to vouch for the count, since the check window before hand-off read the loop open, so LOCK never rises before the first tracking window has ended within the tolerance. A missed PHOK, or a tracking window that ends outside the lock tolerance, clears LOCK and sets LOL, which stays set until a 1 is written to STATUS.LOL. The window rule catches a loop at the wrong frequency whose PHOK still holds, such as one with a stuck phase detector, even when FORCE.NO_RECAL keeps it from recalibrating. A missed PHOK never recalibrates, so a 2 ns relock keeps the codes. Recalibration, which restarts from PRESET and the band search, starts on any of these:

- two consecutive windows at least the recalibration tolerance (3 counts) off;
- LOCK clear for 256 cycles after hand-off or after loss of lock, which catches a loop stuck one or two counts off;
- a write of 1 to CTRL.RECAL;
- an accepted DIV write that changes N, which applies the new P and target together at PRESET;
- REF returning after REF_STOP.

The watchdog raises REF_STOP when CLK8 sees no change of a REF-domain toggle (one change every two REF cycles) for 32 CLK8 cycles, and drops it after four changes. REF_STOP at once clears LOCK, sets LOL, marks FREQ and the range flag invalid and parks the coarse pump, with no REF edge needed. PFD_EN stays as it was, so the loop runs down to the bottom of its band. REF_STOP also sets LOL when REF is absent from reset.

## Band step in lock

A band is chosen at one temperature and supply, and the ring then drifts over -40 to 125 C and 5% of supply: by up to about 20% either way on the first ring reference, and by -6.84 % to +5.96 % on the flat one with the off-bank holds (commit 3fa70d3, benches/ring_drift.py, band 9 at mid control, tt model; doc/notes/ring-drift.md). A band chosen near the edge of the search keeps less margin than that. The counts and PHOK stay good while the loop follows the drift, so the logic could not see VCTRL walking toward a rail. The window detector (spice/vwin.sp) compares VCTRL with a threshold near each edge of the control window (0.15 V to vdd - 0.15 V) and gives two flags, which cross into REF through `sync_cell`. The detector is enabled by PFD_EN.

In the tracking state, with LOCK set, a flag that stays high for DWELL = 128 REF cycles (0.51 us) steps BAND by one: `vctrl_high` to the next faster band (BAND + 1, band 15 being the fastest) and `vctrl_low` to the next slower one. The PFD keeps running through the step and pulls the loop in. A band step of 3 to 7% (the ring's spacing in the parameter files) is a frequency error that the PFD and the main pump pull in within 390 to 490 ns in the model, and they start from the right phase. A short PRESET to VMID, with or without a divider restart, and a coarse burst sized from the gain were tried and did no better (doc/notes/rtl-band-step.md). The step itself leaves LOCK alone, and the lock detector judges the pull-in as it judges any other stretch of tracking. LOCK stays set when PHOK holds through the step. When the step costs PHOK, as a step of 3 to 7% normally does within a few cycles, or a window ends outside the lock tolerance, LOCK clears and LOL sets, because the output clock has left lock whatever the reason. Every step sets the sticky STATUS.STEPPED, which a write of 1 clears, so software can tell a loss of lock from a band step from other losses. The step restarts the PHOK run. Until LOCK has held for a full run of 80 PHOK cycles after the step, or for RELOCK = 512 cycles at most, both automatic recalibrations are held off (two windows off by the recalibration tolerance, and the unlock timer), because the windows during the pull-in read the step itself. If LOCK has not returned by then, the usual rules apply again and a recalibration follows.

The dwell counts only while LOCK is set, so the VCTRL swing after a 2 ns reference step, which clears LOCK, never adds to it, and a flag that drops or a LOCK that falls restarts it. Drift is slow (a degree takes milliseconds), so a dwell of half a microsecond costs nothing. A step in the direction opposite to the last one needs both flags to have stayed low for a whole dwell in lock after the relock. Both flags high at once, which only a faulty detector gives, is neither a flag nor quiet, so it neither steps the band nor re-arms the opposite direction. A band step that lands VCTRL beyond the other threshold therefore cannot start a step back, and one drift gives one step. A second step in the same direction is allowed, after its own dwell, when the drift carries on.

A band at 15 with `vctrl_high` (or 0 with `vctrl_low`) that has dwelt the full time stays where it is and sets STATUS.BAND_LIMIT. STATUS.BAND_STEPS counts the steps (saturating at 15). Both clear when the loop leaves tracking, so they describe the loop since its last hand-off. STATUS.STEPPED (bit 16) is kept when the loop leaves tracking and clears only on a write of 1, as STATUS.LOL does. FORCE.NO_STEP turns the band step off.

## Registers

The register map is in the datasheet (doc/datasheet.md). STATUS.STATE reads the sequencer state.

| STATE | meaning | STATE | meaning |
|---|---|---|---|
| 0 | preset | 6 | gain window |
| 1 | band search | 7 | dead-beat burst |
| 2 | first count of a forced band | 8 | check window |
| 3 | burst away | 9 | hand-off |
| 4 | window after the burst away | 10 | tracking |
| 5 | burst toward | 11 | CAL_FAIL |

The flags of STATUS and the FREQ count cross to PCLK as one word, so the two registers always agree. Status lags the REF domain by three or four PCLK cycles.

The parameters `DIV_RESET`, `FORCE_RESET` (the FORCE reset value, 14 bits) and `THRESH_RESET` of `pll_ctrl` let a bench start without bus writes. For example `iverilog -Ppll_ctrl.FORCE_RESET=5187` (0x1443) starts acquisition from band 4 with TRIM 20.

In ngspice the logic runs in d_cosim with `simulation="ivlng"` from an image compiled by `iverilog -g2012`. A smoke run with a wrapper around `pll_ctrl` (APB tied off) showed that d_cosim connects a vector port most significant bit first, so a deck lists BAND3 to BAND0 and TRIM5 to TRIM0 in that order.

## Tests and synthesis

`bash tests/rtl/run.sh` compiles the RTL with Icarus (`iverilog -g2012`), runs every case of tests/rtl/README.md one at a time around the real-number model `pll_model` with model/params_tt.txt, and then the gain-path and reset tests. It prints a line per case and exits non-zero when a case fails that tests/rtl/known_misses.txt does not list. It also prints `failures`, `calibration_failure_flagged` and `reset_unknown_outputs`.

The logic synthesises with `yosys -p "read_slang rtl/*.sv; hierarchy -top pll_ctrl; synth -top pll_ctrl"` to 3514 generic cells, 900 of them flops, with no warning from the front end (Yosys 0.69 on the tree of commit 2aea98e, which cut the search windows to 32 cycles; the tree of commit 101208e before it gave 3564 cells and 903 flops). `tests/rtl/run.sh` does not run Yosys.

## Implementation flow

`python3 benches/flow.py --out <folder>` takes the logic through the kit's ORFS flow for ASAP7 on one core (`flow/config.mk`), then times the routed block at the slow and fast Liberty corners with the extracted parasitics and a 5 % derate on early and late delays (`flow/timing.tcl`). It prints `route_violations`, the worst `setup_slack_ns` and `hold_slack_ns` over both corners, `derate_pct`, each corner's slack and the wall and CPU minutes of every step. Under sign-off it works in `$SIGNOFF_DIR`.

The constraints are in `flow/pll_ctrl.sdc`, in ps.

| clock or port | constraint | reason |
|---|---|---|
| `ref_clk` (REF) | 4000 ps | 250 MHz reference |
| `clk8` (CLK8) | 800 ps | a 10 GHz ring divided by 8 |
| `pclk` (PCLK) | 5000 ps | 200 MHz register bus |
| PCLK against REF and CLK8 | asynchronous groups | every crossing goes through `sync_cell` or `sync_bus` |
| REF to CLK8 | false path | the watchdog toggle, one bit into `sync_cell` |
| CLK8 to REF, except the Gray buses | false path | REF_STOP into its synchroniser and the status outputs it gates |
| CLK8 into `counter.rise_sync` and `counter.fall_sync` first stage | max delay 800 ps, no clock latency | REF must never see two Gray bits moving |
| CLK8 to REF hold | false path | asynchronous |
| APB inputs and outputs | 2000 ps on PCLK | |
| `phok` | 1500 ps on REF | taken on the falling edge, so 500 ps remain |
| outputs to the analog side and status | 1600 ps on REF | |
| `rst_n`, `presetn`, `vctrl_high`, `vctrl_low` | false path | asynchronous into reset or two-flop synchronisers |
| `bias_en`, `ref_stop` | false path | levels with no clocked receiver |

In the run of commit 6b99a40 the block routed clean, with setup slack 200 ps at slow and 339 ps at fast, and hold slack 48.7 ps at slow and 19.2 ps at fast (doc/notes/flow-runtime.md). With STATUS.STEPPED and the THRESH rule added (`signoff sim signoff/pll.toml flow` on the tree of commit a8eaf0c, 16.7 minutes of wall time), it routed clean with setup slack 214 ps at slow and 325 ps at fast, and hold slack 44.4 ps at slow and 17.0 ps at fast. With the band search cut to 32-cycle windows (`signoff sim signoff/pll.toml flow --corner tt` on the tree of commit 2aea98e, 20.9 minutes of wall time), it routed clean with setup slack 224 ps at slow and 329 ps at fast, and hold slack 49.1 ps at slow and 19.8 ps at fast.
