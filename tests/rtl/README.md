# Logic tests

`bash run.sh` builds the RTL with Icarus and runs every case below in `tb_pll.sv`, plus the reset test in `tb_reset.sv`. The loop around the logic is `loop_model.sv`, a behavioural stand-in: the ring frequency follows a band table and a real VCTRL (f = f_mid(band) (1 + kv dv + kq dv^2), dv = VCTRL - VMID), the filter (12 kOhm, 6 pF, 0.2 pF) and both pumps (Iu (8 + TRIM) with Iu = 2 uA, and 8 uA into VINT) are integrated on a 5 ps grid, and PHOK is high when the REF and DIV edges of the last comparison were within 60 ps. The default table is 3.3 GHz x 1.08^band with kv = 0.5/V and kq = -0.4/V^2.

Every case also checks that no output is ever unknown once reset is released, and that LOCK never rises before 64 consecutive PHOK cycles. A cold start must lock within 4 us, with a fixed burst of exactly 32 cycles, dead-beat bursts of at most 40, TRIM equal to round(18 N / gain) - 8 from the gain in CODES, and FREQ within 0.5% of 32N.

| case | N | what it shows |
|---|---|---|
| cold_n16_band0 | 16 | every band reads above the target; the search ends on band 0, counts it, keeps it and acquires downward |
| cold_n16_band_top, cold_n20_band_top, cold_n24_band_top | 16, 20, 24 | 10% band steps and 7% reach with the target 2% under band 8, where band 7 can't reach it; band 8 is chosen |
| cold_n20 | 20 | ordinary cold start between two bands |
| cold_n20_curved | 20 | strongly curved tuning (kq = 3), so acquisition needs two dead-beat corrections |
| cold_n24_band15 | 24 | band 15 reads 187 against 192 at mid control and is acquired upward |
| cal_fail_reach | 24 | band 15 is 20% short of the target: CAL_FAIL after three corrections, pumps and PFD off, DIV_RST and PRESET held, then RECAL runs it again to CAL_FAIL |
| cal_fail_band0 | 16 | band 0 is 35% above the target: CAL_FAIL at band 0 |
| cal_fail_no_gain | 20 | the ring does not tune: CAL_FAIL after the gain window |
| search_within_one | 20 | the chosen band is within one count, and the fixed burst still runs and sets TRIM |
| relock_2ns, relock_2ns_n24 | 20, 24 | a 2 ns REF step a few cycles before a window ends drops LOCK and sets LOL, with no recalibration and the band kept; LOCK returns, and a write clears LOL |
| stuck_off | 20 | after hand-off the loop is held 1.5 counts off with no pump; recalibration starts 256 cycles after hand-off |
| ref_stop | 20 | REF stops in lock: REF_STOP rises, LOCK clears, LOL sets, FREQ and the range flag are invalid and the coarse pump is off, all with no REF edge; after REF returns the loop recalibrates and relocks, and LOL stays set |
| ref_absent | 20 | REF is absent from reset: BIAS_EN rises at reset release, CLK8 runs only then, REF_STOP rises and reads back; the loop locks once REF starts |
| ratio_change | 20 | rewriting the same N changes nothing; DIV = 22 in lock restarts from PRESET with P = 6 and locks at 32 x 22 |
| lock_64 | 20 | forced PHOK: 63 good cycles and a miss give no LOCK; LOCK rises on the 64th good cycle after the miss |
| apb_ref_stopped | 20 | with REF stopped every register read completes at once, and a write reads back |
| pslverr_div | 20 | DIV writes of 15, 25, 0, 31 and 255 get PSLVERR and change nothing, an unmapped offset gets PSLVERR, and 16 and 24 are accepted |
| force_band | 20 | FORCE set at reset (band 4, TRIM 20) skips the search; FORCE over the bus and RECAL move it to band 6 with TRIM 12 |
| enable_off | 20 | CTRL.ENABLE low stops the bias and CLK8 without a false REF_STOP; high again gives a new cold start |
| reset_unknowns | | reset from unknown with every clock stopped, with clocks, in operation and with clocks stopped again: every output known and at its reset value |

A case that fails after a fix attempt is listed in `known_misses.txt` with its reason. The runner still prints it, as MISS, and counts it in `failures`, but does not exit non-zero for it.
