# ============================================================================
# test_core_analysis.py    hand analysis of the core against its simulations
# ============================================================================

import dataclasses
import math
import shutil
import types
from pathlib import Path

import pytest

from cases import signoff_sim
from oshprim import core_analysis as core
from oshprim import views
from oshprim.core_analysis import CoreError, Crossing, Startup

ROOT      = Path(__file__).resolve().parents[1]
SPICE     = ROOT / "build" / "spice"
LOOP_DECK = ROOT / "tests" / "cases" / "loop_gain.sp"

# ----------------------------------------------------------------------------
# Tolerances against the simulations, tt at 27 C and 1.8 V
# ----------------------------------------------------------------------------
# The benches hold S2 0.43 % under E1 (the OTA's offset), which the hand
# figure leaves out, so the current lands 0.45 % high. Leaving out the B to A
# ratio moves it by 2.4 %, and a factor of 2 by 50 %.
CURRENT_TOLERANCE = 0.01

# the voltage across R takes the same offset
ACROSS_TOLERANCE = 0.01

# The nodes land within 1.2 mV of the dvbe bench (PC the farthest). Half the
# current in the N diode would move NB by ln 2 over its gm/ID of 19.7, 35 mV.
NODE_TOLERANCE = 0.005

# The ratio lands 0.3 % under the loop deck's. Leaving out the 1.024 of B
# moves it by 2.4 %.
RATIO_TOLERANCE = 0.015

# The hand loop leaves out the tail node and the cascode nodes. Its phase
# margin lands 1.0 degree above the deck's, its unity-gain frequency 4 % high
# and its DC gain 2 % high. Twice the PG capacitance halves the unity-gain
# frequency and a sign error on the E1 path doubles it.
PHASE_TOLERANCE   = 3.0
UNITY_TOLERANCE   = 0.1
DC_GAIN_TOLERANCE = 0.1

# The start-up time lands 2.4 % above the bench's. Twice the capacitance on
# PG would move it by 12 %.
STARTUP_TOLERANCE = 0.1

# the supply current takes the OTA's offset as the output current does
SUPPLY_TOLERANCE = 0.01


# ============================================================================
# Fixtures
# ============================================================================

def _views():
    for cell in (*core.CORE_CELLS, "ptat_bias"):
        if not (SPICE / f"{cell}.spice").is_file():
            views.build(cell, ROOT / "build")


@pytest.fixture(scope="module")
def schematic():
    _views()
    return core.read_schematic((SPICE / "ptat_bias.spice").read_text())


@pytest.fixture(scope="module")
def typical(schematic):
    return core.operating_point("tt", 27.0, core.VDD, schematic)


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """Figures of the dvbe, supply and startup benches on the schematic at tt, 27 C."""
    _views()
    assert shutil.which("signoff"), "signoff is not on PATH"
    folder = tmp_path_factory.mktemp("signoff")
    printed = signoff_sim.run(["dvbe", "supply", "startup"], schematic=True, temps=[27], folder=folder)
    found = {f"{bench}.{name}": value for bench, points in printed.items()
             for name, value in points[(27.0, None)].items()}
    for name in ("dvbe.output0_ua", "dvbe.resistor_voltage_signed_pct", "supply.supply_current_ua",
                 "startup.startup_time_us"):
        assert name in found, printed
    return found


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    _views()
    folder = tmp_path_factory.mktemp("loop")
    figures = core.run_deck(LOOP_DECK, "tt", 27.0, core.VDD, folder, SPICE)
    return figures, core.read_loop_table(folder / "loop.txt")


# ============================================================================
# Against the simulations
# ============================================================================

def test_core_current_meets_the_dvbe_bench(typical, benches):
    assert typical.core.current * 1e6 == pytest.approx(benches["dvbe.output0_ua"], rel=CURRENT_TOLERANCE)


def test_voltage_across_r_meets_the_dvbe_bench(typical, benches):
    ideal = core.analysis.thermal_voltage(27.0) * math.log(core.PNP_UNITS)
    simulated = ideal * (1 + benches["dvbe.resistor_voltage_signed_pct"] / 100)
    assert typical.core.across == pytest.approx(simulated, rel=ACROSS_TOLERANCE)


@pytest.mark.parametrize("node, figure", [("PG", "pg_v"), ("PC", "pc_v"), ("NB", "nb_v"), ("TAIL", "tail_v"),
                                          ("E1", "veb1_v"), ("E2", "veb2_v")])
def test_nodes_meet_the_dvbe_bench(typical, benches, node, figure):
    assert typical.nodes[node] == pytest.approx(benches[f"dvbe.{figure}"], abs=NODE_TOLERANCE)


def test_loop_deck_sits_at_the_benches_operating_point(loop, benches):
    figures, _ = loop
    assert figures["output0_ua"] == pytest.approx(benches["dvbe.output0_ua"], rel=1e-3)


def test_feedback_ratio_meets_the_loop_deck(typical, loop):
    figures, _ = loop
    assert abs(figures["feedback_phase_rad"]) < 1e-3
    assert typical.core.feedback == pytest.approx(figures["feedback_ratio"], rel=RATIO_TOLERANCE)


def test_phase_margin_meets_the_loop_deck(typical, loop):
    _, rows = loop
    simulated, hand = core.crossing(rows), core.hand_crossing(typical)
    assert hand.phase_margin == pytest.approx(simulated.phase_margin, abs=PHASE_TOLERANCE)
    assert hand.frequency == pytest.approx(simulated.frequency, rel=UNITY_TOLERANCE)
    assert hand.dc_gain == pytest.approx(simulated.dc_gain, rel=DC_GAIN_TOLERANCE)


def test_startup_time_meets_the_startup_bench(typical, benches):
    hand = core.startup(typical).time * 1e6
    assert hand == pytest.approx(benches["startup.startup_time_us"], rel=STARTUP_TOLERANCE)


# the hand start-up runs from every node at 0 V, and so must the bench's ramp
@pytest.mark.parametrize("node", ["pg", "pc", "nb", "det"])
def test_startup_bench_ramps_from_every_node_at_0_v(benches, node):
    assert benches[f"startup.start_{node}_v"] == pytest.approx(0, abs=0.05)


def test_supply_current_meets_the_supply_bench(typical, benches):
    hand = sum(typical.currents.values()) * 1e6
    assert hand == pytest.approx(benches["supply.supply_current_ua"], rel=SUPPLY_TOLERANCE)


# ============================================================================
# Limits
# ============================================================================

@pytest.mark.parametrize("ratio, passed", [(0.999, True), (1.001, False)])
def test_feedback_ratio_limit(ratio, passed):
    assert core.ratio_passes(ratio) is passed


@pytest.mark.parametrize("degrees, passed", [(44.9, False), (45.1, True)])
def test_phase_margin_limit(degrees, passed):
    assert core.phase_margin_passes(degrees) is passed


@pytest.mark.parametrize("volts, passed", [(-0.001, False), (0.001, True)])
def test_headroom_limit(volts, passed):
    assert core.margin_passes(volts) is passed


@pytest.mark.parametrize("seconds, passed", [(19.9e-6, True), (20.1e-6, False)])
def test_startup_limit(seconds, passed):
    assert core.startup_passes(seconds) is passed


@pytest.mark.parametrize("amperes, passed", [(11.99e-6, True), (12.01e-6, False)])
def test_supply_limit(amperes, passed):
    assert core.supply_passes(amperes) is passed


@pytest.mark.parametrize("shift, passed", [(-0.001, False), (0.001, True)])
@pytest.mark.parametrize("build", [
    lambda shift: core.source_margin(1.62, (0.8, 0.7), 0.3, 0.1 + 0.42 - shift),
    lambda shift: core.pg_line_margin(0.9, 0.9 - shift),
    lambda shift: core.ota_input_margin((0.8, 0.7), 0.5, 0.2 - shift),
    lambda shift: core.ota_output_margin(0.7, 0.3, 0.4 - shift),
    lambda shift: core.cascode_window(1.62, 0.5, 0.7, 0.42 - shift, 0.1, (0.6,))[0],
    lambda shift: core.cascode_window(1.62, 0.5, 0.7, 0.3, 0.6 - shift, (0.6, 0.5))[1],
    lambda shift: core.output_margin(0.5, 0.7, 0.6 - shift),
])
def test_each_margin_just_past_its_limit(build, shift, passed):
    margin = build(shift)
    assert margin.margin == pytest.approx(shift, abs=1e-12)
    assert core.margin_passes(margin.margin) is passed


def _two_poles(degrees, frequency=5e4, dominant=100.0):
    """A table of two poles, crossing 1 at frequency with this margin."""
    lag = 180 - degrees - math.degrees(math.atan(frequency / dominant))
    second = frequency / math.tan(math.radians(lag))
    gain = math.hypot(1, frequency / dominant) * math.hypot(1, frequency / second)
    return [(f, gain / ((1 + 1j * f / dominant) * (1 + 1j * f / second))) for f in core.frequencies()]


@pytest.mark.parametrize("degrees, passed", [(44.9, False), (45.1, True)])
def test_crossing_reads_a_margin_just_past_the_limit(degrees, passed):
    found = core.crossing(_two_poles(degrees))
    assert found.phase_margin == pytest.approx(degrees, abs=0.02)
    assert found.frequency == pytest.approx(5e4, rel=1e-3)
    assert core.phase_margin_passes(found.phase_margin) is passed


# ============================================================================
# Worst points
# ============================================================================

@pytest.mark.parametrize("named", [{"a": 0.2, "b": 0.5}, {"b": 0.5, "a": 0.2}])
def test_least_and_greatest_in_both_orders(named):
    assert core.least(named) == ("a", 0.2)
    assert core.greatest(named) == ("b", 0.5)


@pytest.mark.parametrize("pair", [(0.8, 0.7), (0.7, 0.8)])
def test_margins_take_the_worse_node_in_both_orders(pair):
    assert core.source_margin(1.62, pair, 0.3, 0.1).needed == pytest.approx(1.2)
    assert core.ota_input_margin(pair, 0.4, 0.1).available == pytest.approx(0.7)
    assert core.cascode_window(1.62, 0.5, 0.7, 0.3, 0.1, pair)[1].needed == pytest.approx(0.2)


@pytest.mark.parametrize("ready, escape", [(5e-6, 6e-6), (6e-6, 5e-6)])
def test_startup_takes_the_later_event_in_both_orders(ready, escape):
    assert Startup(6e-12, 0.8, 0.96, ready, escape, 5e-6).time == 6e-6


def _analysis(bias, loops=None, startups=None, changed=None):
    keys = [(corner, temp, vdd) for vdd in (core.VDD, core.VDD_LOW) for corner in core.CORNERS
            for temp in core.TEMPERATURES]
    points = {key: bias for key in keys} | (changed or {})
    loops = {key: Crossing(100.0, 5e4, 80.0) for key in keys} | (loops or {})
    startups = {key: Startup(6e-12, 0.8, 0.96, 5.3e-6, 5.2e-6, 5e-6) for key in keys} | (startups or {})
    return core.Analysis(points, loops, startups, None)


def _check(result, words):
    return next(item for item in core.checks(result) if item.name.startswith(words))


def test_every_check_passes_at_the_typical_point(typical):
    assert all(item.passed for item in core.checks(_analysis(typical)))


# the two corners of the plan at 1.62 V, and ss at 125 C, where the OTA
# input has the least room of all eighteen points of doc/hand_analysis.md
@pytest.mark.parametrize("corner, temp", [*core.HEADROOM_POINTS, ("ss", 125.0)])
def test_every_path_has_headroom_at_the_low_supply(schematic, corner, temp):
    bias = core.operating_point(corner, temp, core.VDD_LOW, schematic)
    short = [(margin.path, margin.margin) for margin in core.margins(bias) if not core.margin_passes(margin.margin)]
    assert not short, short


@pytest.mark.parametrize("low, high", [(("ff", 125.0, core.VDD), ("ss", -40.0, core.VDD_LOW)),
                                       (("ss", -40.0, core.VDD_LOW), ("ff", 125.0, core.VDD))])
def test_phase_margin_check_takes_the_least_in_both_orders(typical, low, high):
    result = _analysis(typical, loops={low: Crossing(100.0, 5e4, 44.9), high: Crossing(100.0, 5e4, 60.0)})
    found = _check(result, "phase margin")
    assert (found.where, found.value, found.passed) == (core._where(low), 44.9, False)


def _with_feedback(bias, ratio):
    base = bias.core
    re1 = ratio * base.ratio * (base.resistance + base.re2)
    return dataclasses.replace(bias, core=dataclasses.replace(base, re1=re1))


@pytest.mark.parametrize("ratio, passed", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("worst, other", [(("ff", 125.0), ("ss", -40.0)), (("ss", -40.0), ("ff", 125.0))])
def test_feedback_check_takes_the_greatest_in_both_orders(typical, ratio, passed, worst, other):
    changed = {(*worst, core.VDD): _with_feedback(typical, ratio),
               (*other, core.VDD): _with_feedback(typical, 0.5)}
    found = _check(_analysis(typical, changed=changed), "positive-feedback")
    assert found.where == core._where((*worst, core.VDD))
    assert found.value == pytest.approx(ratio)
    assert found.passed is passed


@pytest.mark.parametrize("amperes, passed", [(11.99e-6, True), (12.01e-6, False)])
def test_supply_check_sums_every_branch(typical, amperes, passed):
    scale = amperes / sum(typical.currents.values())
    currents = {key: value * scale for key, value in typical.currents.items()}
    bias = dataclasses.replace(typical, currents=currents)
    found = _check(_analysis(typical, changed={("tt", 27.0, core.VDD): bias}), "supply current")
    assert found.passed is passed


@pytest.mark.parametrize("escape, passed", [(19.9e-6, True), (20.1e-6, False)])
@pytest.mark.parametrize("worst, other", [(("ss", -40.0, core.VDD_LOW), ("tt", 27.0, core.VDD)),
                                          (("tt", 27.0, core.VDD), ("ss", -40.0, core.VDD_LOW))])
def test_startup_check_takes_the_longest_in_both_orders(typical, escape, passed, worst, other):
    startups = {worst: Startup(6e-12, 0.8, 0.96, 5e-6, escape, 5e-6),
                other: Startup(6e-12, 0.8, 0.96, 5e-6, 8e-6, 5e-6)}
    found = _check(_analysis(typical, startups=startups), "start-up")
    assert found.where == core._where(worst)
    assert found.passed is passed


def test_startup_that_never_ends_fails(typical):
    slow = dataclasses.replace(typical, caps={**typical.caps, "PG": 1e-6})
    found = core.startup(slow)
    assert found.escape == math.inf
    assert not core.startup_passes(found.time)


def _thin(bias, margin):
    """bias with the OTA output margin set to margin."""
    tail = bias.nodes["PG"] - bias.points["pair"].vdsat - margin
    return dataclasses.replace(bias, nodes={**bias.nodes, "TAIL": tail})


@pytest.mark.parametrize("margin, passed", [(-0.001, False), (0.001, True)])
@pytest.mark.parametrize("worst, other", [(("ff", 125.0), ("ss", -40.0)), (("ss", -40.0), ("ff", 125.0))])
def test_headroom_check_takes_the_least_in_both_orders(typical, margin, passed, worst, other):
    changed = {(*worst, core.VDD_LOW): _thin(typical, margin), (*other, core.VDD_LOW): _thin(typical, 0.01)}
    found = _check(_analysis(typical, changed=changed), "headroom margin")
    assert found.where == f"{core._where((*worst, core.VDD_LOW))} (OTA output)"
    assert found.value == pytest.approx(margin)
    assert found.passed is passed


def _sizing():
    return types.SimpleNamespace(current=1e-6, corner="tt", temp=27.0, voltage=0.0538, resistance=52.5e3,
                                 exact_length=2.093, drawn_length=2.09, drawn_current=1.0015e-6)


def test_report_holds_every_section(typical):
    result = dataclasses.replace(_analysis(typical), sizing=_sizing())
    text = core.report(result)
    assert text.startswith("<!-- Generated by python -m oshprim.core_analysis")
    for title in ("## 1. Core current", "## 2. Operating point", "## 3. Headroom", "## 4. Loop",
                  "## 5. Start-up", "## 6. Supply current", "## 7. Checks"):
        assert title in text
    assert "FAIL" not in text


def test_generator_fails_on_a_failed_check(typical, monkeypatch, capsys):
    changed = {("ss", 125.0, core.VDD_LOW): _thin(typical, -0.001)}
    failing = dataclasses.replace(_analysis(typical, changed=changed), sizing=_sizing())
    monkeypatch.setattr(core, "run", lambda: failing)
    assert core.main() == 1
    found = capsys.readouterr()
    assert "| FAIL" in found.out
    assert "headroom margin fails at ss 125 C 1.62 V (OTA output)" in found.err


def test_generator_fails_when_the_analysis_cannot_run(monkeypatch, capsys):
    def broken():
        raise CoreError("the PNP model at tt gives no tf")

    monkeypatch.setattr(core, "run", broken)
    assert core.main() == 1
    found = capsys.readouterr()
    assert found.out == ""
    assert "gives no tf" in found.err


# ============================================================================
# Missing and garbled inputs
# ============================================================================

def test_unknown_corner_fails():
    with pytest.raises(CoreError, match="nokit"):
        core.operating_point("nokit", 27.0)
    with pytest.raises(CoreError, match="nokit"):
        core.solve_core("nokit", 27.0, 1.024)


def test_pnp_model_without_a_capacitance_term_fails():
    model = core.pnp_model("tt")
    values = {name: value for name, value in model.values.items() if name != "tf"}
    with pytest.raises(CoreError, match="gives no tf"):
        core.solve_core("tt", 27.0, 1.024, dataclasses.replace(model, values=values))
    garbled = dataclasses.replace(model, values={**model.values, "cje": "1.2e-14x"})
    with pytest.raises(CoreError, match="cje"):
        core.solve_core("tt", 27.0, 1.024, garbled)


def _rendered():
    return core.ptat_bias.render()


def test_rendered_schematic_is_read():
    schematic = core.read_schematic(_rendered())
    assert [cell for cell, _ in schematic.tiles["PG"]] == ["mim_tile"]
    assert [cell for cell, _ in schematic.tiles["PC"]] == ["mim_tile"] * 4


@pytest.mark.parametrize("line, words", [
    ("XLOAD ", "places no ptat_bias_load"),
    ("XPMOS ", "places no ptat_bias_pmos"),
    ("XRES ", "places no resistor_array"),
])
def test_schematic_without_a_bank_fails(line, words):
    text = "\n".join(row for row in _rendered().splitlines() if not row.startswith(line))
    with pytest.raises(CoreError, match=words):
        core.read_schematic(text)


def test_schematic_with_a_bank_on_the_wrong_nets_fails():
    text = _rendered().replace("XPNP E1 E2 VSS", "XPNP E2 E1 VSS")
    with pytest.raises(CoreError, match="pnp_array on E2 E1 VSS"):
        core.read_schematic(text)


def test_schematic_with_a_garbled_line_fails():
    text = _rendered().replace(".ends ptat_bias", "M1 PG DET VSS VSS nfet\n.ends ptat_bias")
    with pytest.raises(CoreError, match="cannot be read"):
        core.read_schematic(text)


def test_tile_on_the_wrong_rail_fails():
    schematic = core.read_schematic(_rendered().replace("XCPG0 PG VDD", "XCPG0 PG VSS"))
    with pytest.raises(CoreError, match="bottom plate on VSS"):
        core.tile_capacitance(schematic, "PG", "tt")


def test_missing_bank_netlist_fails_before_ngspice(tmp_path):
    _views()
    spice = tmp_path / "spice"
    shutil.copytree(SPICE, spice)
    (spice / "ptat_bias_load.spice").unlink()
    with pytest.raises(CoreError, match="ptat_bias_load.spice is missing"):
        core.run_deck(LOOP_DECK, "tt", 27.0, core.VDD, tmp_path / "run", spice)


def test_deck_for_an_unknown_corner_fails(tmp_path):
    with pytest.raises(CoreError, match="nokit"):
        core.run_deck(LOOP_DECK, "nokit", 27.0, core.VDD, tmp_path, SPICE)


def test_miswired_bank_in_a_deck_fails():
    ports = {"ptat_bias_load": ["VDD", "DET", "NB", "OUTA", "PC", "PG"]}
    core.check_instances("xload vdd det nb outa pc pg_gates ptat_bias_load", ports)
    with pytest.raises(CoreError, match="port OUTA is on pc"):
        core.check_instances("xload vdd det nb pc outa pg ptat_bias_load", ports)
    with pytest.raises(CoreError, match="takes 6 nets, not 5"):
        core.check_instances("xload vdd det nb outa pc ptat_bias_load", ports)


@pytest.mark.parametrize("text, words", [
    (None, "wrote no loop.txt"),
    ("frequency loop_real loop_imag\n", "holds no rows"),
    ("frequency loop_real loop_imag\n1 40 -0.1\n10 40\n", "line 3 has 2 columns"),
    ("frequency loop_real loop_imag\n1 40 -0.1\n10 nan? 0\n", "line 3 holds a word that is not a number"),
])
def test_garbled_loop_table_fails(tmp_path, text, words):
    path = tmp_path / "loop.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CoreError, match=words):
        core.read_loop_table(path)


@pytest.mark.parametrize("rows, words", [
    ([(1.0, 40 + 0j)], "two or more points"),
    ([(1.0, 40 + 0j), (10.0, complex(math.nan, 0))], "not finite"),
    ([(10.0, 40 + 0j), (1.0, 0.5 + 0j)], "does not rise"),
    ([(1.0, -40 + 0j), (10.0, 0.5 + 0j)], "positive feedback"),
    ([(1.0, 0.9 + 0j), (10.0, 0.5 + 0j)], "below 1"),
    ([(1.0, 40 + 0j), (10.0, 20 + 0j)], "stays above 1"),
])
def test_crossing_refuses_a_table_it_cannot_read(rows, words):
    with pytest.raises(CoreError, match=words):
        core.crossing(rows)


@pytest.mark.parametrize("value", [math.nan, None, "garbled"])
def test_check_of_a_value_that_is_not_a_number_fails(value):
    with pytest.raises(CoreError):
        core.supply_passes(value)


def test_table_without_drain_voltage_fails():
    with pytest.raises(CoreError, match=r"no \|VDS\| left"):
        core.table(core.device(core.NMOS_BANK, "N"), "tt", 27.0, 0.0)


def test_gate_voltage_past_the_table_fails():
    points = core.table(core.device(core.NMOS_BANK, "N"), "tt", 27.0, 0.4)
    with pytest.raises(CoreError, match="outside the table"):
        core.current_at(points, 1.9)
