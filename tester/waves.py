"""Edges, levels and per-transfer checks on sampled waveforms."""

from dataclasses import dataclass, field

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass
class Transfers:
    """Transfers checked, the faulty ones among them, and one figure of each kind for every sound one."""

    transfers: int = 0
    faults: int = 0
    overshoots: list = field(default_factory=list)
    kicks: list = field(default_factory=list)
    overdrives: list = field(default_factory=list)
    turns: list = field(default_factory=list)

    def __iadd__(self, other):
        self.transfers += other.transfers
        self.faults += other.faults
        self.overshoots += other.overshoots
        self.kicks += other.kicks
        self.overdrives += other.overdrives
        self.turns += other.turns
        return self


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveformError(f"a waveform needs equal time and value arrays of two points or more, not {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise WaveformError("the time of a waveform goes backwards")
    return time, values


def value_at(time, values, at):
    """The value at a time inside the waveform, linearly interpolated."""
    time, values = _checked(time, values)
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{at:.4e} s lies outside the waveform ({time[0]:.4e} to {time[-1]:.4e} s)")
    return float(np.interp(at, time, values))


def _crossing(time, values, index, level):
    """The time at which the segment from index to index + 1 crosses level."""
    v0, v1 = values[index], values[index + 1]
    if v1 == v0:
        return float(time[index])
    return float(time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0))


def edges(time, values, low, high):
    """Rising and falling edges, with hysteresis between low and high.

    An edge counts once the signal has gone from below low to above high (or back), and its time is
    the last crossing of the midpoint before that. Wiggles inside the band are not edges.
    """
    time, values = _checked(time, values)
    if not low < high:
        raise WaveformError("the low threshold must lie below the high one")
    middle = (low + high) / 2
    state = np.where(values >= high, 1, np.where(values <= low, 0, -1))
    known = np.nonzero(state >= 0)[0]
    if len(known) == 0:
        return [], []
    changes = known[1:][np.diff(state[known]) != 0]
    above = values >= middle
    rising, falling = [], []
    for index in changes:
        previous = known[np.searchsorted(known, index) - 1]
        flips = np.nonzero(above[previous:index + 1] != above[index])[0]
        start = previous + flips[-1]
        (rising if state[index] == 1 else falling).append(_crossing(time, values, start, middle))
    return rising, falling


def read_word(time, bits, at, vdd):
    """The unsigned word that bit waveforms (LSB first) hold at one time; a bit between levels is an error."""
    if len(bits) == 0:
        raise WaveformError("no bits to read")
    if not vdd > 0:
        raise WaveformError(f"no logic levels for a {vdd} V supply")
    word = 0
    for position, values in enumerate(bits):
        level = value_at(time, values, at)
        if level >= 0.8 * vdd:
            word |= 1 << position
        elif level > 0.2 * vdd:
            raise WaveformError(f"bit {position} is at {level:.3f} V at {at:.4e} s, neither low nor high")
    return word


def transfer_checks(time, half, windows, vdd, settle=1e-9, margin=1e-9):
    """Checks of one half of a stage over its transfer windows.

    half maps x, y, z, en2 and kick to waveforms. A transfer is faulty when Z does not rise exactly twice,
    EN2 is still high margin seconds before its end, KICK does not rise exactly once, or KICK's rise from 5%
    to 90% of the supply and the settle time after it do not all lie inside the window. For the others we
    give the overshoot X - Y at the last point before KICK leaves 5% of the supply, and the step of Y from
    then to settle seconds after KICK reaches 90%. Y moves with KICK through the kick capacitor, so a
    point inside the edge would hide part of the kick. The overdrive is the smallest Y - X from then until
    Z falls, since X can still be rising while the ZCD turns round, and the turn is the time from KICK's
    rising edge to that fall, which the fine ramp waits for.
    Returns the Transfers of these windows.
    """
    missing = {"x", "y", "z", "en2", "kick"} - set(half)
    if missing:
        raise WaveformError(f"no waveform for {', '.join(sorted(missing))}")
    quiet, high = 0.05 * vdd, 0.9 * vdd
    z_rising, z_falling = edges(time, half["z"], 0.3 * vdd, 0.7 * vdd)
    kick_rising, _ = edges(time, half["kick"], 0.3 * vdd, 0.7 * vdd)
    kick_values = np.asarray(half["kick"], dtype=float)
    gap = np.asarray(half["y"], dtype=float) - np.asarray(half["x"], dtype=float)
    found = Transfers(transfers=len(windows))
    for start, end in windows:
        z_count = sum(start <= t < end for t in z_rising)
        kick_times = [t for t in kick_rising if start <= t < end]
        en2_late = value_at(time, half["en2"], end - margin) > vdd / 2
        if z_count != 2 or en2_late or len(kick_times) != 1:
            found.faults += 1
            continue
        # both ends of the kick must lie in this window, or they would be read from another transfer
        edge = int(np.searchsorted(time, kick_times[0]))
        window = (time >= start) & (time < end)
        below = np.nonzero((kick_values[:edge] <= quiet) & window[:edge])[0]
        above = edge + np.nonzero((kick_values[edge:] >= high) & window[edge:])[0]
        if len(below) == 0 or len(above) == 0:
            found.faults += 1
            continue
        before = float(time[below[-1]])
        after = _crossing(time, kick_values, above[0] - 1, high) + settle
        if after >= end:
            found.faults += 1
            continue
        first_rise = min(t for t in z_rising if start <= t < end)
        falls = [t for t in z_falling if first_rise < t < end]
        if not falls:
            found.faults += 1
            continue
        found.overshoots.append(value_at(time, half["x"], before) - value_at(time, half["y"], before))
        found.kicks.append(value_at(time, half["y"], after) - value_at(time, half["y"], before))
        turned = max(after, falls[0])
        inside = gap[(time > after) & (time < turned)]
        found.overdrives.append(min([value_at(time, gap, after), value_at(time, gap, turned), *inside]))
        found.turns.append(falls[0] - kick_times[0])
    return found
