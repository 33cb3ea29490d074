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

<!-- table: written by scripts/wire_study.py --table (build/wire_study/table.md) -->
<!-- end of table -->
