# Crossings of the corner ranges

The three sign-off corners pair the slow devices with heat and the fast devices with cold, and
each carries its own passive spread. The specification's ranges also allow the points in between,
which no corner reaches, and `make crossings` (scripts/crossings.py) runs each block's shortest
bench once at each of them:

| crossing | devices | vdd (V) | temp (C) | rscale, cscale | signoff sim arguments |
|---|---|---|---|---|---|
| slow_cold | ss | 0.665 | -40 | 1.2, 1.1 | `--corner ss_hot --at temp=-40` |
| fast_hot | ff | 0.665 | 125 | 0.8, 0.9 | `--corner ff_cold --at temp=125 --at vdd=0.665` |
| slow_low_passives | ss | 0.665 | 125 | 0.8, 0.9 | `--corner ss_hot --at rscale=0.8 --at cscale=0.9` |
| fast_high_passives | ff | 0.735 | -40 | 1.2, 1.1 | `--corner ff_cold --at rscale=1.2 --at cscale=1.1` |

The ring, pfdcp and model benches run at all four. The divider bench runs at the first two only,
because its cells hold no resistor or capacitor, so its passive crossings would repeat its corner
runs. For the loop the passive crossings are the model bench's bandwidth and phase margin with the
passives of the opposite corner. The script gives signoff all five conditions (temp, vdd, wire,
rscale, cscale) on every call. Otherwise the ring's crossing and wire-2 rows, which carry their
own `at`, would add runs of their own. It runs at most two simulators at once (the pfdcp and model
benches count two), reads the bench's own log and parses every `name = value` line. Every figure
that has a specification row is judged against the limits of signoff/pll.limits.toml (and the
configuration's own rows), at its worst value where the bench prints one for each ratio or seed.
A case that crashes, times out, prints a garbled figure or leaves one out is a row marked failed
with its reason. The table goes to build/crossings/table.md. Its first line names the commits, and
every row names its run (commit, start time, and the design files that differed from the commit
in the working tree, because the benches run on the working tree).

## Pump-reference case

The logic trims the pump current (TRIM) and picks the band at a cold start, and keeps both codes
while the die warms or cools. The case characterises the blocks at -40 C and at 125 C with the
same devices, supply and passives (benches/characterise.py), cold starts the model at every ratio
at each end, and computes the locked bandwidth and phase margin of those codes with the other
end's parameters: the pump current at the kept TRIM, the oscillator gain of the kept band at the
VCTRL where that band reaches N x 250 MHz, and the loop filter, all from the other end
(`locked_gains` and `bandwidth_margin` of benches/model.py). It runs at the two passive extremes:

| case | devices | vdd (V) | rscale, cscale |
|---|---|---|---|
| pump_reference_slow | ss | 0.665 | 1.2, 1.1 |
| pump_reference_fast | ff | 0.735 | 0.8, 0.9 |

A ratio whose cold start fails, or whose band cannot reach its frequency at the other end, gives no
figure and fails the case with its reason, after the other ratios' figures.

## Results

Figures are from the schematic netlists (transistors) for the ring and divider benches, and from
the real-number loop model with parameters measured on transistors at the same point for the model
bench and the pump-reference case.

The table as scripts/crossings.py wrote it (build/crossings/table.md), with the runs below it.
The divider's figures are the tops of its sweeps (9 GHz for the chain, 12 or 14 GHz for the
prescaler), so their margins are at least those shown. The divider's own `signoff sim` runs of
ff4f457, with the prescaler swept to 14 GHz, give the same 9 GHz and 14 GHz at both crossings.

| case | block | figure | value | limit | pass/miss | run |
|---|---|---|---|---|---|---|
| divider_fast_hot | divider | fmax_ghz (divider_speed) | 9 | >= 6 GHz | pass | r1 |
| divider_fast_hot | divider | prescaler_fmax_ghz (prescaler_speed) | 12 | >= 6 GHz | pass | r1 |
| divider_slow_cold | divider | fmax_ghz (divider_speed) | 9 | >= 6 GHz | pass | r2 |
| divider_slow_cold | divider | prescaler_fmax_ghz (prescaler_speed) | 12 | >= 6 GHz | pass | r2 |
| model_fast_high_passives | model |  |  |  | failed: 1 of 1 runs gave no value: at ff_cold cscale=1.1 rscale=1.2 temp=-40.0 vdd=0.735 wire=1.0, the command of bench model exited with 1: model bench failed: pump_trim63: Error: Transient op failed, timestep too small (see /work/main/build/crossings/model_fast_high_passives/signoff/spec/model/ff_cold_cscale_1.1_rscale_1.2_temp_-40.0_vdd_0.735_wire_1.0/char/pump_trim63/pump_trim63.log); see build/crossings/model_fast_high_passives/signoff/spec/model/ff_cold_cscale_1.1_rscale_1.2_temp_-40.0_vdd_0.735_wire_1.0/command.log | r3 |
| model_fast_hot | model | cold_start_us (cold_start) | 3.26 (worst of 9) | <= 4 us | pass | r4 |
| model_fast_hot | model | relock_ns (relock) | 262 (worst of 18) | <= 500 ns | pass | r4 |
| model_fast_hot | model | relock_ns (relock_fast) | 262 (worst of 18) | <= 250 ns (stretch) | miss | r4 |
| model_fast_hot | model | bandwidth_mhz (bandwidth) | 8.467 (worst of 9) | 6 to 20 MHz | pass | r4 |
| model_fast_hot | model | phase_margin_deg (phase_margin) | 58.81 (worst of 9) | >= 50 deg | pass | r4 |
| model_fast_hot | model | monitor_error_pct (monitor) | 0.1289 (worst of 18) | <= 0.5 % | pass | r4 |
| model_fast_hot | model | model_assertions (model_assertions) | 0 | <= 0 | pass | r4 |
| model_fast_hot | model | band_drift_margin_pct (band_drift_margin) | 8.626 | >= 0 % | pass | r4 |
| model_slow_cold | model | cold_start_us (cold_start) | 3.159 (worst of 9) | <= 4 us | pass | r5 |
| model_slow_cold | model | relock_ns (relock) | 414 (worst of 18) | <= 500 ns | pass | r5 |
| model_slow_cold | model | relock_ns (relock_fast) | 414 (worst of 18) | <= 250 ns (stretch) | miss | r5 |
| model_slow_cold | model | bandwidth_mhz (bandwidth) | 9.259 (worst of 9) | 6 to 20 MHz | pass | r5 |
| model_slow_cold | model | phase_margin_deg (phase_margin) | 58.08 (worst of 9) | >= 50 deg | pass | r5 |
| model_slow_cold | model | monitor_error_pct (monitor) | 0.1289 (worst of 18) | <= 0.5 % | pass | r5 |
| model_slow_cold | model | model_assertions (model_assertions) | 1 | <= 0 | miss | r5 |
| model_slow_cold | model | band_drift_margin_pct (band_drift_margin) | 3.633 | >= 0 % | pass | r5 |
| model_slow_low_passives | model | cold_start_us (cold_start) | 3.079 (worst of 9) | <= 4 us | pass | r6 |
| model_slow_low_passives | model | relock_ns (relock) | 322 (worst of 18) | <= 500 ns | pass | r6 |
| model_slow_low_passives | model | relock_ns (relock_fast) | 322 (worst of 18) | <= 250 ns (stretch) | miss | r6 |
| model_slow_low_passives | model | bandwidth_mhz (bandwidth) | 7.307 (worst of 9) | 6 to 20 MHz | pass | r6 |
| model_slow_low_passives | model | phase_margin_deg (phase_margin) | 57.5 (worst of 9) | >= 50 deg | pass | r6 |
| model_slow_low_passives | model | monitor_error_pct (monitor) | 0.1226 (worst of 18) | <= 0.5 % | pass | r6 |
| model_slow_low_passives | model | model_assertions (model_assertions) | 0 | <= 0 | pass | r6 |
| model_slow_low_passives | model | band_drift_margin_pct (band_drift_margin) | 21.34 | >= 0 % | pass | r6 |
| pump_reference_fast, trimmed at -40 C, run at 125 C | model | bandwidth_mhz (bandwidth) | 8.06 (worst of 9) | 6 to 20 MHz | pass | r7 |
| pump_reference_fast, trimmed at -40 C, run at 125 C | model | phase_margin_deg (phase_margin) | 58.43 (worst of 9) | >= 50 deg | pass | r7 |
| pump_reference_fast, trimmed at 125 C, run at -40 C | model | bandwidth_mhz (bandwidth) | 10.22 (worst of 9) | 6 to 20 MHz | pass | r7 |
| pump_reference_fast, trimmed at 125 C, run at -40 C | model | phase_margin_deg (phase_margin) | 59.7 (worst of 9) | >= 50 deg | pass | r7 |
| pump_reference_slow, trimmed at -40 C, run at 125 C | model | bandwidth_mhz (bandwidth) | 7.154 (worst of 8) | 6 to 20 MHz | pass | r8 |
| pump_reference_slow, trimmed at -40 C, run at 125 C | model | phase_margin_deg (phase_margin) | 59.06 (worst of 8) | >= 50 deg | pass | r8 |
| pump_reference_slow, trimmed at 125 C, run at -40 C | model | bandwidth_mhz (bandwidth) | 14.67 (worst of 8) | 6 to 20 MHz | pass | r8 |
| pump_reference_slow, trimmed at 125 C, run at -40 C | model | phase_margin_deg (phase_margin) | 56.94 (worst of 8) | >= 50 deg | pass | r8 |
| pump_reference_slow | model |  |  |  | failed: exited 1: pump reference failed: cold start at -40 C: cold start at N = 20: 0 model assertions, 1 from the record; cold start at 125 C: cold start at N = 22: 0 model assertions, 1 from the record | r8 |
| ring_fast_hot | ring | fmin_ghz (range_low, range_low_fast_hot) | 3.71 | <= 4 GHz | pass | r9 |
| ring_fast_hot | ring | fmax_ghz (range_high) | 10.23 | >= 6 GHz | pass | r9 |
| ring_fast_hot | ring | overlap_pct (band_overlap, band_overlap_fast_hot) | 10.03 | >= 2 % | pass | r9 |
| ring_slow_cold | ring | fmin_ghz (range_low) | 1.68 | <= 4 GHz | pass | r10 |
| ring_slow_cold | ring | fmax_ghz (range_high, range_high_slow_cold) | 4.173 | >= 6 GHz | miss | r10 |
| ring_slow_cold | ring | overlap_pct (band_overlap, band_overlap_slow_cold) | 21.36 | >= 2 % | pass | r10 |

- r1: commit 336938f, 2026-12-21 07:10 UTC, with local changes to benches/divider.py, benches/loop.py, benches/ring.py, spice/div23.sp, spice/divider.sp, spice/lpf.sp, spice/outbuf.sp, spice/pll.sp, spice/prescaler.sp
- r2: commit a69e0bb, 2026-12-21 07:02 UTC, with local changes to spice/lpf.sp
- r3: commit d46fa1e, 2026-12-21 08:50 UTC
- r4: commit a121f20, 2026-12-21 08:40 UTC
- r5: commit e8fe0e2, 2026-12-21 08:34 UTC
- r6: commit d46fa1e, 2026-12-21 08:45 UTC
- r7: commit a311310, 2026-12-21 09:03 UTC, with local changes to rtl/README.md, rtl/lock_detect.sv, signoff/pending
- r8: commit 6cec8c1, 2026-12-21 08:54 UTC
- r9: commit c05b313, 2026-12-21 07:39 UTC, with local changes to benches/ring.py, spice/bias.sp, spice/ring.sp, spice/v2i.sp, spice/vcobuf.sp
- r10: commit a23027c, 2026-12-21 07:14 UTC, with local changes to benches/model.py, benches/ring.py, model/tb_model.sv, spice/lpf.sp

Not run in this session: the pfdcp bench at all four crossings, the ring bench at the two passive
crossings, and the ring bench at the temperature crossings on the final ring of 477ba48 and
aa4ed75 (the ring rows above are from earlier states of the ring). At two simulators the pfdcp
cases take about two hours and the two ring cases about 40 minutes.

## Ring range at slow and cold

Symptom: at slow and cold the highest band tops out at 4.17 GHz at the top of the control window,
against at least 6.0 GHz (run of a23027c, ring bench, transistors). A run of the same crossing
before the junction areas gave 5.42 GHz (doc/notes/ring-crossings.md).

Cause: the ring reference fell from 1.0 to about 0.6 of its tt current at ss, 0.665 V and -40 C,
and the junction capacitance that every device carries since 908a46b slows every band further.

Fix: the ring reference was made flat over temperature in 65d9c5f (9.14, 9.18 and 9.20 uA at
-40, 25 and 125 C at tt), and the bank was widened to 2.7 to 21.6 fF in 477ba48. The fast and hot
row above already ran on an earlier working copy of that change and meets its range (fmin
3.71 GHz). The ring's own `signoff sim` runs of the final ring meet both crossing rows (ring
bench, transistors, wire 1): slow and cold at 477ba48 gives fmin 1.878, fmax 6.764 GHz and 6.95 %
overlap, and fast and hot at aa4ed75 gives 3.444, 10.21 GHz and 9.46 %
(doc/notes/ring-crossings.md). `make crossings ONLY=ring` has not been repeated on that ring.

## Pump current over temperature with the codes kept

The first pump-reference runs used the pump reference of the constant-gm core. With the codes of a
cold start kept, the pump current moved by a factor of 1.5 to 1.75 between -40 C and 125 C. These
are model figures with parameters measured on transistors: the fast case characterised and ran at
8640395, and the slow case ran at 8640395 on parameter files characterised at 48268b9, before the
ring's bank change of 477ba48.

| case | direction | pump current (uA) | bandwidth (MHz) | phase margin (deg) |
|---|---|---|---|---|
| pump_reference_slow | trimmed at -40 C, run at 125 C | 41 to 49 becomes 65 to 71 | 10.39 to 18.45 | 51.73 to 61.90 |
| pump_reference_slow | trimmed at 125 C, run at -40 C | 48 to 56 becomes 30 to 35 | 9.12 to 10.99 | 61.32 to 62.94 |
| pump_reference_fast | trimmed at -40 C, run at 125 C | 33 to 34 becomes 58 to 60 | 11.71 to 14.20 | 58.96 to 59.76 |
| pump_reference_fast | trimmed at 125 C, run at -40 C | 46 to 49 becomes 26 to 28 | 7.67 to 8.08 | 57.99 to 58.46 |

Every figure stayed inside 6 to 20 MHz and 50 degrees, but the slow case trimmed cold came within
1.6 MHz of the bandwidth's upper limit and 1.7 degrees of the phase margin's.

aa4ed75 mirrors IBN and IBP from the flat ring reference. Both cases were characterised and run
again on it, the slow case at 6cec8c1 and the fast case at a311310 (with a working copy of
rtl/lock_detect.sv that differed from the commit). The pump current now moves by 7 % at most with
the codes kept:

| case | direction | pump current (uA) | bandwidth (MHz) | phase margin (deg) |
|---|---|---|---|---|
| pump_reference_slow | trimmed at -40 C, run at 125 C | 42 to 48 becomes 43 to 47 | 7.15 to 13.00 | 59.06 to 63.73 |
| pump_reference_slow | trimmed at 125 C, run at -40 C | 45 to 53 becomes 43 to 52 | 13.01 to 14.67 | 56.94 to 59.05 |
| pump_reference_fast | trimmed at -40 C, run at 125 C | 33 to 38 becomes 36 to 40 | 8.06 to 9.11 | 58.43 to 59.27 |
| pump_reference_fast | trimmed at 125 C, run at -40 C | 38 to 43 becomes 36 to 40 | 10.22 to 11.24 | 59.70 to 59.79 |

The bandwidth still moves, because the oscillator gain of the kept band changes with temperature,
but it stays well inside its limits. The fast case meets every row at every ratio. The slow case
is still marked failed, because one cold start at each end raised an assertion (next section), so
eight of the nine ratios give figures in each direction.

## Cold starts that raise an assertion

Symptom: the model's cold start raises LOCK before the phase error has settled (one assertion from
the record) at several points:

| point | commit | ratio |
|---|---|---|
| ss, 0.665 V, 125 C, rscale 1.2, cscale 1.1 (the ss_hot corner) | 8640395 | N = 21 and N = 22 |
| the same | 6cec8c1 | N = 22 |
| ss, 0.665 V, -40 C, rscale 1.2, cscale 1.1 (slow and cold) | 6cec8c1 | N = 20, in the pump-reference case |
| the same | e8fe0e2 | N = 20 (LOCK at 3.1250 us, settled at 3.1290 us), in the model bench's model_slow_cold run |

In the model_slow_cold run the bench counts it in model_assertions, which misses its row (1
against 0). With the parameters of the fast extreme at 125 C (ff, 0.735 V, rscale 0.8, cscale
0.9) at 8640395, the cold start at N = 21 ended in CAL_FAIL after 3.21 us, in band 5 at TRIM 4
and VCTRL 0.368 V. It locked in the run of a311310 on the flat pump reference.

Cause: not found yet. LOCK comes one reference cycle early in the slow and cold case. The logic
and the model gained band steps in lock from the control window flags in a69e0bb to 7adb03f,
after the last sign-off run.

Fix: none yet.

## Model bench at fast devices with high passives

Symptom: the model bench at ff_cold with rscale 1.2 and cscale 1.1 stops in its characterisation
with "Transient op failed, timestep too small" in the pump run at TRIM 63, so the case gives no
figure.

Cause: not found yet. ngspice reports that the operating point of the pump deck could not be
found ("trouble with node ref" at the initial time point). The pump runs at TRIM 0 and TRIM 17 and
the detector run of the same characterisation finished.

Fix: none yet. The model's bandwidth and phase margin with ff_cold's transistors and the high
passives are therefore not known.
