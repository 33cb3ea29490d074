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

Every bench runs at wire = 1 and wire = 2, 26 runs in all. The script keeps at most two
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
from the real-number loop model with parameters measured on transistors at the same corner. The
loop bench's settling run has a behavioural ring and dividers (fitted to their benches at the same
corner and wire factor) and every other block on transistors.

Every case at wire = 2 ran on the design of this page's commit range (319adc3 to 2a3a53f; the
design files of these commits differ only in numerics, never in a circuit). The wire = 1 column is
the sign-off run named under the table, on the same circuits.

Every row keeps a positive margin at wire = 2. The doubled loads cost most where the margin is
already smallest: the ring's fmax at ss_hot (6.62 to 6.31 GHz, 0.62 to 0.31 GHz above its
limit) and the kept-band drift margin (21.2 to 12.2 % at tt, 10.4 to 4.5 % at ss_hot, model).
The loop at tt, the divider and the model's bandwidth, phase margin, cold start and relock move by
a few percent or not at all. Of the stretch rows, relock_fast misses at both wire factors, and static_phase_error
misses at both at ss_hot and ff_cold and at tt goes from 9.13 ps (met) to 10.32 ps (missed).

<!-- table: written by scripts/wire_study.py --table (build/wire_study/table.md) -->

Wire study, table written 2026-12-21 18:17 UTC

| corner | bench | figure (rows) | limit | wire 1 | margin | run | wire 2 | margin | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 2.67 | 1.33 | r1 | 2.646 | 1.354 | r2 |
| tt | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 8.983 | 2.983 | r1 | 8.569 | 2.569 | r2 |
| tt | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 10.06 | 8.06 | r1 | 10.74 | 8.742 | r2 |
| ss_hot | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 1.908 | 2.092 | r1 | 1.892 | 2.108 | r3 |
| ss_hot | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 6.617 | 0.6168 | r1 | 6.308 | 0.3084 | r3 |
| ss_hot | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 6.929 | 4.929 | r1 | 7.395 | 5.395 | r3 |
| ff_cold | ring | fmin_ghz (range_low, range_low_wire2) | <= 4 GHz | 3.654 | 0.3455 | r1 | 3.62 | 0.3798 | r4 |
| ff_cold | ring | fmax_ghz (range_high, range_high_wire2) | >= 6 GHz | 11.93 | 5.927 | r1 | 11.39 | 5.389 | r4 |
| ff_cold | ring | overlap_pct (band_overlap, band_overlap_wire2) | >= 2 % | 14.94 | 12.94 | r1 | 15.89 | 13.89 | r4 |
| tt | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r5 |
| tt | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r5 |
| ss_hot | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r5 |
| ss_hot | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r5 |
| ff_cold | divider | fmax_ghz (divider_speed) | >= 6 GHz | 9 | 3 | r1 | 9 | 3 | r6 |
| ff_cold | divider | prescaler_fmax_ghz (prescaler_speed) | >= 6 GHz | 14 | 8 | r1 | 14 | 8 | r6 |
| tt | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 9.127 | 0.873 | r1 | 10.32 | -0.32 | r7 |
| ss_hot | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 12.28 | -2.28 | r1 | 11.66 | -1.66 | r7 |
| ff_cold | pfdcp | static_phase_error_ps (static_phase_error) | <= 10 ps (stretch) | 10.88 | -0.88 | r1 | 12.04 | -2.04 | r7 |
| tt | model | cold_start_us (cold_start) | <= 4 us | 3.135 (worst of 8) | 0.8645 | r1 | 3.135 (worst of 9) | 0.8645 | r8 |
| tt | model | relock_ns (relock) | <= 500 ns | 334 (worst of 8) | 166 | r1 | 338 (worst of 18) | 162 | r8 |
| tt | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 334 (worst of 8) | -84 | r1 | 338 (worst of 18) | -88 | r8 |
| tt | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 9.737 (worst of 9) | 3.737 | r1 | 9.243 (worst of 9) | 3.243 | r8 |
| tt | model | phase_margin_deg (phase_margin) | >= 50 deg | 60.9 (worst of 9) | 10.9 | r1 | 60.98 (worst of 9) | 10.98 | r8 |
| tt | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1289 (worst of 18) | 0.3711 | r1 | 0.1344 (worst of 18) | 0.3656 | r8 |
| tt | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r8 |
| tt | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 21.2 | 21.2 | r1 | 12.21 | 12.21 | r8 |
| ss_hot | model | cold_start_us (cold_start) | <= 4 us | 3.175 (worst of 8) | 0.8245 | r1 | 3.179 (worst of 9) | 0.8205 | r9 |
| ss_hot | model | relock_ns (relock) | <= 500 ns | 390 (worst of 8) | 110 | r1 | 418 (worst of 18) | 82 | r9 |
| ss_hot | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 390 (worst of 8) | -140 | r1 | 418 (worst of 18) | -168 | r9 |
| ss_hot | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 13.62 (worst of 9) | 6.376 | r1 | 11.54 (worst of 9) | 5.539 | r9 |
| ss_hot | model | phase_margin_deg (phase_margin) | >= 50 deg | 58.3 (worst of 9) | 8.296 | r1 | 59.04 (worst of 9) | 9.042 | r9 |
| ss_hot | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1455 (worst of 18) | 0.3545 | r1 | 0.1559 (worst of 18) | 0.3441 | r9 |
| ss_hot | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r9 |
| ss_hot | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 10.41 | 10.41 | r1 | 4.544 | 4.544 | r9 |
| ff_cold | model | cold_start_us (cold_start) | <= 4 us | 3.392 (worst of 8) | 0.6085 | r1 | 3.32 (worst of 9) | 0.6805 | r10 |
| ff_cold | model | relock_ns (relock) | <= 500 ns | 258 (worst of 6) | 242 | r1 | 258 (worst of 18) | 242 | r10 |
| ff_cold | model | relock_ns (relock_fast) | <= 250 ns (stretch) | 258 (worst of 6) | -8 | r1 | 258 (worst of 18) | -8 | r10 |
| ff_cold | model | bandwidth_mhz (bandwidth) | 6 to 20 MHz | 9.53 (worst of 9) | 3.53 | r1 | 9.596 (worst of 9) | 3.596 | r10 |
| ff_cold | model | phase_margin_deg (phase_margin) | >= 50 deg | 59.48 (worst of 9) | 9.478 | r1 | 59.49 (worst of 9) | 9.492 | r10 |
| ff_cold | model | monitor_error_pct (monitor) | <= 0.5 % | 0.1196 (worst of 18) | 0.3804 | r1 | 0.149 (worst of 18) | 0.351 | r10 |
| ff_cold | model | model_assertions (model_assertions) | <= 0 | 0 | 0 | r1 | 0 | 0 | r10 |
| ff_cold | model | band_drift_margin_pct (band_drift_margin) | >= 0 % | 13.62 | 13.62 | r1 | 27.07 | 27.07 | r10 |
| tt | loop | lock_error_ps (lock_typical, lock) | <= 10 ps | 0.3629 | 9.637 | r1 | 0.579 | 9.421 | r11 |
| tt | loop | count_error (transistor_count) | <= 0 | 0 | 0 | r1 | 0 | 0 | r11 |
| tt | loop | correction_sign (correction_sign) | >= 1 | 1 | 0 | r1 | 1 | 0 | r11 |
| tt | loop | acquisition_lock_error_ps (acquisition_lock) | <= 10 ps | 0.7565 | 9.243 | r1 | 0.519 | 9.481 | r11 |
| tt | loop | spur_dbc (reference_spur) | <= -30 dBc | -65.34 | 35.34 | r1 | -63.06 | 33.06 | r11 |
| tt | loop | power_mw (power) | <= 20 mW | 0.5742 | 19.43 | r1 | 0.5988 | 19.4 | r11 |
| tt | loop | model_error_pct (model_agreement) | <= 20 % | 13.04 | 6.958 | r1 | 10.78 | 9.218 | r11 |

- r1: sign-off run of commit 1a530c0
- r2: commit 319adc3, 2026-12-21 14:14 UTC
- r3: commit 319adc3, 2026-12-21 14:27 UTC
- r4: commit 319adc3, 2026-12-21 14:41 UTC, with local changes to benches/loop.py
- r5: commit fb90674, 2026-12-21 15:38 UTC, with local changes to signoff/pending
- r6: commit fb90674, 2026-12-21 15:45 UTC, with local changes to signoff/pending
- r7: commit fb90674, 2026-12-21 15:48 UTC, with local changes to signoff/pending
- r8: commit fb90674, 2026-12-21 15:51 UTC, with local changes to signoff/pending
- r9: commit 9d48548, 2026-12-21 16:02 UTC
- r10: commit cbcb310, 2026-12-21 16:12 UTC
- r11: commit 2a3a53f, 2026-12-21 15:02 UTC

<!-- end of table -->
