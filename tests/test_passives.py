# ============================================================================
# test_passives.py    hand figures of the xhigh_po string and MIM tile
# ============================================================================

import math

import pytest

from oshprim import analysis, passives
from oshprim.analysis import ModelError
from oshprim.layout import resistor_array

# 53.8 mV across R at 27 C, with R carrying 1.0242 uA, the Q2 side's share
# when each core source gives 1.0 uA
CORE_RESISTANCE = 52.5e3


@pytest.fixture(scope="module")
def typical():
    return passives.kit("tt")


# ----------------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------------
def test_kit_values_at_the_typical_corner(typical):
    assert typical.sheet == 2000
    assert typical.body_mismatch == pytest.approx(4.64e-2)
    assert typical.cap_area == pytest.approx(2e-15)
    assert typical.cap_bias == pytest.approx(0.15)


def test_unknown_corner_fails():
    with pytest.raises(ModelError, match="nokit"):
        passives.kit("nokit")


def test_unknown_name_in_a_coefficient_fails():
    coefficients = passives.Coefficients("-1e-3*nokit_rs", "0", "25")
    with pytest.raises(ModelError, match="nokit_rs"):
        coefficients.factor(27)


# ----------------------------------------------------------------------------
# xhigh_po string
# ----------------------------------------------------------------------------
def test_default_string_is_the_core_resistor(typical):
    params = resistor_array.check()
    units = passives.string(typical, params["width"], params["length"], params["pattern"].count("A"),
                            27, 1e-6, 0.7)
    assert passives.resistance(units) == pytest.approx(CORE_RESISTANCE, rel=0.01)


def test_body_follows_the_kit_coefficient(typical):
    cold = passives.unit(typical, 0.69, 2.14, -40)
    hot = passives.unit(typical, 0.69, 2.14, 125)
    warm = passives.unit(typical, 0.69, 2.14, 25)
    # tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about 25 C
    tc1 = -1.47e-3 - 5e-7 * 2000
    assert cold.body / warm.body == pytest.approx(1 + tc1 * -65 + 2.7e-6 * 65 ** 2, rel=1e-6)
    assert hot.body / warm.body == pytest.approx(1 + tc1 * 100 + 2.7e-6 * 100 ** 2, rel=1e-6)


def test_flat_body_stays_put(typical):
    cold = passives.unit(typical, 0.69, 2.14, -40, restored=False)
    hot = passives.unit(typical, 0.69, 2.14, 125, restored=False)
    assert cold.body == pytest.approx(hot.body)
    assert cold.head > hot.head


def test_hand_unit_by_hand(typical):
    # 2000 ohm/sq over (2.14 - 0.0592) / (0.69 - 0.056) squares, heads 188.2 / (0.634 + 1.41)
    unit = passives.unit(typical, 0.69, 2.14, 25, volts=0.0, substrate=0.0)
    assert unit.body == pytest.approx(2000 * 2.0808 / 0.634, rel=1e-6)
    assert unit.head == pytest.approx(188.2 / 2.044, rel=1e-6)


def test_narrow_unit_carries_the_crowding_term(typical):
    narrow = passives.unit(typical, 0.35, 2.14, 25)
    assert narrow.body == pytest.approx(2000 * 2.0808 / (0.35 - 0.056 - 0.0672 * 0.34), rel=1e-6)


def test_string_sigma_by_hand(typical):
    units = passives.string(typical, 0.69, 2.14, 8, 25, 1e-6, 0.7)
    body = 4.64e-2 / math.sqrt(0.69 * 2.14)
    head = 6.3e-2 / math.sqrt(0.69)
    expected = math.sqrt(8 * ((body * units[0].body) ** 2 + 2 * (head * units[0].head) ** 2))
    assert passives.relative_sigma(typical, units) == pytest.approx(expected / passives.resistance(units),
                                                                    rel=1e-3)


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------
def test_mim_by_area_and_perimeter(typical):
    capacitance = passives.mim_capacitance(typical, 10.0, 20.0)
    assert capacitance == pytest.approx(2e-15 * 10.15 * 20.15)
    assert passives.mim_capacitance(typical, 20.0, 10.0) == pytest.approx(capacitance)


# ----------------------------------------------------------------------------
# Comparisons with missing inputs
# ----------------------------------------------------------------------------
def _run_at(monkeypatch, process="tt", temp="27", res="typ", cap="typ"):
    for name, value in (("PROCESS", process), ("TEMP", temp), ("RES", res), ("CAP", cap)):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


@pytest.mark.parametrize("name", ["SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP"])
def test_comparison_without_corner_fails(monkeypatch, name):
    _run_at(monkeypatch)
    monkeypatch.delenv(name)
    with pytest.raises(ModelError, match=name):
        passives.COMPARISONS["resistor_array"]({})


def test_comparison_without_figures_fails(monkeypatch):
    _run_at(monkeypatch)
    with pytest.raises(ModelError, match="force_ua"):
        passives.COMPARISONS["resistor_array"]({"resistance_a_kohm": 53.7})


def test_comparison_reads_its_figures(monkeypatch):
    _run_at(monkeypatch)
    found = passives.COMPARISONS["resistor_array"](
        {"force_ua": 1.0, "low_end_v": 0.7, "resistance_a_kohm": 54.0, "resistance_a_kohm_flat": 54.0})
    hand = found["hand_a_kohm"]
    assert found["resistance_a_error_pct"] == pytest.approx(100 * abs(54.0 / hand - 1))
    assert found["flat_a_error_pct"] == pytest.approx(100 * (54.0 / hand - 1))


def test_capacitance_comparison_without_figure_fails(monkeypatch):
    _run_at(monkeypatch)
    with pytest.raises(ModelError, match="capacitance_ff"):
        passives.COMPARISONS["mim_tile"]({"capacitance": 500.0})


@pytest.mark.parametrize("cell, tiles", [("mim_tile", 1), ("mim_tile_2x2", 4)])
@pytest.mark.parametrize("simulated", [480.0, 520.0])
def test_capacitance_error_is_taken_both_ways(monkeypatch, cell, tiles, simulated):
    _run_at(monkeypatch)
    found = passives.COMPARISONS[cell]({"capacitance_ff": tiles * simulated})
    assert found["hand_ff"] == pytest.approx(tiles * 499.9122, rel=1e-5)
    assert found["capacitance_error_pct"] == pytest.approx(100 * abs(simulated / 499.9122 - 1), rel=1e-4)


# ----------------------------------------------------------------------------
# Resistor and capacitor corners
# ----------------------------------------------------------------------------
# the kit's corner files move the sheet by 300 ohm/sq, the head by 0.125,
# the MIM area term by 0.23 and 0.22 fF/um2 and its edge bias by 0.095 um
@pytest.mark.parametrize("level, sheet, head, area, bias", [
    ("high", 2300, 1.125, 2.23e-15, 0.245),
    ("low",  1700, 0.875, 1.78e-15, 0.055),
])
def test_kit_values_at_a_passive_corner(level, sheet, head, area, bias):
    values = passives.kit("ss", res=level, cap=level)
    assert values.sheet == pytest.approx(sheet)
    assert values.head_factor == pytest.approx(head)
    assert values.cap_area == pytest.approx(area)
    assert values.cap_bias == pytest.approx(bias)
    assert values.polycd == passives.kit("ss").polycd


def test_resistor_and_capacitor_corners_are_taken_apart():
    values = passives.kit("tt", res="high", cap="low")
    assert (values.sheet, values.cap_area) == (pytest.approx(2300), pytest.approx(1.78e-15))


def test_unknown_passive_corner_fails():
    with pytest.raises(ModelError, match="nokit"):
        passives.kit("tt", res="nokit")


def test_passive_corner_file_without_parameters_fails(tmp_path):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "parameters_res_high.spice").write_text("* no parameters\n")
    with pytest.raises(ModelError, match="no parameter"):
        passives.passive_params("res", "high", tmp_path / "sky130.lib.spice")


# R scales with the sheet in the body and with the head factor in the heads,
# so the hand figure rises by 13 to 15 % at high and falls as much at low
@pytest.mark.parametrize("level, low, high", [("high", 1.13, 1.155), ("low", 0.845, 0.87)])
def test_resistor_comparison_follows_the_resistor_corner(monkeypatch, level, low, high):
    figures = {"force_ua": 1.0, "low_end_v": 0.7, "resistance_a_kohm": 54.0, "resistance_a_kohm_flat": 54.0}
    _run_at(monkeypatch, process="ss")
    typical = passives.COMPARISONS["resistor_array"](figures)["hand_a_kohm"]
    _run_at(monkeypatch, process="ss", res=level, cap=level)
    moved = passives.COMPARISONS["resistor_array"](figures)["hand_a_kohm"]
    assert low < moved / typical < high


@pytest.mark.parametrize("level, ratio", [("high", 1.1284), ("low", 0.8793)])
def test_capacitance_comparison_follows_the_capacitor_corner(monkeypatch, level, ratio):
    # (2.23 / 2.0) (15.905 / 15.81)^2 at high, (1.78 / 2.0) (15.715 / 15.81)^2 at low
    _run_at(monkeypatch, res=level, cap=level)
    found = passives.COMPARISONS["mim_tile"]({"capacitance_ff": 500.0})
    assert found["hand_ff"] == pytest.approx(499.9122 * ratio, rel=1e-3)


# ----------------------------------------------------------------------------
# Core current
# ----------------------------------------------------------------------------
# R carries the Q2 side's current, 2.42 % above that of each core source
@pytest.mark.parametrize("temp, planned", [(-40, 0.66e-6), (27, 1.00e-6), (125, 1.69e-6)])
def test_core_current_meets_the_planned_figure(temp, planned):
    assert passives.core_current(temp) == pytest.approx(planned * analysis.MIRROR_RATIO, rel=0.01)


def test_core_current_is_dvbe_over_the_core_resistor(typical):
    params = resistor_array.check()
    units = passives.string(typical, params["width"], params["length"], 8, 27, 1e-6, passives.CORE_LOW_END)
    by_hand = 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(8) / passives.resistance(units)
    assert passives.core_current(27) == pytest.approx(by_hand, rel=1e-3)


def test_core_current_without_the_kit_fails(tmp_path):
    with pytest.raises(ModelError):
        passives.core_current(27, library=tmp_path / "nokit.lib.spice")
