# Simulator rate of the whole transistor loop

Run: `benches/loop.py` transistor deck at tt, 5 reference cycles (21 ns), every block of spice/ on
transistors (461 BSIM-CMG devices; the loop filter was a stand-in of the same passives because
spice/lpf.sp did not exist yet, which changes no device count). One ngspice thread.

| setting | time points | Newton iterations | wall | simulated ns a wall minute |
|---|---|---|---|---|
| trap, 4 ps maximum step, sparse solver | 5326 | 24,166 | 102 s | 12.3 |
| trap, 4 ps maximum step, KLU | 5326 | 23,659 | 61 s | 20.7 |
| gear, 4 ps maximum step, sparse solver | 5326 | 24,458 | 85 s (two runs at once) | |
| trap, 6 ps or 8 ps maximum step | | | aborted | |
| gear, 8 ps maximum step | | | aborted | |

The step is held at 4 ps by the maximum step, about 50 points a cycle at 5 GHz. With 6 or 8 ps the
trapezoidal rule rings on the stiff logic inputs (1 kOhm into 0.5 fF) and the run stops with
"timestep too small". Gear damps that but also slows the ring: 225.1 ps a cycle against 221.6 ps
with trap at the same 4 ps step, a 1.6% error, so the loop decks keep trap at 4 ps and use KLU.
About 3.5 ms of wall time goes into each iteration, 7.6 us a device.

At 20.7 ns a minute, 130 reference cycles (520 ns) would take 25 minutes on their own. The
transistor run is therefore sized at 110 cycles (440 ns, about 21 minutes), which still leaves
about 55 cycles of relock after the 1 ns step and 32 cycles for the spur and power. It runs at the
same time as the settling run, on a second core.

## The whole loop bench

`signoff sim signoff/pll.toml loop --corner tt`, with two other benches running on the machine:
characterisation 4 minutes (two runs at once), settling run 21.5 minutes and transistor run
23.2 minutes side by side, 27.6 minutes for the bench. The settling run holds a 5 ps maximum step
(doc/notes/loop-block-swaps.md), which makes it as long as the transistor run. In CI the three
corners run at once beside the other benches, so the bench's limit is set to 90 minutes; the CI
wall time is recorded below once measured.

## CI wall time

Sign-off run of commit dc73d27 from .ci/run on a clean clone: the unit and logic tests took about
3 minutes, and the spec check (ring at three corners and twice the wire loads, divider, logic and
loop at three corners, side by side) took 2474 s (41 minutes); the loop bench took 31.4 minutes at
tt and 27.0 at ss_hot. That run ended in an error (the logic bench deleted signoff's own log) and
was stopped during the planted faults, so no whole-CI time was measured. The next run, of commit
33c5a70, started the loop benches later because the ring, divider and logic runs took the cores
first (about 27 ngspice and Icarus processes on 8 cores).
The run of commit 33c5a70 ended after 3308 s (55 minutes) of .ci/run: the spec check was open
(lock at ss_hot on the pending list) and the planted faults failed, because the faulted ring bench
stopped at ss_hot instead of giving a value (doc/notes/ring-bench-slow-bands.md).

## Transistor run at a 3 ps step

The ff_cold transistor run stalls at a 4 ps step (0.91 ns, and 2.28 ns with other solver settings),
so the transistor run now starts at 3 ps. The same deck at ff_cold ran 20 ns in 67 s at 3 ps, 18 ns a
wall minute. Standalone loop benches of commit ed79421, the three corners side by side with one ring
bench: transistor run 24.3, 23.7 and 26.4 minutes, settling run 18.1, 18.5 and 48.3 minutes (ff_cold
after three stalled attempts, see loop-node-shunt.md), bench 29.5, 29.1 and 54.0 minutes at tt,
ss_hot and ff_cold.

The run of commit d72b1fb from .ci/run on a clean clone passed (SIGNOFF OPEN, both planted faults
caught) in 62 minutes: the spec check took 2976 s (49.6 minutes) and the planted faults 670 s. The
loop bench took 36.4, 33.0 and 35.3 minutes at tt, ss_hot and ff_cold (transistor run 28.7, 28.3
and 30.3 minutes; settling run 22.2, 22.9 and 28.4 minutes, ff_cold at 10 GOhm and 4 ps after its
operating point failed at 1 TOhm).

## Benches with the loop model

The loop bench now runs the block characterisation and the model's cold start before its two
runs, and its settling run grew from 490 to 660 reference cycles, because the two gain bursts
hand the loop to the detector about 132 cycles later than the single burst did. Standalone runs
from clean exports, on a machine with a load average of 3 to 12:

| bench | corner | commit | wall | CPU | processes |
|---|---|---|---|---|---|
| loop (600-cycle settling run, pump before its resize) | tt | 50b107e | 41.9 min | 68 min | 2 |
| loop (660 cycles, final pump) | ss_hot | 51f3c9a | 51.7 min | 88 min | 2 |
| model | tt, ss_hot, ff_cold | c619a7b, 0966f21 | 5.7, 4.5, 4.6 min | 9.2, 8.4, 8.7 min | 2 |
| characterisation alone | tt, ss_hot, ff_cold | 0966f21 | 4.5, 3.3, 3.6 min | 8.9, 6.4, 7.0 min | 2 |
| pfdcp | tt, ss_hot, ff_cold | 6df0018 and after | 14.7, 19.6, 24.6 min | 28.4, 36.4, 48.8 min | 2 |
| ring | tt, ss_hot, ff_cold | 4aac8f0, a5644a3 | 9.8, 9.4, 13.2 min | 9.8, 9.3, 10.7 min | 1 |
| ring, band bits reversed | ss_hot, ff_cold | 4aac8f0 | 18.4, 13.3 min | 17.3, 12.0 min | 1 |
| divider | tt, ss_hot, ff_cold | 4ded808 | 4.8, 6.2, 6.9 min | 4.8 min (tt) | 1 |
| logic | none | 6813f7d | 1.9 min | 1.9 min | 1 |

The loop, model and pfdcp benches still run two simulators each while signoff counts one core. The
loop bench needs both (the settling and transistor runs side by side, each about 40 minutes), and
the pfdcp bench would take about 28 minutes at tt on one. Summed over a sign-off run (three
corners of every bench, the ring at eight points, and the planted faults) this comes to about
500 CPU minutes, so the run can't be shorter than about an hour on 8 cores, and it would not fit
CI's 120 minutes on a 2-core machine. The largest shares are the loop bench (about 210 CPU
minutes), the pfdcp bench's mismatch seeds (about 110) and the eleven ring runs (about 115).

The sign-off run of commit d13696a from .ci/run on a clean clone took 4865 s (81 minutes) for the
spec check, with the loop bench at 66.8, 58.8 and 67.7 minutes (tt, ss_hot, ff_cold), pfdcp at
24.9, 23.8 and 27.6 minutes, the model bench at 9.7 to 10.5 minutes, the divider at 8.7 to 9.3
minutes and the ring at 12 to 14 minutes a point. The ring at ss_hot and -40 C ran into its
40-minute limit. The loop benches' settling runs at tt and ff_cold failed their first operating
point at 1 TOhm with the resized pump and ran at 10 GOhm and 4 ps (59.5 and 59.8 minutes, against
50.7 at ss_hot at 1 TOhm and 5 ps), which made them the slowest runs; the characterisation took
7.2 to 8.0 minutes of each loop bench. The 45-minute aim was missed. Every bench's limit is now at least twice its wall time in
that run.

The sign-off run of commit c1a91aa (.ci/run on a clean clone, empty HOME, 8 cores, nothing else
running for most of it) took 84 minutes of wall time (5063 s for the whole of .ci/run): 4049 s
(67.5 minutes) for the spec check and 995 s for the faults. The loop bench took 57.4, 51.4 and 58.6
minutes (tt, ss_hot, ff_cold), of which the characterisation 4.3 to 6.4 minutes and the settling
run 52.9, 46.4 and 52.1 minutes (tt and ff_cold at 10 GOhm and 4 ps after the 1 TOhm operating
point failed). pfdcp took 24.9, 25.2 and 29.6 minutes (30.0, 30.7 and 45.3 simulator CPU minutes),
the model bench's characterisation 4.8 to 7.8 minutes and its model 1.0 to 1.3, the divider 5.3 to
6.3 minutes, and the ring 7.7 to 9.0 minutes a point except ss_hot at -40 C, 33.2 minutes (its
limit is 60). The run's CPU time was not recorded as a whole; from each bench's wall time and
number of simulators it comes to about 600 CPU minutes (loop about 270, pfdcp 106 measured, ring
92, faults about 85, model about 40, divider 17). The 45-minute aim was missed by the loop bench
alone, whose settling run needs about 50 minutes.

The sign-off run of commit 6875948 (the same way, with the machine otherwise idle) took 98 minutes
of wall time (5888 s for the whole of .ci/run): 4801 s (80 minutes) for the spec check and 1065 s
for the faults. The loop bench took 67.4, 61.1 and 70.1 minutes (settling runs 62.4,
55.3 and 62.8 minutes; characterisation 4.9 to 7.1), pfdcp 28.6, 28.8 and 35.3 minutes (34.3,
35.8 and 54.9 simulator CPU minutes), the ring 8.7 to 10.0 minutes a point and 37.3 at ss_hot and
-40 C, the model bench's characterisation 5.2 to 8.2 minutes and its model about 1, and the
divider 5.9 to 6.1 minutes. Every bench ran about 15 % slower than in the run of c1a91aa. After
it, the limits of the loop, pfdcp and ring benches were raised to 150, 75 and 80 minutes, so that
each is again at least twice its wall time in CI (the loop bench at ff_cold had reached 70.1 of
its 140).

The sign-off run of commit 562f837, the first with junction areas, started at 09:31 and had not
finished 97 minutes later, so it also misses CI's 120 minutes. The ring bench took 9.4 to 11.2
minutes a point (the slow and cold crossing 9.9, where it took 37.3 before, because the resized
ring gives enough edges in every window), pfdcp 20.9 to 21.6 minutes, the model bench about 8 and
the divider 6.9 to 8.2. The loop bench took 59.9 minutes at ss_hot (settling run 53.0 at 1 TOhm
and 5 ps, transistor run 41.1). At ff_cold the settling run's operating point failed at every
step of its ladder and the bench failed after about 63 minutes (loop-node-shunt.md). At tt the
settling run stalled part way at 5 ps and at 4 ps and was still running at 3 ps after 95 minutes,
and the transistor run fell to 10 GOhm. The machine's counters gave 496 CPU minutes in the first
97 minutes, including about 30 minutes of one standalone settling run and two short checks that
ran beside it. The settling run's time step is now the largest cost of CI: a stall part way
repeats a run of up to 50 minutes.

The sign-off run of commit 1a530c0 (.ci/run on a clean clone, empty HOME, the machine otherwise
idle apart from one standalone settling run in its first three minutes) started at 16:27. The
loop bench's settling runs now start from zero and ran on gear at 5 ps with no stall at any corner
before the bench's end, and no operating point failed. The run was still too slow for CI's 120
minutes:

- signoff started eight of the ring bench's nine points first; the loop benches started 17 minutes
  in, and their characterisation took about 10 minutes under that load;
- the three settling runs started at 16:54 and had each used 60 CPU minutes at 18:12, still
  running; the transistor runs took about 50 CPU minutes each (3e10 or 10 GOhm after their 1 TOhm
  operating point failed);
- for the first 45 minutes of the loop runs the machine carried 12 to 14 simulators on 8 cores, so
  the settling runs, the critical path, got about 60 % of a core;
- the faults start only after the specification check, and took about 17 minutes before.

The settling run costs about 60 CPU minutes at every corner since the junction areas, against 46
to 53 before, and it is the critical path of CI. Cutting it is the next step: a larger maximum step
once the start is past (20 ps stalled within the first 10 ns at ff_cold, on the first falling
reference edges, so the start needs its small step), and fewer than 660 reference cycles.

The sign-off run of commit 17205bf (.ci/run on a clean clone, empty HOME, the machine otherwise
idle, started at 22:33) ran with the changes of loop-step.md: the transistor run at 5 ps and
nice 5, the other benches at nice 10, the settling run unchanged at gear and 5 ps. Its
specification check ended OPEN after 6133 s (102 minutes; 6417 s in the run of 1a530c0), with only
the pending rows of the noise bench and the logic's flow failing:

- the ring bench's eight points took the cores first, as before, and the loop benches started
  their characterisation 14 to 16 minutes in (5.5 to 6.4 minutes);
- the settling runs took 78.0, 79.6 and 78.7 minutes of wall time (ff_cold, ss_hot, tt) and about
  70 CPU minutes each, against 54 CPU minutes for the same tt deck run alone on a quiet machine;
  the lower priority of the other benches did not give them back that time: with the machine
  full, each simulator's CPU time itself grows, whatever its priority;
- the transistor runs took 49.5 to 55.3 minutes (63 to 68 in the run of 1a530c0, at 3 ps);
- the faults started at 103 minutes. The reversed band bits make the ring bench measure its slow
  bands again with windows three times longer, so that fault's ring bench took about 23 minutes a
  corner, and signoff ran its three corners two at a time on this 8-core machine: the third began
  127 minutes in. The faults took 2505 s (42 minutes), and all three were caught.

So the whole of .ci/run took 145 minutes on this machine, over CI's 120 minutes, and 840 CPU
minutes (836 user, 4 system, from the `times` that .ci/run now prints). The critical path is
the settling run (about 80 minutes in CI) plus the ring bench before it and the faulted ring bench
after it. After this run the settling run was cut from 660 to 620 cycles (loop-settling-length.md),
about 5 minutes of wall time; that commit has not been through .ci/run. What is left to cut: the
faulted ring bench's second pass (only the slow bands, but each after its own 52 ns bias start),
the ring bench's length at the start, and the CPU load beside the settling run.

Bench walls in that run, and the limits raised after it to at least twice them: loop 83.6 to 86.2
minutes (limit 180), pfdcp 45 to 49 (100), model 20 (45), divider 14 to 17 (40), logic 5 (15),
ring 14 to 21 a point and about 23 in the faulted run (80, unchanged). The benches at the lower
priority ran about twice as long as before, which cost nothing on the longest path but gained
nothing either, so the priorities were removed after this run (loop-step.md); the raised limits
stay.

The sign-off run of commit ae95568 (.ci/run on a clean clone, empty HOME, started at 03:40) had
the ring bench at 5 ps (ring-bench-step.md), the reversed-band-bits fault on one point, and every
bench at the same priority. It was stopped after 99 minutes, in its specification check, because
it would have ended past 130 minutes. It was not alone on the machine: a run of the stock
OpenROAD flow on one core (about 44 CPU minutes) ran beside it from 03:48 to 05:05. What it
showed:

- the ring bench's eight points took 11.7 to 16.3 minutes (14 to 21 at 3 ps in the run of
  17205bf), and the loop benches started 13 to 14 minutes in;
- the loop bench's characterisation took 11 to 12 minutes, against 5.5 to 6.4 in the run of
  17205bf, where every other bench ran at a lower priority; the model bench's took 12.0 to 12.4;
- the machine carried 13 to 14 runnable processes on 8 cores for the first hour of the loop
  runs, and the settling runs had 47 CPU minutes after 72 minutes of wall time, 65 % of a core;
- pfdcp took 49 to 52 minutes, model 17 to 18, divider 12.6 to 15.6, logic 12.

So the lower priority of the other benches did keep the longest path's share of the machine, and
it was put back (loop-step.md).

The sign-off run of commit a6827b7 (.ci/run on a clean clone, empty HOME, the machine otherwise
idle, started at 05:20) had the lower priority back. Its specification check ended OPEN after
6629 s (110 minutes; 6133 s in the run of 17205bf), with only the pending rows failing:

- the ring bench's eight points took 15.4 to 22.4 minutes (922 to 1343 s by the bench's own
  clock); the same tt point took 815 s in the run of ae95568 two hours before, on the same code
  and with one more process on the machine then, which points to the machine's own speed moving
  by about 30 % between the two runs (not traced further);
- the loop benches started 18 to 20 minutes after .ci/run began; their characterisation took 7.1
  to 8.4 minutes;
- the settling runs took 83.8 to 84.2 minutes of wall time (about 74 CPU minutes, 86 % of a
  core while the machine was full), and the transistor runs 59.5 to 64.8; the loop bench 91.0 to
  92.7 minutes;
- divider 21 to 28 minutes, model 35 to 37, pfdcp 46 to 55, logic 8, all at the lower priority;
- the faults took 925 s (15 minutes; 42 in the run of 17205bf), all three caught: the reversed
  band bits on the one point of the fast and hot crossing in 637 s (overlap_pct -164.2), the
  wrong C2's model bench at its three corners two at a time, the monitor window in 5 minutes.

The whole of .ci/run took 127 minutes and 866 CPU minutes (861.9 user, 4.5 system) on this
8-core machine, still over CI's 120: the fault phase is 27 minutes shorter, and the
specification check 8 minutes longer on a machine that ran the same ring point 30 % slower than
two hours before.

The settling run is still the whole of the specification check's longest path after the ring
bench, and its CPU time grows by a third on a full machine (54 CPU minutes alone at tt). What is
left to cut is the settling run itself: its ring is a digital oscillator (d_osc) whose edges, every
100 ps, reach the co-simulated logic, and a step over 5 ps moved its phase by whole periods
(loop-step.md). A ring modelled in phase, whose logic sees only the divided edges, would free the
step from the ring's period.

After the sign-off run of a6827b7 the settling run's ring was modelled in phase
(loop-phase-ring.md). Beside one other simulator it took 17.5 CPU minutes at tt (gear, 10 ps)
against 30.5 for the d_osc ring at 5 ps on the same machine that day, about 18 at ss_hot, and 33
at ff_cold, where 10 ps stalled and 7 ps ran. The transistor run is now the loop bench's longer
run and no longer runs at a lower priority.

The sign-off run of commit 78adbea (.ci/run on a clean clone, empty HOME, the machine otherwise
idle but for a run of the congested-floorplan fault on one core for its first 23 minutes and
two bench checks in its first 8) added the noise
and flow benches and the fourth fault, with the settling run's ring in phase. It ended SIGNOFF
PASS in 65 minutes of wall time and 348 CPU minutes (344.6 user, 3.1 system); the specification
check took 2634 s and the faults 1232 s. Bench walls, in minutes:

| bench | tt | ss_hot | ff_cold | other points |
|---|---|---|---|---|
| ring | 6.3 | 6.0 | 8.1 | 6.0 to 8.2 (wire 2 and crossings) |
| loop | 19.3 | 20.0 | 30.4 | |
| loop, settling run | 16.7 | 17.0 | 27.9 (7 ps) | |
| loop, transistor run | 16.3 | 15.3 | 17.9 | |
| model (its characterisation) | 15.1 (11.2) | 16.2 (13.0) | 10.6 (8.9) | |
| divider | 10.9 | 12.8 | 11.1 | |
| noise | 11.0 | 9.8 | 7.2 | |
| flow | 15.7 (15.1 CPU), no corner | | | |
| congested-floorplan fault | 20.5, of which detailed route 15.1 | | | |

The same ring point took 6.3 minutes here against 15 to 22 in the run of a6827b7, and the
transistor run 16 minutes against 60 to 65 on the same netlists bar the V-to-I, so this machine
ran about two and a half times faster than the one of that run; the two runs' times are not
comparable as they stand. The pfdcp bench prints no wall time. The flow bench started late in the
specification check and ended it, at 20:22.

The sign-off run of commit 6039e9c (.ci/run on a clean clone, empty HOME, started at 00:52 with
the machine otherwise idle but for two read-only reviews of the source) ended SIGNOFF PASS in 57
minutes of wall time and 355 CPU minutes (352.4 user, 2.9 system); the specification check took
2638 s and the faults 750 s. Every bench now prints its own wall and CPU minutes (bench_wall_min,
bench_cpu_min, the simulators it started included), so the table gives both. The logic bench is a
shell script and prints neither; its testbench took 167 s on one process.

| bench | tt | ss_hot | ff_cold | other points | CPU minutes in all |
|---|---|---|---|---|---|
| loop | 23.5 / 42.2 | 24.3 / 41.5 | 34.5 / 53.7 | | 137.4 |
| pfdcp | 13.2 / 20.7 | 11.8 / 21.1 | 12.1 / 22.1 | | 64.0 |
| ring | 5.1 / 5.1 | 4.7 / 4.6 | 7.3 / 5.9 | five more points, 4.7 to 6.3 / 4.7 to 5.6 | 40.4 |
| model | 15.0 / 8.5 | 16.0 / 9.4 | 13.5 / 8.9 | | 26.8 |
| flow | 15.6 / 15.5, no corner | | | | 15.5 |
| noise | 12.7 / 4.3 | 11.8 / 4.3 | 8.6 / 4.5 | | 13.0 |
| divider | 9.2 / 3.4 | 10.6 / 3.9 | 9.0 / 3.4 | | 10.7 |
| logic | 2.8, no corner | | | | about 3 |

Each cell is wall / CPU minutes. The benches at the lower priority (model, noise, divider) spent
about half their wall time waiting for a core. The faults took the other 40 CPU minutes or so:
the congested floorplan's flow, which now stops detailed routing after one pass (3155 violations,
doc/notes/flow-runtime.md), ran 12.5 minutes and no longer sets the length of the fault phase.

The longest path is the loop bench at ff_cold. Its settling run took 31.4 minutes, because gear
at 10 ps stalled again and the run was repeated at 7 ps; the settling run is now 700 cycles
(doc/notes/loop-acquisition-lock.md). The flow, listed second, still started 29 minutes in:
signoff does not start the benches in the order of the configuration, so its listing bought
nothing, and it ended inside the loop bench's time.

No run was made on the slower machine of the run of a6827b7. Scaling this run by the 2.5 that the
same ring point showed between the two machines gives about 140 minutes of wall time, over the
90-minute aim and CI's 120, so the aim is not shown met. What is left to cut, in order: start the
settling run at 7 ps at the fast corner (the 10 ps stall cost 3 to 10 minutes of the longest
path), and the CPU minutes of the loop bench's two runs (137 of the 355).

The sign-off run of commit ed4f39e (.ci/run on a clean clone, empty HOME, the machine otherwise
idle but for two read-only reviews) ended SIGNOFF OPEN, with only band_drift_margin failing, which
is on the pending list, and all four planted faults caught. It took 74 minutes of wall time and 474
CPU minutes (470.0 user, 3.9 system): 3445 s for the specification check and 978 s for the faults.

| bench | tt | ss_hot | ff_cold | other points | CPU minutes in all |
|---|---|---|---|---|---|
| loop | 39.7 / 61.8 | 39.6 / 59.8 | 40.0 / 63.4 | | 184.9 |
| pfdcp | 19.1 / 24.1 | 17.1 / 27.7 | 17.4 / 28.6 | | 80.4 |
| ring | 7.7 / 7.6 | 6.9 / 6.9 | 9.8 / 8.3 | five more points, 6.9 to 8.9 / 6.9 to 8.0 | 59.2 |
| model | 18.4 / 10.6 | 19.0 / 11.3 | 17.2 / 11.8 | | 33.7 |
| flow | 17.4 / 17.3, no corner | | | | 17.3 |
| noise | 17.4 / 6.4 | 16.7 / 6.3 | 12.9 / 6.6 | | 19.3 |
| divider | 11.7 / 4.3 | 12.7 / 4.7 | 11.7 / 4.2 | | 13.2 |
| logic | 3.7, no corner | | | | about 4 |

The run is 17 minutes and 119 CPU minutes longer than that of 6039e9c. Most of it is the loop
bench: every settling run now starts at 7 ps, which ran 35.8 to 36.3 minutes at each corner
beside the transistor run, where tt and ss_hot had run at 10 ps before, so the 7 ps start that
saved the stall at ff_cold cost about 20 CPU minutes at each of the other two corners. The 10 ps
stall at tt that led to it came from the harder-starved ring, since backed out, so 10 ps at tt
and ss_hot has not been tried on the present ring. The ring bench grew by a fifth (the pushing
runs are now 60 ns long) and the noise bench by half (its frozen decks start at 100 GOhm, and at
ff_cold with the holds the first try at 1 TOhm used to fail at every bias point). The flow again
started late, about 40 minutes in, and the faults followed the specification check.

Scaled by 2.5 to the slower machine of the run of a6827b7 this is about 185 minutes, so the
90-minute aim is further off than before and not met.

After that run, the loop bench at tt and at ss_hot ran on a scratch copy of commit f535dc1 whose
settling ladder starts at 10 ps, both benches side by side on the otherwise idle machine. Both
settling runs ran through at 10 ps (21.7 minutes each beside their transistor runs), every loop row
was met (lock 0.86 ps at tt, acquisition_lock 0.095 and 0.0018 ps), and the benches took 25.3 and
25.6 minutes and 49.3 and 48.9 CPU minutes. A start at 10 ps at tt and ss_hot, with 7 ps kept at
ff_cold, is therefore the next step for CI; it is not in the bench yet, since no sign-off run has
been made with it. The loop bench's CPU minutes, 185 of the 474, are the next after that.

The sign-off run of commit 01c217a (.ci/run on a clean clone, empty HOME, the machine otherwise
idle) had the settling ladder starting at 10 ps at tt and ss_hot and at 7 ps at ff_cold. It ended
SIGNOFF OPEN, with only band_drift_margin failing, which is on the pending list, and all four
planted faults caught. It took 57 minutes of wall time and 369 CPU minutes (365.9 user, 3.0
system): 2677 s for the specification check and 759 s for the faults.

| bench | tt | ss_hot | ff_cold | other points | CPU minutes in all |
|---|---|---|---|---|---|
| loop | 23.7 / 42.4 | 24.4 / 41.4 | 31.4 / 52.0 | | 135.7 |
| pfdcp | 13.8 / 20.9 | 11.8 / 21.3 | 12.1 / 22.2 | | 64.4 |
| ring | 6.2 / 6.1 | 5.8 / 5.8 | 8.4 / 7.0 | five more points, 5.6 to 7.4 / 5.6 to 6.7 | 49.1 |
| model | 14.4 / 8.3 | 15.8 / 9.0 | 14.6 / 10.1 | | 27.4 |
| noise | 14.1 / 5.4 | 13.6 / 5.5 | 10.5 / 5.6 | | 16.5 |
| divider | 8.5 / 3.3 | 10.2 / 3.7 | 9.2 / 3.3 | | 10.2 |

Each cell is wall / CPU minutes. The flow and logic benches print neither; the flow started about
30 minutes in and ended the specification check. The settling runs took 20.9 and 21.5 minutes at
tt and ss_hot at 10 ps and 28.0 at ff_cold at 7 ps, and the loop bench's CPU time fell by 49
minutes against the run of ed4f39e, with every loop row met and the transistor run's lock figures
unchanged.

Scaled by 2.5 to the slower machine of the run of a6827b7 this is about 143 minutes, so the
90-minute aim is still not met, and it stays on the pending list. The specification check is now
bound by CPU time, not by one bench: about 325 CPU minutes (the flow and logic benches
estimated at 17 and 4) on 8 cores can't take less than 41 minutes, and the faults add 13. On the
slower machine the aim needs the whole run near 36 minutes
here, about 200 CPU minutes with the faults, so the benches' CPU time would have to fall by
nearly half. The largest shares are the loop bench (136), the pump bench's seeds and curves (64)
and the ring bench's eight points (49). The block characterisation runs in both the loop and the
model bench at every corner and again in the wrong-C2 fault, nine times a run at 7 to 9 CPU
minutes each (the model bench's CPU time less its model runs), so about 70 CPU minutes in all.

The attempts at the aim, in order: the settling run's ring modelled in phase (run of 78adbea, 65
minutes and 348 CPU minutes), every settling run at 7 ps to save the stall at ff_cold (run of
ed4f39e, 74 and 474, worse), and the ladder starting at 10 ps except at the fast process (this
run, 57 and 369).

The sign-off run of commit 0364b33 (.ci/run on a clean clone, empty HOME, the machine otherwise
idle) added the seeded ring bench. It ended SIGNOFF OPEN, with band_drift_margin and the four
seeded ring rows failing, all on the pending list, and all four planted faults caught. It took 78
minutes of wall time and 520 CPU minutes (516.5 user, 3.7 system): 3708 s for the specification
check and 959 s for the faults.

| bench | tt | ss_hot | ff_cold | CPU minutes in all |
|---|---|---|---|---|
| loop | 27.1 / 52.7 | 28.1 / 52.8 | 35.8 / 63.3 | 168.8 |
| pfdcp | 20.8 / 28.2 | 20.4 / 29.3 | 20.4 / 30.5 | 88.0 |
| ring_seeds | 22.8 / 18.9 | 21.1 / 18.1 | 20.3 / 17.8 | 54.8 |
| model | 19.0 / 10.6 | 21.3 / 11.4 | 18.9 / 12.4 | 34.4 |
| noise | 19.0 / 6.8 | 18.5 / 7.0 | 14.1 / 6.9 | 20.7 |
| divider | 11.8 / 4.3 | 13.5 / 4.8 | 11.9 / 4.3 | 13.4 |
| ring | 7.1 / 7.1 | 6.4 / 6.4 | 10.3 / 8.3 | 21.8 at the three corners |

Each cell is wall / CPU minutes, as above. The seeded bench was listed after the ring bench and
so started about half an hour in, once cores were free, and its three corners ended the
specification check; it is now listed right after the loop bench, its twice-as-long neighbour in
wall time. On the slower machine this run scales to about 195 minutes, so the 90-minute aim is
further off than before.

The sign-off run of commit dc99dc4 (.ci/run on a clean clone, empty HOME, the machine otherwise
idle) is the first with the seeded bench listed after the loop bench. No netlist or bench changed
from 0364b33, and its values.csv matches that run's line for line. It ended SIGNOFF OPEN with the
same failing rows, all pending, and all four faults caught. It took 71 minutes of wall time and
476 CPU minutes (472.5 user, 3.4 system): 3395 s for the specification check and 875 s for the
faults, about 178 minutes scaled to the slower machine. The seeded bench took 19.3 / 17.5 / 16.6
minutes of wall time at tt / ss_hot / ff_cold and 45.5 CPU minutes in all.
