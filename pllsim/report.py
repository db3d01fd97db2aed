import os
import sys

from pllsim import measure, ngspice


def cpu_seconds():
    """CPU time of this process and of every simulation it has waited for."""
    spent = os.times()
    return spent.user + spent.system + spent.children_user + spent.children_system


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run(main, name):
    """Run a bench's main; a failed simulation or measurement exits non-zero, as signoff requires."""
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
