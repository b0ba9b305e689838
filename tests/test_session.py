from pathlib import Path

import numpy as np
import pytest

from tester.session import Session, SimulationError, library_path

CASES = Path(__file__).parent / "cases"
TAU = 1e-6


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    return Session(tmp_path_factory.mktemp("session") / "ngspice.log")


def test_halt_alter_resume_reads_the_exponential(session):
    session.load((CASES / "rc_step.sp").read_text())
    session.transient(10e-9, 10e-6, 10e-9, 1e-6)
    altered = session.now()
    assert 1e-6 < altered < 1.02e-6
    assert np.all(np.abs(session.vector("out")) < 1e-9)

    session.alter("vdrive", 1.0)
    session.advance(3e-6)
    time, out = session.vector("time"), session.vector("out")
    for at in (1.5e-6, 2e-6, 3e-6):
        expected = 1 - np.exp(-(at - altered) / TAU)
        assert np.interp(at, time, out) == pytest.approx(expected, rel=2e-3)

    session.alter("vdrive", 0.0)
    session.advance(4e-6)
    time, out = session.vector("time"), session.vector("out")
    assert np.interp(4e-6, time, out) < np.interp(3e-6, time, out)
    assert session.vector("time", last=3).shape == (3,)


def test_a_halt_past_the_end_fails(session):
    session.load((CASES / "rc_step.sp").read_text())
    with pytest.raises(SimulationError):
        session.transient(10e-9, 2e-6, 10e-9, 5e-6)


def test_a_missing_vector_or_command_fails(session):
    session.load((CASES / "rc_step.sp").read_text())
    session.transient(10e-9, 2e-6, 10e-9, 1e-6)
    with pytest.raises(SimulationError):
        session.vector("no_such_node")
    with pytest.raises(SimulationError):
        session.command("frobnicate now")


def test_a_garbled_deck_fails(session):
    with pytest.raises(SimulationError):
        session.load("garbled deck\nx1 a b missing_subcircuit\nr1 a 0 1k\nv1 b 0 1\n.end")


def test_a_second_session_in_one_process_is_refused(session, tmp_path):
    with pytest.raises(SimulationError):
        Session(tmp_path / "second.log")


def test_the_library_is_found_beside_the_program(monkeypatch, tmp_path):
    monkeypatch.delenv("VINCA_NGSPICE_LIB", raising=False)
    (tmp_path / "bin").mkdir()
    (tmp_path / "lib").mkdir()
    (tmp_path / "bin" / "ngspice").write_text("")
    (tmp_path / "lib" / "libngspice.so").write_text("")
    assert library_path(str(tmp_path / "bin" / "ngspice")) == str(tmp_path / "lib" / "libngspice.so")


def test_a_named_library_that_is_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("VINCA_NGSPICE_LIB", str(tmp_path / "none.so"))
    with pytest.raises(SimulationError):
        library_path()
