import pytest

from spice_blocks import (block, crossing, difference, logic_wave, loop_answer, pwl, pwl_points, run, single,
                          tian_loop)

DECK = "zcd_offset.sp"
VDD = 1.8
STEPS = [1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 15, 20]
LOOP = ["zcd_az_gain_db", "zcd_az_ugf_mhz", "zcd_az_pm_deg"]
EDGES = ["zcd_offset_mv", "zcd_rise_mv", "zcd_fall_mv", "zcd_gap_mv", "zcd_delay_ns",
         "zcd_fall_delay_ns", "zcd_fall_od_mv"]
SETTLING = ["zcd_az_error_uv", "zcd_az_settle_ns"]
FINAL = 5e-3


# auto-zero loop
def loop_figures(tmp_path, gain, second_pole=800e6):
    figures, log = run(tmp_path, tian_loop(gain, 5e6, second_pole), block(DECK, "loop gain measurement"))
    return single(figures, LOOP), log


@pytest.mark.parametrize("gain, second_pole", [(100, 800e6), (100, 200e6), (30, 800e6)])
def test_a_two_pole_loop_gives_its_margin(tmp_path, gain, second_pole):
    figures, log = loop_figures(tmp_path, gain, second_pole)
    gain_db, unity, margin = loop_answer(gain, 5e6, second_pole, 1e6)
    assert "Error" not in log, log
    assert figures["zcd_az_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["zcd_az_ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["zcd_az_pm_deg"] == pytest.approx(margin, abs=0.3)


def test_positive_feedback_gets_no_margin(tmp_path):
    figures, _ = loop_figures(tmp_path, -100)
    assert figures == {}


def test_a_loop_below_unity_gets_no_margin(tmp_path):
    figures, _ = loop_figures(tmp_path, 0.5)
    assert figures == {}


# transient: a comparator model written as Z edges at known values of X - Y
def inputs():
    return pwl_points(DECK, "VX"), pwl_points(DECK, "VY")


def comparator(offset_up=2.8e-3, offset_down=-1.4e-3, fall=-4.4e-3, rise=3.1e-3, delay=1.1e-9,
               kick_delays=None, kick_z=None):
    """Z changes of a model ZCD.

    kick_delays gives, for each kick step, the time from the kick crossing to Z falling (None: Z stays
    high to the end of the transfer). kick_z replaces Z in every kick cycle by (time after the kick
    crossing, level) changes, for a ZCD that is late or stuck."""
    x, y = inputs()
    xy = difference(x, y)
    if kick_delays is None:
        kick_delays = [None] * 5 + [3.19e-9] * 7
    changes = [
        (crossing(xy, offset_up, 54e-9, 94e-9), VDD),
        (crossing(xy, offset_down, 154e-9, 194e-9), 0.0),
        (crossing(xy, 0, 253e-9, 263.19e-9) + 1e-9, VDD),
        (crossing(xy, fall, 265e-9, 295e-9), 0.0),
        (crossing(xy, 0, 353e-9, 363.19e-9) + delay, VDD),
        (crossing(xy, 0, 364.5e-9, 365e-9) + 1e-9, 0.0),
        (crossing(xy, rise, 367e-9, 397e-9), VDD),
        (398.8e-9, 0.0),
    ]
    for k in range(len(STEPS)):
        start = 450e-9 + 100e-9 * k
        kick = crossing(xy, 0, start + 14e-9, start + 16e-9)
        if kick_z is not None:
            for after, level in kick_z:
                changes.append((kick + after, level))
            continue
        changes.append((crossing(xy, 0, start + 3e-9, start + 13.19e-9) + 1e-9, VDD))
        late = kick_delays[k]
        changes.append((kick + late if late is not None else start + 48.8e-9, 0.0))
    return changes


def decay(time, end, sign=1):
    """Auto-zero error from 1 mV at the start of the phase to end after time seconds."""
    return [(0.1e-9, sign * 1e-3), (time, sign * end)]


def stored_waveform(shapes=None, transfer=None):
    """G2A for G2B at 0 V: FINAL plus the error of each auto-zero (shapes[k], times from the start of
    cycle k) and of each transfer; the last auto-zero ends exactly at FINAL."""
    shapes = shapes or {}
    transfer = transfer or {}
    points = [(0.0, FINAL + 3e-3)]
    for k in range(1, 16):
        start = 100e-9 * k
        default = decay(10e-9, 2e-6, 1 if k % 2 else -1) if k < 15 else decay(10e-9, 0.0)
        points += [(start + offset, FINAL + error) for offset, error in shapes.get(k, default)]
        level = FINAL + transfer.get(k, 3e-3)
        points += [(start + 48e-9, points[-1][1]), (start + 48.5e-9, level), (start + 99.9e-9, level)]
    return points


def settle_time(time, end):
    return time * (1e-3 - 10e-6) / (1e-3 - end)


def transient(tmp_path, changes=None, stored=None, g2b=True, load="65u", stop=None):
    x, y = inputs()
    changes = comparator() if changes is None else changes
    stored = stored or stored_waveform()
    circuit = [
        f"VDD vdd 0 {VDD}",
        f"VX x 0 {pwl(x)}",
        f"VY y 0 {pwl(y)}",
        f"VZ z 0 {pwl(logic_wave(changes, 1.6e-6))}",
        f"BZB zb 0 v = {VDD} - v(z)",
        f"VG2A xz.g2a 0 {pwl(stored)}",
        "VG2B xz.g2b 0 0" if g2b else "",
        "VDDZ vdd vddz 0",
        f"ILOAD vddz 0 pwl(0 200u 99n 200u 99.1n {load})",
    ]
    control = block(DECK, "transient measurements")
    if stop:
        control = control.replace("tran 0.02n 1600n", f"tran 0.02n {stop}")
    figures, log = run(tmp_path, "\n".join(circuit), control)
    return single(figures, EDGES + SETTLING + ["zcd_idd_ua"]), log


def test_a_known_comparator_is_read_edge_by_edge(tmp_path):
    figures, log = transient(tmp_path)
    assert "Error" not in log, log
    assert figures == pytest.approx({
        "zcd_offset_mv": 0.7, "zcd_rise_mv": 3.1, "zcd_fall_mv": -4.4, "zcd_gap_mv": 7.5,
        "zcd_delay_ns": 1.1, "zcd_fall_delay_ns": 3.19, "zcd_fall_od_mv": 6,
        "zcd_az_error_uv": 2.0, "zcd_az_settle_ns": 1e9 * settle_time(10e-9, 2e-6), "zcd_idd_ua": 65.0,
    }, abs=0.02)


def test_every_larger_step_must_fall(tmp_path):
    # 3 mV falls in time but 4 mV does not, so the answer is 5 mV
    delays = [None, None, 2e-9, 8e-9] + [3e-9] * 8
    figures, _ = transient(tmp_path, comparator(kick_delays=delays))
    assert figures["zcd_fall_od_mv"] == 5
    assert figures["zcd_fall_delay_ns"] == pytest.approx(3.0, abs=0.02)


def test_a_step_that_falls_after_five_ns_does_not_count(tmp_path):
    delays = [None] * 6 + [5.3e-9] + [4.7e-9] * 5
    figures, _ = transient(tmp_path, comparator(kick_delays=delays))
    assert figures["zcd_fall_od_mv"] == 8
    assert figures["zcd_fall_delay_ns"] == pytest.approx(4.7, abs=0.02)


@pytest.mark.parametrize("kick_z", [
    [(0.1e-9, VDD), (25e-9, 0.0)],
    [(0.1e-9, VDD), (33e-9, 0.0)],
    [],
], ids=["late_slow", "late_high", "stuck_low"])
def test_a_late_or_stuck_zcd_does_not_fall_in_time(tmp_path, kick_z):
    # Z low at every kick crossing: it cannot have fallen after the kick
    figures, _ = transient(tmp_path, comparator(kick_z=kick_z))
    assert "zcd_fall_od_mv" not in figures
    assert "zcd_fall_delay_ns" not in figures


def test_z_high_long_before_the_kick_still_counts(tmp_path):
    figures, _ = transient(tmp_path, comparator(kick_z=[(-3e-9, VDD), (2.5e-9, 0.0)]))
    assert figures["zcd_fall_od_mv"] == 1
    assert figures["zcd_fall_delay_ns"] == pytest.approx(2.5, abs=0.02)


def test_a_lagging_comparator_moves_its_thresholds_apart(tmp_path):
    changes = comparator(offset_up=-0.5e-3, offset_down=-2.5e-3, fall=-1.5e-3, rise=6.5e-3, delay=2.4e-9)
    figures, _ = transient(tmp_path, changes)
    assert figures["zcd_offset_mv"] == pytest.approx(-1.5, abs=0.02)
    assert figures["zcd_rise_mv"] == pytest.approx(6.5, abs=0.02)
    assert figures["zcd_fall_mv"] == pytest.approx(-1.5, abs=0.02)
    assert figures["zcd_gap_mv"] == pytest.approx(8.0, abs=0.02)
    assert figures["zcd_delay_ns"] == pytest.approx(2.4, abs=0.02)


def test_a_stuck_z_gives_no_edge_figure(tmp_path):
    figures, _ = transient(tmp_path, changes=[])
    assert not set(figures) & set(EDGES)
    assert set(figures) == set(SETTLING + ["zcd_idd_ua"])


@pytest.mark.parametrize("slow", [2, 13])
def test_the_slowest_and_largest_auto_zero_win_in_either_order(tmp_path, slow):
    largest = 15 - slow
    stored = stored_waveform({slow: decay(30e-9, 2e-6), largest: decay(10e-9, 7e-6, -1)})
    figures, _ = transient(tmp_path, stored=stored)
    assert figures["zcd_az_settle_ns"] == pytest.approx(1e9 * settle_time(30e-9, 2e-6), abs=0.02)
    assert figures["zcd_az_error_uv"] == pytest.approx(7.0, abs=0.02)


@pytest.mark.parametrize("shape, error", [
    (decay(10e-9, 20e-6), 20),
    (decay(10e-9, 2e-6) + [(47.9e-9, 15e-6)], 15),
], ids=["never_under", "back_over"])
def test_an_auto_zero_that_ends_over_ten_microvolts_has_not_settled(tmp_path, shape, error):
    figures, _ = transient(tmp_path, stored=stored_waveform({7: shape}))
    assert "zcd_az_settle_ns" not in figures
    assert figures["zcd_az_error_uv"] == pytest.approx(error, abs=0.02)


def test_an_error_under_ten_microvolts_throughout_settles_at_once(tmp_path):
    # cycle 3 follows a transfer that left 8 uV, so it has no crossing and takes no time
    stored = stored_waveform({3: [(0.1e-9, 6e-6), (47.9e-9, 1e-6)]}, {2: 8e-6})
    figures, _ = transient(tmp_path, stored=stored)
    assert figures["zcd_az_settle_ns"] == pytest.approx(1e9 * settle_time(10e-9, 2e-6), abs=0.02)
    assert figures["zcd_az_error_uv"] == pytest.approx(2.0, abs=0.02)


def test_a_missing_auto_zero_node_withholds_settling(tmp_path):
    figures, _ = transient(tmp_path, g2b=False)
    assert not set(figures) & set(SETTLING)


def test_the_supply_current_keeps_its_sign(tmp_path):
    figures, _ = transient(tmp_path, load="-40u")
    assert figures["zcd_idd_ua"] == pytest.approx(-40.0, abs=0.02)


def test_a_transient_that_stops_early_gives_no_current(tmp_path):
    figures, _ = transient(tmp_path, stop="1560n")
    assert "zcd_idd_ua" not in figures
    assert figures["zcd_az_settle_ns"] == pytest.approx(1e9 * settle_time(10e-9, 2e-6), abs=0.02)
