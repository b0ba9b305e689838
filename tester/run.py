"""What the command benches share: output guarding, timing and the exit status."""

import contextlib
import os
import sys
import time

from .converter import BenchError, Conditions, Converter, print_figures
from .search import SearchError
from .session import SimulationError
from .waves import WaveformError


@contextlib.contextmanager
def stdout_to(path):
    """Send everything written to file descriptor 1 to a log.

    Icarus and the code models write to the process's stdout directly, and the caller reads every
    'name = value' line there as a figure, so nothing but the figures may reach it.
    """
    sys.stdout.flush()
    saved = os.dup(1)
    with open(path, "a") as log:
        os.dup2(log.fileno(), 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def main(measure, root="."):
    """Run measure(converter, conditions) -> figures, print them, and return the exit status."""
    started = time.monotonic()
    try:
        conditions = Conditions.from_environment()
        conditions.folder.mkdir(parents=True, exist_ok=True)
        root = os.path.abspath(root)
        with stdout_to(conditions.folder / "stdout.log"):
            converter = Converter(conditions, root)
            figures = measure(converter, conditions) | converter.figures()
        print_figures(figures)
    except (BenchError, SearchError, SimulationError, WaveformError, OSError, ValueError) as error:
        print(f"tester failed: {error}", file=sys.stderr)
        return 1
    print(f"took {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0
