import re

import pytest

from spice_blocks import BENCHES, block, loop_answer, run, single, tian_loop

SPICE = BENCHES.parent / "spice"
LOOP = ["phase_margin_deg", "unity_gain_mhz", "dc_loop_gain_db"]


def device(text, name):
    """Nodes, model and parameters of one instance line."""
    line = re.search(rf"^{name} (.*)$", text, re.M | re.I).group(1)
    words = line.split()
    parameters = dict(word.split("=") for word in words if "=" in word)
    nodes = [word for word in words if "=" not in word]
    return nodes[:-1], nodes[-1], parameters


# stability: loop gain from a Tian probe
def loop_figures(tmp_path, gain, second_pole=10e6):
    figures, log = run(tmp_path, tian_loop(gain, 20e3, second_pole), block("stability.sp", "loop gain measurement"))
    return single(figures, LOOP), log


@pytest.mark.parametrize("gain, second_pole", [(300, 10e6), (300, 2e6), (1000, 2e6), (40, 10e6)])
def test_a_two_pole_loop_gives_its_margin(tmp_path, gain, second_pole):
    figures, log = loop_figures(tmp_path, gain, second_pole)
    gain_db, unity, margin = loop_answer(gain, 20e3, second_pole, 10.0)
    assert "Error" not in log, log
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["dc_loop_gain_db"] == pytest.approx(gain_db, abs=0.01)


def test_positive_feedback_gets_no_margin(tmp_path):
    figures, _ = loop_figures(tmp_path, -300)
    assert figures == {}


def test_a_loop_below_unity_gets_no_margin(tmp_path):
    figures, _ = loop_figures(tmp_path, 1.0)
    assert figures == {}


def test_the_probe_copy_matches_the_pair_device():
    bias = (SPICE / "bias.spice").read_text()
    deck = (BENCHES / "stability.sp").read_text()
    nodes, model, parameters = device(bias, "XMA1")
    assert nodes == ["AD1", "SENSE", "ATAIL", "VSS"]
    assert device(deck, "XA1") == (["xb.ad1", "probe", "xb.atail", "0"], model, parameters)
    assert device(deck, "VPRB")[0][:2] == ["probe", "xb.sense"]
    assert f"alter m.xb.xma1.m{model} m=1e-9" in deck
    assert re.search(r"^XB vdd 0 vrefp vrefn( \w+){6} bias$", deck, re.M)


# stage pins of the bias benches
@pytest.mark.parametrize("deck", ["stability.sp", "startup.sp"])
def test_the_bias_pins_are_the_stage_pins(deck):
    stage = (SPICE / "mdac_cmff.spice").read_text()
    text = (BENCHES / deck).read_text()
    for pins, diode, capacitor in (("XP", "XMRP", "XCRP"), ("XN", "XMRN", "XCRN")):
        _, diode_model, diode_parameters = device(stage, diode)
        _, capacitor_model, capacitor_parameters = device(stage, capacitor)
        for k in (1, 2, 3):
            nodes, model, parameters = device(text, f"{pins}{k}")
            assert (model, parameters) == (diode_model, diode_parameters)
            assert nodes[0] == nodes[1]
            capacitor_nodes, model, parameters = device(text, f"XC{pins[1]}{k}")
            assert (model, parameters) == (capacitor_model, capacitor_parameters)
            assert capacitor_nodes[0] == nodes[0]
            assert capacitor_nodes[1] == nodes[2 if pins == "XP" else 3]


# startup: smallest reference current
PROBES = [(copy, pin) for copy in ("xps", "xpf") for pin in range(1, 7)]


def startup_circuit(currents, missing=()):
    """Pins whose probes read currents[(copy, pin, window)] in the windows at 29 us and 129 us."""
    lines = []
    for copy in ("xps", "xpf"):
        lines.append(f".subckt {copy}_pins")
        for pin in range(1, 7):
            early = currents.get((copy, pin, 29), 10e-6)
            late = currents.get((copy, pin, 129), 10e-6)
            if (copy, pin) not in missing:
                lines.append(f"VM{pin} n{pin} 0 0")
            else:
                lines.append(f"R{pin} n{pin} 0 1k")
            lines.append(f"I{pin} 0 n{pin} pwl(0 0 28u {early!r} 31u {early!r} 32u {late!r} 130u {late!r})")
        lines += [".ends", f"{copy.upper()} {copy}_pins"]
    return "\n".join(lines)


def startup_figure(tmp_path, currents, missing=(), stop=None):
    control = block("startup.sp", "reference currents")
    if stop:
        control = control.replace("tran 20n 130u", f"tran 20n {stop}")
    figures, log = run(tmp_path, startup_circuit(currents, missing), control)
    return single(figures, ["iref_min_ua"]), log


def test_equal_currents_give_their_value(tmp_path):
    figures, log = startup_figure(tmp_path, {})
    assert "Error" not in log, log
    assert figures == pytest.approx({"iref_min_ua": 10.0}, abs=1e-3)


@pytest.mark.parametrize("copy, pin, window", [
    ("xps", 3, 129), ("xpf", 3, 129), ("xpf", 3, 29), ("xps", 1, 129), ("xps", 6, 129),
    ("xpf", 2, 29), ("xpf", 5, 129),
])
def test_the_smallest_pin_wins_wherever_it_is(tmp_path, copy, pin, window):
    # a second low pin elsewhere, higher than the smallest
    other = ("xpf", 4, 29) if (copy, pin, window) != ("xpf", 4, 29) else ("xps", 2, 129)
    figures, _ = startup_figure(tmp_path, {(copy, pin, window): 6.5e-6, other: 8e-6})
    assert figures == pytest.approx({"iref_min_ua": 6.5}, abs=1e-3)


def test_the_earlier_window_of_the_fast_copy_counts(tmp_path):
    figures, _ = startup_figure(tmp_path, {("xpf", 2, 29): 3e-6, ("xpf", 2, 129): 12e-6})
    assert figures == pytest.approx({"iref_min_ua": 3.0}, abs=1e-3)


def test_a_current_the_wrong_way_stays_negative(tmp_path):
    figures, _ = startup_figure(tmp_path, {("xps", 4, 129): -8e-6})
    assert figures == pytest.approx({"iref_min_ua": -8.0}, abs=1e-3)


def test_a_missing_probe_gives_no_figure(tmp_path):
    figures, _ = startup_figure(tmp_path, {}, missing=[("xps", 5)])
    assert figures == {}


def test_a_transient_that_stops_early_gives_no_figure(tmp_path):
    figures, _ = startup_figure(tmp_path, {}, stop="100u")
    assert figures == {}
