"""What every bench script does at its end: print its figures one a line, and turn a failed
simulation or measurement into a message and exit status 1."""
import sys

from boatswain import measure, spice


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
