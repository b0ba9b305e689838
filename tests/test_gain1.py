import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "gain1.sp"
VDD = 1.8
FIGURE = re.compile(r"^(gain_min|gain_max|gain_error_pct)\s*=\s*(\S+)", re.M)


def arithmetic():
    text = DECK.read_text()
    start = text.index("* gain arithmetic\n")
    end = text.index("* end of gain arithmetic\n")
    return text[start:end]


def pwl_sources():
    """The deck's PWL sources as lists of (time, value), continuation lines joined."""
    joined = re.sub(r"\n\+", " ", DECK.read_text())
    sources = {}
    for name, body in re.findall(r"^(V\w+) \S+ 0 pwl\(([^)]*)\)", joined, re.M):
        words = body.replace("{vdd}", str(VDD)).split()
        points = []
        for time, value in zip(words[0::2], words[1::2]):
            points.append((float(time.rstrip("n")) * (1e-9 if time.endswith("n") else 1), float(value)))
        sources[name] = points
    return sources


def level(points, at):
    value = points[0][1]
    for time, next_value in points:
        if time <= at:
            value = next_value
    return value


def schedule():
    """Input, DAC level and trim code of every transfer, read from the deck's own sources."""
    cycles = int(re.search(r"^let cycles = (\d+)", DECK.read_text(), re.M).group(1))
    sources = pwl_sources()
    rows = []
    for k in range(cycles):
        sampled, transfer = 100e-9 * k + 48e-9, 100e-9 * k + 75e-9
        vd = level(sources["VINP"], sampled) - level(sources["VINN"], sampled)
        decision = (level(sources["VDUP"], transfer) > VDD / 2) - (level(sources["VDDN"], transfer) > VDD / 2)
        code = sum((level(sources[f"VT{bit}"], transfer) > VDD / 2) << bit for bit in range(4))
        rows.append((round(vd, 6), 0.8 * decision, code))
    return rows


def ideal(rows):
    return [2 * vd - dac for vd, dac, _ in rows]


def counted(rows):
    residues = ideal(rows)
    return [k for k in range(1, len(rows)) if abs(residues[k - 1]) > 0.6 and residues[k - 1] * residues[k] < 0]


def run(tmp_path, rows, res, found=None):
    found = found if found is not None else [1] * len(rows)
    lines = ["* gain arithmetic check", "V1 a 0 1", "R1 a 0 1k", ".control"]
    for name, values in (("vd", [r[0] for r in rows]), ("dac", [r[1] for r in rows]),
                         ("code", [r[2] for r in rows]), ("res", res), ("found", found)):
        lines.append(f"let {name} = vector({len(values)})*0")
        lines += [f"let {name}[{index}] = {value!r}" for index, value in enumerate(values)]
    lines += [arithmetic(), "quit", ".endc", ".end"]
    deck = tmp_path / "arithmetic.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert "Error" not in log, log
    return {name: float(value) for name, value in FIGURE.findall(log)}, log


def test_schedule_has_every_counted_transfer_after_an_opposite_full_scale():
    rows = schedule()
    residues = ideal(rows)
    groups = {}
    for k in counted(rows):
        groups.setdefault((rows[k][1], rows[k][2]), []).append(rows[k][0])
    assert sorted({code for _, code in groups}) == [0, 8, 15]
    assert sorted({dac for dac, _ in groups}) == [-0.8, 0.0, 0.8]
    assert {len(set(inputs)) for (_, code), inputs in groups.items() if code == 8} == {3}
    assert {len(set(inputs)) for (_, code), inputs in groups.items() if code != 8} == {2}
    assert min(residues[k] for k in counted(rows)) == pytest.approx(-0.8)
    assert max(residues[k] for k in counted(rows)) == pytest.approx(0.8)


def test_ideal_residues_give_exactly_two(tmp_path):
    rows = schedule()
    figures, _ = run(tmp_path, rows, ideal(rows))
    assert figures == pytest.approx({"gain_min": 2.0, "gain_max": 2.0, "gain_error_pct": 0.0}, abs=1e-6)


@pytest.mark.parametrize("scale, gain, error", [(0.995, 1.99, 0.5), (2.0, 4.0, 100.0), (-1.0, -2.0, 200.0)])
def test_a_uniform_gain_is_read_with_its_size_and_sign(tmp_path, scale, gain, error):
    rows = schedule()
    figures, _ = run(tmp_path, rows, [scale * value for value in ideal(rows)])
    assert figures == pytest.approx({"gain_min": gain, "gain_max": gain, "gain_error_pct": error}, abs=1e-6)


def test_one_low_middle_point_gives_both_extremes(tmp_path):
    # Input -0.45 V on the lower DAC level: slopes to -0.8 V and 0 V become 0.6937/0.35 and 0.9063/0.45.
    rows = schedule()
    res = ideal(rows)
    (target,) = [k for k in counted(rows) if rows[k] == (-0.45, -0.8, 8)]
    res[target] -= 6.3e-3
    figures, _ = run(tmp_path, rows, res)
    assert figures == pytest.approx({"gain_min": 1.982, "gain_max": 2.014, "gain_error_pct": 0.9}, abs=1e-6)


def test_a_chord_at_an_end_code_is_read(tmp_path):
    # Codes 0000 and 1111 have the two full-scale points of each sub-range: 1.6 V less 8 mV over 0.8 V.
    rows = schedule()
    res = ideal(rows)
    (target,) = [k for k in counted(rows) if rows[k] == (0.8, 0.8, 15)]
    res[target] -= 8e-3
    figures, _ = run(tmp_path, rows, res)
    assert figures == pytest.approx({"gain_min": 1.99, "gain_max": 2.0, "gain_error_pct": 0.5}, abs=1e-6)


def reference(rows, res):
    """The deck's rule written again: slopes between neighbours of one DAC level and code."""
    slopes = []
    for a in counted(rows):
        above = [b for b in counted(rows) if rows[b][1:] == rows[a][1:] and rows[b][0] > rows[a][0] + 1e-3]
        if above:
            b = min(above, key=lambda index: rows[index][0])
            slopes.append((res[b] - res[a]) / (rows[b][0] - rows[a][0]))
    return {"gain_min": min(slopes), "gain_max": max(slopes),
            "gain_error_pct": 100 * max(abs(slope - 2) / 2 for slope in slopes)}


def test_the_worst_slope_wins_in_either_order(tmp_path):
    rows = schedule()
    ends = [k for k in counted(rows) if rows[k] in ((-0.8, -0.8, 8), (0.8, 0.8, 15))]
    assert len(ends) == 2
    # 8.4 mV over the 0.35 V step below the middle point is 1.2%, over the 0.8 V chord of code 1111 0.525%
    for big, small, error in ((ends[0], ends[1], 1.2), (ends[1], ends[0], 0.525)):
        res = ideal(rows)
        res[big] -= 8.4e-3
        res[small] += 3e-3
        figures, _ = run(tmp_path, rows, res)
        assert figures == pytest.approx(reference(rows, res), abs=1e-6)
        assert figures["gain_error_pct"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("which", ["counted", "precursor"])
def test_a_missing_residue_withholds_the_gain(tmp_path, which):
    rows = schedule()
    res = ideal(rows)
    found = [1] * len(rows)
    # a middle point whose precursor is not counted itself
    (middle,) = [k for k in counted(rows) if rows[k] == (0.05, 0.0, 8)]
    assert middle - 1 not in counted(rows)
    found[middle if which == "counted" else middle - 1] = 0
    figures, log = run(tmp_path, rows, res, found)
    assert figures == {}
    assert "gain withheld" in log


def test_a_lost_precursor_withholds_the_gain(tmp_path):
    rows = schedule()
    (middle,) = [k for k, row in enumerate(rows) if row == (0.05, 0.0, 8)]
    rows[middle - 1] = rows[middle]
    figures, log = run(tmp_path, rows, ideal(rows))
    assert figures == {}
    assert "slopes of 12" in log
