# Control logic

The logic calibrates the loop, hands it to the PFD, watches lock and reads out the frequency. The top is `pll_ctrl`. It counts the ring through the divide-by-8 prescaler (CLK8) over reference windows, picks one of the 16 bands, steers the coarse pump (UP2/DN2) until the count matches the target, sets the pump trim from the gain that it measured on the way, and then releases the divider and enables the PFD. The same counter feeds the 256-cycle frequency readout.

Three asynchronous clocks meet here.

| domain | clock | contents | period to time at |
|---|---|---|---|
| REF | `ref_clk`, 250 MHz | sequencer, window comparator, pump trim, lock detector, readout, counter sample | 4 ns |
| CLK8 | `clk8`, ring / 8 | 12-bit Gray counter, REF watchdog | 0.8 ns (a 10 GHz ring) |
| PCLK | `pclk`, system APB clock | registers | system's |

Every crossing goes through `sync_cell` (two flops), `sync_bus` (two flops per bit, and a word is taken only when two successive samples agree) or a toggle through `sync_cell`. The Gray counter is sampled bit by bit, which is safe because only one bit moves at a time. The clocks should be constrained as asynchronous groups. REF_STOP, a CLK8 flop, also gates LOCK, LOL, FREQ_VALID, UP2 and DN2 directly, because those must change with REF stopped.

`rst_n` clears every flop asynchronously, and each domain leaves reset on its own second clock edge (`reset_sync`). `presetn` also resets the registers. BIAS_EN is `rst_n` AND CTRL.ENABLE with no flop in between, so the bias, the ring and CLK8 start at reset release even when REF is absent, and the watchdog can then raise REF_STOP.

## Ports

| port | dir | domain | function |
|---|---|---|---|
| `ref_clk`, `clk8`, `pclk` | in | | the three clocks |
| `rst_n` | in | async | system reset, active low |
| `presetn`, `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | PCLK | APB3 |
| `prdata[31:0]`, `pready`, `pslverr` | out | PCLK | APB3, PREADY always high |
| `phok` | in | REF falling edge | PFD phase-window flag |
| `band[3:0]`, `trim[5:0]`, `p[3:0]` | out | REF | ring band (0 slowest), pump trim, divider setting (N = 16 + P) |
| `up2`, `dn2` | out | REF | coarse pump |
| `pfd_en`, `preset`, `div_rst` | out | REF | PFD enable, filter preset to VMID, divider reset |
| `bias_en` | out | async | bias enable |
| `lock`, `lol`, `cal_fail` | out | REF | status, also in STATUS |
| `ref_stop` | out | CLK8 | no REF edge for 32 CLK8 cycles |

## Sequence

After reset the sequencer holds PRESET (and DIV_RST) for 32 cycles. PRESET stays high through the band search, so every band is counted with VCTRL at VMID. The search sets one band bit per 68-cycle measurement (4 settling cycles and a 64-cycle window counted against T = 8N), from the top bit, keeping a bit while the count is below T. It ends on the highest band b below T. Band b + 1 has then always been counted, and b too unless it is band 0, so one more window is needed only there. The nearer of b and b + 1 is kept.

Acquisition releases PRESET and applies a fixed burst of 32 cycles toward the target, even when the count is already within one, so that the gain G is always measured. A 68-cycle window measures the move. If the count is still more than one off, a dead-beat burst of round(32 |E| / move) cycles (40 at most) follows, then a check window, up to three times. A move of fewer than 4 counts, or a count still off after the third check, ends in CAL_FAIL. That state disables both pumps, holds PRESET and DIV_RST, and stays until a RECAL or DIV write. At hand-off the trim is applied, and DIV_RST falls and PFD_EN rises on the same REF edge. TRIM = round(18 N / move) - 8, clamped to 0..63, which is round(K N / G) - 8 with K = 0.5625 (N = 20 and G = 0.45 counts a cycle give 17).

| step | REF cycles |
|---|---|
| reset synchroniser and PRESET | 2 + 32 |
| band search | 4 x 68 |
| band choice | 0, or 68 when the search ends on band 0 |
| fixed burst and gain window | 32 + 68 |
| dead-beat burst and check window, up to 3 times | up to 40 + 68 each |
| hand-off, waiting for the trim divider | 1 to 14 |
| lock detection after the phase settles | 64 |

In the testbench (behavioural loop, one dead-beat correction) LOCK rose 564 to 568 cycles (2.26 us) after reset release at N = 16, 20 and 24, and 637 cycles (2.55 us) at N = 16 when the search ended on band 0.

Once handed off, back-to-back 64-cycle windows run. LOCK is set after 64 consecutive PHOK cycles (PHOK sampled on the REF falling edge) while the last window is within the lock tolerance. A missed PHOK clears LOCK and sets LOL, which stays set until a 1 is written to STATUS.LOL. A missed PHOK never recalibrates, so a 2 ns relock keeps the codes. Recalibration, which restarts from PRESET and the band search, starts on any of these:

- two consecutive windows at least the recalibration tolerance (3 counts) off;
- LOCK clear for 256 cycles after hand-off or after loss of lock, which catches a loop stuck one or two counts off;
- a write of 1 to CTRL.RECAL;
- an accepted DIV write that changes N, which applies the new P and target together at PRESET;
- REF returning after REF_STOP.

The watchdog raises REF_STOP when CLK8 sees no change of a REF-domain toggle (one change every two REF cycles) for 32 CLK8 cycles, and drops it after four changes. REF_STOP at once clears LOCK, sets LOL, marks FREQ and the range flag invalid and parks the coarse pump, with no REF edge needed. PFD_EN stays as it was, so the loop runs down to the bottom of its band. REF_STOP also sets LOL when REF is absent from reset.

## Registers

Offsets are byte addresses. An access to an offset above 0x18, or a DIV write outside 16..24, gets PSLVERR and changes nothing.

| offset | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 ENABLE | RW | 1 | 0 holds the loop in reset with the bias off |
| | | 1 RECAL | W | | 1 restarts calibration |
| 0x04 | DIV | 4:0 N | RW | 20 | divide ratio, 16 to 24 |
| 0x08 | FORCE | 0 BAND_EN | RW | 0 | skip the band search and start acquisition from BAND |
| | | 1 TRIM_EN | RW | 0 | apply TRIM at hand-off instead of the computed trim |
| | | 2 NO_RECAL | RW | 0 | no recalibration from window counts or the unlock timer |
| | | 7:4 BAND | RW | 0 | forced band |
| | | 13:8 TRIM | RW | 0 | forced trim |
| 0x0C | STATUS | 0 LOCK | R | 0 | |
| | | 1 LOL | R, W1C | 0 | loss of lock, sticky |
| | | 2 CAL_FAIL | R | 0 | |
| | | 3 REF_STOP | R | 0 | |
| | | 4 FREQ_VALID | R | 0 | FREQ holds a full window |
| | | 5 OUT_OF_RANGE | R | 0 | FREQ further than RANGE_TOL from 32N |
| | | 11:8 STATE | R | 0 | sequencer state (0 preset, 1 search, 2 first count, 3 fixed burst, 4 gain window, 5 dead-beat, 6 check, 7 hand-off, 8 tracking, 9 CAL_FAIL) |
| 0x10 | CODES | 3:0 BAND, 13:8 TRIM, 19:16 P, 31:20 GAIN | R | 8, 17, 4, 0 | codes in use, and the fixed burst's move in counts |
| 0x14 | FREQ | 11:0 COUNT, 16 VALID, 17 OUT_OF_RANGE | R | 0 | CLK8 cycles in the last 256 REF cycles (f = COUNT x 7.8125 MHz) |
| 0x18 | THRESH | 3:0 LOCK_TOL | RW | 1 | counts, for hand-off and LOCK |
| | | 7:4 RECAL_TOL | RW | 3 | counts, for recalibration |
| | | 15:8 RANGE_TOL | RW | 8 | counts over 256 cycles, for OUT_OF_RANGE |

Status reaches PCLK through synchronisers, so it lags the REF domain by two or three PCLK cycles.

The parameters `DIV_RESET`, `FORCE_RESET` (the FORCE reset value) and `THRESH_RESET` of `pll_ctrl` let a bench start without bus writes. For example `iverilog -Ppll_ctrl.FORCE_RESET=5187` (0x1443) starts acquisition from band 4 with TRIM 20.

In ngspice the logic runs in d_cosim with `simulation="ivlng"` from an image compiled by `iverilog -g2012`. A smoke run with a wrapper around `pll_ctrl` (APB tied off) showed that d_cosim connects a vector port most significant bit first, so a deck lists BAND3 to BAND0 in that order.

## Tests and synthesis

`bash tests/rtl/run.sh` compiles the RTL with Icarus (`iverilog -g2012`), runs every case around a behavioural loop (tests/rtl/loop_model.sv) and the reset test, prints a line per case, and exits non-zero when a case fails that tests/rtl/known_misses.txt does not list. It also prints `failures`, `calibration_failure_flagged` and `reset_unknown_outputs`.

The logic synthesises with `yosys -p "read_slang rtl/*.sv; hierarchy -top pll_ctrl; synth -top pll_ctrl"` to 2932 generic cells, 737 of them flops.
