"""Transfer checks of a plain converter deck, from the probes that it wrote with wrdata."""

import os
import sys
from pathlib import Path

import numpy as np

from .converter import PERIOD, PROBES, STAGES, WARMUP, Checks, BenchError, pipeline_checks, print_figures, probe_name
from .waves import WaveformError

PROBE_FILE = "phase_probes.txt"


def probe_names():
    return [probe_name(stage, probe, side) for stage in STAGES for side in "pn" for probe in PROBES]


def read_probes(path):
    """{name: values} and time from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no probe file {path}")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: a line that is not numbers: {error}") from None
    if table.shape[1] != len(names) or names[0] != "time":
        raise BenchError(f"{path}: {len(names)} names over {table.shape[1]} columns, or no time column first")
    columns = {name.removeprefix("v(").removesuffix(")"): table[:, index] for index, name in enumerate(names)}
    return columns.pop("time"), columns


def check(path, vdd, first, until):
    time, columns = read_probes(path)
    # a transient that gave up part-way still runs the rest of the control block and writes a short file
    if time[-1] < until - PERIOD / 100:
        raise BenchError(f"{path} ends at {time[-1] * 1e9:.1f} ns, before the transient's {until * 1e9:.1f} ns")

    def vector(name):
        if name not in columns:
            raise BenchError(f"the probe {name} was not written")
        return columns[name]

    checks = Checks()
    checks += pipeline_checks(time, vector, vdd, first)
    return checks.figures()


def stop_time(arguments):
    """The transient's stop time in seconds, from --until NS."""
    if len(arguments) != 2 or arguments[0] != "--until":
        raise BenchError(f"usage: python3 -m tester.postrun --until NS (got {' '.join(arguments) or 'nothing'})")
    until = float(arguments[1]) * 1e-9
    if not until > WARMUP * PERIOD:
        raise BenchError(f"a stop time of {arguments[1]} ns leaves no transfer to check")
    return until


def main():
    try:
        until = stop_time(sys.argv[1:])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = check(folder / PROBE_FILE, vdd, WARMUP * PERIOD, until)
    except (KeyError, ValueError, BenchError, WaveformError) as error:
        print(f"transfer checks failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
