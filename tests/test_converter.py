from pathlib import Path

import pytest

from tester.converter import BenchError, Checks, Conditions, assemble, check_conditions, start_lines
from tester.waves import Transfers

CASE = Path(__file__).parent / "cases" / "deck"
HEADER = ".option seed=3\n.temp -40\n.param vdd=1.62\n"
NETLIST = "* listed cells\n.subckt leaf VDD VSS OUT\nrlisted VDD OUT 2k\n.ends\n"


def test_assemble_takes_the_listed_cell_and_not_the_schematic(tmp_path):
    deck = assemble(CASE, HEADER, NETLIST, tmp_path)
    lines = [line.strip().lower() for line in deck.split("\n")]
    assert "rlisted vdd out 2k" in lines
    assert "rschematic vdd out 1k" not in lines and "rinner a b 1k" not in lines
    assert sum(line.startswith(".subckt leaf") for line in lines) == 1
    assert sum(line.startswith(".subckt top") for line in lines) == 1
    assert not any(line.startswith(".lib") or line.startswith(".include") for line in lines)
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_assemble_lets_the_header_parameters_win(tmp_path):
    lines = assemble(CASE, HEADER, NETLIST, tmp_path).split("\n")
    params = [index for index, line in enumerate(lines) if line.startswith(".param vdd")]
    assert lines[params[-1]] == ".param vdd=1.62"
    assert params[-1] > lines.index(".param vdd=1.8")


def test_assemble_links_the_logic_image_into_the_run_folder(tmp_path):
    deck = assemble(CASE, HEADER, NETLIST, tmp_path)
    assert 'sim_args=["./logic.vvp"]' in deck
    assert (tmp_path / "logic.vvp").resolve() == (CASE / "image" / "logic.vvp").resolve()


def test_assemble_fails_without_the_logic_image_or_an_include(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "converter.sp").write_text((CASE / "benches" / "converter.sp").read_text())
    with pytest.raises(BenchError):
        assemble(root, HEADER, NETLIST, tmp_path)
    (root / "spice").mkdir()
    (root / "spice" / "top.spice").write_text("* top\n.subckt top VDD VSS OUT\n.ends\n")
    with pytest.raises(BenchError):
        assemble(root, HEADER, NETLIST, tmp_path)


def test_assemble_refuses_a_header_without_parameters(tmp_path):
    with pytest.raises(BenchError):
        assemble(CASE, ".option seed=3\n", NETLIST, tmp_path)


def test_checks_take_the_largest_overshoot_and_the_smallest_kick_and_overdrive():
    for order in (1, -1):
        checks = Checks()
        checks += Transfers(6, 1, [0.030, 0.045][::order], [0.072, 0.064][::order], [0.031, 0.022][::order],
                            [2.1e-9, 4.4e-9][::order])
        checks += Transfers(6, 2, [0.041], [0.080], [0.036], [3.0e-9])
        figures = checks.figures()
        assert figures["phase_faults"] == 3
        assert figures["os_coarse_mv"] == pytest.approx(45)
        assert figures["kick_mv"] == pytest.approx(64)
        assert figures["kick_od_mv"] == pytest.approx(22)
        assert figures["kick_turn_ns"] == pytest.approx(4.4)


@pytest.mark.parametrize("overdrive, excess", [(0.040, 64 - 1.25 * 45), (0.006, 6 - 5), (-0.003, -3 - 5)])
def test_kick_excess_is_the_smaller_of_kick_margin_and_overdrive_past_the_threshold(overdrive, excess):
    checks = Checks()
    checks += Transfers(2, 0, [0.045], [0.064], [overdrive], [1e-9])
    assert checks.figures()["kick_excess_mv"] == pytest.approx(excess)


def test_checks_without_a_sound_transfer_fail():
    with pytest.raises(BenchError):
        Checks().figures()
    checks = Checks()
    checks += Transfers(6, 6)
    with pytest.raises(BenchError):
        checks.figures()


def test_conditions_need_the_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert Conditions.from_environment().at_trim_point
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(BenchError):
        Conditions.from_environment()
    for vdd, temp in (("nan", "27"), ("1.8", "inf")):
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
        with pytest.raises(BenchError):
            Conditions.from_environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BenchError):
        Conditions.from_environment()


def test_start_lines_come_from_the_init_folder(monkeypatch, tmp_path):
    (tmp_path / ".spiceinit").write_text("* settings\nset ngbehavior=hsa\n\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert start_lines() == ["set ngbehavior=hsa", "set numdgt=10"]
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert "set ngbehavior=hsa" in start_lines()


NAN = float("nan")
LOG = ["Override trtol to 7 for xspice 'A' devices", "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000"]


def test_conditions_of_a_transient_pass_at_its_supply_and_temperature():
    check_conditions(LOG, [1.62, 1.62, 1.62], 1.62, -40)


@pytest.mark.parametrize("supply, vdd, temp", [([1.8, 1.8], 1.62, -40), ([1.62, 1.8], 1.62, -40),
                                               ([1.62, 1.62], 1.8, -40), ([1.62], 1.62, 27), ([1.62], 1.62, 40),
                                               ([1.62, NAN], 1.62, -40), ([NAN, 1.62], 1.62, -40),
                                               ([1.62], NAN, -40), ([1.62], 1.62, NAN)])
def test_conditions_of_a_transient_fail_at_another_supply_or_temperature(supply, vdd, temp):
    with pytest.raises(BenchError):
        check_conditions(LOG, supply, vdd, temp)


def test_conditions_of_a_transient_fail_without_a_log_line_or_supply():
    with pytest.raises(BenchError):
        check_conditions(LOG[:1], [1.62], 1.62, -40)
    with pytest.raises(BenchError):
        check_conditions(LOG, [], 1.62, -40)
    with pytest.raises(BenchError):
        check_conditions([LOG[0], "Doing analysis at TEMP = nan and TNOM = 27.000000"], [1.62], 1.62, -40)
