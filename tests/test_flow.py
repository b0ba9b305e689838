import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
STANDIN = PROJECT / "tests" / "cases" / "standin_adc.spice"

# The stand-in has an input offset of -7.3 mV at 1.8 V and 27 C, which moves by -20 mV/V and -0.04 mV/C,
# and each trim step above mid moves it by 2 mV. At 1.8 V and 27 C the transition lies at +7.3 mV before
# trim and the search ends at code 11, 1.3 mV. The code is held at the corners: at 1.62 V and -40 C the
# transition lies at +1.02 mV before trim and -4.98 mV after, at 1.98 V and 125 C at +14.82 and +8.82 mV.
# A trim searched at the corner's own supply and temperature would end at code 8 or 15 there.
# Its P half overshoots by 40 mV and kicks by 70 mV, its N half by 34.5 mV and 60 mV. X rises at 4 mV/ns
# after the kick, so 1 ns after KICK reaches 90% the overdrive is about 25.3 mV in the P half and 20.8 mV in
# the N half (KICK's step takes one 0.2 ns time point, so 90% comes about 0.18 ns after it). Z falls
# 0.5 ns after KICK in both halves.
TRANSFERS = {"phase_faults": 0, "os_coarse_mv": 40.0, "kick_mv": 60.0, "kick_od_mv": 20.8, "kick_turn_ns": 0.5,
             "kick_excess_mv": 60.0 - 1.25 * 40.0}
EXPECTED = {(1.8, 27): {"pretrim_mv": 7.3, "trimmed_mv": 1.3, "trim_code": 11},
            (1.62, -40): {"pretrim_mv": 1.02, "trimmed_mv": -4.98, "trim_code": 11},
            (1.98, 125): {"pretrim_mv": 14.82, "trimmed_mv": 8.82, "trim_code": 11}}


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    root = tmp_path_factory.mktemp("root")
    (root / "benches").mkdir()
    (root / "spice").mkdir()
    shutil.copy(PROJECT / "benches" / "converter.sp", root / "benches")
    shutil.copy(PROJECT / "benches" / "converter_core.inc", root / "benches")
    shutil.copy(STANDIN, root / "spice" / "vinca_adc.spice")
    (root / "rtl").symlink_to(PROJECT / "rtl")
    subprocess.run(["make", "-f", str(PROJECT / "mk" / "rtl.mk"), "rtl"], cwd=root, check=True, capture_output=True)
    return root


def run(root, tmp_path, module, vdd, temp, package=PROJECT):
    header = tmp_path / "header.spice"
    header.write_text(f"* header\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no listed cells\n")
    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": str(vdd),
                                "SIGNOFF_TEMP": str(temp), "SIGNOFF_CORNER": "test"}
    done = subprocess.run([sys.executable, "-m", module, "--root", str(root)], cwd=package, env=environment,
                          capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


@pytest.mark.parametrize("vdd, temp, cycles", [(1.8, 27, 29), (1.62, -40, 36), (1.98, 125, 36)])
def test_offset_on_the_standin(root, tmp_path, vdd, temp, cycles):
    done, figures = run(root, tmp_path, "tester.offset", vdd, temp)
    assert done.returncode == 0, done.stderr
    expected = EXPECTED[vdd, temp] | TRANSFERS
    assert set(figures) == {*expected, "cycles"}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.3), name
    assert figures["cycles"] == cycles
    assert len(done.stdout.strip().split("\n")) == len(figures)
    notes = re.findall(r"(?m)^transient \d+ at .*: (\S+) cycles, (\d+) transfers, (\d+) phase faults",
                       (tmp_path / "run" / "stdout.log").read_text())
    assert len(notes) == (1 if vdd == 1.8 else 2)
    assert sum(float(note[0]) for note in notes) == pytest.approx(cycles, abs=0.5)
    assert sum(int(note[2]) for note in notes) == figures["phase_faults"]


@pytest.mark.parametrize("vdd, temp", [(1.8, 27), (1.98, 125)])
def test_codes_on_the_standin(root, tmp_path, vdd, temp):
    done, figures = run(root, tmp_path, "tester.codes", vdd, temp)
    assert done.returncode == 0, done.stderr
    assert figures["max_error_lsb"] == 0
    assert figures["trim_code"] == 11
    assert figures["phase_faults"] == 0
    assert figures["cycles"] == {(1.8, 27): 30, (1.98, 125): 32}[vdd, temp]


def test_a_broken_converter_fails_without_figures(root, tmp_path):
    broken = tmp_path / "broken"
    shutil.copytree(root, broken, symlinks=True)
    text = (broken / "spice" / "vinca_adc.spice").read_text()
    (broken / "spice" / "vinca_adc.spice").write_text(text.replace(".subckt flash3", ".subckt flash_other"))
    done, figures = run(broken, tmp_path, "tester.offset", 1.8, 27)
    assert done.returncode != 0
    assert figures == {}
    assert "tester failed" in done.stderr


def test_a_trim_searched_at_the_corner_gives_another_code(root, tmp_path):
    package = tmp_path / "package"
    shutil.copytree(PROJECT / "tester", package / "tester")
    source = package / "tester" / "offset.py"
    text = source.read_text()
    assert "converter.run(TRIM_VDD, TRIM_TEMP," in text
    source.write_text("# Deliberate test bug: the trim search runs at the corner's supply and temperature.\n"
                      + text.replace("converter.run(TRIM_VDD, TRIM_TEMP,", "converter.run(conditions.vdd, conditions.temp,"))
    done, figures = run(root, tmp_path, "tester.offset", 1.62, -40, package)
    assert done.returncode == 0, done.stderr
    assert figures["trim_code"] == 8
    assert figures["trimmed_mv"] != pytest.approx(EXPECTED[1.62, -40]["trimmed_mv"], abs=0.3)
