from types import SimpleNamespace

import pytest

from simulation import spice

RC_DECK = """rc behind a stepped source
v1 a 0 dc 0
r1 a b 50
c1 b 0 1p
.save v(b)
.end
"""


def test_stop_point_interrupt_is_expected():
    spice.check_batch(["3 : condition met: stop  when time > 2.78e-09",
                       "doAnalyses: Too many iterations without convergence", "", "tran simulation interrupted"],
                      ["resume"])


@pytest.mark.parametrize("output", [
    ["doAnalyses: pause requested", "simulation interrupted"],
    ["doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node b"],
    ["Error: no such vector v(c)"],
    ["4 : condition met: stop  when time > 3e-09", "simulation interrupted", "simulation interrupted"],
])
def test_failed_batches(output):
    with pytest.raises(spice.SpiceError):
        spice.check_batch(output, ["resume"])


def test_session_alters_a_source_between_stop_points(tmp_path):
    session = spice.Session(SimpleNamespace(folder=tmp_path), "rc", RC_DECK)
    try:
        session.command("stop when time > 1e-9", "tran 1p 100n 0 10p")
        assert session.measure("early", "find v(b) at=0.9e-9") == pytest.approx(0.0, abs=1e-9)
        session.command("alter v1 dc = 0.5", "delete all", "stop when time > 2e-9", "resume")
        assert session.measure("late", "find v(b) at=1.9e-9") == pytest.approx(0.5, rel=1e-4)
        with pytest.raises(spice.SpiceError):
            session.measure("ahead", "find v(b) at=5e-9")
    finally:
        cpu = session.close()
    assert cpu >= 0
    assert "late" in (tmp_path / "rc.log").read_text()


def test_session_error_raises(tmp_path):
    session = spice.Session(SimpleNamespace(folder=tmp_path), "rc", RC_DECK)
    try:
        with pytest.raises(spice.SpiceError):
            session.command("alter nothere dc = 1", "tran 1p 1n 0 10p", "print v(nothere)")
    finally:
        session.close()


def test_extraction_told_from_the_schematic_by_its_strongarms(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dfe_strongarm inp inn\n.ends\n.subckt dfe_phase inp inn\nxsap a b dfe_strongarm\n.ends\n")
    assert not spice.dfe_phase_extracted(netlist)
    netlist.write_text("* dfe_phase, extracted by Magic\n.subckt dfe_phase inp inn\nX0 a b c d nfet\n.ends dfe_phase\n")
    assert spice.dfe_phase_extracted(netlist)
    netlist.write_text(".subckt rx_bias iref\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no dfe_phase"):
        spice.dfe_phase_extracted(netlist)
