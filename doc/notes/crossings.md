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

Figures are from the schematic netlists (transistors) for the ring, divider and pfdcp benches,
and from the real-number loop model with parameters measured on transistors at the same point for
the model bench and the pump-reference case. Every case was run again in this form on the design
with junction areas, the flat ring and pump references and the 80-cycle LOCK (commits 319adc3 to
9d48548; the design files of these commits differ only in the numerics of the pump
characterisation and of the loop bench's settling run, and in the model's image build).

The table as scripts/crossings.py wrote it (build/crossings/table.md), with the runs below it.
The divider's figures are the tops of its sweeps (9 GHz for the chain, 14 GHz for the prescaler),
so their margins are at least those shown. The pfdcp bench's only row is the stretch row on
static phase error; its other figures are printed in its log and have no row.

Crossings of commit 2a3a53f, 319adc3, 9d48548, fb90674, table written 2026-12-21 16:02 UTC

| case | block | figure | value | limit | pass/miss | run |
|---|---|---|---|---|---|---|
| divider_fast_hot | divider | fmax_ghz (divider_speed) | 9 | >= 6 GHz | pass | r1 |
| divider_fast_hot | divider | prescaler_fmax_ghz (prescaler_speed) | 14 | >= 6 GHz | pass | r1 |
| divider_slow_cold | divider | fmax_ghz (divider_speed) | 9 | >= 6 GHz | pass | r2 |
| divider_slow_cold | divider | prescaler_fmax_ghz (prescaler_speed) | 14 | >= 6 GHz | pass | r2 |
| model_fast_high_passives | model | cold_start_us (cold_start) | 3.147 (worst of 9) | <= 4 us | pass | r3 |
| model_fast_high_passives | model | relock_ns (relock) | 390 (worst of 18) | <= 500 ns | pass | r3 |
| model_fast_high_passives | model | relock_ns (relock_fast) | 390 (worst of 18) | <= 250 ns (stretch) | miss | r3 |
| model_fast_high_passives | model | bandwidth_mhz (bandwidth) | 16.51 (worst of 9) | 6 to 20 MHz | pass | r3 |
| model_fast_high_passives | model | phase_margin_deg (phase_margin) | 54.45 (worst of 9) | >= 50 deg | pass | r3 |
| model_fast_high_passives | model | monitor_error_pct (monitor) | 0.1455 (worst of 18) | <= 0.5 % | pass | r3 |
| model_fast_high_passives | model | model_assertions (model_assertions) | 0 | <= 0 | pass | r3 |
| model_fast_high_passives | model | band_drift_margin_pct (band_drift_margin) | 19.75 | >= 0 % | pass | r3 |
| model_fast_hot | model | cold_start_us (cold_start) | 3.26 (worst of 9) | <= 4 us | pass | r4 |
| model_fast_hot | model | relock_ns (relock) | 262 (worst of 18) | <= 500 ns | pass | r4 |
| model_fast_hot | model | relock_ns (relock_fast) | 262 (worst of 18) | <= 250 ns (stretch) | miss | r4 |
| model_fast_hot | model | bandwidth_mhz (bandwidth) | 8.467 (worst of 9) | 6 to 20 MHz | pass | r4 |
| model_fast_hot | model | phase_margin_deg (phase_margin) | 58.81 (worst of 9) | >= 50 deg | pass | r4 |
| model_fast_hot | model | monitor_error_pct (monitor) | 0.1289 (worst of 18) | <= 0.5 % | pass | r4 |
| model_fast_hot | model | model_assertions (model_assertions) | 0 | <= 0 | pass | r4 |
| model_fast_hot | model | band_drift_margin_pct (band_drift_margin) | 10.64 | >= 0 % | pass | r4 |
| model_slow_cold | model | cold_start_us (cold_start) | 3.159 (worst of 9) | <= 4 us | pass | r5 |
| model_slow_cold | model | relock_ns (relock) | 414 (worst of 18) | <= 500 ns | pass | r5 |
| model_slow_cold | model | relock_ns (relock_fast) | 414 (worst of 18) | <= 250 ns (stretch) | miss | r5 |
| model_slow_cold | model | bandwidth_mhz (bandwidth) | 9.259 (worst of 9) | 6 to 20 MHz | pass | r5 |
| model_slow_cold | model | phase_margin_deg (phase_margin) | 58.08 (worst of 9) | >= 50 deg | pass | r5 |
| model_slow_cold | model | monitor_error_pct (monitor) | 0.1289 (worst of 18) | <= 0.5 % | pass | r5 |
| model_slow_cold | model | model_assertions (model_assertions) | 0 | <= 0 | pass | r5 |
| model_slow_cold | model | band_drift_margin_pct (band_drift_margin) | 10.43 | >= 0 % | pass | r5 |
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
| pump_reference_slow, trimmed at -40 C, run at 125 C | model | bandwidth_mhz (bandwidth) | 7.154 (worst of 9) | 6 to 20 MHz | pass | r8 |
| pump_reference_slow, trimmed at -40 C, run at 125 C | model | phase_margin_deg (phase_margin) | 59.06 (worst of 9) | >= 50 deg | pass | r8 |
| pump_reference_slow, trimmed at 125 C, run at -40 C | model | bandwidth_mhz (bandwidth) | 14.67 (worst of 9) | 6 to 20 MHz | pass | r8 |
| pump_reference_slow, trimmed at 125 C, run at -40 C | model | phase_margin_deg (phase_margin) | 56.94 (worst of 9) | >= 50 deg | pass | r8 |
| pfdcp_fast_high_passives | pfdcp | static_phase_error_ps (static_phase_error) | 10.39 | <= 10 ps (stretch) | miss | r3 |
| pfdcp_fast_hot | pfdcp | static_phase_error_ps (static_phase_error) | 9.488 | <= 10 ps (stretch) | pass | r9 |
| pfdcp_slow_cold | pfdcp | static_phase_error_ps (static_phase_error) | 13.68 | <= 10 ps (stretch) | miss | r2 |
| pfdcp_slow_low_passives | pfdcp | static_phase_error_ps (static_phase_error) | 14.39 | <= 10 ps (stretch) | miss | r10 |
| ring_fast_high_passives | ring | fmin_ghz (range_low) | 3.286 | <= 4 GHz | pass | r11 |
| ring_fast_high_passives | ring | fmax_ghz (range_high) | 11.14 | >= 6 GHz | pass | r11 |
| ring_fast_high_passives | ring | overlap_pct (band_overlap) | 7.349 | >= 2 % | pass | r11 |
| ring_fast_hot | ring | fmin_ghz (range_low, range_low_fast_hot) | 3.444 | <= 4 GHz | pass | r12 |
| ring_fast_hot | ring | fmax_ghz (range_high) | 10.21 | >= 6 GHz | pass | r12 |
| ring_fast_hot | ring | overlap_pct (band_overlap, band_overlap_fast_hot) | 9.462 | >= 2 % | pass | r12 |
| ring_slow_cold | ring | fmin_ghz (range_low) | 1.878 | <= 4 GHz | pass | r13 |
| ring_slow_cold | ring | fmax_ghz (range_high, range_high_slow_cold) | 6.763 | >= 6 GHz | pass | r13 |
| ring_slow_cold | ring | overlap_pct (band_overlap, band_overlap_slow_cold) | 6.943 | >= 2 % | pass | r13 |
| ring_slow_low_passives | ring | fmin_ghz (range_low) | 2.129 | <= 4 GHz | pass | r14 |
| ring_slow_low_passives | ring | fmax_ghz (range_high) | 7.037 | >= 6 GHz | pass | r14 |
| ring_slow_low_passives | ring | overlap_pct (band_overlap) | 13.57 | >= 2 % | pass | r14 |

- r1: commit 319adc3, 2026-12-21 14:28 UTC
- r2: commit 319adc3, 2026-12-21 14:22 UTC
- r3: commit fb90674, 2026-12-21 15:25 UTC, with local changes to signoff/pending
- r4: commit fb90674, 2026-12-21 15:10 UTC, with local changes to signoff/pending
- r5: commit 2a3a53f, 2026-12-21 15:02 UTC
- r6: commit fb90674, 2026-12-21 15:18 UTC, with local changes to signoff/pending
- r7: commit 9d48548, 2026-12-21 16:01 UTC
- r8: commit 9d48548, 2026-12-21 16:00 UTC
- r9: commit 319adc3, 2026-12-21 14:43 UTC, with local changes to benches/loop.py
- r10: commit fb90674, 2026-12-21 15:03 UTC, with local changes to signoff/pending
- r11: commit fb90674, 2026-12-21 15:19 UTC, with local changes to signoff/pending
- r12: commit 319adc3, 2026-12-21 14:48 UTC, with local changes to benches/loop.py
- r13: commit 319adc3, 2026-12-21 14:34 UTC
- r14: commit fb90674, 2026-12-21 15:04 UTC, with local changes to signoff/pending

- pump_reference_fast: parameter files characterised in the run of commit fb90674, 2026-12-21 15:34 UTC, with local changes to signoff/pending
- pump_reference_slow: parameter files characterised in the run of commit fb90674, 2026-12-21 15:34 UTC, with local changes to signoff/pending

Every row that gates is met at every crossing. The misses are stretch rows, which gate nothing and
stand in signoff/pending: relock_fast (262 to 414 ns against 250 ns) and static_phase_error (10.39
to 14.39 ps against 10 ps; 9.49 ps at fast and hot).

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
(doc/notes/ring-crossings.md). `make crossings ONLY=ring` on that ring (runs r12 and r13 above)
gives the same: 6.763 GHz and 6.94 % at slow and cold, 3.444 GHz and 9.46 % at fast and hot.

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
was marked failed, because one cold start at each end raised an assertion (next section); run
again at 9d48548 on the same parameter files, it meets every row at all nine ratios (r8 above).

## Cold starts that raise an assertion

Symptom: the model's cold start raised LOCK before the phase error had settled (one assertion from
the record) at several points:

| point | commit | ratio |
|---|---|---|
| ss, 0.665 V, 125 C, rscale 1.2, cscale 1.1 (the ss_hot corner) | 8640395 | N = 21 and N = 22 |
| the same | 6cec8c1 | N = 22 |
| ss, 0.665 V, -40 C, rscale 1.2, cscale 1.1 (slow and cold) | 6cec8c1 | N = 20, in the pump-reference case |
| the same | e8fe0e2 | N = 20 (LOCK at 3.1250 us, settled at 3.1290 us), in the model bench's model_slow_cold run |

With the parameters of the fast extreme at 125 C (ff, 0.735 V, rscale 0.8, cscale 0.9) at
8640395, the cold start at N = 21 ended in CAL_FAIL after 3.21 us, in band 5 at TRIM 4 and VCTRL
0.368 V. It locked in the runs on the flat pump reference.

Cause: LOCK followed 64 PHOK cycles, too few where the phase window is widest
(rtl-lock-run.md). The pump-reference case kept failing after LOCK was made to need 80 cycles,
because it ran a model image left in its folder from the older RTL (model-stale-image.md).

Fix: LOCK needs 80 PHOK cycles, and the model bench builds its image from the current sources in
each run. model_slow_cold (r5) and both pump-reference cases (r7, r8) now raise no assertion at
any ratio.

## Model bench at fast devices with high passives

Symptom: the model bench at ff_cold with rscale 1.2 and cscale 1.1 stopped in its characterisation
with "Transient op failed, timestep too small" in the pump run at TRIM 63, so the case gave no
figure.

Cause: KLU's factorisation gives NaN at the first iteration of that operating point; ngspice's own
sparse solver runs the same deck through (klu-operating-point.md).

Fix: the pump and detector ladders end with a step on the sparse solver. The case now meets every
row: bandwidth 16.51 MHz and phase margin 54.45 deg at worst (r3).
