# Loop: relock time against the filter's zero

A relock is timed from a 2 ns reference phase step, with the codes kept, to the REF edge on which
the phase error has stayed within 10 ps of its settled value for 16 cycles. So the error itself
must settle to 0.5 % of the step 60 ns before the figure, and the 250 ns of the stretch row leave
it 190 ns.

Symptom: the model bench of the sign-off run of commit 78adbea gave 338, 402 and 254 ns at tt,
ss_hot and ff_cold (worst over the ratios and both signs), against 250 ns. The bandwidth was
10.4 to 12.1, 11.9 to 13.6 and 9.8 to 10.3 MHz and the phase margin 60.7, 58.2 and 59.5 deg.

## Cause

The relock does not follow the bandwidth. ff_cold has the lowest bandwidth and the fastest
relock, ss_hot the highest bandwidth and the slowest. It follows R C1 instead, the time constant
of the filter's zero, which the passive spread moves by 1.83 times between the two corners:

| corner | R | C1 | R C1 | relock, worst | 60 ns + 3.7 R C1 |
|---|---|---|---|---|---|
| tt | 12.0 kOhm | 6.00 pF | 72.0 ns | 338 ns | 326 ns |
| ss_hot | 14.4 kOhm | 6.60 pF | 95.1 ns | 402 ns | 412 ns |
| ff_cold | 9.60 kOhm | 5.40 pF | 51.9 ns | 254 ns | 252 ns |

R and C1 are the characterised values of the model's parameter files. In a type-II loop whose
crossover is well above its zero, the pump's net charge over the transient is left on C1 and
drains back through the loop with a time constant near R C1. That slow tail starts at a few
percent of the step and takes about 3.7 R C1 to fall to 0.5 % of it. The ringing at the
crossover has long died out by then.

A linear, sampled model of the loop, a scratch script that is not in the project (pump pulse as wide as each cycle's phase error, the filter
of the model bench, Kvco and Icp of each ratio's locked point from the same run) gives the model
bench's bandwidth and phase margin exactly and its relock within 8 ns at ff_cold. At tt and ss_hot
the model bench is up to 28 and 40 ns slower on single ratios, on the early steps, whose UP pulses
kick VCTRL toward the supply (Icp R is 0.65 V at ss_hot), where the UP current falls away.

## What would meet 250 ns

At ss_hot the linear model needs R C1 at about half its present value. A smaller R C1 at the same
crossover brings the zero closer to it, and the phase margin is lowest at ff_cold, where R squared
times C1 is 0.58 times that at tt. The crossover goes as R and is highest at ss_hot, where it must
stay below 20 MHz. A sweep of R (1.0 to 1.4 times), C1 (0.35 to 0.55 times) and C2 (0.3 to 0.6
times) over the three corners, both signs and the ratios 16, 18 and 24 gave, among the points that keep 50 deg and 20 MHz:

| R, C1, C2 (times the design) | linear relock, worst | phase margin, least | bandwidth |
|---|---|---|---|
| 1.3, 0.45, 0.3 | 250 ns | 55.6 deg | 13.3 to 18.5 MHz |
| 1.3, 0.40, 0.3 | 234 ns | 53.4 deg | 13.4 to 18.5 MHz |
| 1.3, 0.35, 0.3 | 214 ns | 50.6 deg | 13.7 to 18.5 MHz |
| 1.2, 0.40, 0.4 | 222 ns | 50.3 deg | 12.6 to 17.0 MHz |
| 1.0, 0.50, 0.3 | 234 ns | 50.7 deg | 10.9 to 14.5 MHz |

None reaches 250 ns at ss_hot with more than a degree or two of phase margin to spare at
ff_cold. Each 20 ns of relock costs about 3 deg there, and the bandwidth must be 13 to 18 MHz
instead of 10 to 14. Higher R alone makes the relock slower, because it slows the zero.

## Attempts

Each row moves R, C1 and C2 of `spice/lpf.sp`, and the coarse pair (UP2, DN2) with C1, so that an
acquisition burst still moves VINT as far. Rows 1 to 4 are the model alone with the parameter
files of the sign-off run of 78adbea scaled by hand (`benches/model.py --params`). Rows 5 and 6
are the model bench with its own characterisation of the changed netlists (R 15.6 kOhm, C1
2.1 pF, C2 60 fF, coarse sources 6 fins instead of 16, on commit be9b9af), schematic blocks.

| run | corner | relock, worst | phase margin | bandwidth | cold start, worst |
|---|---|---|---|---|---|
| 1. 1.3, 0.375, 0.3 | ss_hot | 258 ns | 58.2 to 59.3 deg | 16.0 to 18.3 MHz | 3.06 us |
| 2. 1.3, 0.35, 0.3 | ss_hot | 246 ns | 57.4 to 58.5 deg | 16.1 to 18.3 MHz | 3.05 us |
| 2. 1.3, 0.35, 0.3 | ff_cold | 210 ns | 50.2 to 51.0 deg | 13.2 to 14.3 MHz | 3.26 us |
| 2. 1.3, 0.35, 0.3 | tt | 202 ns | 56.2 to 56.3 deg | 14.2 to 16.2 MHz | 3.01 us |
| 3. 1.3, 0.35, 0.25 | ss_hot | 250 ns | 58.8 to 59.7 deg | 15.7 to 18.2 MHz | 3.05 us |
| 4. 1.3, 0.35, 0.25 | ff_cold | 210 ns | 50.8 to 51.6 deg | 13.3 to 14.4 MHz | 3.30 us |
| 5. netlist of row 2 | ss_hot | 246 ns | 57.6 to 58.6 deg | 14.8 to 17.4 MHz | 3.05 us |
| 6. netlist of row 2 | ff_cold | 214 ns | 50.04 to 50.47 deg | 13.1 to 13.7 MHz | 3.31 us |

Every run had no model assertion, the monitor within 0.13 % and the band drift margin at 10.9 to
26 %. Row 5 meets 250 ns at ss_hot by 4 ns, but row 6 leaves the phase margin row at ff_cold
0.04 deg above its limit, with every gating row of the loop bench (lock, spur, model agreement)
and the jitter not run. The smaller C1 also lets VINT move about three times as far in a relock,
which the servo, following VINT at about 0.35 mV/ns, has to track. The change is therefore not
in the design. Within the specification's passive spread, a 250 ns relock at ss_hot and 50 deg at
ff_cold are within a few nanoseconds and a fraction of a degree of each other, so the stretch row
is taken as out of reach for this filter.
