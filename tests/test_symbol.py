# ============================================================================
# test_symbol.py    xschem symbol and testbench of ptat_bias
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from oshprim import bench, spice, symbol
from oshprim.symbol import SymbolError

ROOT      = Path(__file__).resolve().parents[1]
SYMBOLS   = ROOT / "symbols"
NETLIST   = ROOT / "build" / "spice" / "ptat_bias.spice"
TEMP      = 27.0
RUN       = Path("spec") / "supply" / f"tt_temp_{TEMP:.1f}"

# a diode alone at the measured current against the testbench's IOUT0
DIODE_TOLERANCE = 0.001     # V


def _symbol_text():
    return (SYMBOLS / symbol.SYMBOL).read_text()


# ----------------------------------------------------------------------------
# Committed files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", [symbol.SYMBOL, symbol.TESTBENCH])
def test_files_name_their_generator(name):
    first = (SYMBOLS / name).read_text().splitlines()[:3]
    assert first[0].startswith("v {xschem version=")
    assert "written by oshprim/symbol.py" in first[1]


def test_pins_follow_the_cell_ports():
    assert symbol.check_pins(_symbol_text(), NETLIST.read_text()) == ["VDD", "VSS", "IOUT0", "IOUT1",
                                                                      "IOUT2", "IOUT3"]


def test_generator_refuses_ports_in_another_order(tmp_path):
    netlist = tmp_path / "ptat_bias.spice"
    netlist.write_text(NETLIST.read_text().replace("IOUT0 IOUT1", "IOUT1 IOUT0", 1))
    assert symbol.main(["--out", str(tmp_path / "out"), "--ports", str(netlist)]) == 1
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------------------
# Pin check
# ----------------------------------------------------------------------------
def _pin_line(text, name):
    return next(line for line in text.splitlines() if line.startswith("B 5 ") and f"name={name} " in line)


def test_missing_pin_fails():
    text = _symbol_text()
    with pytest.raises(SymbolError, match="no pin IOUT2"):
        symbol.check_pins(text.replace(_pin_line(text, "IOUT2") + "\n", ""), NETLIST.read_text())


@pytest.mark.parametrize("first, second", [("IOUT1", "IOUT2"), ("VDD", "VSS")])
def test_swapped_pins_fail(first, second):
    text = _symbol_text()
    one, two = _pin_line(text, first), _pin_line(text, second)
    swapped = text.replace(one, "\0").replace(two, one).replace("\0", two)
    with pytest.raises(SymbolError, match="pin [12345] of the symbol"):
        symbol.check_pins(swapped, NETLIST.read_text())


def test_extra_pin_fails():
    text = _symbol_text()
    line = _pin_line(text, "IOUT3")
    with pytest.raises(SymbolError, match="IOUT4 is no port"):
        symbol.check_pins(text.replace(line, line + "\n" + line.replace("IOUT3", "IOUT4")), NETLIST.read_text())


@pytest.mark.parametrize("old, new, words", [
    ("name=IOUT1 dir=out", "name=IOUT1 dir=inout", "pin IOUT1"),
    ("name=IOUT3 dir=out current=source", "name=IOUT3 dir=out", "pin IOUT3"),
    ("name=VDD dir=in", "name=VDD dir=out current=source", "pin VDD"),
])
def test_outputs_and_only_outputs_source_current(old, new, words):
    text = _symbol_text()
    assert old in text
    with pytest.raises(SymbolError, match=words):
        symbol.check_pins(text.replace(old, new), NETLIST.read_text())


def test_garbled_pin_or_port_line_fails():
    text = _symbol_text()
    line = _pin_line(text, "IOUT0")
    with pytest.raises(SymbolError, match="is no pin"):
        symbol.check_pins(text.replace(line, line.replace(" 117.5", " x")), NETLIST.read_text())
    with pytest.raises(SymbolError, match="0 .subckt lines"):
        symbol.check_pins(text, NETLIST.read_text().replace(".subckt ptat_bias", ".subckt ptat_core"))


# ----------------------------------------------------------------------------
# Instance line
# ----------------------------------------------------------------------------
PLAIN = "** sch_path: tb.sch\nxdut VDD GND IOUT0 IOUT1 IOUT2 IOUT3 ptat_bias\n.end\n"


def test_instance_line_gives_its_nets():
    assert symbol.instance_nets(PLAIN) == ["VDD", "GND", "IOUT0", "IOUT1", "IOUT2", "IOUT3"]


@pytest.mark.parametrize("netlist, words", [
    (PLAIN + ".subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3\n.ends\n", "of its own"),
    (PLAIN.replace("xdut VDD", "*  xdut -  ptat_bias  IS MISSING !!!!\n* VDD"), "0 lines"),
    (PLAIN.replace("IOUT3 ptat_bias", "IOUT3 nokit_bias"), "calls nokit_bias"),
])
def test_wrong_instance_line_fails(netlist, words):
    with pytest.raises(SymbolError, match=words):
        symbol.instance_nets(netlist)


# ----------------------------------------------------------------------------
# Current comparison
# ----------------------------------------------------------------------------
SUPPLY = [1.0, 1.0, 1.0, 1.0]


def test_currents_within_the_limit_pass():
    assert symbol.check_currents([1.0009, 1.0, 0.9995, 1.0], SUPPLY) == ("IOUT0", pytest.approx(9e-4))


@pytest.mark.parametrize("ours", [[1.0011, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 0.9989]])
def test_current_just_past_the_limit_fails(ours):
    with pytest.raises(SymbolError, match="more than 0.1 %"):
        symbol.check_currents(ours, SUPPLY)


@pytest.mark.parametrize("ours, worst", [([1.0008, 1.0, 1.0, 0.9997], "IOUT0"),
                                         ([1.0003, 1.0, 1.0, 0.9992], "IOUT3")])
def test_worst_output_is_picked_in_either_order(ours, worst):
    output, difference = symbol.current_difference(ours, SUPPLY)
    assert (output, difference) == (worst, pytest.approx(8e-4))


@pytest.mark.parametrize("ours", [
    [1.0, 1.0, 1.0],
    [1.0, 1.0, 1.0, 1.0, 1.0],
    [1.0, float("nan"), 1.0, 1.0],
    [1.0, None, 1.0, 1.0],
    [1.0, "1.0", 1.0, 1.0],
    [1.0, 1.0, -1.0, 1.0],
    [1.0, 1.0, 1.0, True],
])
def test_missing_or_garbled_current_fails(ours):
    with pytest.raises(SymbolError):
        symbol.check_currents(ours, SUPPLY)
    with pytest.raises(SymbolError):
        symbol.check_currents(SUPPLY, ours)


@pytest.mark.parametrize("printed", [
    "supply_current_ua = 7.66\n",
    "output_current_ua = 0.99\n" * 3,
    "output_current_ua = 0.99\n" * 3 + "output_current_ua = 0.9.9\n",
])
def test_missing_or_garbled_printed_current_fails(printed):
    with pytest.raises(SymbolError):
        symbol.output_currents(printed)


# ----------------------------------------------------------------------------
# xschem netlist on the extracted cell
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def supply_run(tmp_path_factory):
    """The supply bench through signoff at tt, 27 C, and the folder of its run."""
    out = tmp_path_factory.mktemp("supply")
    done = subprocess.run(["signoff", "sim", "signoff/ptat_bias.toml", "supply", "--corner", "tt",
                           "--at", f"temp={TEMP:g}", "--out", str(out), "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "Extracted netlists" in log, log
    folder = out / RUN
    return symbol.output_currents((folder / "command.log").read_text()), folder


@pytest.fixture(scope="module")
def xschem_netlist(tmp_path_factory):
    """The committed testbench netlisted by xschem in batch with the kit's xschemrc."""
    work = tmp_path_factory.mktemp("xschem")
    home = work / "home"
    (home / ".xschem").mkdir(parents=True)
    out = work / "netlist"
    out.mkdir()
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"

    # without its own .xschem folder in HOME, xschem can exit 1 and write no netlist
    environment = {**os.environ, "HOME": str(home), "XSCHEM_USER_LIBRARY_PATH": str(SYMBOLS)}
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                           "--tcl", "set undo_type memory", "-o", str(out), str(SYMBOLS / symbol.TESTBENCH)],
                          cwd=work, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    netlist = out / "ptat_bias_tb.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return netlist.read_text()


def test_xschem_netlists_the_symbol_as_a_call(xschem_netlist):
    assert symbol.instance_nets(xschem_netlist) == ["VDD", "GND", "IOUT0", "IOUT1", "IOUT2", "IOUT3"]
    assert re.search(r"^XM0 (\S+) \1 GND GND sky130_fd_pr__nfet_01v8_lvt L=3 W=1 ", xschem_netlist, re.M)
    assert re.search(r"^\.lib \S+/libs\.tech/combined/sky130\.lib\.spice tt$", xschem_netlist, re.M)


@pytest.fixture(scope="module")
def testbench_run(xschem_netlist, supply_run, tmp_path_factory):
    """Figures of the xschem netlist run as the supply bench is, and its deck."""
    _, folder = supply_run
    work = tmp_path_factory.mktemp("testbench")
    deck = bench.with_params(xschem_netlist, {"temp_c": TEMP})
    figures = bench.run(deck, folder / "header.spice", (folder / "restored" / "netlist.spice").read_text(),
                        work, (symbol.CURRENT_FIGURE,), rails=True)
    return figures, (work / "run.sp").read_text()


def test_testbench_currents_match_the_supply_bench(testbench_run, supply_run):
    figures, deck = testbench_run
    supply, _ = supply_run
    print(f"testbench {figures[symbol.CURRENT_FIGURE]} uA, supply bench {supply} uA, "
          f"IOUT0 at {figures['output0_voltage_v']} V")

    # the kit's model line is left to the header
    assert not re.search(r"^\.lib\b", deck, re.M | re.I)
    symbol.check_currents(figures[symbol.CURRENT_FIGURE], supply)


def test_flat_resistor_is_caught(xschem_netlist, supply_run, tmp_path):
    supply, folder = supply_run
    deck = bench.with_params(xschem_netlist, {"temp_c": TEMP})
    figures = bench.run(deck, folder / "header.spice", (folder / "cells.spice").read_text(),
                        tmp_path, (symbol.CURRENT_FIGURE,), rails=True)
    print(f"flat xhigh_po: {figures[symbol.CURRENT_FIGURE]} uA")
    with pytest.raises(SymbolError, match="more than 0.1 %"):
        symbol.check_currents(figures[symbol.CURRENT_FIGURE], supply)


def test_output0_voltage_matches_the_diode_alone(testbench_run, supply_run, tmp_path):
    figures, _ = testbench_run
    _, folder = supply_run
    diode = "\n".join([
        "** diode-connected nfet_01v8_lvt at the IOUT0 current",
        f".include {folder / 'header.spice'}",
        "xm0 d d 0 0 sky130_fd_pr__nfet_01v8_lvt l=3 w=1 nf=1",
        f"iforce 0 d {figures[symbol.CURRENT_FIGURE][0]:.6g}u",
        ".control", "op", "let vgs = v(d)", "echo \"diode_voltage_v = $&vgs\"", ".endc", ".end", ""])
    alone = bench.parse_figures(spice.ngspice(diode, tmp_path))["diode_voltage_v"]
    print(f"IOUT0 at {figures['output0_voltage_v']} V, the diode alone at {alone} V")
    assert figures["output0_voltage_v"] == pytest.approx(alone, abs=DIODE_TOLERANCE)
    assert 0.55 < alone < 0.65
