"""What every bench script does at its end: print its figures one a line, and turn a failed
simulation or measurement into a message and exit status 1; and the priority of the benches that
are not on a sign-off run's longest path."""
import os
import sys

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


def run_main(main, title):
    """Call main(); a SimulationError or MeasurementError is printed as '<title> failed: ...' and
    ends the process with status 1."""
    try:
        return main()
    except (spice.SimulationError, measure.MeasurementError) as exc:
        print(f"{title} failed: {exc}", file=sys.stderr)
        sys.exit(1)
