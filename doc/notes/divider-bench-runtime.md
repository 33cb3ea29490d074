# Divider bench: run time

The divider bench now runs in one ngspice process and sweeps in two passes. The first pass
drives every ratio from 16 to 24 through the coarse steps 4, 5, 6 and 9 GHz, and the prescaler
and output buffer through 4, 5, 6, 9 and 12 GHz. When every coarse step passes, the bench reports
the top step and stops there. When a step fails, a second pass runs every ratio again through the
fine steps of the old grid (4, 5, 6, 6.5, 7, 7.5, 8 and 9 GHz, and up to 12 GHz for the
prescaler) that lie between the highest coarse step that passed and the first that failed. It
starts at that passing step, so the reset and the latency check happen at a speed the divider is
known to handle. The reported figure is therefore the same fine step that a sweep of every fine
step gives, and every ratio has divided correctly at it.

The coarse pass keeps every step inside the output range (4, 5 and 6 GHz) and the power point at
6 GHz. It gives up the steps between 6 and 9 GHz when 9 GHz passes. A divider that failed at
7 GHz but worked at 9 GHz would now be missed. We know of no mechanism for that in the TSPC
chain, whose failures are speed at the top and leakage at the bottom (the `--low` sweep).

## Before and after

Both runs at tt, `/usr/bin/time -v python3 benches/divider.py --corner tt --out <folder>`, with
other simulations on the machine (load average 5 to 7 on 8 cores). CPU time is the user and
system time of ngspice and Python together.

| run | commit | processes | simulated time | wall | CPU |
|---|---|---|---|---|---|
| before | 7a71ce5 | 2 | 342 ns | 4.4 min | 8.4 min |
| after | 4ded808 | 1 | 218 ns | 4.8 min | 4.8 min |

The figures did not change. Pass marks are exact, and the power figures agree to the four digits
that the bench prints, because each is measured over the output interval at 6 GHz, which follows
the same 5 GHz step in both sweeps.

| figure | before | after |
|---|---|---|
| fmax_ghz | 9 | 9 |
| prescaler_fmax_ghz | 12 | 12 |
| outbuf_fmax_ghz | 12 | 12 |
| reset_latency_cycles_n16, n20, n24 | 14, 14, 14 | 14, 14, 14 |
| divider_power_uw | 15.24 | 15.24 |
| prescaler_power_uw | 5.328 | 5.328 |
| outbuf_power_uw | 79.34 | 79.34 |

Wall time of the new bench at each corner, one process, machine busy (load average 6 to 11):

| corner | wall | fine pass |
|---|---|---|
| tt | 4.8 min | not needed |
| ss_hot | 6.2 min | not needed |
| ff_cold | 6.9 min | not needed |

At ss_hot and ff_cold the new bench gave 9 GHz for the divider and 12 GHz for the prescaler and
the output buffer, as the sign-off run of commit d72b1fb did. We ran the old bench at tt only.

A failing step adds a second pass about as long as the first (every ratio through at most five
fine steps), so the bench then takes up to twice the times above.

The unit tests run the sweep around a stand-in divider. For failure points at and between every
step, with the slowest ratio at either end of the range, it reports the same step as a sweep of
every fine step, and its second pass covers every ratio.

## What was kept

The warm-up of 18 cycles at 4 GHz before each ratio's staircase and the 64 cycles before the
prescaler's are about a quarter of the new run. The prescaler divided correctly from its first
output edge at tt, but we checked that at tt only, and the divider's reset latency is measured
in its warm-up, so both stay. The 3 ps maximum step stays for the TSPC stalls of
divider-bench-numerics.md.

## Reset latency at ss_hot after the junction areas

Symptom: with junction area and perimeter on every device (commit fd85281), the bench took
9.7 minutes at ss_hot against 4.4 at tt and 4.9 at ff_cold, standalone with one other bench on
the machine. The sign-off run of 6875948 had taken 5.9 to 6.1 minutes a corner.

Cause: the junction capacitance slows the reset inverters, so at ss_hot the first DIV edge now
follows the 15th CIN edge after a release at 0.4 of the period, not the 14th. Every ratio
started from the fixed guess of 14, found 15 in its warm-up and ran a second time.

Fix: the measured latency is the next ratio's guess, so only the first ratio of a corner can run
twice. At ss_hot the bench then took 4.5 minutes with the same figures (commit b3ff740). The
characterisation's own divider runs still start from 14 and repeat at ss_hot.

With the prescaler's sweep raised to 14 GHz (commit ff4f457), the bench took 5.3 minutes at tt
(standalone), 4.3 at ss_hot and 5.2 at ff_cold (`signoff sim`), and 3.9 and 5.0 at the two
crossings, with other benches running on the machine.
