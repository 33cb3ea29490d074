# Loop bench: the maximum step of its two runs

## Symptom

The sign-off run of commit 1a530c0 took longer than CI's 120 minutes (loop-runtime.md). Its
longest path was the loop bench: about 10 minutes of characterisation, then the settling run, 60
CPU minutes at every corner since the junction areas, and beside it the transistor run, about 50.
With the three corners, the pfdcp bench's two simulators and the model bench, the machine carried
12 to 14 simulators on 8 cores, so the settling runs took 80 minutes of wall time.

## Cause

Both runs spend nearly all their steps at the maximum step, so their time goes as its inverse:

- transistor run at tt, 3 ps: 148,190 time points for 441 ns, 98.5 % of them 3 ps apart;
- settling run at tt, gear at 5 ps: 547,159 time points for 2.641 us, 4.8 ps apart on average.

A profile of the settling run (perf, 20 s at tt) put 61 % of the time in the BSIM-CMG model's
evaluation and 22 % in the maths library that it calls, so the cost is devices times iterations;
the pump alone holds 181 of the run's 342 transistors.

## Attempts

Settling decks of this design at tt, ff_cold and ss_hot (the loop bench's own decks, written by
`benches/loop.py --only settling` at commit a7a4b09), changed only in their numerics and run on
their own with one thread, from the schematic:

| corner | numerics | end | CPU | acquisition_lock_error_ps | band, TRIM | hand-off |
|---|---|---|---|---|---|---|
| tt | gear, 5 ps (as in sign-off) | 2.641 us | 54 min | 0.757 | 9, 11 | 2.053 us |
| tt | gear, 10 ps | 2.641 us | 27 min | 0.528 | 9, 11 | 2.053 us |
| tt | gear, 20 ps, 5 ps breakpoints to 20 ns | stalled at 73 ns | | | | |
| tt | gear, 20 ps, logic output delay 25 ps | stalled at 121 ns | | | | |
| tt | gear, 7 ps | 2.641 us | 39 min | 1.10 | 9, 12 | 2.057 us |
| ff_cold | gear, 20 ps | stalled at 7 ns | | | | |
| ff_cold | gear, 20 ps, 5 ps breakpoints to 20 ns | stalled at 53 ns | | | | |
| ff_cold | gear, 20 ps, logic output delay 25 ps | stalled at 42 ps | | | | |
| ff_cold | gear, 10 ps | stalled at 177 ns | | | | |
| ff_cold | trap, 10 ps | stalled at 121 ns | | | | |
| ff_cold | gear, 8 ps | stalled at 2.109 us | 28 min | | | |
| ff_cold | gear, 7 ps | 2.641 us | 40 min | 0.774 | 3, 4 | 2.069 us |
| ss_hot | gear, 7 ps | 2.641 us | 43 min | 191 | 13, 24 | 2.057 us |

The 10 ps run at tt reached its end but printed two "time reversal" errors from Icarus (at 2.101
and 2.125 us, just after hand-off): ngspice had rejected a step that the co-simulated logic had
already run past, and the d_cosim model cannot take a step back. The loop bench counts any error
line as a failed run, so that run would have failed the bench. Every stall above came 40 to 80 ps
after a reference edge, where the logic's outputs switch. Breakpoints every 5 ps over the start
cost more points than they saved (1.1 ps a step there). A logic output delay of 25 ps, longer than
the step, moved the stalls but did not remove them.

7 ps ran through at all three corners with no stall and no error line, and at tt and ff_cold its
figures differ from those at 5 ps by about as much as gear and trap at 5 ps differ at tt (0.757
and 0.500 ps, loop-node-shunt.md). At ss_hot, though, the phase error after hand-off swung by
-130 to +250 ps from one reference cycle to the next until the end, steps of about one ring
period (200 ps), which points at the behavioural divider gaining and losing ring edges; this was
not traced further. d_cosim drops an input event that falls at the logic's own current time
("simulated event is in the past"); the 5 ps runs print that warning too (11,583 times at tt),
and their phase error after hand-off shows no such steps. So a larger step can give a wrong
settling run without any error line, and the settling run keeps 5 ps.

Transistor runs of the same commit, the bench with its maximum step changed (the ladder below),
against the sign-off run of 1a530c0 at 3 ps:

| corner | step, shunt | CPU | lock_error_ps | spur_dbc | power_mw | model_error_pct |
|---|---|---|---|---|---|---|
| tt | 3 ps, 10 GOhm (sign-off run) | 44 min | 0.363 | -65.3 | 0.574 | 13.0 |
| tt | 5 ps, 10 GOhm | 30 min | 0.436 | -63.9 | 0.575 | 12.2 |
| ss_hot | 3 ps (sign-off run) | | 1.49 | -57.7 | 0.448 | 14.1 |
| ss_hot | 5 ps, 1 TOhm | 30 min | 1.85 | -57.2 | 0.449 | 15.1 |
| ff_cold | 3 ps (sign-off run) | | 0.0275 | -85.4 | 0.771 | 6.46 |
| ff_cold | 5 ps, 30 GOhm | 33 min | 0.0944 | -81.3 | 0.773 | 5.76 |

## Fix

- The settling run keeps gear at 5 ps first, as before. A "time reversal" from the co-simulation
  now counts as a stall, so a run that shows one is repeated at the next setting of the ladder
  instead of being kept or failing the bench.
- The transistor run, which has no co-simulated logic, starts at 5 ps at each shunt, and 3 ps and
  2 ps stay behind it for a stall.
- For the sign-off run of 17205bf every other bench ran its simulators at a lower priority (nice
  10), and the transistor run at nice 5, so that the settling run would keep its core. It did
  not: the settling runs still took about 80 minutes (loop-runtime.md), and the other benches
  took about twice as long. The priorities were removed again after that run; a priority changes
  no result.
- They were put back after the unfinished sign-off run of ae95568 (loop-runtime.md). With every
  bench at the same priority, the loop bench's characterisation took 11 to 12 minutes instead of
  5.5 to 6.4, and the settling runs had 47 CPU minutes after 72 minutes of wall time (65 % of a
  core) where they had had about 90 % at the lower priority of the others. The priorities had
  kept the settling runs' share of the machine; what they could not give back is the growth of
  every simulator's CPU time on a full machine.

The CI time that this gave is in loop-runtime.md.
