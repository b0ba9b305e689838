import numpy as np
import pytest

from tester.waves import Transfers, WaveformError, edges, read_word, transfer_checks, value_at

VDD = 1.8


def pulses(time, spans, level=VDD):
    values = np.zeros_like(time)
    for start, stop in spans:
        values[(time >= start) & (time < stop)] = level
    return values


def test_edges_find_both_directions_at_the_midpoint():
    time = np.linspace(0, 100e-9, 10001)
    values = pulses(time, [(10e-9, 20e-9), (50e-9, 60e-9)])
    rising, falling = edges(time, values, 0.3 * VDD, 0.7 * VDD)
    assert rising == pytest.approx([10e-9 - 5e-12, 50e-9 - 5e-12], abs=1e-12)
    assert falling == pytest.approx([20e-9 - 5e-12, 60e-9 - 5e-12], abs=1e-12)


def test_edges_ignore_a_wiggle_inside_the_band():
    time = np.linspace(0, 10, 11)
    values = np.array([0, 0, 1.0, 0.8, 1.0, 0.8, 1.8, 1.8, 0, 0, 0])
    rising, falling = edges(time, values, 0.54, 1.26)
    assert len(rising) == 1 and len(falling) == 1
    assert rising[0] == pytest.approx(5 + 0.1 / 1.0)
    assert falling[0] == pytest.approx(7.5)


def test_edges_reject_garbled_waveforms():
    with pytest.raises(WaveformError):
        edges([0, 1, 2], [0, 1], 0.3, 0.7)
    with pytest.raises(WaveformError):
        edges([0, 2, 1], [0, 1, 0], 0.3, 0.7)
    with pytest.raises(WaveformError):
        edges([0, 1, 2], [0, np.nan, 1], 0.3, 0.7)
    with pytest.raises(WaveformError):
        edges([0, 1, 2], [0, 1, 0], 0.7, 0.3)


def test_value_at_interpolates_and_refuses_outside():
    assert value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(WaveformError):
        value_at([0, 1, 2], [0, 10, 30], 2.5)


def test_read_word_takes_the_first_bit_as_lsb():
    time = np.array([0.0, 1.0])
    low, high = np.zeros(2), np.full(2, VDD)
    assert read_word(time, [high, low, low, low, low, low], 0.5, VDD) == 1
    assert read_word(time, [low, low, low, low, low, high], 0.5, VDD) == 32
    assert read_word(time, [high, low, high, low, low, high], 0.5, VDD) == 37


def test_read_word_rejects_a_bit_between_levels_and_no_bits():
    time = np.array([0.0, 1.0])
    with pytest.raises(WaveformError):
        read_word(time, [np.full(2, VDD / 2)] + [np.zeros(2)] * 5, 0.5, VDD)
    with pytest.raises(WaveformError):
        read_word(time, [], 0.5, VDD)
    with pytest.raises(WaveformError):
        read_word(time, [np.full(2, VDD)] * 6, 0.5, float("nan"))


def make_half(time, windows, overshoots, kicks, extra_z=(), late_en2=(), no_kick=(), drift=0.0):
    """One half over its windows: Z at +8 and +18 ns, KICK up at +8.5 ns, Y stepping by the kick.

    After the kick X sits 30 mV below Y, and then rises by drift until Z falls at +9 ns.
    """
    x = np.full_like(time, 0.6)
    y = np.full_like(time, 0.9)
    z_spans, kick_spans, en2_spans = [], [], []
    for index, ((start, end), overshoot, kick) in enumerate(zip(windows, overshoots, kicks)):
        z_spans += [(start + 8e-9, start + 9e-9), (start + 18e-9, start + 19e-9)]
        z_spans += [(start + 25e-9, start + 26e-9)] * (index in extra_z)
        if index not in no_kick:
            kick_spans.append((start + 8.5e-9, end))
        en2_spans.append((start + 8.5e-9, end if index in late_en2 else start + 18.5e-9))
        inside = (time >= start) & (time < end)
        coarse = inside & (time >= start + 5e-9) & (time < start + 8.5e-9)
        x[coarse] = 0.9 + overshoot
        kicked = inside & (time >= start + 8.5e-9)
        y[kicked] = 0.9 + kick
        x[kicked] = 0.87 + kick
        turning = inside & (time >= start + 8.5e-9) & (time < start + 9e-9)
        x[turning] += drift * (time[turning] - start - 8.5e-9) / 0.5e-9
        x[inside & (time >= start + 9e-9)] += drift
    return {"x": x, "y": y, "z": pulses(time, z_spans), "en2": pulses(time, en2_spans), "kick": pulses(time, kick_spans)}


WINDOWS = [(52e-9, 100e-9), (152e-9, 200e-9), (252e-9, 300e-9)]
TIME = np.linspace(0, 320e-9, 32001)


def test_transfer_checks_give_overshoot_and_kick_of_each_transfer():
    half = make_half(TIME, WINDOWS, [0.040, 0.020, 0.030], [0.070, 0.060, 0.080])
    found = transfer_checks(TIME, half, WINDOWS, VDD)
    assert found.transfers == 3 and found.faults == 0
    assert found.overshoots == pytest.approx([0.040, 0.020, 0.030], abs=1e-6)
    assert found.kicks == pytest.approx([0.070, 0.060, 0.080], abs=1e-6)
    assert found.overdrives == pytest.approx([0.030] * 3, abs=1e-6)
    # KICK rises at +8.5 ns and Z falls at +9 ns
    assert found.turns == pytest.approx([0.5e-9] * 3, abs=2e-11)


def test_overdrive_follows_x_rising_until_z_falls():
    half = make_half(TIME, WINDOWS, [0.04] * 3, [0.07] * 3, drift=0.012)
    found = transfer_checks(TIME, half, WINDOWS, VDD)
    assert found.faults == 0
    assert found.overdrives == pytest.approx([0.018] * 3, abs=2e-4)


def test_a_transfer_whose_z_never_falls_is_a_fault():
    half = make_half(TIME, WINDOWS, [0.04] * 3, [0.07] * 3)
    for start, _ in WINDOWS:
        half["z"][(TIME >= start + 9e-9) & (TIME < start + 18e-9)] = VDD
    found = transfer_checks(TIME, half, WINDOWS, VDD)
    assert found.faults == 3 and found.overshoots == []


def test_transfer_checks_count_each_kind_of_fault():
    for option in ({"extra_z": (1,)}, {"late_en2": (2,)}, {"no_kick": (0,)}):
        half = make_half(TIME, WINDOWS, [0.04] * 3, [0.07] * 3, **option)
        found = transfer_checks(TIME, half, WINDOWS, VDD)
        assert found.transfers == 3 and found.faults == 1, option
        assert len(found.overshoots) == len(found.kicks) == len(found.overdrives) == len(found.turns) == 2


def test_a_kick_that_stays_short_of_90_percent_is_a_fault():
    # window 0 kicks Y by 20 mV and KICK stops at 80%; its neighbour's full 70 mV kick must not stand in
    half = make_half(TIME, WINDOWS, [0.04] * 3, [0.02, 0.07, 0.07])
    start, end = WINDOWS[0]
    half["kick"][(TIME >= start) & (TIME < end) & (half["kick"] > 0)] = 0.8 * VDD
    found = transfer_checks(TIME, half, WINDOWS, VDD)
    assert found.faults == 1 and found.kicks == pytest.approx([0.07, 0.07], abs=1e-6)


def test_a_kick_that_rests_above_5_percent_is_a_fault():
    # KICK rests at 10% before window 1, so the overshoot must not be read back in window 0
    half = make_half(TIME, WINDOWS, [0.04, 0.02, 0.03], [0.07] * 3)
    half["kick"][(TIME >= WINDOWS[0][1]) & (TIME < WINDOWS[1][0] + 8.5e-9)] = 0.1 * VDD
    found = transfer_checks(TIME, half, WINDOWS, VDD)
    assert found.faults == 1 and found.overshoots == pytest.approx([0.04, 0.03], abs=1e-6)


def test_transfer_checks_need_every_probe():
    half = make_half(TIME, WINDOWS, [0.04] * 3, [0.07] * 3)
    del half["kick"]
    with pytest.raises(WaveformError):
        transfer_checks(TIME, half, WINDOWS, VDD)


def test_transfers_add_up():
    total = Transfers()
    total += Transfers(3, 1, [0.04, 0.02], [0.07, 0.06], [0.03, 0.04], [1e-9, 2e-9])
    total += Transfers(2, 2)
    assert (total.transfers, total.faults) == (5, 3)
    assert total.overshoots == [0.04, 0.02] and total.turns == [1e-9, 2e-9]
