import numpy as np
import pytest

from tester.converter import BenchError, HIGH_TIME, PERIOD, PHASE_RISE, STAGES
from tester.postrun import check, probe_names, read_probes, stop_time

VDD = 1.8
END = 5 * PERIOD


def half_waves(time, phase, overshoot, kick, z_edges=2):
    """One half with a clean transfer in every window of its phase: KICK at 10 ns, Z pulses before and after."""
    x = np.full_like(time, 0.8)
    y = np.full_like(time, 0.9 - kick)
    z = np.zeros_like(time)
    en2 = np.zeros_like(time)
    kick_wave = np.zeros_like(time)
    for cycle in range(int(END / PERIOD)):
        start = PHASE_RISE[phase] + cycle * PERIOD
        kick_at = start + 10e-9
        during = (time >= start) & (time < start + HIGH_TIME)
        x[during & (time < kick_at)] = 0.9 - kick + overshoot
        y[during & (time >= kick_at)] = 0.9
        kick_wave[during & (time >= kick_at)] = VDD
        for edge in range(z_edges):
            at = start + 9e-9 + edge * 10e-9
            z[(time >= at) & (time < at + 2e-9)] = VDD
        en2[(time >= kick_at) & (time < start + 25e-9)] = VDD
    return {"x": x, "y": y, "z": z, "en2": en2, "kick": kick_wave}


def write(path, overshoots=None, z_edges=None, last=END):
    time = np.linspace(0, END, 20001)
    time = time[time <= last]
    columns = {}
    for stage, phase in STAGES.items():
        for side in "pn":
            key = f"{stage}{side}"
            waves = half_waves(time, phase, (overshoots or {}).get(key, 0.02), 0.07, (z_edges or {}).get(key, 2))
            for probe, values in waves.items():
                columns[f"xadc.{stage}.xmdac.{probe}{side}"] = values
    names = probe_names()
    table = np.column_stack([time] + [columns[name] for name in names])
    header = " ".join(["time"] + [f"v({name})" for name in names])
    np.savetxt(path, table, header=header, comments="")


def test_clean_transfers_give_the_overshoot_and_kick(tmp_path):
    write(tmp_path / "p.txt")
    figures = check(tmp_path / "p.txt", VDD, 2 * PERIOD, END)
    assert figures["phase_faults"] == 0
    assert figures["os_coarse_mv"] == pytest.approx(20, abs=0.5)
    assert figures["kick_mv"] == pytest.approx(70, abs=0.5)


@pytest.mark.parametrize("worst", ["xs1p", "xs3n"])
def test_the_largest_overshoot_wins_wherever_it_is(tmp_path, worst):
    write(tmp_path / "p.txt", overshoots={worst: 0.045, "xs2p": 0.03})
    assert check(tmp_path / "p.txt", VDD, 2 * PERIOD, END)["os_coarse_mv"] == pytest.approx(45, abs=0.5)


def test_a_third_zcd_edge_is_a_fault(tmp_path):
    write(tmp_path / "p.txt", z_edges={"xs2n": 3})
    figures = check(tmp_path / "p.txt", VDD, 2 * PERIOD, END)
    # stage 2 transfers in PH1 at 202, 302 and 402 ns, all inside the checked span
    assert figures["phase_faults"] == 3


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(BenchError):
        check(tmp_path / "none.txt", VDD, 2 * PERIOD, END)
    (tmp_path / "bad.txt").write_text("time v(a)\n0 1\n1 x\n2 3\n")
    with pytest.raises(BenchError):
        read_probes(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("time v(xadc.xs1.xmdac.xp)\n0 1\n1 1\n2 1\n")
    with pytest.raises(BenchError):
        check(tmp_path / "short.txt", VDD, 2 * PERIOD, END)


@pytest.mark.parametrize("overshoot, excess", [(0.02, 70 - 25), (0.06, 70 - 75)])
def test_kick_excess_is_the_kick_less_one_and_a_quarter_overshoots(tmp_path, overshoot, excess):
    write(tmp_path / "p.txt", overshoots={"xs1p": overshoot})
    assert check(tmp_path / "p.txt", VDD, 2 * PERIOD, END)["kick_excess_mv"] == pytest.approx(excess, abs=0.7)


@pytest.mark.parametrize("last", [312e-9, 260e-9])
def test_a_file_cut_short_fails(tmp_path, last):
    write(tmp_path / "p.txt", last=last)
    with pytest.raises(BenchError, match="before the transient"):
        check(tmp_path / "p.txt", VDD, 2 * PERIOD, END)


def test_the_stop_time_comes_from_the_command_line():
    assert stop_time(["--until", "1100"]) == pytest.approx(1100e-9)
    for arguments in ([], ["--until"], ["--until", "nan"], ["--until", "150"], ["--till", "900"]):
        with pytest.raises(BenchError):
            stop_time(arguments)
