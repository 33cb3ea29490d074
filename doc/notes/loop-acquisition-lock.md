# Acquisition lock passed loops that were not locked

Symptom: acquisition_lock_error_ps, the loop bench's figure for its settling run, was the largest
departure of the last 16 phase errors from the mean of the last four and nothing else. It passed a
loop settled 400 ps off, one still slewing at 0.55 ps a cycle (which reads 7.4 ps), one whose LOCK
never rose and one with CAL_FAIL set (the records of tests/cases/lock/acquisition_lock.csv). The
sign-off run of 78adbea (schematic) had one such case: its settling run at ff_cold ended 96 cycles
after hand-off with LOCK still low, and read 0.090 ps. The model bench's cold start refused CAL_FAIL
and a LOCK that never rose, but its relocks were timed from the phase error alone. A LOCK that fell
at the 2 ns step and never came back therefore passed with the same relock times as a good loop.

Cause: the lock figure looked at the phase error's spread only, and neither bench asked the logic
whether it had locked. The settling run's 620 cycles were chosen for the phase error
(loop-settling-length.md), while LOCK needs its 80 PHOK cycles from the time the error enters the
PHOK window. That came 98 cycles after hand-off at tt and 86 at ss_hot in the 78adbea run, and after
the end of the run at ff_cold, where the error overshot to +291 ps and entered the window about 30
cycles after hand-off.

Fix: measure.acquisition_lock is the one definition for the settling run and for every cold start
and relock of the model bench (model.end_lock reads LOCK and CAL_FAIL from the record's events on
the stretch's last REF edge). A record is locked when all of these hold at its end:

| condition | bound | reason |
|---|---|---|
| LOCK | high | the logic's own lock detector agrees |
| CAL_FAIL | low | a failed calibration leaves the pump disabled |
| last 16 errors from the settled value (mean of the last four) | 10 ps | the specification's lock definition |
| settled value | 60 ps | pump mismatch alone holds the phase at most one PFD reset pulse (30 to 60 ps) off |
| slope of a line fitted to the last 16 errors | 0.125 ps a cycle | it moves the phase by the lock tolerance within the 80 PHOK cycles that LOCK waits for |

Anything else raises, with every condition that failed, so the bench gives no figure. The loop
bench now prints acquisition_lock_offset_ps, acquisition_lock_slope_ps and settling_lock_us (the
time LOCK last rose), and the model bench the largest settled value and slope over all its
stretches (lock_end_offset_worst_ps, lock_end_slope_worst_ps). The settling run is 700 cycles, about
175 after hand-off, so that LOCK can rise at every corner.

## Checks

The definition, the settling run's figures and the model's record are each tested with the five
records of the case file, in tests/test_measure.py, tests/test_loop_bench.py and
tests/test_model.py. In every failing case the spread alone stays below 10 ps.

The model bench's record path (benches/model.py: build, run, parse_record, cold_figures) was run at
N = 20 with the tt parameters on scratch copies of the tree with the fault planted in the logic:

| planted in the copy | new definition | definition of c226ba3 |
|---|---|---|
| none | met, cold start 3.080 us, relocks 314 and 318 ns | not run |
| LOCK gated by REF_STOP instead of its inverse, so it never rises | fails: cold start, LOCK low | fails: LOCK never rose |
| LOCK also gated by the sticky LOL, so it never returns after the first step | fails: relock from +2 ns, LOCK low | met, relocks 314 and 318 ns |
| CAL_FAIL set by the sequencer once locked | fails: cold start, CAL_FAIL high | fails: CAL_FAIL |

The settling records of the 78adbea sign-off run, read again with the new definition:

| corner | acquisition_lock_error_ps | settled value | slope | LOCK rose |
|---|---|---|---|---|
| tt | 1.029 | 0.92 ps | -0.094 ps a cycle | 2.445 us |
| ss_hot | 1.032 | -1.08 ps | -0.084 ps a cycle | 2.397 us |
| ff_cold | fails, LOCK low at the end | 3.38 ps | 0.003 ps a cycle | never |

Both slopes at tt and ss_hot come from a step of about 1 ps within the last 16 cycles, not from a
ramp.

With the fix, the loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`, commit
e671969, schematic, 32.8 minutes) handed off at 2.053 us, LOCK rose at 2.445 us, and the run ended
at 2.801 us:

| figure | 78adbea, 620 cycles | e671969, 700 cycles |
|---|---|---|
| acquisition_lock_error_ps | 1.029 | 0.0544 |
| acquisition_lock_offset_ps | 0.92 (read again) | 0.916 |
| acquisition_lock_slope_ps | -0.094 (read again) | 0.0002 |
| lock_error_ps (transistor run) | 0.872 | 0.872 |
| settling_run_wall_min | | 28.9 |

At tt the phase error falls by about 1 ps within three cycles of LOCK rising and is flat after it. The
78adbea record ended nine cycles after that step, which gave its 1.03 ps.

The settling run alone at ff_cold (`python3 benches/loop.py --corner ff_cold --only settling`,
commit ce31c02, schematic, 33.0 minutes at 7 ps after 10 ps stalled) handed off at 2.093 us, and
LOCK rose at 2.553 us, 115 cycles later and 62 cycles before the end. It read
acquisition_lock_error_ps 0.0002, acquisition_lock_offset_ps 3.54 and acquisition_lock_slope_ps
-0.00001. The settling run at ss_hot was not run with 700 cycles.

The model bench at tt (`signoff sim signoff/pll.toml model --corner tt`, commit fdf4bac, schematic
blocks) gave the figures of 78adbea unchanged (cold start 3.111 us at worst, relock 338 ns,
bandwidth 10.40 MHz, phase margin 60.74 degrees, band_drift_margin 19.8 %), with
lock_end_offset_worst_ps -5.67 and lock_end_slope_worst_ps -0.0009.

The model records of the 78adbea sign-off run (nine ratios a corner, each a cold start and two
relocks) all meet the new definition. The largest slope is 0.020 ps a cycle (ss_hot, N = 22) and
the largest settled value 7.1 ps (ss_hot, N = 18). The records of that run's wrong_c2 fault run meet it
too, so that fault still reaches the phase margin row with figures.
