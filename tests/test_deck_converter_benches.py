import pytest

from spice_blocks import block, logic_wave, pwl, run, single

VDD = 1.8


# power: supply and reference power from 100 to 900 ns
def power_figures(tmp_path, load, references=(30e-6, 20e-6, 15e-6), stop=None, without=None):
    """references: currents out of VCM and VREFP and into VREFN."""
    common, positive, negative = references
    circuit = [
        f"vsupply supply_source 0 {VDD}",
        "rsupply supply_source vdd 1",
        f"iload vdd 0 {pwl(load)}",
        "vcm_source vcm 0 0.9",
        f"icm vcm 0 {common!r}",
        "vrefp_source refp 0 1.3",
        f"irefp refp 0 {positive!r}",
        "vrefn_source refn 0 0.5",
        f"irefn 0 refn {negative!r}",
    ]
    circuit = [line for line in circuit if not (without and line.startswith(without))]
    control = block("power.sp", "power measurement")
    if stop:
        control = control.replace("tran 0.1n 900n", f"tran 0.1n {stop}")
    figures, log = run(tmp_path, "\n".join(circuit), control)
    return single(figures, ["supply_mw", "power_mw"]), log


# 0.2 mA before 100 ns is left out; 0.5 mA with 1 mA from 300 to 400 ns averages 0.5625 mA
LOAD = [(0, 0.2e-3), (99e-9, 0.2e-3), (99.1e-9, 0.5e-3), (300e-9, 0.5e-3), (300.1e-9, 1e-3),
        (399.9e-9, 1e-3), (400e-9, 0.5e-3), (900e-9, 0.5e-3)]


def test_supply_and_reference_power_add_with_their_signs(tmp_path):
    figures, log = power_figures(tmp_path, LOAD)
    assert "Error" not in log, log
    references = 0.9 * 30e-6 + 1.3 * 20e-6 - 0.5 * 15e-6
    assert figures == pytest.approx({"supply_mw": 1.8 * 0.5625, "power_mw": 1.8 * 0.5625 + 1e3 * references},
                                    abs=1e-4)


def test_reference_currents_are_weighted_by_their_own_levels(tmp_path):
    figures, _ = power_figures(tmp_path, LOAD, references=(0.0, 0.0, 100e-6))
    assert figures["power_mw"] == pytest.approx(1.8 * 0.5625 - 0.05, abs=1e-4)
    figures, _ = power_figures(tmp_path, LOAD, references=(100e-6, 0.0, 0.0))
    assert figures["power_mw"] == pytest.approx(1.8 * 0.5625 + 0.09, abs=1e-4)


def test_a_transient_that_stops_early_gives_no_power(tmp_path):
    figures, _ = power_figures(tmp_path, LOAD, stop="600n")
    assert figures == {}


@pytest.mark.parametrize("source", ["vsupply", "vrefn_source"])
def test_a_missing_source_gives_no_power(tmp_path, source):
    figures, _ = power_figures(tmp_path, LOAD, without=source)
    assert figures == {}


# cm3: residue common mode at the end of eight stage-3 transfers
SAMPLES = [100e-9 * k + 299.5e-9 for k in range(1, 9)]


def residue(modes, differences, stop=1100e-9):
    """O3P and O3N PWL points holding each common mode and difference for 20 ns around its sample."""
    plus, minus = [(0.0, 0.9)], [(0.0, 0.9)]
    for time, mode, difference in zip(SAMPLES, modes, differences):
        plus += [(time - 10e-9, mode + difference / 2), (time + 10e-9, mode + difference / 2)]
        minus += [(time - 10e-9, mode - difference / 2), (time + 10e-9, mode - difference / 2)]
    return plus + [(stop, 0.9)], minus + [(stop, 0.9)]


def cm_figures(tmp_path, modes, stop=None, minus_node=True):
    differences = [0.7, -0.5, 0.3, -0.1, 0.1, -0.3, 0.5, -0.7]
    plus, minus = residue(modes, differences)
    circuit = [f"VO3P xadc.o3p 0 {pwl(plus)}"]
    if minus_node:
        circuit.append(f"VO3N xadc.o3n 0 {pwl(minus)}")
    control = block("cm3.sp", "common-mode measurement")
    if stop:
        control = control.replace("tran 0.1n 1100n", f"tran 0.1n {stop}")
    figures, log = run(tmp_path, "\n".join(circuit), control)
    return single(figures, ["cm_max_v", "cm_min_v"]), log


@pytest.mark.parametrize("modes", [
    [0.91, 0.95, 0.88, 0.90, 0.92, 0.86, 0.90, 0.93],
    [0.87, 0.90, 0.92, 0.91, 0.89, 0.93, 0.97, 0.885],
], ids=["high_early", "high_late"])
def test_the_common_mode_extremes_are_found_in_either_order(tmp_path, modes):
    figures, log = cm_figures(tmp_path, modes)
    assert "Error" not in log, log
    assert figures == pytest.approx({"cm_max_v": max(modes), "cm_min_v": min(modes)}, abs=1e-4)


def test_a_transient_that_stops_early_gives_no_common_mode(tmp_path):
    figures, _ = cm_figures(tmp_path, [0.9] * 8, stop="900n")
    assert figures == {}


def test_a_missing_output_gives_no_common_mode(tmp_path):
    figures, _ = cm_figures(tmp_path, [0.9] * 8, minus_node=False)
    assert figures == {}


# wakeup: samples before the first code 40 that stays right
def wakeup_figures(tmp_path, codes, stop=None):
    circuit = []
    for bit in range(6):
        changes = []
        for k, code in enumerate(codes):
            time = (k + 3) * 100e-9 + 8e-9
            changes += [(time - 40e-9, VDD * (code >> bit & 1)), (time + 40e-9, 0.0)]
        circuit.append(f"VD{bit} d{bit} 0 {pwl(logic_wave(changes, 1520e-9))}")
    control = block("wakeup.sp", "wake-up count")
    if stop:
        control = control.replace("tran 0.1n 1520n", f"tran 0.1n {stop}")
    figures, log = run(tmp_path, "\n".join(circuit), control)
    return single(figures, ["wake_cycles"]), log


@pytest.mark.parametrize("codes, wake", [
    ([0, 0, 5, 8, 40, 40, 40, 40, 40, 40, 40, 40], 4),
    ([40, 40, 41, 40, 40, 32, 40, 40, 40, 40, 40, 40], 6),
    ([5, 40, 40, 40, 40, 40, 40, 40, 40, 40, 40, 40], 1),
    ([0, 0, 0, 0, 0, 0, 0, 0, 0, 40, 40, 40], 9),
])
def test_the_first_right_code_that_stays_is_counted(tmp_path, codes, wake):
    figures, log = wakeup_figures(tmp_path, codes)
    assert "Error" not in log, log
    assert figures == {"wake_cycles": wake}


@pytest.mark.parametrize("codes", [
    [0] * 10 + [40, 40],
    [40] * 11 + [8],
    [5] * 12,
], ids=["two_right", "last_wrong", "reversed_bits"])
def test_no_lasting_right_code_gives_no_count(tmp_path, codes):
    figures, _ = wakeup_figures(tmp_path, codes)
    assert figures == {}


def test_a_transient_that_stops_early_gives_no_count(tmp_path):
    figures, _ = wakeup_figures(tmp_path, [0, 0, 40] + [40] * 9, stop="1200n")
    assert figures == {}
