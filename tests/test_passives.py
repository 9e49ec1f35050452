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
def test_comparison_without_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_PROCESS"):
        passives.COMPARISONS["resistor_array"]({})


def test_comparison_without_figures_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(ModelError, match="force_ua"):
        passives.COMPARISONS["resistor_array"]({"resistance_a_kohm": 53.7})


def test_comparison_reads_its_figures(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    found = passives.COMPARISONS["resistor_array"](
        {"force_ua": 1.0, "low_end_v": 0.7, "resistance_a_kohm": 54.0, "resistance_a_kohm_flat": 54.0})
    hand = found["hand_a_kohm"]
    assert found["resistance_a_error_pct"] == pytest.approx(100 * abs(54.0 / hand - 1))
    assert found["flat_a_error_pct"] == pytest.approx(100 * (54.0 / hand - 1))


def test_capacitance_comparison_without_figure_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(ModelError, match="capacitance_ff"):
        passives.COMPARISONS["mim_tile"]({"capacitance": 500.0})


@pytest.mark.parametrize("cell, tiles", [("mim_tile", 1), ("mim_tile_2x2", 4)])
@pytest.mark.parametrize("simulated", [480.0, 520.0])
def test_capacitance_error_is_taken_both_ways(monkeypatch, cell, tiles, simulated):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    found = passives.COMPARISONS[cell]({"capacitance_ff": tiles * simulated})
    assert found["hand_ff"] == pytest.approx(tiles * 499.9122, rel=1e-5)
    assert found["capacitance_error_pct"] == pytest.approx(100 * abs(simulated / 499.9122 - 1), rel=1e-4)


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
