import pytest

from spice_blocks import block, crossing, difference, logic_wave, pwl, pwl_points, run, single

DECK = "zcd_transfer.sp"
VDD = 1.8
KICK = 179.8e-9
FIGURES = ["zcd_coarse_ns", "zcd_kick_fall_ns", "zcd_fine_ns", "zcd_transfer_idd_ua"]


def inputs():
    x, y = pwl_points(DECK, "VX"), pwl_points(DECK, "VY")
    return x, y, difference(x, y)


def comparator(coarse=2.811e-9, kick_fall=3.082e-9, fine=3.682e-9):
    """Z of a model ZCD in both cycles, each delay from its own crossing; None leaves an edge out."""
    _, _, xy = inputs()
    changes = []
    for start in (0.0, 100e-9):
        if coarse is not None:
            changes.append((crossing(xy, 0, start + 70e-9, start + 77e-9) + coarse, VDD))
        if kick_fall is not None:
            changes.append((start + KICK + kick_fall, 0.0))
        if fine is not None:
            changes.append((crossing(xy, 0, start + 84e-9, start + 99.8e-9) + fine, VDD))
        changes.append((start + 99.9e-9, 0.0))
    return changes


def figures_of(tmp_path, changes, load="65u", stop=None):
    x, y, _ = inputs()
    circuit = "\n".join([
        f"VDD vdd 0 {VDD}",
        f"VX x 0 {pwl(x)}",
        f"VY y 0 {pwl(y)}",
        f"VZ z 0 {pwl(logic_wave(changes, 200e-9))}",
        "VDDZ vdd vddz 0",
        f"ILOAD vddz 0 pwl(0 300u 99n 300u 99.1n {load})",
    ])
    control = block(DECK, "edge measurements")
    if stop:
        control = control.replace("tran 0.02n 200n", f"tran 0.02n {stop}")
    figures, log = run(tmp_path, circuit, control)
    return single(figures, FIGURES), log


def test_known_delays_are_read_from_their_own_edges(tmp_path):
    figures, log = figures_of(tmp_path, comparator())
    assert "Error" not in log, log
    assert figures == pytest.approx({"zcd_coarse_ns": 2.811, "zcd_kick_fall_ns": 3.082, "zcd_fine_ns": 3.682,
                                     "zcd_transfer_idd_ua": 65.0}, abs=0.01)


def test_unequal_delays_stay_with_their_edges(tmp_path):
    figures, _ = figures_of(tmp_path, comparator(coarse=1.2e-9, kick_fall=4.4e-9, fine=0.7e-9), load="-20u")
    assert figures == pytest.approx({"zcd_coarse_ns": 1.2, "zcd_kick_fall_ns": 4.4, "zcd_fine_ns": 0.7,
                                     "zcd_transfer_idd_ua": -20.0}, abs=0.01)


def test_a_coarse_edge_after_the_kick_gives_no_kick_fall(tmp_path):
    # Z rises 1.2 ns into the kick and falls 6 ns after it started
    _, _, xy = inputs()
    changes = comparator(coarse=None, kick_fall=None)
    late = crossing(xy, 0, 170e-9, 177e-9)
    changes += [(KICK + 1.2e-9, VDD), (KICK + 6e-9, 0.0)]
    figures, _ = figures_of(tmp_path, changes)
    assert "zcd_kick_fall_ns" not in figures
    assert figures["zcd_coarse_ns"] == pytest.approx(1e9 * (KICK + 1.2e-9 - late), abs=0.01)


def test_a_stuck_z_gives_no_delay(tmp_path):
    figures, _ = figures_of(tmp_path, [])
    assert set(figures) == {"zcd_transfer_idd_ua"}


def test_a_z_that_never_falls_gives_no_kick_fall_or_fine_edge(tmp_path):
    figures, _ = figures_of(tmp_path, comparator(kick_fall=None, fine=None))
    assert set(figures) == {"zcd_coarse_ns", "zcd_transfer_idd_ua"}


def test_a_transient_that_stops_early_gives_no_current(tmp_path):
    figures, _ = figures_of(tmp_path, comparator(), stop="195n")
    assert "zcd_transfer_idd_ua" not in figures
    assert "zcd_fine_ns" not in figures
