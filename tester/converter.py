"""The whole converter in ngspice: deck, corner, pipelined transients and transfer checks."""

import math
import multiprocessing
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import waves
from .search import MID_TRIM, TRIM_BITS, Scheduler, SearchError
from .session import Session, SimulationError

PERIOD = 100e-9
# a longer step lets ngspice cross a whole ZCD event (first Z pulse 1.5 to 1.7 ns) and lose a fine phase
MAX_STEP = 0.2e-9
APPLY = 10e-9
READ = 8e-9
LATENCY = 3
WARMUP = 2
MAX_SLOTS = 120
INPUT_CM = 0.9
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
BENCH = "benches/converter.sp"
WORD_NODES = [f"d{bit}" for bit in range(6)]
STAGES = {"xs1": "ph2", "xs2": "ph1", "xs3": "ph2"}
PHASE_RISE = {"ph1": 2e-9, "ph2": 52e-9}
HIGH_TIME = 48e-9
PROBES = ["x", "y", "z", "en2", "kick"]
KICK_MARGIN = 1.25
# largest |falling threshold| of the ZCD after a coarse overshoot, held by the zcd_offset bench's own row
FALL_THRESHOLD_BOUND = 5e-3
SUPPLY_NODE = "supply_source"


def probe_name(stage, probe, side):
    """The net of a stage's mdac_cmff probe inside the converter bench, such as xadc.xs1.xmdac.zp."""
    return f"xadc.{stage}.xmdac.{probe}{side}"


class BenchError(RuntimeError):
    pass


@dataclass
class Conditions:
    corner: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; the tester runs under signoff, or with these set by hand")
        try:
            vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise BenchError(f"garbled supply or temperature: {error}") from None
        if not (math.isfinite(vdd) and math.isfinite(temp)):
            raise BenchError(f"garbled supply or temperature: {vdd} V, {temp} C")
        return cls(os.environ.get("SIGNOFF_CORNER", "?"), vdd, temp, Path(os.environ["SIGNOFF_DIR"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))

    @property
    def at_trim_point(self):
        return abs(self.vdd - TRIM_VDD) < 1e-6 and abs(self.temp - TRIM_TEMP) < 1e-6


def _subckt_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def _inline(path, skip, seen=()):
    """The lines of a deck with its includes read in, less the subcircuits in skip and any kit .lib."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path}")
    if path.resolve() in seen:
        raise BenchError(f"{path} includes itself")
    lines, depth = [], 0
    for line in path.read_text().split("\n"):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and (depth or (len(words) > 1 and words[1].lower() in skip)):
            depth += 1
            continue
        if depth:
            depth -= first == ".ends"
            continue
        if first in (".include", ".inc"):
            if len(words) < 2:
                raise BenchError(f"{path}: an .include without a file")
            lines += _inline(path.parent / words[1].strip("'\""), skip, (*seen, path.resolve()))
        elif first == ".lib":
            if not re.search(r"libs\.tech|sky130\.lib\.spice", line):
                raise BenchError(f"{path}: '{line.strip()}' is not the kit's model library")
        elif first == ".end":
            continue
        else:
            lines.append(line)
    return lines


def assemble(root, header, netlist, folder, bench=BENCH):
    """Header, listed cells and bench as one deck; the header's parameters are repeated last so they win."""
    root, folder = Path(root), Path(folder)
    body = _inline(root / bench, _subckt_names(netlist))
    text = "\n".join(body[1:])

    def link(match):
        target = root / match[1]
        if not target.is_file():
            raise BenchError(f"no {target}; build it first (make rtl)")
        place = folder / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target.resolve())
        return f'"./{place.name}"'

    text = re.sub(r'"\$ROOT/([^"]+)"', link, text)
    if "$ROOT" in text:
        text = text.replace("$ROOT", str(root.resolve()))
    parameters = [line for line in header.split("\n") if line.lower().startswith(".param")]
    if not parameters:
        raise BenchError("the header sets no parameters")
    return "\n".join(["* vinca converter", header, netlist, text, *parameters, ".end"])


class Checks(waves.Transfers):
    """Transfer checks of a whole run, and the figures drawn from them."""

    def figures(self):
        if not self.transfers:
            raise BenchError("no transfer was checked")
        if not self.overshoots:
            raise BenchError("no transfer had a sound kick, so there is no overshoot to give")
        overshoot, kick, overdrive = max(self.overshoots), min(self.kicks), min(self.overdrives)
        # K must exceed the coarse overshoot at X by 25%, and the overdrive after the kick must pass the
        # ZCD's falling threshold, so the smaller of the two excesses is >= 0
        excess = min(kick - KICK_MARGIN * overshoot, overdrive - FALL_THRESHOLD_BOUND)
        return {"phase_faults": self.faults, "os_coarse_mv": overshoot * 1e3, "kick_mv": kick * 1e3,
                "kick_od_mv": overdrive * 1e3, "kick_excess_mv": excess * 1e3, "kick_turn_ns": max(self.turns) * 1e9}


class Converter:
    """The converter at one corner and mismatch sample.

    Every transient runs in a child process with its own ngspice, because the Icarus co-simulation
    cannot start a second analysis in one process (a second tran or reset leaves it without ports, and it
    can hang). The mismatch draw still holds across the transients, since ngspice draws it from the
    header's seed whenever it parses the deck, at any supply and temperature.
    """

    def __init__(self, conditions, root="."):
        self.conditions = conditions
        self.checks = Checks()
        self.simulated = 0.0
        self.runs = 0
        folder = conditions.folder
        folder.mkdir(parents=True, exist_ok=True)
        self.deck = assemble(Path(root), conditions.header.read_text(), conditions.netlist.read_text(), folder)
        (folder / "converter_deck.sp").write_text(self.deck)

    def run(self, vdd, temp, searches):
        """One continuous transient at a supply and temperature, through which the searches run."""
        self.runs += 1
        log = self.conditions.folder / f"ngspice_{self.runs}.log"
        loaded = (self.conditions.vdd, self.conditions.temp)
        context = multiprocessing.get_context("fork")
        receiver, sender = context.Pipe(duplex=False)
        child = context.Process(target=_transient, args=(sender, self.deck, self.conditions.folder, log, loaded, vdd, temp, searches))
        child.start()
        sender.close()
        try:
            message = receiver.recv()
        except EOFError:
            message = ("failed", "SimulationError", f"the simulation process died; see {log}")
        child.join()
        if message[0] != "done":
            raise {"SimulationError": SimulationError, "SearchError": SearchError,
                   "WaveformError": waves.WaveformError}.get(message[1], BenchError)(message[2])
        _, results, checks, simulated = message
        self.checks += checks
        self.simulated += simulated

        # this transient's share, for the run log
        print(f"transient {self.runs} at {vdd:g} V and {temp:g} C: {simulated / PERIOD:.2f} cycles, "
              f"{checks.transfers} transfers, {checks.faults} phase faults, "
              f"overshoot {max(checks.overshoots, default=0) * 1e3:.4f} mV, "
              f"kick {min(checks.kicks, default=0) * 1e3:.4f} mV, "
              f"overdrive {min(checks.overdrives, default=0) * 1e3:.4f} mV, "
              f"turn {max(checks.turns, default=0) * 1e9:.4f} ns", flush=True)
        return results

    def figures(self):
        return self.checks.figures() | {"cycles": int(round(self.simulated / PERIOD))}


def start_lines():
    """ngspice's start-up settings. The shared library reads no .spiceinit from SPICE_USERINIT_DIR, so we send them."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and (Path(folder) / ".spiceinit").is_file():
        lines = (Path(folder) / ".spiceinit").read_text().split("\n")
        return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]
    return ["set ngbehavior=hsa", "set ng_nomodcheck"]


def _transient(sender, deck, folder, log, loaded, vdd, temp, searches):
    try:
        os.chdir(folder)
        session = Session(log)
        for line in start_lines():
            session.command(line)
        session.load(deck)
        if (vdd, temp) != loaded:
            session.command(f"alterparam vdd={vdd:g}")
            session.command("reset")
            session.command(f"option temp={temp:g}")
        transient = Transient(session, vdd, temp)
        results = Scheduler(transient, LATENCY, WARMUP, MAX_SLOTS).run(searches)
        sender.send(("done", results, transient.transfer_checks(), transient.now()))
    except Exception as error:
        sender.send(("failed", type(error).__name__, str(error)))
    finally:
        sender.close()


def check_conditions(lines, supply, vdd, temp):
    """Fails unless ngspice's log gives temp and the supply source's node stays at vdd."""
    seen = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", "\n".join(lines))]
    if not seen or not abs(seen[-1] - temp) <= 0.01:
        raise BenchError(f"the transient ran at {seen[-1] if seen else '?'} C, not {temp:g} C")
    supply = [float(value) for value in supply]
    if not supply:
        raise BenchError("no supply voltage was saved")
    # a NaN compares false both ways, so it has to fail the test rather than pass it
    wrong = [value for value in supply if not abs(value - vdd) <= 1e-4]
    if wrong:
        worst = max(wrong, key=lambda value: abs(value - vdd) if math.isfinite(value) else math.inf)
        raise BenchError(f"the transient ran at a {worst:.4g} V supply, not {vdd:g} V")


class Transient:
    """The pipeline interface of one continuous transient: slot n applies its input APPLY after n periods."""

    def __init__(self, session, vdd, temp):
        self.session = session
        self.vdd, self.temp = vdd, temp
        self.started = False
        self.set_input(0.0, MID_TRIM)

    def set_input(self, volts, trim):
        self.session.alter("vinp", INPUT_CM + volts / 2)
        self.session.alter("vinn", INPUT_CM - volts / 2)
        for bit in range(TRIM_BITS):
            self.session.alter(f"vtrim{bit}", self.vdd if trim >> bit & 1 else 0.0)
        self.present = (volts, trim)

    def advance(self, slot):
        halt = slot * PERIOD + APPLY
        if not self.started:
            first = len(self.session.lines)
            self.session.transient(0.1e-9, (MAX_SLOTS + LATENCY + 2) * PERIOD, MAX_STEP, halt)
            self.started = True
            check_conditions(self.session.lines[first:], self.session.vector(SUPPLY_NODE), self.vdd, self.temp)
        else:
            self.session.advance(halt)
        if slot < LATENCY:
            return None
        return self.word(slot - LATENCY)

    def apply(self, request):
        if request is not None and request != self.present:
            self.set_input(*request)

    def word(self, sample):
        at = (sample + LATENCY) * PERIOD + READ
        last = 4000
        time = self.session.vector("time", last=last)
        if time[0] > at:
            last = None
            time = self.session.vector("time")
        bits = [self.session.vector(node, last=last) for node in WORD_NODES]
        return waves.read_word(time, bits, at, self.vdd)

    def now(self):
        return self.session.now()

    def transfer_checks(self):
        return pipeline_checks(self.session.vector("time"), self.session.vector, self.vdd, WARMUP * PERIOD)


def pipeline_checks(time, vector, vdd, first):
    """Transfer checks of both halves of every stage, over the transfers that start at first or later.

    vector(name) gives the waveform of a probe such as xadc.xs1.xmdac.zp on the same time points.
    """
    end_time = time[-1]
    found = waves.Transfers()
    for stage, phase in STAGES.items():
        starts = [PHASE_RISE[phase] + k * PERIOD for k in range(int(end_time / PERIOD) + 1)]
        windows = [(start, start + HIGH_TIME) for start in starts
                   if start >= first and start + HIGH_TIME + 1e-9 <= end_time]
        for side in "pn":
            half = {probe: vector(probe_name(stage, probe, side)) for probe in PROBES}
            found += waves.transfer_checks(time, half, windows, vdd)
    return found


def print_figures(figures, stream=None):
    stream = stream or sys.stdout
    for name, value in figures.items():
        if isinstance(value, int):
            stream.write(f"{name} = {value}\n")
        else:
            stream.write(f"{name} = {value:.4f}\n")
    stream.flush()
