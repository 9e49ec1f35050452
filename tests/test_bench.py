# ============================================================================
# test_bench.py    xhigh_po temperature restoration and the deck runner
# ============================================================================

import pytest

from cases import kit_header
from oshprim import bench, passives
from oshprim.analysis import ModelError

UNIT_DECK = """** one xhigh_po unit
vlow b 0 0.7
iforce 0 a 1u
.control
op
let r = (v(a) - v(b)) / 1u / 1000
echo "resistance_kohm = $&r"
.endc
.end
"""
UNIT = "xr a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=2.14\n"

# The restored unit matches the kit's equations to 1e-6 at these points, and a
# lost restoration or a sign error moves it by 14 % or more.
RESTORED_TOLERANCE = 0.001


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------
def test_kit_coefficients_are_read(tmp_path):
    models = bench.kit_models(kit_header.write(tmp_path))
    assert "sw_sky130_fd_pr__res_xhigh_po_rs" in models.body.tc1
    assert models.body.factor(125, {"sw_sky130_fd_pr__res_xhigh_po_rs": 2000}) == pytest.approx(
        1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2)
    assert models.head.factor(25) == 1
    assert models.length_bias == pytest.approx(0.0592)


def _broken_models(tmp_path, old, new):
    text = (kit_header.KIT / "continuous" / "models_resistors.spice").read_text()
    assert old in text
    path = tmp_path / "models_resistors.spice"
    path.write_text(text.replace(old, new))
    return kit_header.write(tmp_path, models=path)


@pytest.mark.parametrize("old, new, words", [
    (".model resbody r", "* no body model", "0 resbody"),
    ("tc2 = 2.7e-6 tnom = 25", "tnom = 25", "lacks tc2"),
    ("leff = {l-0.0592}", "leff = {l*0.99}", "not l minus"),
    (".subckt  sky130_fd_pr__res_xhigh_po r0", ".subckt  nokit_res r0", "no subcircuit"),
])
def test_garbled_kit_file_fails(tmp_path, old, new, words):
    with pytest.raises(ModelError, match=words):
        bench.kit_models(_broken_models(tmp_path, old, new))


def test_header_without_model_file_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n.temp 27\n")
    with pytest.raises(ModelError, match="0 files"):
        bench.kit_models(header)


NGSPICE_SET = kit_header.KIT.parent / "ngspice"


@pytest.mark.parametrize("line", [
    f".lib {NGSPICE_SET / 'sky130.lib.spice'} tt",
    f".lib \"{NGSPICE_SET / 'sky130.lib.spice'}\" ss",
    f".include {NGSPICE_SET / 'corners' / 'tt.spice'}",
    f".include {kit_header.KIT.parents[1] / 'libs.ref' / 'sky130_fd_pr' / 'spice' / 'sky130_fd_pr__res_xhigh_po.model.spice'}",
])
def test_header_of_the_ngspice_model_set_is_refused(tmp_path, line):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{line}\n.temp 27\n")
    with pytest.raises(ModelError, match="libs.tech/ngspice model set"):
        bench.kit_models(header)


def test_ngspice_set_beside_the_combined_one_is_refused(tmp_path):
    header = kit_header.write(tmp_path)
    header.write_text(header.read_text() + f".lib {NGSPICE_SET / 'sky130.lib.spice'} tt\n")
    with pytest.raises(ModelError, match="libs.tech/ngspice model set"):
        bench.kit_models(header)


def test_garbled_lib_line_fails(tmp_path):
    header = kit_header.write(tmp_path)
    header.write_text(header.read_text() + ".lib tt\n")
    with pytest.raises(ModelError, match="no .lib line"):
        bench.kit_models(header)


def test_combined_set_under_a_folder_named_ngspice_elsewhere_is_read(tmp_path):
    # only libs.tech/ngspice is the other set, not any folder of that name
    folder = tmp_path / "ngspice"
    folder.mkdir()
    assert bench.kit_models(kit_header.write(folder)).length_bias == pytest.approx(0.0592)


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------
NETLIST = """.subckt cell A0 A1 VSS
X0 A0 n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.14
X1 n1 A1 VSS
+ sky130_fd_pr__res_xhigh_po_0p69 l=2.14
X2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2.14
X3 A0 A1 VSS sky130_fd_pr__res_high_po_0p69 l=2.14
R1 A0 A1 sky130_fd_pr__res_xhigh_po_0p69
.ends cell
"""


def test_every_xhigh_po_instance_is_wrapped(tmp_path):
    models = bench.kit_models(kit_header.write(tmp_path))
    text, changed = bench.restore(NETLIST, -40, models)
    assert changed
    lines = text.splitlines()
    assert lines[1].split()[4] == "oshprim_tc_sky130_fd_pr__res_xhigh_po_0p69"
    assert lines[2].split()[4] == "oshprim_tc_sky130_fd_pr__res_xhigh_po_0p69"
    assert lines[3].split()[4] == "oshprim_tc_sky130_fd_pr__res_xhigh_po"
    assert lines[4].split()[4] == "sky130_fd_pr__res_high_po_0p69"
    assert lines[5].startswith("R1 ")
    assert text.count(".subckt oshprim_tc_") == 2
    assert bench.count_devices(NETLIST) == 3


def test_netlist_without_xhigh_po_is_left_alone(tmp_path):
    models = bench.kit_models(kit_header.write(tmp_path))
    text, changed = bench.restore("X1 a b mim\n", 27, models)
    assert not changed and ".subckt" not in text


# ----------------------------------------------------------------------------
# One unit against the kit's equations (a second simulation)
# ----------------------------------------------------------------------------
def _simulate(tmp_path, temp, restored):
    header = kit_header.write(tmp_path, "tt", temp)
    netlist = bench.restore(UNIT, temp, bench.kit_models(header))[0] if restored else UNIT
    return bench.run(UNIT_DECK, header, netlist, tmp_path / f"run_{temp}_{restored}")["resistance_kohm"]


def _hand(temp, restored):
    units = passives.string(passives.kit("tt"), 0.69, 2.14, 1, temp, 1e-6, 0.7, restored)
    return passives.resistance(units) / 1e3


@pytest.mark.parametrize("temp", [-40, 125])
def test_restored_unit_follows_the_kit_coefficient(tmp_path, temp):
    assert _simulate(tmp_path, temp, True) == pytest.approx(_hand(temp, True), rel=RESTORED_TOLERANCE)


@pytest.mark.parametrize("temp, low, high", [(-40, -16.0, -13.0), (125, 25.0, 30.0)])
def test_flat_unit_misses_by_the_kit_coefficient(tmp_path, temp, low, high):
    flat = _simulate(tmp_path, temp, False)
    miss = 100 * (flat / _hand(temp, True) - 1)
    assert low < miss < high
    assert flat == pytest.approx(_hand(temp, False), rel=RESTORED_TOLERANCE)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------
def test_deck_with_an_error_fails(tmp_path):
    header = kit_header.write(tmp_path)
    deck = UNIT_DECK.replace("let r = (v(a)", "let r = (v(nonode)")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run(deck, header, UNIT, tmp_path / "run")


def test_deck_without_figures_fails(tmp_path):
    header = kit_header.write(tmp_path)
    deck = UNIT_DECK.replace('echo "resistance_kohm = $&r"', "")
    with pytest.raises(bench.BenchError, match="no figures"):
        bench.run(deck, header, UNIT, tmp_path / "run")


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="title"):
        bench.compose("\n.end\n", "header.spice", "netlist.spice")


@pytest.mark.parametrize("output, words", [
    ("a = nan\n", "nan"),
    ("a = 1\na = 2\n", "twice"),
    ("a = 1.0x\n", "not a number"),
])
def test_garbled_figures_fail(output, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.parse_figures(output)


def test_missing_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["benches/resistor_array.sp"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_unknown_comparison_fails(capsys):
    assert bench.main(["benches/resistor_array.sp", "--compare", "nocell"]) == 1
    assert "no hand comparison" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="not on PATH"):
        bench.run(UNIT_DECK, "header.spice", UNIT, tmp_path / "run")


# ----------------------------------------------------------------------------
# Parameters set by the runner
# ----------------------------------------------------------------------------
def test_params_follow_the_title_line():
    text = bench.with_params("** title\nv1 a 0 {core_current}\n", {"core_current": 1.0e-6})
    assert text.splitlines()[:3] == ["** title", ".param core_current=1.000000e-06", "v1 a 0 {core_current}"]


def test_no_params_leave_the_deck_alone():
    assert bench.with_params(UNIT_DECK, {}) == UNIT_DECK


def test_core_current_reaches_the_deck(tmp_path):
    deck = "** current\nv1 a 0 {core_current}\nr1 a 0 1\n.control\nop\necho \"volts = $&v(a)\"\n.endc\n.end\n"
    text = bench.with_params(deck, {"core_current": passives.core_current(27)})
    figures = bench.run(text, kit_header.write(tmp_path), "", tmp_path / "run")
    assert figures["volts"] == pytest.approx(passives.core_current(27), rel=1e-5)


def test_core_current_without_temperature_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert bench.main(["benches/mirror.sp", "--core-current"]) == 1
    assert "SIGNOFF_TEMP is not set" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Figures printed more than once
# ----------------------------------------------------------------------------
def test_repeated_figure_keeps_every_value():
    figures = bench.parse_figures("current = 1\ncurrent = 2\nsupply = 3\n", repeated=("current",))
    assert figures == {"current": [1.0, 2.0], "supply": 3.0}


def test_repeated_figure_never_printed_fails():
    with pytest.raises(bench.BenchError, match="never printed"):
        bench.parse_figures("supply = 3\n", repeated=("current",))


def test_unlisted_figure_printed_twice_still_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_figures("current = 1\ncurrent = 2\n", repeated=("supply",))


# ----------------------------------------------------------------------------
# Operating points outside the rails
# ----------------------------------------------------------------------------
def _rails(tmp_path, text, name="rails.txt"):
    (tmp_path / name).write_text(text)
    return tmp_path


@pytest.mark.parametrize("value", ["-0.049", "1.849", "0.9"])
def test_nodes_inside_the_rails_pass(tmp_path, value):
    bench.check_rails(_rails(tmp_path, f"vdd = 1.8\nxdut.pg = {value}\nvsup#branch = -5e-6\n"))


@pytest.mark.parametrize("value", ["-0.051", "1.851", "-2e9", "nan"])
def test_node_outside_the_rails_fails(tmp_path, value):
    with pytest.raises(bench.BenchError, match="outside the supply"):
        bench.check_rails(_rails(tmp_path, f"vdd = 1.8\nxdut.pg = {value}\n"))


def test_rails_follow_the_supply_node_of_each_file(tmp_path):
    _rails(tmp_path, "vdd = 1.98\nxdut.pg = 1.95\n", "rails_1.txt")
    bench.check_rails(tmp_path)
    _rails(tmp_path, "vdd = 1.62\nxdut.pg = 1.95\n", "rails_2.txt")
    with pytest.raises(bench.BenchError, match="rails_2.txt"):
        bench.check_rails(tmp_path)


def test_bench_nodes_are_not_held_to_the_rails(tmp_path):
    bench.check_rails(_rails(tmp_path, "vdd = 1.8\ncelsius = 125\nxdut.pg = 1.0\n"))


@pytest.mark.parametrize("text, words", [
    ("xdut.pg = 1.0\n", "no supply node"),
    ("vdd = 1.8\ncelsius = 27\n", "no node of the cell"),
    ("vdd = 1.8\nxdut.pg 1.0\n", "cannot be read"),
    ("vdd = 1.8\nxdut.pg = high\n", "not a number"),
])
def test_garbled_rails_file_fails(tmp_path, text, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.check_rails(_rails(tmp_path, text))


def test_missing_rails_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.check_rails(tmp_path)


def test_false_operating_point_fails_the_run(tmp_path):
    # a node forced to -2 V stands for the far-off solutions ngspice can land in
    deck = ("** rails\nvsup vdd 0 1.8\nxdut vdd 0 cell\n.control\nop\nprint all > rails.txt\n"
            "echo \"volts = $&v(xdut.n)\"\n.endc\n.end\n")
    netlist = ".subckt cell a b\nvneg n b -2\nr1 a b 1k\n.ends cell\n"
    with pytest.raises(bench.BenchError, match="xdut.n"):
        bench.run(deck, kit_header.write(tmp_path), netlist, tmp_path / "run", rails=True)
    assert bench.run(deck.replace("-2", "2"), kit_header.write(tmp_path),
                     netlist.replace("-2", "0.5"), tmp_path / "run", rails=True)["volts"] == pytest.approx(0.5)


def test_deck_gets_the_temperature(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("** temperature\nv1 a 0 {temp_c}\nr1 a 0 1\n.control\nop\necho \"volts = $&v(a)\"\n.endc\n.end\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header.write(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert bench.measure(deck)["volts"] == pytest.approx(-40)
