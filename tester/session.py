"""One ngspice session in shared-library mode, driven through ctypes."""

import ctypes
import ctypes.util
import os
import re
import shutil
from pathlib import Path

import numpy as np

LIBRARY_NAME = "libngspice.so"

ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line|^Undefined parameter|Unable to open|"
    r"cannot open|Too (few|many) parameters for subcircuit|no such vector|unknown subckt|"
    r"could not find a valid modelname")


class SimulationError(RuntimeError):
    pass


def library_path(program=None):
    """ngspice's shared library, looked for beside the ngspice program on the path.

    VINCA_NGSPICE_LIB names another library. The loader's own search comes last.
    """
    chosen = os.environ.get("VINCA_NGSPICE_LIB")
    if chosen:
        if not Path(chosen).is_file():
            raise SimulationError(f"VINCA_NGSPICE_LIB names no file: {chosen}")
        return chosen
    program = program or shutil.which("ngspice")
    if program:
        prefix = Path(program).resolve().parent.parent
        for folder in ("lib", "lib64"):
            candidate = prefix / folder / LIBRARY_NAME
            if candidate.is_file():
                return str(candidate)
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise SimulationError("no ngspice shared library beside the ngspice program or on the loader's path")


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_library = None


class Session:
    """Sends a deck and commands to ngspice and reads its vectors back.

    The library holds one circuit for the whole process, so there is one Session a process.
    """

    def __init__(self, log_path):
        global _library
        if _library is not None:
            raise SimulationError("ngspice is already loaded in this process")
        self.log = open(log_path, "w", buffering=1)
        self.lines = []
        self.exited = None
        self.started = False
        self._callbacks = (SEND_CHAR(self._on_char), SEND_STAT(lambda *args: 0),
                           CONTROLLED_EXIT(self._on_exit), BG_RUNNING(lambda *args: 0))
        _library = ctypes.CDLL(library_path())
        self.library = _library
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                  self._callbacks[3], None)
        self.command("set num_threads=1")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, on_quit, ident, user):
        self.exited = status
        return 0

    def _check(self, start, what):
        if self.exited is not None:
            raise SimulationError(f"ngspice exited (status {self.exited}) during {what}")
        bad = [line for line in self.lines[start:] if ERROR.search(line)]
        if bad:
            raise SimulationError(f"ngspice failed during {what}: {bad[0].strip()}")

    def command(self, text):
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self._check(start, text)
        if status != 0:
            raise SimulationError(f"ngspice refused '{text}' (status {status})")

    def load(self, deck):
        """Parse a deck given as text, with its title on the first line."""
        lines = deck.split("\n")
        if not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        status = self.library.ngSpice_Circ(array)
        self._check(start, "loading the deck")
        if status != 0:
            raise SimulationError(f"ngspice could not load the deck (status {status})")

    def vector(self, name, last=None):
        """A copy of a vector of the current plot, or of its last points."""
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.real or pointer.contents.length <= 0:
            raise SimulationError(f"no vector {name} in the current plot")
        info = pointer.contents
        data = np.ctypeslib.as_array(info.real, shape=(info.length,))
        return (data if last is None else data[-last:]).copy()

    def now(self):
        return float(self.vector("time", last=1)[0])

    def transient(self, step, stop, max_step, halt):
        """Start a transient and halt at the first point past halt seconds."""
        self.command("delete all")
        self.command(f"stop when time > {halt:.6e}")
        self.command(f"tran {step:.6e} {stop:.6e} 0 {max_step:.6e}")
        self.started = True
        self._check_halted(halt)

    def advance(self, halt):
        """Resume the halted transient up to the first point past halt seconds."""
        if not self.started:
            raise SimulationError("no transient to resume")
        self.command("delete all")
        self.command(f"stop when time > {halt:.6e}")
        self.command("resume")
        self._check_halted(halt)

    def _check_halted(self, halt):
        reached = self.now()
        if reached < halt:
            raise SimulationError(f"the transient ended at {reached:.4e} s, before {halt:.4e} s")

    def alter(self, source, volts):
        self.command(f"alter {source} dc = {volts:.9g}")

    def close(self):
        self.log.close()
