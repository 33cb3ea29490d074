"""What every bench script does at its end: print its figures one a line, its own wall and CPU
minutes, and turn a failed simulation or measurement into a message and exit status 1; and the
priority of the benches that are not on a sign-off run's longest path."""
import os
import sys
import time

from boatswain import measure, spice

# The loop bench's characterisation and settling run are the longest path of a sign-off run, which
# starts more simulators than the machine has cores. The other benches run at this lower priority,
# so that they yield the cores to that path; a priority changes no result (doc/notes/loop-runtime.md).
YIELD_NICE = 10


def yield_cores():
    """Lower this process's scheduling priority, and so that of every simulator it starts."""
    os.nice(YIELD_NICE)


def print_figures(figures, digits=6):
    """One `name = value` line a figure; floats to `digits` significant digits."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def cpu_seconds():
    """CPU seconds of this process and of every simulator it has started and waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def run_main(main, title):
    """Call main(), then print the bench's wall and CPU minutes; a SimulationError or
    MeasurementError is printed as '<title> failed: ...' and ends the process with status 1, and so
    does a main() that returns a non-zero status."""
    started, cpu = time.time(), cpu_seconds()
    try:
        result = main()
    except (spice.SimulationError, measure.MeasurementError) as exc:
        print(f"{title} failed: {exc}", file=sys.stderr)
        sys.exit(1)
    if result:
        sys.exit(result)
    print_figures({"bench_wall_min": (time.time() - started) / 60,
                   "bench_cpu_min": (cpu_seconds() - cpu) / 60}, digits=4)
    return result
