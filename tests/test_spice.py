# ============================================================================
# test_spice.py    the ngspice runner and what voids a run
# ============================================================================

import pytest

from oshprim import spice

GOOD = "** good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"volts = $&v(a)\"\n.endc\n.end\n"


@pytest.mark.parametrize("line", [
    "Error: 3.47307e+199, 2 out of range for ^",
    "Warning: source stepping failed",
    "doAnalyses: TRAN:  Timestep too small",
    "Error: no such vector nonode",
    "tran simulation(s) aborted",
])
def test_failure_lines_void_a_run(line):
    assert spice.FAILURE.search(line)


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node xdut.xres.xra6.x0.x0.t2",
    "Warning: Dynamic gmin stepping failed",
    "Note: True gmin stepping completed",
    "error_pct = 0.25",
])
def test_recovered_warnings_do_not(line):
    assert not spice.FAILURE.search(line)


def test_clean_run_returns_its_output(tmp_path):
    assert "volts = 1" in spice.ngspice(GOOD, tmp_path)


def test_floating_node_fails(tmp_path):
    # every stepping fails on a node held only by capacitors, and the
    # transient operating point that ngspice falls back on is not trusted
    deck = GOOD.replace("v1 a 0 1\n", "v1 a 0 1\nc1 a b 1p\nc2 b c 1p\n")
    with pytest.raises(spice.SimulationError, match="source stepping failed"):
        spice.ngspice(deck, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        spice.ngspice(GOOD, tmp_path)

