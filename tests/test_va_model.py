# ============================================================================
# test_va_model.py    Verilog-A model of ptat_bias against the extracted cell
# ============================================================================

import math
from pathlib import Path

import pytest

from cases import kit_header
from oshprim import analysis, va_model
from oshprim.va_model import VaModelError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"

# The law with the sign of tc1 flipped moves -40 C by 30 % and doubling it
# moves 125 C by 36 %; the four-digit parameters give 0.01 %.
LAW_TOLERANCE = 0.002

# compliance.sp steps the output by 10 mV and prints the last step within
# 1 %, so each figure is a step below its true value. Three steps allow the
# rounding of both and the model's knee, while a headroom off by a tenth
# (38 mV) already fails.
COMPLIANCE_TOLERANCE = 0.03    # V

# the line figure at 27 C, where line and out_slope were taken from the cell
LINE_TOLERANCE = 0.25

FLAT_LAW = ("law = i0 / r_scale * (temp_k / tref_k) * (resistance_ref / resistance);", "law = i0 / r_scale;")


# ============================================================================
# Runs shared by the tests
# ============================================================================

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return va_model.compile_model(va_model.SOURCE, tmp_path_factory.mktemp("va") / "ptat_bias.osdi")


@pytest.fixture(scope="module")
def supply_runs(tmp_path_factory):
    """The extracted cell's supply bench at tt, -40 / 27 / 125 C and 1.62 / 1.98 V."""
    _, folders = va_model.signoff_runs("supply", tmp_path_factory.mktemp("signoff"))
    cell = {point: va_model.cell_figures(folder, (va_model.OUTPUT_FIGURE,)) for point, folder in folders.items()}
    return folders, cell


def model_points(folders, osdi, folder):
    deck = (BENCHES / "supply.sp").read_text()
    return {point: va_model.run_model(deck, run / "header.spice", osdi, folder / f"{point[0]:g}_{point[1]:g}",
                                      point[0], (va_model.OUTPUT_FIGURE,))
            for point, run in folders.items()}


def mean_output(figures):
    return sum(figures[va_model.OUTPUT_FIGURE]) / va_model.OUTPUTS


# ============================================================================
# The model against the extracted cell
# ============================================================================

def test_model_meets_the_extracted_cell(supply_runs, osdi, tmp_path):
    folders, cell = supply_runs
    comparison = va_model.compare(cell, model_points(folders, osdi, tmp_path))
    print(va_model.report(comparison))
    assert comparison.passed, va_model.report(comparison)
    assert sorted(comparison.errors) == [(temp, vdd) for temp in va_model.TEMPERATURES
                                         for vdd in va_model.SUPPLIES]


def test_flat_law_misses_at_both_ends(supply_runs, tmp_path):
    old, new = FLAT_LAW
    text = va_model.SOURCE.read_text()
    assert text.count(old) == 1
    flat = tmp_path / "ptat_bias.va"
    flat.write_text(text.replace(old, new))
    osdi = va_model.compile_model(flat, tmp_path / "ptat_bias.osdi")

    folders, cell = supply_runs
    comparison = va_model.compare(cell, model_points(folders, osdi, tmp_path))
    print(va_model.report(comparison))
    assert not comparison.passed
    assert {temp for temp, _ in comparison.failed_points()} == {-40.0, 125.0}

    # I0 at -40 C where the cell gives 0.66 uA, and at 125 C against 1.67 uA
    for temp, sign in ((-40.0, 1), (125.0, -1)):
        error = comparison.errors[(temp, 1.62)]["output0"]
        assert sign * error > 30, (temp, error)
    assert comparison.worst[0].point[0] == -40.0
    assert comparison.worst[0].error_pct == pytest.approx(51, abs=2)


def test_line_sensitivity_has_the_cell_sign(supply_runs, osdi, tmp_path):
    folders, cell = supply_runs
    model = model_points(folders, osdi, tmp_path)
    low, high = va_model.SUPPLIES
    for temp in va_model.TEMPERATURES:
        cell_change = mean_output(cell[(temp, high)]) - mean_output(cell[(temp, low)])
        model_change = mean_output(model[(temp, high)]) - mean_output(model[(temp, low)])
        assert cell_change > 0 and model_change > 0, (temp, cell_change, model_change)
        if temp == 27.0:
            assert model_change == pytest.approx(cell_change, rel=LINE_TOLERANCE)


def test_compliance_meets_the_bench_at_27c(osdi, tmp_path):
    _, folders = va_model.signoff_runs("compliance", tmp_path / "signoff", temps=(27.0,), supplies=(1.8,))
    run = folders[(27.0, 1.8)]
    cell = va_model.cell_figures(run)["compliance_v"]
    model = va_model.run_model((BENCHES / "compliance.sp").read_text(), run / "header.spice", osdi,
                               tmp_path / "model", 27.0)["compliance_v"]
    print(f"compliance_v: cell {cell:g} V, model {model:g} V")
    assert abs(model - cell) <= COMPLIANCE_TOLERANCE


# ============================================================================
# The temperature law against the hand analysis
# ============================================================================

def test_parameters_follow_the_hand_analysis():
    found = va_model.parameters(va_model.SOURCE.read_text())
    assert va_model.parameter_errors(found, va_model.expected_parameters()) == []


def test_law_follows_the_hand_analysis(osdi, tmp_path):
    deck = (BENCHES / "supply.sp").read_text()
    currents = {}
    for temp in va_model.TEMPERATURES:
        (tmp_path / f"header_{temp:g}").mkdir()
        header = kit_header.write(tmp_path / f"header_{temp:g}", "tt", temp)
        header.write_text(header.read_text() + ".param vdd=1.8\n")
        currents[temp] = mean_output(va_model.run_model(deck, header, osdi, tmp_path / f"run_{temp:g}", temp,
                                                        (va_model.OUTPUT_FIGURE,)))
    for temp in (-40.0, 125.0):
        hand = analysis.q1_current(temp) / analysis.q1_current(27.0)
        assert currents[temp] / currents[27.0] == pytest.approx(hand, rel=LAW_TOLERANCE), temp


@pytest.mark.parametrize("name, scale", [("tc1_fixed", 2), ("tc1_sheet", -1), ("tc2", -1), ("head_share", 2),
                                         ("tnom", 2), ("i0", 2), ("i0", 0.97)])
def test_parameter_off_the_hand_analysis_fails(name, scale):
    expected = va_model.expected_parameters()
    found = {key: value for key, (value, _) in expected.items()}
    found[name] *= scale
    errors = va_model.parameter_errors(found, expected)
    assert len(errors) == 1 and errors[0].startswith(f"{name} = "), errors


def test_missing_parameter_fails():
    expected = va_model.expected_parameters()
    found = {key: value for key, (value, _) in expected.items() if key != "tc2"}
    assert va_model.parameter_errors(found, expected) == ["tc2 is not a parameter of the model"]


@pytest.mark.parametrize("text, words", [
    ("parameter real tc1 = abc;\n", "not a number"),
    ("parameter real tc1 = 1;\nparameter real tc1 = 2;\n", "declared twice"),
    ("parameter real tc1 = 1;\nparameter integer count = 2;\n", "cannot be read"),
    ("module nothing;\nendmodule\n", "no parameter"),
])
def test_garbled_parameters_fail(text, words):
    with pytest.raises(VaModelError, match=words):
        va_model.parameters(text)


# ============================================================================
# Behaviour over the whole range
# ============================================================================

def test_model_is_smooth_and_off_without_supply(osdi, tmp_path):
    for temp in va_model.TEMPERATURES:
        (tmp_path / f"header_{temp:g}").mkdir()
        header = kit_header.write(tmp_path / f"header_{temp:g}", "tt", temp)
        folder = tmp_path / f"sweep_{temp:g}"
        va_model.run_model((CASES / "va_model_sweep.sp").read_text(), header, osdi, folder, temp)
        rows = [[float(word) for word in line.split()] for line in (folder / "sweep.txt").read_text().splitlines()]
        supply = [row[0] for row in rows]
        currents = [[row[index] for row in rows] for index in (1, 3, 5, 7, 9)]
        assert all(math.isfinite(value) for column in currents for value in column)

        # no step of 5 mV moves a current by 5 % of its largest value
        for column in currents[:2] + currents[3:]:
            largest = max(abs(value) for value in column)
            assert max(abs(b - a) for a, b in zip(column, column[1:])) < 0.05 * largest

        # no current out of an output at the supply, none at all without
        # supply but a trace back into the outputs held above it
        at_zero = min(range(len(supply)), key=lambda index: abs(supply[index]))
        assert abs(supply[at_zero]) < 1e-9
        assert all(value == 0 for value in currents[2])
        assert abs(currents[0][at_zero]) < 1e-15
        assert abs(currents[1][at_zero]) < 1e-3 * analysis.q1_current(temp)
        assert abs(currents[3][at_zero]) < 1e-3 * analysis.q1_current(temp)

        # outputs at 0 V and 0.6 V hold from 1.3 V to 3.6 V, within 1 %
        on = [index for index, value in enumerate(supply) if 1.3 <= value]
        nominal = currents[0][on[0]]
        assert all(abs(currents[0][index] / nominal - 1) < 0.01 for index in on)
        assert all(abs(currents[1][index] / nominal - 1) < 0.01 for index in on)

        # an output held above VDD takes current back into the cell
        assert all(currents[3][index] < 0 for index in on)


# ============================================================================
# Comparison
# ============================================================================

POINTS = ((-40.0, 1.62), (125.0, 1.98))


def figures(outputs=(1.0, 1.0, 1.0, 1.0), supply=7.7):
    return {va_model.OUTPUT_FIGURE: list(outputs), va_model.SUPPLY_FIGURE: supply}


def cell():
    return {point: figures() for point in POINTS}


@pytest.mark.parametrize("factor, passed", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_output_limit(factor, passed):
    model = cell()
    model[POINTS[1]] = figures((1.0, 1.0, factor, 1.0))
    comparison = va_model.compare(cell(), model)
    assert comparison.passed is passed
    assert comparison.worst[2].point == POINTS[1]
    assert comparison.failed_points() == ([] if passed else [POINTS[1]])


@pytest.mark.parametrize("factor, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_supply_limit(factor, passed):
    model = cell()
    model[POINTS[0]] = figures(supply=7.7 * factor)
    comparison = va_model.compare(cell(), model)
    assert comparison.passed is passed
    assert comparison.worst[4].figure == "supply" and comparison.worst[4].point == POINTS[0]


@pytest.mark.parametrize("first, second", [(1.01, 0.985), (0.985, 1.01)])
def test_worst_output_is_picked_in_either_order(first, second):
    model = {POINTS[0]: figures((first, 1, 1, 1)), POINTS[1]: figures((second, 1, 1, 1))}
    worst = va_model.compare(cell(), model).worst[0]
    assert worst.point == (POINTS[0] if abs(first - 1) > abs(second - 1) else POINTS[1])
    assert abs(worst.error_pct) == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(1.03, 0.96), (0.96, 1.03)])
def test_worst_supply_is_picked_in_either_order(first, second):
    model = {POINTS[0]: figures(supply=7.7 * first), POINTS[1]: figures(supply=7.7 * second)}
    worst = va_model.compare(cell(), model).worst[4]
    assert worst.point == (POINTS[0] if first == 0.96 else POINTS[1])
    assert worst.error_pct == pytest.approx(-4)


def test_missing_point_fails():
    model = cell()
    del model[POINTS[1]]
    with pytest.raises(VaModelError, match="no figures at 125 C, 1.98 V"):
        va_model.compare(cell(), model)
    with pytest.raises(VaModelError, match="the cell has no figures"):
        va_model.compare(model, cell())
    with pytest.raises(VaModelError, match="no points"):
        va_model.compare({}, {})


@pytest.mark.parametrize("broken, words", [
    (figures((1.0, 1.0, 1.0)), "no 4 values"),
    (figures((1.0, 1.0, 1.0, "1,0")), "not a number"),
    (figures((1.0, 1.0, 1.0, float("nan"))), "is nan"),
    (figures(supply=0.0), "at or below zero"),
    ({va_model.OUTPUT_FIGURE: [1.0] * 4}, "no supply_current_ua"),
    ({va_model.OUTPUT_FIGURE: 1.0, va_model.SUPPLY_FIGURE: 7.7}, "no 4 values"),
])
def test_garbled_figure_fails(broken, words):
    model = cell()
    model[POINTS[0]] = broken
    with pytest.raises(VaModelError, match=words):
        va_model.compare(cell(), model)


# ============================================================================
# Decks, runs and builds
# ============================================================================

def test_node_sets_are_dropped_with_their_continuations():
    deck = "** t\n.nodeset v(xdut.pg)=1\n+ v(xdut.pc)=0.5\nvsup vdd 0 1.8\n.NODESET V(xdut.e1)=0.6\n.end\n"
    assert va_model.model_deck(deck) == "** t\nvsup vdd 0 1.8\n.end\n"


def test_node_set_outside_the_cell_fails():
    with pytest.raises(VaModelError, match="outside the cell"):
        va_model.model_deck("** t\n.nodeset v(out0)=0.6\n.end\n")


def test_every_bench_deck_keeps_its_lines_but_node_sets():
    for name in ("supply", "line", "compliance"):
        text = (BENCHES / f"{name}.sp").read_text()
        kept = va_model.model_deck(text).splitlines()
        assert kept == [line for line in text.splitlines() if not line.startswith(".nodeset")]


def test_header_without_its_point_fails():
    with pytest.raises(VaModelError, match="not once each"):
        va_model.point_of("* tt\n.temp 27\n", "header.spice")
    assert va_model.point_of("* tt\n.temp 27.0\n.param vdd=1.62\n", "header.spice") == (27.0, 1.62)


def test_broken_source_fails_to_compile(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text(va_model.SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(VaModelError, match="did not compile"):
        va_model.compile_model(source, tmp_path / "broken.osdi")
    assert not (tmp_path / "broken.osdi").exists()


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VaModelError, match="openvaf is not on PATH"):
        va_model.compile_model(va_model.SOURCE, tmp_path / "ptat_bias.osdi")


def test_missing_model_fails(tmp_path):
    header = kit_header.write(tmp_path)
    with pytest.raises(VaModelError, match="no compiled model"):
        va_model.run_model((BENCHES / "supply.sp").read_text(), header, tmp_path / "none.osdi", tmp_path, 27.0)


def test_log_without_figures_fails(tmp_path):
    (tmp_path / "command.log").write_text("bench: BenchError: ngspice failed\n")
    with pytest.raises(VaModelError, match="never printed|no figures"):
        va_model.cell_figures(tmp_path, (va_model.OUTPUT_FIGURE,))
    with pytest.raises(VaModelError, match="no command.log"):
        va_model.cell_figures(tmp_path / "none")
