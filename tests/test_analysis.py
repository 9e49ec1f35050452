# ============================================================================
# test_analysis.py    hand analysis of the PNP array and the PTAT core
# ============================================================================

import functools
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases import signoff_sim
from oshprim import analysis, cards, spice
from oshprim.analysis import ModelError
from oshprim.layout import pnp_array, resistor_array

ROOT = Path(__file__).resolve().parents[1]
KIT  = cards.default_library()

# At default tolerances ngspice's .op lands up to 0.004 points from the fully
# converged figure at the nine points, while the smallest term that matters
# (BF, 0.06 points) and any factor of 2 or sign error lie far outside.
TOLERANCE_POINTS = 0.02

# The op of the parameter run lands within 1.1 uV of the hand VEB at every
# corner. 5 uV is 0.01 points of dVBE, inside the tolerance above.
VEB_TOLERANCE = 5e-6

# The centring takes 100 ln(1.0242) / ln 8 = 1.15 points off the error, so a
# factor of 2 moves the figure by 1.15 points and a sign error by 2.3. The
# bench's op settles only to a few hundredths of a point in the loop (its
# figure at tt, 125 C moved by 0.04 points when only the node sets of
# benches/dvbe.sp changed), so 0.1 points is held.
CORE_TOLERANCE_POINTS = 0.1

# The core's units run at 0.12 uA against 1 uA in Q1, where ISE and VAR bend
# VEB off the ideal slope and the shift misses 100 ln(1.0242) / ln 8 by 0.014
# points at tt, 27 C.
SHIFT_TOLERANCE_POINTS = 0.05

# The bench holds 0.43 % less than dVBE across R at tt, 27 C (the OTA's
# offset, resistor_voltage_signed_pct), which the hand figure leaves out, and
# the two lie 0.46 % apart. Leaving out the 1.0242 moves the prediction by 4 %,
# taking it twice by 3 %, and a factor of 2 by 50 % or more.
CURRENT_TOLERANCE = 0.01

# Q1 current against the bench's output0_ua, which takes the same 0.43 %
Q1_CURRENT_TOLERANCE = 0.01

CORE_CELLS = ("ptat_bias", "ptat_bias_pmos", "ptat_bias_load", "ptat_bias_nmos", "pnp_array",
              "resistor_array", "mim_tile", "mim_tile_2x2")

POINTS = [(corner, temp) for corner in analysis.CORNERS for temp in analysis.TEMPERATURES]


@functools.lru_cache(maxsize=None)
def _model(corner):
    return analysis.load_pnp(corner)


def _hand(corner, temp, units=analysis.ARRAY_UNITS):
    return analysis.dvbe_error(_model(corner), temp, units)


def _core(corner, temp, units=analysis.ARRAY_UNITS):
    return analysis.core_dvbe_error(_model(corner), temp, units)


@functools.lru_cache(maxsize=None)
def _sizing():
    return analysis.size_resistor(_model(analysis.SIZING_CORNER))


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------
def _deck(units):
    current = f"{analysis.EMITTER_CURRENT:g}"
    lines = ["* pnp units at equal emitter currents, against the hand analysis",
             f".lib {KIT} tt", ".temp 27",
             f"XQ1 0 0 e1 {analysis.PNP_UNIT}", f"I1 0 e1 {current}"]
    for count in units:
        lines += [f"XQ{count}_{index} 0 0 e{count} {analysis.PNP_UNIT}" for index in range(count)]
        lines.append(f"I{count} 0 e{count} {current}")
    lines += [".control", "op", f"let ideal = boltz * (27 + 273.15) / echarge * ln({analysis.ARRAY_UNITS})"]
    lines += [f"let dvbe{count}_pct = 100 * (v(e1) - v(e{count}) - ideal) / ideal" for count in units]
    lines += [f"print dvbe{count}_pct" for count in units]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def ngspice_figures(tmp_path_factory):
    units = (analysis.ARRAY_UNITS, analysis.FAULT_UNITS)
    output = spice.ngspice(_deck(units), tmp_path_factory.mktemp("ngspice"), analysis.PNP_INIT)
    figures = {}
    for count in units:
        match = re.search(rf"(?m)^dvbe{count}_pct\s*=\s*(\S+)", output)
        assert match, output
        figures[count] = float(match[1])
    return figures


def test_hand_figure_matches_ngspice_at_tt_27(ngspice_figures):
    hand = _hand("tt", 27.0).error_pct
    assert hand == pytest.approx(ngspice_figures[analysis.ARRAY_UNITS], abs=TOLERANCE_POINTS)


def test_hand_fault_figure_matches_ngspice_at_tt_27(ngspice_figures):
    hand = _hand("tt", 27.0, analysis.FAULT_UNITS).error_pct
    assert hand == pytest.approx(ngspice_figures[analysis.FAULT_UNITS], abs=TOLERANCE_POINTS)


def test_hand_figure_matches_signoff_bench():
    # signoff reads the schematic that make views renders; a bare checkout has none yet
    schematic = ROOT / "build/spice/pnp_array.spice"
    if not schematic.exists():
        schematic.parent.mkdir(parents=True, exist_ok=True)
        schematic.write_text(pnp_array.render())
    printed = signoff_sim.at_supply(signoff_sim.run(["pnp_array_dvbe"], schematic=True)["pnp_array_dvbe"])
    assert 27.0 in printed, printed
    for temp, figures in printed.items():
        assert _hand("tt", temp).abs_error_pct == pytest.approx(figures["dvbe_error_pct"], abs=TOLERANCE_POINTS), temp


@pytest.mark.parametrize("corner", analysis.CORNERS)
def test_hand_veb_matches_the_parameter_run(corner):
    model = _model(corner)
    hand = analysis.emitter_voltage(analysis.scaled(model, analysis.LOAD_TEMP), analysis.EMITTER_CURRENT)
    assert hand == pytest.approx(model.simulated_veb, abs=VEB_TOLERANCE)


# ----------------------------------------------------------------------------
# pnp_array at every corner and temperature
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner, temp", POINTS)
def test_clean_array_is_within_limit(corner, temp):
    assert analysis.within_limit(_hand(corner, temp).error_pct, analysis.DVBE_LIMIT_PCT)


@pytest.mark.parametrize("corner, temp", POINTS)
def test_one_to_seven_reads_past_limit(corner, temp):
    reading = _hand(corner, temp, analysis.FAULT_UNITS).error_pct
    assert analysis.past_limit(reading, analysis.DVBE_LIMIT_PCT, analysis.FAULT_MARGIN_PCT)


def test_split_is_led_by_var_then_ise():
    shares = analysis.error_split(_model("tt"), 27.0)
    terms = sorted(analysis.TERMS, key=lambda term: shares[term], reverse=True)
    assert terms[:2] == ["var", "ise"]
    assert abs(shares["interaction"]) < 0.1 * shares["total"]


def test_every_term_off_leaves_ideal_dvbe():
    bare = analysis.dvbe_error(_model("tt"), 27.0, without=analysis.TERMS)
    assert bare.error_pct == pytest.approx(0, abs=1e-6)


# ----------------------------------------------------------------------------
# Centred core at every corner and temperature
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner, temp", POINTS)
def test_centred_clean_core_is_within_limit(corner, temp):
    assert analysis.within_limit(_core(corner, temp).error_pct, analysis.CORE_DVBE_LIMIT_PCT)


@pytest.mark.parametrize("corner, temp", POINTS)
def test_centred_one_to_seven_reads_past_limit_by_margin(corner, temp):
    reading = _core(corner, temp, analysis.FAULT_UNITS).error_pct
    assert analysis.past_limit(reading, analysis.CORE_DVBE_LIMIT_PCT, analysis.FAULT_MARGIN_PCT)


def test_centring_takes_the_current_ratio_off_the_error():
    model = _model("tt")
    centred = analysis.core_dvbe_error(model, 27.0, current=1e-6).error_pct
    equal = analysis.core_dvbe_error(model, 27.0, current=1e-6, ratio=1.0).error_pct
    shift = -100 * math.log(analysis.MIRROR_RATIO) / math.log(analysis.ARRAY_UNITS)
    assert centred - equal == pytest.approx(shift, abs=SHIFT_TOLERANCE_POINTS)


def test_equal_ratio_is_the_array_figure():
    model = _model("tt")
    assert analysis.core_dvbe_error(model, 27.0, current=1e-6, ratio=1.0) == analysis.dvbe_error(model, 27.0)


@pytest.fixture(scope="module")
def core_bench():
    if not all((ROOT / "build/spice" / f"{cell}.spice").exists() for cell in CORE_CELLS):
        command = [sys.executable, "-m", "oshprim.views", "--out", "build", *CORE_CELLS]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    printed = signoff_sim.at_supply(signoff_sim.run(["dvbe"], schematic=True)["dvbe"])
    assert 27.0 in printed, printed
    return printed


def test_centred_figure_matches_signoff_bench_at_tt_27(core_bench):
    assert "dvbe_signed_pct" in core_bench[27.0], core_bench[27.0]
    hand = _core("tt", 27.0).error_pct
    assert hand == pytest.approx(core_bench[27.0]["dvbe_signed_pct"], abs=CORE_TOLERANCE_POINTS)


@pytest.mark.parametrize("temp", analysis.TEMPERATURES)
def test_q1_current_matches_signoff_bench(core_bench, temp):
    assert "output0_ua" in core_bench.get(temp, {}), core_bench
    current = analysis.q1_current(temp) * 1e6
    assert current == pytest.approx(core_bench[temp]["output0_ua"], rel=Q1_CURRENT_TOLERANCE)


# ----------------------------------------------------------------------------
# Pass and fail at the limits
# ----------------------------------------------------------------------------
WITHIN = [
    (5.0,    analysis.CORE_DVBE_LIMIT_PCT, True),
    (5.001,  analysis.CORE_DVBE_LIMIT_PCT, False),
    (-5.0,   analysis.CORE_DVBE_LIMIT_PCT, True),
    (-5.001, analysis.CORE_DVBE_LIMIT_PCT, False),
    (2.0,    analysis.DVBE_LIMIT_PCT,      True),
    (2.001,  analysis.DVBE_LIMIT_PCT,      False),
]

PAST = [
    (6.0,    analysis.CORE_DVBE_LIMIT_PCT, True),
    (5.999,  analysis.CORE_DVBE_LIMIT_PCT, False),
    (-6.0,   analysis.CORE_DVBE_LIMIT_PCT, True),
    (-5.999, analysis.CORE_DVBE_LIMIT_PCT, False),
    (3.0,    analysis.DVBE_LIMIT_PCT,      True),
    (2.999,  analysis.DVBE_LIMIT_PCT,      False),
]


@pytest.mark.parametrize("reading, limit, passes", WITHIN)
def test_within_limit_at_the_edge(reading, limit, passes):
    assert analysis.within_limit(reading, limit) is passes


@pytest.mark.parametrize("reading, limit, passes", PAST)
def test_past_limit_at_the_edge(reading, limit, passes):
    assert analysis.past_limit(reading, limit, 1.0) is passes


@pytest.mark.parametrize("reading", [None, "5 %", math.nan, math.inf, True])
@pytest.mark.parametrize("decide", [analysis.within_limit, analysis.past_limit])
def test_garbled_reading_fails(decide, reading):
    with pytest.raises(ModelError):
        decide(reading)


@pytest.mark.parametrize("limit, margin", [(0.0, 1.0), (None, 1.0), (5.0, -0.001), (5.0, None)])
def test_garbled_limit_or_margin_fails(limit, margin):
    with pytest.raises(ModelError):
        analysis.past_limit(6.0, limit, margin)


@pytest.mark.parametrize("argument", [{"current": 0.0}, {"current": -1e-6}, {"current": math.nan},
                                      {"current": "1u"}, {"ratio": 0.0}, {"units": 0}, {"units": 8.0}])
def test_garbled_core_input_fails(argument):
    with pytest.raises(ModelError):
        analysis.core_dvbe_error(_model("tt"), 27.0, **argument)


# ----------------------------------------------------------------------------
# R sizing
# ----------------------------------------------------------------------------
def test_needed_resistance_is_dvbe_over_the_q2_current():
    sizing = _sizing()
    dvbe = analysis.core_dvbe_error(_model("tt"), 27.0, current=analysis.OUTPUT_CURRENT).dvbe
    assert sizing.resistance == pytest.approx(dvbe / (analysis.MIRROR_RATIO * analysis.OUTPUT_CURRENT), rel=1e-12)
    found = analysis.string_resistance(sizing.exact_length, 27.0, analysis.MIRROR_RATIO * analysis.OUTPUT_CURRENT)
    assert found == pytest.approx(sizing.resistance, rel=1e-9)


def test_exact_length_gives_the_target_current():
    current = analysis.loop_current(_model("tt"), 27.0, _sizing().exact_length)
    assert current == pytest.approx(analysis.OUTPUT_CURRENT, rel=1e-6)


def test_sized_length_is_the_nearest_grid_point():
    sizing = _sizing()
    assert abs(sizing.length - sizing.exact_length) <= resistor_array.LENGTH_GRID / 2 + 1e-9
    assert sizing.drawn_length == resistor_array.DEFAULTS["length"]


@pytest.mark.parametrize("length, expected", [(2.1449, 2.14), (2.1451, 2.15), (2.1351, 2.14), (2.1349, 2.13)])
def test_grid_rounding_at_the_edge(length, expected):
    assert analysis.on_grid(length) == expected


def test_drawn_resistor_current_matches_signoff_bench(core_bench):
    assert "output0_ua" in core_bench[27.0], core_bench[27.0]
    predicted = _sizing().drawn_current * 1e6
    assert predicted == pytest.approx(core_bench[27.0]["output0_ua"], rel=CURRENT_TOLERANCE)


@pytest.mark.parametrize("end, step, passes", [
    (resistor_array.MAX_LENGTH, 1.0,   True),
    (resistor_array.MAX_LENGTH, 1.001, False),
    (resistor_array.MIN_LENGTH, 1.0,   True),
    (resistor_array.MIN_LENGTH, 0.999, False),
])
def test_unit_length_at_the_cell_limits(end, step, passes):
    resistance = analysis.string_resistance(end, 27.0, 1e-6) * step
    if passes:
        assert analysis.unit_length(resistance, 27.0, 1e-6) == pytest.approx(end, abs=1e-9)
    else:
        with pytest.raises(ModelError, match="no unit length"):
            analysis.unit_length(resistance, 27.0, 1e-6)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan, None])
def test_garbled_sizing_current_fails(current):
    with pytest.raises(ModelError):
        analysis.size_resistor(_model("tt"), current)


def test_sizing_without_the_kit_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        analysis.string_resistance(2.14, 27.0, 1e-6, library=tmp_path / "nokit.lib.spice")


# ----------------------------------------------------------------------------
# Parameter run: missing and garbled inputs
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return analysis.run_pnp("tt", folder=tmp_path_factory.mktemp("pnp"))


def _garble(text, pattern, replacement):
    garbled, count = re.subn(pattern, replacement, text)
    assert count == 1, f"{pattern!r} matched {count} times"
    return garbled


def test_printed_parameters_read_back(printed):
    model = analysis.read_pnp(printed, "tt")
    assert model.values == _model("tt").values
    assert model.values["tnom"] == 30.0


def test_unknown_device_fails():
    with pytest.raises(ModelError, match="unknown subckt"):
        analysis.load_pnp("tt", device="nokit")


def test_unknown_corner_fails():
    with pytest.raises(ModelError, match="nokit"):
        analysis.load_pnp("nokit")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ModelError, match="lacks"):
        analysis.load_pnp("tt", library_root=tmp_path)


RESISTOR_TABLE = " Resistor: Simple linear resistor\n     device r.x1.r1\n          m 1\n\noshprim models"

GARBLED = {
    "unreadable value":    (r"(?m)^(\s+var\s+)4\.3$", r"\g<1>4.3.1", "cannot read var = 4.3.1"),
    "row without value":   (r"(?m)^(\s+var)\s+4\.3$", r"\1", "var has no value"),
    "var missing":         (r"(?m)^\s+var\s+4\.3\n", "", "lacks var"),
    "row printed twice":   (r"(?m)^(\s+var\s+4\.3)$", r"\1\n\1", "var is printed twice"),
    "unknown parameter":   (r"(?m)^(\s+)nkf(\s)", r"\1nkx\2", "not handled: nkx"),
    "second column":       (r"(?m)^(\s+is\s+\S+)$", r"\1 1e-17", "is has 2 columns"),
    "npn":                 (r"(?m)^(\s+type\s+)pnp$", r"\1npn", "not a pnp"),
    "tlev 1":              (r"(?m)^(\s+tlev\s+)0$", r"\g<1>1", "tlev 1"),
    "separate is":         (r"(?m)^(\s+ibe\s+)0$", r"\g<1>1e-18", "ibe"),
    "area 2":              (r"(?m)^(\s+area\s+)1$", r"\g<1>2", "area 2"),
    "resistor inside":     (r"(?m)^oshprim models$", RESISTOR_TABLE, "Resistor device besides"),
    "no model":            (r"(?s)oshprim models\n.*\noshprim end", "oshprim models\noshprim end",
                            "no single BJT model"),
    "end mark missing":    (r"(?m)^oshprim end\n", "", "'oshprim end' 0 times"),
    "stray line":          (r"(?m)^oshprim models$", "oshprim models\nstray 1", "outside any table"),
    "veb unreadable":      (r"(?m)^(v\(e\) = \S+)$", r"\1x", r"cannot read v\(e\)"),
    "veb missing":         (r"(?m)^v\(e\) = \S+\n", "", r"v\(e\) 0 times"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_output_fails(printed, name):
    pattern, replacement, message = GARBLED[name]
    with pytest.raises(ModelError, match=message):
        analysis.read_pnp(_garble(printed, pattern, replacement), "tt")


def test_empty_output_fails():
    with pytest.raises(ModelError, match="0 times"):
        analysis.read_pnp("", "tt")


# ----------------------------------------------------------------------------
# Card reader, kept for the xhigh_po resistor
# ----------------------------------------------------------------------------
FILES = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
         "models_global.spice", "models_bjt.spice"]


def _library(folder):
    """A tt section of the kit cut down to a few of its files."""
    section = re.search(r"(?ms)^\.lib tt\s*$(.*?)^\.endl", KIT.read_text())[1]
    params = [line for line in section.splitlines() if line.lower().startswith(".param")]
    (folder / "continuous").mkdir()
    for name in FILES:
        shutil.copy(KIT.parent / "continuous" / name, folder / "continuous" / name)
    includes = [f".include continuous/{name}" for name in FILES]
    library = folder / "sky130.lib.spice"
    library.write_text("\n".join([".lib tt", *params, *includes, ".endl tt"]) + "\n")
    return library


def _switch(library, name="sw_nw_rs_mult"):
    return cards.Scope(cards.read_library("tt", library).params).value(name)


def test_cut_down_library_gives_the_kit_switch(tmp_path):
    assert _switch(_library(tmp_path)) == _switch(None)


def test_missing_library_raises(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        cards.read_library("tt", tmp_path / "sky130.lib.spice")


def test_missing_section_raises(tmp_path):
    with pytest.raises(ModelError, match="no section"):
        cards.read_library("zz", _library(tmp_path))


def test_missing_model_file_raises(tmp_path):
    library = _library(tmp_path)
    (tmp_path / "continuous/models_bjt.spice").unlink()
    with pytest.raises(ModelError, match="cannot read .*models_bjt.spice"):
        cards.read_library("tt", library)


def test_truncated_subcircuit_raises(tmp_path):
    library = _library(tmp_path)
    model_file = tmp_path / "continuous/models_bjt.spice"
    text = model_file.read_text()
    start = re.search(rf"^\.subckt\s+{analysis.PNP_UNIT}\b", text, re.M).start()
    model_file.write_text(text[:text.index("+ var = 4.3 ikr", start) + len("+ var = 4.3 ikr")])
    with pytest.raises(ModelError, match="no .ends"):
        cards.read_library("tt", library)


@pytest.mark.parametrize("text, message", [
    ("16.603*(1+sw_nw_rs_mult", r"'\)' expected"),
    ("1.6.4", "unexpected"),
    ("16.603*sw_nw_rs_multi", "sw_nw_rs_multi is not defined"),
])
def test_garbled_expression_raises(text, message):
    scope = cards.Scope(cards.read_library("tt").params)
    with pytest.raises(ModelError, match=message):
        cards.evaluate(text, scope.value, "test")


def test_missing_corner_switch_raises(tmp_path):
    library = _library(tmp_path)
    path = tmp_path / "continuous/parameters_fet_tt.spice"
    text = path.read_text()
    assert ".param sw_nw_rs_mult" in text
    path.write_text(text.replace(".param sw_nw_rs_mult", ".param sw_nw_rs_spare", 1))
    with pytest.raises(ModelError, match="sw_nw_rs_mult is not defined"):
        _switch(library)
