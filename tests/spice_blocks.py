"""Measurement blocks cut from the benches, run in ngspice on synthetic circuits."""

import math
import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.M)


def block(deck, name):
    """The lines of a bench from '* NAME' to '* end of NAME'."""
    text = (BENCHES / deck).read_text()
    start = text.index(f"* {name}\n")
    end = text.index(f"* end of {name}\n")
    return text[start:end]


def pwl_points(deck, source):
    """(time, value) pairs of one of the bench's PWL sources, comments and continuations joined."""
    lines = [line for line in (BENCHES / deck).read_text().split("\n") if not line.startswith("*")]
    joined = re.sub(r"\n\+", " ", "\n".join(lines))
    body = re.search(rf"^{source} \S+ \S+ pwl\(([^)]*)\)", joined, re.M | re.I).group(1)
    words = [seconds(word) for word in body.split()]
    return list(zip(words[0::2], words[1::2]))


def seconds(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if word[-1].lower() in scale:
        return float(word[:-1]) * scale[word[-1].lower()]
    return float(word)


def pwl(points):
    """A PWL body in ngspice's words, one pair a line."""
    return "pwl(\n" + "\n".join(f"+ {time!r} {value!r}" for time, value in points) + ")"


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def crossing(points, level, start, stop):
    """First time in [start, stop] at which a PWL waveform passes through level."""
    cuts = sorted({start, stop} | {time for time, _ in points if start < time < stop})
    for t0, t1 in zip(cuts, cuts[1:]):
        v0, v1 = value_at(points, t0) - level, value_at(points, t1) - level
        if v0 == 0:
            return t0
        if v0 * v1 < 0:
            return t0 + (t1 - t0) * v0 / (v0 - v1)
    raise ValueError(f"no crossing of {level} between {start} and {stop}")


def difference(first, second):
    """first - second as one PWL list on the union of their breakpoints."""
    times = sorted({time for time, _ in first} | {time for time, _ in second})
    return [(time, value_at(first, time) - value_at(second, time)) for time in times]


def run(folder, circuit, control, name="check"):
    """Runs a synthetic circuit with a bench's block; figures as {name: [values]} and the log."""
    text = "\n".join([f"* {name}", circuit, ".control", "set num_threads=1", control, "quit", ".endc", ".end", ""])
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for figure, value in FIGURE.findall(result.stdout):
        figures.setdefault(figure, []).append(float(value))
    return figures, log


def single(figures, names):
    """The named figures, each printed exactly once; absent ones are left out."""
    found = {}
    for name in names:
        if name in figures:
            assert len(figures[name]) == 1, f"{name} printed {len(figures[name])} times"
            found[name] = figures[name][0]
    return found


def tian_loop(gain, first_pole, second_pole):
    """A Tian probe in a loop of gain 0.8*gain and two poles: the 250 ohm driver into the 1 kohm
    load keeps 0.8 of the amplifier's gain. A negative gain is positive feedback."""
    first_c = 1 / (2 * math.pi * 1e3 * first_pole)
    second_c = 1 / (2 * math.pi * 1e3 * second_pole)
    return "\n".join([
        "VPRB probe drive dc 0 ac 1",
        "IPRB 0 probe dc 0 ac 0",
        "RLOAD probe 0 1k",
        f"EGAIN a 0 probe 0 {-gain}",
        "RP1 a b 1k",
        f"CP1 b 0 {first_c!r}",
        "EBUF c 0 b 0 1",
        "RP2 c d 1k",
        f"CP2 d 0 {second_c!r}",
        "EOUT e 0 d 0 1",
        "RDRIVE e drive 250",
    ])


def loop_answer(gain, first_pole, second_pole, start):
    """Loop gain in dB at the start frequency, unity-gain frequency in Hz and phase margin in degrees."""
    def magnitude(frequency):
        return gain * 0.8 / math.hypot(1, frequency / first_pole) / math.hypot(1, frequency / second_pole)
    low, high = start, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole))
    return 20 * math.log10(magnitude(start)), low, margin


def logic_wave(changes, stop, level=0.0):
    """PWL points from (time, level) changes, each a 0.1 ns edge centred on its time."""
    points = [(0.0, level)]
    for time, new in sorted(changes):
        points += [(time - 0.05e-9, level), (time + 0.05e-9, new)]
        level = new
    return points + [(stop, level)]
