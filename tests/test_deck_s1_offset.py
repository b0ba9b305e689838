import re

import pytest

from spice_blocks import block, logic_wave, pwl, run, single

DECK = "s1_offset.sp"
FIGURES = ["pretrim_mv", "step_mv", "pretrim_trim_point_mv", "trim_code", "trimmed_mv", "phase_faults"]
SAVE = "save vdd temper_probe voutp voutn xdut.zp xdut.zn xdut.en2p xdut.en2n"
TRIM_VDD, TRIM_TEMP = 1.8, 27.0
STOP = 300e-9
ENDED = "s1_offset sequence ended"
WITHHELD = re.compile(r"(?m)^s1_offset withheld: (\d+) transients ran away from their supply or temperature$")


# stage model: residue linear in trim code, supply and temperature
class Stage:
    def __init__(self, crossing=6.5, slope=3e-3, supply=0.02, drift=-5e-5, pins=0.0):
        """Residue of slope volts a code, zero at code `crossing` at 1.8 V and 27 C. A trim pin driven high
        but away from the supply adds pins times its error."""
        self.crossing, self.slope, self.supply, self.drift = crossing, slope, supply, drift
        self.pins = pins

    def residue(self, code, vdd=TRIM_VDD, temp=TRIM_TEMP):
        return self.slope * (code - self.crossing) + self.supply * (vdd - TRIM_VDD) + self.drift * (temp - TRIM_TEMP)

    def lines(self):
        bits = " + ".join(f"{1 << bit}*u(v(trim{bit}) - v(vdd)/2)" for bit in range(4))
        return [
            f"BCODE code 0 V = {bits}",
            f"BRES res 0 V = {self.slope!r}*(v(code) - {self.crossing!r}) + {self.supply!r}*(v(vdd) - {TRIM_VDD})"
            f" + {self.drift!r}*(temper - {TRIM_TEMP})"
            + "".join(f" + {self.pins!r}*u(v(trim{bit}) - v(vdd)/2)*(v(trim{bit}) - v(vdd))" for bit in range(4)),
        ]


def search(stage):
    """The production sign search at 1.8 V and 27 C: MSB first, a trial kept while its residue is below zero."""
    code = 0
    for bit in (8, 4, 2, 1):
        if stage.residue(code | bit) < 0:
            code |= bit
    return code


def answer(stage, vdd, temp, faults=0):
    """Offsets are input-referred, so +1 mV of offset is -2 mV of residue."""
    code = search(stage)
    return {
        "pretrim_mv": -1e3 * stage.residue(8, vdd, temp) / 2,
        "step_mv": 1e3 * stage.slope / 2,
        "pretrim_trim_point_mv": -1e3 * stage.residue(8) / 2,
        "trim_code": code,
        "trimmed_mv": -1e3 * stage.residue(code, vdd, temp) / 2,
        "phase_faults": faults,
    }


# ZCD output and EN2 of each half in the three transfers
def transfer(start, z_rises=(4e-9, 16e-9), en2_low=40e-9):
    z = []
    for rise in z_rises:
        z += [(start + rise, 1.8), (start + rise + 6e-9, 0.0)]
    return z, [(start + 1e-9, 1.8), (start + en2_low, 0.0)]


def halves(read_p=None, read_n=None, second_p=None):
    """Changes of zp, zn, en2p and en2n. read_* and second_* are keywords of transfer() for the read
    (third) transfer and the second one."""
    waves = {}
    for half, read, second in (("p", read_p, second_p), ("n", read_n, None)):
        z, en2 = [], []
        for k, options in enumerate([{}, second or {}, read or {}]):
            more_z, more_en2 = transfer(51e-9 + 100e-9 * k, **options)
            z += more_z
            en2 += more_en2
        waves[f"z{half}"], waves[f"en2{half}"] = z, en2
    return waves


def circuit(stage, vdd, temp, waves=None, gated=(), drop=(), probe="temper"):
    """Synthetic stage at the corner. Nodes in gated take their waves from `waves` while trim0 is high and
    the fault-free ones otherwise. Nodes in drop are left out."""
    waves = waves or halves()
    nodes = {
        "vdd": ["VDD vdd 0 {vdd}"],
        "temper_probe": [f"BTEMPER temper_probe 0 V = {probe}"],
        "voutp": ["BOUTP voutp 0 V = 0.9 + v(res)/2"],
        "voutn": ["BOUTN voutn 0 V = 0.9 - v(res)/2"],
    }
    for node, changes in waves.items():
        if node in gated:
            nodes[f"xdut.{node}"] = [
                f"VQUIET_{node} quiet_{node} 0 {pwl(logic_wave(halves()[node], STOP))}",
                f"VFAULT_{node} fault_{node} 0 {pwl(logic_wave(changes, STOP))}",
                f"B{node} {node} 0 V = v(quiet_{node}) + u(v(trim0) - v(vdd)/2)*(v(fault_{node}) - v(quiet_{node}))",
            ]
        else:
            nodes[f"xdut.{node}"] = [f"V{node} {node} 0 {pwl(logic_wave(changes, STOP))}"]
    lines = [f".param vdd={vdd!r}", f".temp {temp!r}", "VT3 trim3 0 {vdd}", "VT2 trim2 0 0", "VT1 trim1 0 0",
             "VT0 trim0 0 0", *stage.lines()]
    inside = [".subckt phases vdd trim0"]
    for node, body in nodes.items():
        if node not in drop:
            (inside if node.startswith("xdut.") else lines).extend(body)
    return "\n".join(lines + inside + [".ends", "XDUT vdd trim0 phases"])


def measure(tmp_path, stage, vdd=1.62, temp=-40.0, **options):
    control = SAVE + "\n" + block(DECK, "offset measurement")
    figures, log = run(tmp_path, circuit(stage, vdd, temp, **options), control)
    return single(figures, FIGURES), log


# figures
def test_a_known_stage_gives_its_offsets_code_and_step(tmp_path):
    # at 1.62 V and -40 C the residue is 3 mV a code from -19.75 mV at code 0, at 1.8 V and 27 C from -19.5 mV
    figures, log = measure(tmp_path, Stage())
    assert "Error" not in log, log
    assert ENDED in log
    assert figures == pytest.approx({
        "pretrim_mv": -2.125, "step_mv": 1.5, "pretrim_trim_point_mv": -2.25, "trim_code": 6,
        "trimmed_mv": 0.875, "phase_faults": 0,
    }, abs=1e-6)


@pytest.mark.parametrize("vdd, temp", [(1.98, 125.0), (1.8, 125.0), (1.62, 27.0), (1.8, -40.0)])
def test_the_search_runs_at_the_trim_point_and_the_code_is_held_at_the_corner(tmp_path, vdd, temp):
    # 30 mV/V and -80 uV/C move the residue by up to four codes away from the trim point
    stage = Stage(crossing=9.3, slope=2.4e-3, supply=0.03, drift=-8e-5)
    figures, log = measure(tmp_path, stage, vdd, temp)
    assert "Error" not in log, log
    assert figures == pytest.approx(answer(stage, vdd, temp), abs=1e-6)


@pytest.mark.parametrize("vdd, temp", [(1.98, 125.0), (1.62, -40.0)])
def test_every_code_is_driven_at_the_supply_of_its_step(tmp_path, vdd, temp):
    # a high trim pin 0.18 V off its supply would move the residue by 90 mV
    stage = Stage(crossing=5.5, pins=0.5)
    figures, log = measure(tmp_path, stage, vdd, temp)
    assert "Error" not in log, log
    assert figures == pytest.approx(answer(stage, vdd, temp), abs=1e-6)


def test_at_the_trim_point_the_search_reuses_the_corner_reads(tmp_path):
    stage = Stage(crossing=5.2)
    figures, log = measure(tmp_path, stage, TRIM_VDD, TRIM_TEMP)
    assert "Error" not in log, log
    assert figures == pytest.approx(answer(stage, TRIM_VDD, TRIM_TEMP), abs=1e-6)
    assert figures["trim_code"] == 5
    assert re.search(r"(?m)^step 3: code 8, .* read at step 0$", log)
    assert re.search(r"(?m)^step 7: code 5, .* read at step 6$", log)
    assert log.count("Initial Transient Solution") == 6


@pytest.mark.parametrize("crossing, code", [(-3.0, 0), (0.4, 0), (1.6, 1), (14.2, 14), (15.3, 15), (21.0, 15)])
def test_codes_at_both_ends_of_the_trim(tmp_path, crossing, code):
    stage = Stage(crossing=crossing)
    figures, log = measure(tmp_path, stage)
    assert "Error" not in log, log
    assert search(stage) == code
    assert figures == pytest.approx(answer(stage, 1.62, -40.0), abs=1e-6)


@pytest.mark.parametrize("offset_mv", [4.0, -4.0])
def test_the_offset_is_minus_half_the_residue(tmp_path, offset_mv):
    # no supply or temperature term: a residue of -2x mV at code 1000 everywhere
    stage = Stage(crossing=8 + 2 * offset_mv / 3, supply=0, drift=0)
    figures, _ = measure(tmp_path, stage)
    assert figures["pretrim_mv"] == pytest.approx(offset_mv, abs=1e-6)
    assert figures["pretrim_trim_point_mv"] == pytest.approx(offset_mv, abs=1e-6)


def test_a_trim_that_lowers_the_residue_gives_a_negative_step(tmp_path):
    # every trial from 1000 down keeps its negative residue, so the search runs to 1111
    stage = Stage(crossing=4.0, slope=-2e-3)
    figures, log = measure(tmp_path, stage)
    assert "Error" not in log, log
    assert figures["step_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert figures == pytest.approx(answer(stage, 1.62, -40.0), abs=1e-6)
    assert figures["trim_code"] == 15


# phase faults
EVERY_READ_FAULT = {
    "third_z_p": {"read_p": {"z_rises": (4e-9, 16e-9, 30e-9)}},
    "third_z_n": {"read_n": {"z_rises": (4e-9, 16e-9, 30e-9)}},
    "one_z_n": {"read_n": {"z_rises": (4e-9,)}},
    "en2_high_p": {"read_p": {"en2_low": 47.8e-9}},
    "en2_high_n": {"read_n": {"en2_low": 47.8e-9}},
}


@pytest.mark.parametrize("fault", EVERY_READ_FAULT)
@pytest.mark.parametrize("crossing, transients", [(6.5, 8), (8.5, 7), (21.0, 7)])
def test_a_faulted_read_is_counted_in_every_transient_run(tmp_path, fault, crossing, transients):
    # step 7 reuses the corner read of code 1000 or 1111 and runs only for other codes
    stage = Stage(crossing=crossing)
    figures, log = measure(tmp_path, stage, waves=halves(**EVERY_READ_FAULT[fault]))
    assert "Error" not in log, log
    assert figures == pytest.approx(answer(stage, 1.62, -40.0, transients), abs=1e-6)


def test_six_transients_run_at_the_trim_point(tmp_path):
    figures, _ = measure(tmp_path, Stage(), TRIM_VDD, TRIM_TEMP, waves=halves(**EVERY_READ_FAULT["third_z_p"]))
    assert figures["phase_faults"] == 6


@pytest.mark.parametrize("crossing, transients", [(6.5, 2), (7.5, 3)])
def test_only_the_faulted_transients_are_counted(tmp_path, crossing, transients):
    # the fault comes with trim bit 0: code 1111, the last trial, and step 7 when the code found is odd
    waves = halves(read_n={"z_rises": (4e-9, 16e-9, 30e-9)})
    figures, _ = measure(tmp_path, Stage(crossing=crossing), waves=waves, gated=["zn"])
    assert figures["phase_faults"] == transients


@pytest.mark.parametrize("options", [
    {"second_p": {"z_rises": (4e-9, 16e-9, 30e-9)}},
    {"read_p": {"en2_low": 47.2e-9}},
], ids=["third_z_before_the_read", "en2_low_just_before_the_read"])
def test_a_clean_read_has_no_fault(tmp_path, options):
    figures, _ = measure(tmp_path, Stage(), waves=halves(**options))
    assert figures["phase_faults"] == 0


# supply and temperature
@pytest.mark.parametrize("options, transients", [
    ({"probe": "-40"}, 4),
    ({"probe": "temper + 0.5*u(v(trim0) - v(vdd)/2)"}, 2),
], ids=["stuck_at_the_corner", "half_a_degree_off_with_bit_0"])
def test_a_transient_at_the_wrong_temperature_withholds_the_figures(tmp_path, options, transients):
    figures, log = measure(tmp_path, Stage(), **options)
    assert figures == {}
    assert [int(count) for count in WITHHELD.findall(log)] == [transients]
    assert ENDED in log


def test_a_supply_that_stays_at_the_corner_withholds_the_figures(tmp_path):
    text = circuit(Stage(), 1.62, -40.0).replace("VDD vdd 0 {vdd}", "VDD vdd 0 1.62")
    figures, log = run(tmp_path, text, SAVE + "\n" + block(DECK, "offset measurement"))
    assert single(figures, FIGURES) == {}
    assert [int(count) for count in WITHHELD.findall(log)] == [4]


# missing nodes
@pytest.mark.parametrize("node", ["voutp", "voutn", "temper_probe", "xdut.zp", "xdut.zn", "xdut.en2p", "xdut.en2n"])
def test_a_missing_node_gives_no_figure(tmp_path, node):
    figures, log = measure(tmp_path, Stage(), drop=[node])
    assert figures == {}
    assert re.search(r"(?m)^s1_offset withheld: [1-8] transients lacked a node", log)
    assert ENDED in log
