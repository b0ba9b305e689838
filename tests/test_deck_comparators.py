import pytest

from spice_blocks import block, run, single

VDD = 1.8
MODES = (0.8, 0.9, 1.0)
SHIFT = ["thr_shift_mv", "thr0_cm080_mv", "thr0_cm090_mv", "thr0_cm100_mv",
         "thr200_cm080_mv", "thr200_cm090_mv", "thr200_cm100_mv"]
FLASH = ["thr_err_max_mv"] + [f"thr_mv_f{k}" for k in range(1, 8)]


def threshold(values, mode):
    """Threshold in volts through the three common-mode points (mV), as an expression of mode."""
    low, middle, high = (value / 1000 for value in values)
    slope = (high - low) / 0.2
    bend = (high - 2 * middle + low) / 0.02
    return f"({middle!r} + {slope!r}*({mode} - 0.9) + {bend!r}*({mode} - 0.9)^2)"


def decision(name, plus, minus, limit, inverted=False):
    high, low = (0, VDD) if inverted else (VDD, 0)
    return f"B{name} {name} 0 v = (v({plus}) - v({minus}) > {limit}) ? {high} : {low}"


# strongarm_cm: sub-ADC comparator DH near +0.2 V and flash comparator F4 near 0 V
def shift_figures(tmp_path, dh, f4, inverted=False, missing=False):
    circuit = ["VSP sp 0 0.9", "VSN sn 0 0.9", "VFLP flp 0 0.9", "VFLN fln 0 0.9"]
    if not missing:
        circuit.append(decision("dh", "sp", "sn", threshold(dh, "(v(sp) + v(sn))/2"), inverted))
    circuit.append(decision("f4", "flp", "fln", threshold(f4, "(v(flp) + v(fln))/2")))
    figures, log = run(tmp_path, "\n".join(circuit), block("strongarm_cm.sp", "threshold search"))
    return single(figures, SHIFT), log


def expected_shift(dh, f4):
    figures = {"thr_shift_mv": max(max(dh) - min(dh), max(f4) - min(f4))}
    for mode, low, high in zip(("080", "090", "100"), f4, dh):
        figures[f"thr0_cm{mode}_mv"] = low
        figures[f"thr200_cm{mode}_mv"] = high
    return figures


@pytest.mark.parametrize("dh, f4", [
    ((198.0, 201.0, 206.0), (-1.0, 0.5, 2.0)),
    ((200.0, 202.0, 201.0), (3.0, -4.0, 1.0)),
    ((209.0, 203.0, 201.5), (-2.5, -2.0, 2.5)),
], ids=["dh_rising", "f4_dip", "dh_falling"])
def test_the_larger_shift_of_either_comparator_wins(tmp_path, dh, f4):
    figures, log = shift_figures(tmp_path, dh, f4)
    assert "Error" not in log, log
    assert figures == pytest.approx(expected_shift(dh, f4), abs=0.12)


@pytest.mark.parametrize("dh, f4", [((250.0, 200.0, 200.0), (0.0, 0.0, 0.0)), ((200.0, 200.0, 200.0), (0.0, 0.0, -45.0))])
def test_a_threshold_outside_the_search_gives_no_figure(tmp_path, dh, f4):
    figures, _ = shift_figures(tmp_path, dh, f4)
    assert figures == {}


def test_an_inverted_comparator_gives_no_figure(tmp_path):
    figures, _ = shift_figures(tmp_path, (200.0, 201.0, 202.0), (0.0, 1.0, 2.0), inverted=True)
    assert figures == {}


def test_a_missing_output_gives_no_figure(tmp_path):
    figures, _ = shift_figures(tmp_path, (200.0, 201.0, 202.0), (0.0, 1.0, 2.0), missing=True)
    assert figures == {}


# flash_thr: seven thresholds at (k - 4)*200 mV
def flash_figures(tmp_path, errors, missing=None):
    circuit = ["VFLP flp 0 0.9", "VFLN fln 0 0.9"]
    for k in range(1, 8):
        if k != missing:
            limit = (k - 4) * 0.2 + errors[k - 1] / 1000
            circuit.append(decision(f"f{k}", "flp", "fln", repr(limit)))
    figures, log = run(tmp_path, "\n".join(circuit), block("flash_thr.sp", "threshold search"))
    return single(figures, FLASH), log


@pytest.mark.parametrize("errors", [
    (3.0, -5.0, 1.0, 0.0, 2.0, -20.2, 4.0),
    (12.0, 3.0, -2.0, 1.5, 0.5, 6.0, -11.0),
    (-0.5, 9.0, 7.5, -9.5, 0.0, 2.0, 1.0),
], ids=["late_negative", "first_positive", "middle_negative"])
def test_the_largest_flash_error_wins_with_either_sign(tmp_path, errors):
    figures, log = flash_figures(tmp_path, errors)
    assert "Error" not in log, log
    expected = {"thr_err_max_mv": max(abs(error) for error in errors)}
    expected.update({f"thr_mv_f{k}": (k - 4) * 200 + errors[k - 1] for k in range(1, 8)})
    assert figures == pytest.approx(expected, abs=0.12)


def test_a_flash_threshold_outside_the_search_gives_no_figure(tmp_path):
    figures, _ = flash_figures(tmp_path, (0.0, 0.0, 60.0, 0.0, 0.0, 0.0, 0.0))
    assert figures == {}


def test_a_missing_flash_output_gives_no_figure(tmp_path):
    figures, _ = flash_figures(tmp_path, (0.0,) * 7, missing=5)
    assert figures == {}
