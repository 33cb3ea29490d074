# Wire-load study

No block of the PLL is drawn on ASAP7, so there is no extracted layout to sign off. In its place
every wire load in spice/ and in the benches (0.15 fF on a local net, 0.5 fF between blocks,
2 fF on REF and CLKOUT) is scaled by the parameter `wire`, and this study reruns every bench with
wire = 2 next to the same bench at wire = 1. The result is a table of margins, one line for each
figure that has a specification row, which shows how much of each margin the routing could eat.

## How it runs

`make wire-study` runs scripts/wire_study.py. Each case is one bench at one corner and one wire
factor, run by signoff's own runner:

```
signoff sim signoff/pll.toml model --corner tt -j 1 --out build/wire_study/model_tt_wire2/signoff \
    --at temp=25 --at vdd=0.7 --at wire=2 --at rscale=1 --at cscale=1
```

All five conditions are given even where they equal the corner's own, because a row that carries
its own `at` (the crossing rows and the wire-2 rows of the ring) would otherwise add runs of its
own to the same call. The script checks that signoff made exactly one bench run, reads the bench's
own log (command.log) and parses every `name = value` line.

| bench | corners | simulators at once |
|---|---|---|
| ring | tt, ss_hot, ff_cold | 1 |
| divider | tt, ss_hot, ff_cold | 1 |
| pfdcp | tt, ss_hot, ff_cold | 2 |
| model | tt, ss_hot, ff_cold | 2 |
| loop | tt | 2 |
| noise | tt, ss_hot, ff_cold | 1 |

Every bench runs at wire = 1 and wire = 2, 32 runs in all. The script keeps at most two
simulators busy (`--slots 2`), and a two-simulator bench waits until both slots are free.
`make wire-study ONLY=model,tt,wire2` narrows the run to the cases that match every kind of word
given (bench, corner, wire), and case names such as `divider_tt_wire2` work too. Each finished
case leaves build/wire_study/CASE/record.json, and the table is rebuilt from every record kept
there, so a later run adds its rows to the earlier ones. `--table` rebuilds it without running
anything.

The wire = 1 side need not be rerun when a sign-off run of the same design exists:

```
build/venv/bin/python3 scripts/wire_study.py \
    --wire1-values build/signoff/pll/spec/values.csv --wire1-run "sign-off run of commit abc1234"
```

The values of each row at its bare corner (the `where` column equal to the corner's name) are
filed under the row's figure, and the table names that run for the whole wire = 1 column.

### Margins

The margin of a row is its value minus its limit in the row's direction: value minus the minimum
for a lower limit, the maximum minus the value for an upper limit, and the nearer of the two for a
range such as the bandwidth (6 to 20 MHz). A figure printed several times, for example
`bandwidth_mhz` once for each ratio, is quoted at its worst value, the one with the least margin.
A negative margin is a miss. Rows with the same limit on the same figure are shown on one line
under both names (`range_low, range_low_wire2`, `lock_typical, lock`), and a row that applies only
at some corners (`power` at tt) appears only there.

A run that crashes, times out, prints a `name = value` line whose value is not one finite number,
or leaves out a figure that one of its rows needs gives no value. Its lines read "no value" and the
reason is listed under the table, so a broken run is never read as a zero or a pass. The guard
time of a case is 1.25 times the bench's `minutes` in signoff/pll.toml plus 5 minutes, on top of
signoff's own limit.

Each run is named by the commit it ran on, the time it started and the design files (spice/,
benches/, boatswain/, model/, rtl/, signoff/) that differed from that commit in the working tree
at the time, because the benches run on the working tree.

## Cost

From the sign-off run of 6875948 a run takes about 67 minutes for the loop bench, 29 to 35 for the
pump bench, 12 to 14 for the ring and 10 for the model, and the divider bench took 4 to 5 minutes in
the runs below. At two simulators the wire = 2 half of the study needs about three and a
half hours and the whole study about seven, so the wire = 1 half is best read from a sign-off
report of the same commit.

## Results

These are all figures of the schematic netlists (transistors) except the model bench's, which come
from the real-number loop model with parameters measured on transistors at the same corner, and the
jitter, which the noise bench estimates from simulated sensitivities and device noise. The loop
bench's settling run has its ring and dividers modelled in phase from their benches at the same
corner and wire factor, and every other block on transistors.

The wire = 1 column is the sign-off run of commit 78adbea. The wire = 2 cases ran with
`--only wire2 --slots 8` on the commits named under the table, whose design files are those of
78adbea (the commits between changed only documents, the results table and the pending list's
reasons). The whole wire = 2 half took 35 minutes at eight simulators, the loop bench at tt 18.9
of them.

Every row that gates keeps a positive margin at wire = 2. The doubled loads cost most where the
margin is already smallest: the ring's fmax at ss_hot (6.55 to 6.24 GHz, 0.55 to 0.24 GHz above
its limit) and the kept-band drift margin (19.8 to 12.2 % at tt, 13.6 to 7.9 % at ss_hot, model).
The jitter at tt moves from 3.13 to 3.14 ps. The loop at tt, the divider and the model's
bandwidth, phase margin, cold start and relock move by a few percent or not at all. Of the
stretch rows, relock_fast misses at both wire factors, and static_phase_error misses at both at
ss_hot and ff_cold and at tt goes from 9.13 ps (met) to 10.32 ps (missed).

The study ran on the design of commit 78adbea. Later commits changed the ring, the bias and the
pump's servo mirrors, so its figures are not those of the present design, which doc/results.md
gives from the latest sign-off run. Its bandwidth_mhz is the open-loop unity-gain frequency.

<!-- table: written by scripts/wire_study.py --table (build/wire_study/table.md) -->

Wire study, table written 2026-12-22 21:32 UTC

| corner | bench | figure (rows) | limit | wire 1 | margin | run | wire 2 | margin | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 2.624 | 1.376 | r1 | 2.602 | 1.398 | r2 |
| tt | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 8.898 | 2.898 | r1 | 8.486 | 2.486 | r2 |
| tt | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 10.21 | 8.213 | r1 | 10.85 | 8.845 | r2 |
| ss_hot | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 1.866 | 2.134 | r1 | 1.851 | 2.149 | r2 |
| ss_hot | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 6.548 | 0.548 | r1 | 6.241 | 0.2408 | r2 |
| ss_hot | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 7.347 | 5.347 | r1 | 7.922 | 5.922 | r2 |
| ff_cold | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 3.61 | 0.3899 | r1 | 3.577 | 0.4227 | r2 |
| ff_cold | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 11.79 | 5.793 | r1 | 11.26 | 5.263 | r2 |
| ff_cold | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 14.92 | 12.92 | r1 | 15.78 | 13.78 | r2 |
| tt | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r2 |
| tt | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r2 |
| ss_hot | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r2 |
| ss_hot | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r2 |
| ff_cold | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r2 |
| ff_cold | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r2 |
| tt | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 9.127 | 0.873 | r1 | 10.32 | -0.32 | r2 |
| ss_hot | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 12.28 | -2.28 | r1 | 11.66 | -1.66 | r3 |
| ff_cold | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 10.88 | -0.88 | r1 | 12.04 | -2.04 | r4 |
| tt | model | cold_start_us (cold_start) | <= 4 us | 3.111 (worst of 7) | 0.8885 | r1 | 3.139 (worst of 9) | 0.8605 | r5 |
| tt | model | relock_ns (relock) | <= 500 ns | 338 (worst of 7) | 162 | r1 | 330 (worst of 18) | 170 | r5 |
| tt | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 338 (worst of 7) | -88 | r1 | 330 (worst of 18) | -80 | r5 |
| tt | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 10.4 (worst of 9) | 4.401 | r1 | 11.11 (worst of 9) | 5.111 | r5 |
| tt | model | phase_margin_deg (phase_margin) | >= 50 deg | 60.74 (worst of 9) | 10.74 | r1 | 60.98 (worst of 9) | 10.98 | r5 |
| tt | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1455 (worst of 18) | 0.3545 | r1 | 0.1455 (worst of 18) | 0.3545 | r5 |
| tt | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r5 |
| tt | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 19.78 | 19.78 | r1 | 12.22 | 12.22 | r5 |
| ss_hot | model | cold_start_us (cold_start) | <= 4 us | 3.167 (worst of 8) | 0.8325 | r1 | 3.167 (worst of 9) | 0.8325 | r6 |
| ss_hot | model | relock_ns (relock) | <= 500 ns | 402 (worst of 8) | 98 | r1 | 414 (worst of 18) | 86 | r6 |
| ss_hot | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 402 (worst of 8) | -152 | r1 | 414 (worst of 18) | -164 | r6 |
| ss_hot | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 11.88 (worst of 9) | 5.88 | r1 | 11.2 (worst of 9) | 5.204 | r6 |
| ss_hot | model | phase_margin_deg (phase_margin) | >= 50 deg | 58.21 (worst of 9) | 8.209 | r1 | 58.75 (worst of 9) | 8.753 | r6 |
| ss_hot | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1226 (worst of 18) | 0.3774 | r1 | 0.1794 (worst of 18) | 0.3206 | r6 |
| ss_hot | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r6 |
| ss_hot | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 13.6 | 13.6 | r1 | 7.904 | 7.904 | r6 |
| ff_cold | model | cold_start_us (cold_start) | <= 4 us | 3.344 (worst of 8) | 0.6565 | r1 | 3.32 (worst of 9) | 0.6805 | r7 |
| ff_cold | model | relock_ns (relock) | <= 500 ns | 254 (worst of 5) | 246 | r1 | 258 (worst of 18) | 242 | r7 |
| ff_cold | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 254 (worst of 5) | -4 | r1 | 258 (worst of 18) | -8 | r7 |
| ff_cold | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 9.78 (worst of 9) | 3.78 | r1 | 9.625 (worst of 9) | 3.625 | r7 |
| ff_cold | model | phase_margin_deg (phase_margin) | >= 50 deg | 59.54 (worst of 9) | 9.536 | r1 | 59.47 (worst of 9) | 9.465 | r7 |
| ff_cold | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1618 (worst of 17) | 0.3382 | r1 | 0.1226 (worst of 18) | 0.3774 | r7 |
| ff_cold | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r7 |
| ff_cold | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 26.63 | 26.63 | r1 | 28.1 | 28.1 | r7 |
| tt | loop | lock_error_ps (lock_typical, lock) | <= 10 ps | 0.8723 | 9.128 | r1 | 0.6472 | 9.353 | r8 |
| tt | loop | count_error (transistor_count) | <= 0 | 0 | 0 | r1 | 0 | 0 | r8 |
| tt | loop | correction_sign (correction_sign) | >= 1 | 1 | 0 | r1 | 1 | 0 | r8 |
| tt | loop | acquisition_lock_error_ps (acquisition_lock) | <= 10 ps | 1.029 | 8.971 | r1 | 0.06955 | 9.93 | r8 |
| tt | loop | spur_dbc (reference_spur) | <= -30 dBc | -62.19 | 32.19 | r1 | -63.15 | 33.15 | r8 |
| tt | loop | power_mw (power) | <= 20 mW | 1.332 | 18.67 | r1 | 1.37 | 18.63 | r8 |
| tt | loop | model_error_pct (model_agreement) | <= 20 % | 9.662 | 10.34 | r1 | 7.757 | 12.24 | r8 |
| tt | noise | rj_ps (jitter) | <= 4 ps | 3.134 | 0.866 | r1 | 3.14 | 0.86 | r3 |

- r1: sign-off run of commit 78adbea
- r2: commit 0f2d81d, 2026-12-22 20:57 UTC
- r3: commit b10d00a, 2026-12-22 21:02 UTC
- r4: commit b10d00a, 2026-12-22 21:04 UTC
- r5: commit b10d00a, 2026-12-22 21:09 UTC
- r6: commit b10d00a, 2026-12-22 21:11 UTC
- r7: commit 3b0dff7, 2026-12-22 21:13 UTC
- r8: commit 3b0dff7, 2026-12-22 21:14 UTC
- r9: commit b10d00a, 2026-12-22 21:06 UTC

<!-- end of table -->
