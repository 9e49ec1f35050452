# ============================================================================
# test_signoff_benches.py    hand figures against the benches of signoff
# ============================================================================

import math
from pathlib import Path

import pytest

from cases import signoff_sim
from oshprim import analysis, mos, passives, views
from oshprim.analysis import ARRAY_UNITS, thermal_voltage
from oshprim.layout import mim_tile, mirror, resistor_array

ROOT = Path(__file__).resolve().parents[1]


def simulate(bench, temps=None, samples=0):
    """Figures that signoff sim prints for a bench at tt, on the extracted netlist."""
    cell = {"resistor_pair_mismatch": "resistor_pair"}.get(bench, bench)
    if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
        views.build(cell, ROOT / "build")
    return signoff_sim.at_supply(signoff_sim.run([bench], temps=temps, samples=samples)[bench])


def _hand(temp, restored=True):
    params = resistor_array.check({})
    units = passives.string(passives.kit("tt"), params["width"], params["length"], 8, temp, 1e-6, 0.7, restored)
    return passives.resistance(units) / 1e3


# ----------------------------------------------------------------------------
# resistor_array
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def resistor_figures():
    return simulate("resistor_array", [-40, 27, 125])


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_restored_resistance_meets_the_hand_figure(resistor_figures, temp):
    assert resistor_figures[temp]["resistance_a_kohm"] == pytest.approx(_hand(temp), rel=0.02)


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_flat_resistance_meets_the_flat_hand_figure(resistor_figures, temp):
    assert resistor_figures[temp]["resistance_a_kohm_flat"] == pytest.approx(_hand(temp, restored=False), rel=0.02)


@pytest.mark.parametrize("temp, low, high", [(-40, -17.0, -11.0), (27, 0.0, 2.0), (125, 22.0, 33.0)])
def test_flat_resistance_misses_by_the_kit_coefficient(resistor_figures, temp, low, high):
    # a lost restoration reads as the flat figure, about 15 % low at -40 C and 28 % high at 125 C
    missed = 100 * (resistor_figures[temp]["resistance_a_kohm_flat"] / _hand(temp) - 1)
    assert low < missed < high


def test_core_resistor_is_sized_for_one_microampere(resistor_figures):
    # 53.8 mV across R carrying the Q2 side's 1.0242 uA
    assert resistor_figures[27.0]["resistance_a_kohm"] == pytest.approx(52.5, rel=0.01)


# ----------------------------------------------------------------------------
# Interleaved pair over mismatch
# ----------------------------------------------------------------------------
def test_pair_ratio_sigma_meets_the_kit_mismatch_coefficient():
    figures = simulate("resistor_pair_mismatch", [27], samples=30)[27.0]
    params = resistor_array.check(resistor_array.CELLS["resistor_pair"])
    units = passives.string(passives.kit("tt"), params["width"], params["length"], 8, 27, 1e-6, 0.7)
    hand = 100 * 2 ** 0.5 * passives.relative_sigma(passives.kit("tt"), units)

    # 30 samples leave the sampled sigma about 13 % uncertain, one sigma
    assert 0.7 < figures["ratio_error_pct"] / hand < 1.4, (figures, hand)


# ----------------------------------------------------------------------------
# mim_tile
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell, tiles", [("mim_tile", 1), ("mim_tile_2x2", 4)])
def test_capacitance_meets_the_hand_figure(cell, tiles):
    figures = simulate(cell)[27.0]
    params = mim_tile.check(mim_tile.CELLS[cell])
    hand = tiles * passives.mim_capacitance(passives.kit("tt"), params["width"], params["length"]) * 1e15
    assert figures["capacitance_ff"] == pytest.approx(hand, rel=0.03)


# ----------------------------------------------------------------------------
# Current of R, whose share in each core source feeds the mirror benches
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_core_current_meets_the_resistor_bench(resistor_figures, temp):
    # the extracted R holds 0.4 kOhm of straps that the hand figure leaves out
    simulated = thermal_voltage(temp) * math.log(ARRAY_UNITS) / (1e3 * resistor_figures[temp]["resistance_a_kohm"])
    assert passives.core_current(temp) == pytest.approx(simulated, rel=0.015)


# ----------------------------------------------------------------------------
# mirror
# ----------------------------------------------------------------------------
UNIT = mirror.check(mirror.CELLS["mirror"])


@pytest.fixture(scope="module")
def bank_figures():
    return simulate("mirror", [-40, 27, 125])


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_bench_operating_point_meets_the_sizing_table(bank_figures, temp):
    figures = bank_figures[temp]
    point = mos.operating_point("p", UNIT["width"], UNIT["length"], analysis.q1_current(temp), "tt", temp,
                                vds=figures["input_vsd_v"])
    # the step also moves the drain of the input, which the table holds still
    assert figures["input_gm_id"] == pytest.approx(point.gm_id, rel=0.05)
    assert figures["input_vsg_v"] == pytest.approx(point.vgs, abs=0.005)


def test_input_sits_near_the_planned_gm_id(bank_figures):
    assert 5.5 < bank_figures[27.0]["input_gm_id"] < 6.5


def test_output_mismatch_meets_the_pelgrom_estimate():
    figures = simulate("mirror", [27], samples=30)[27.0]
    point = mos.operating_point("p", UNIT["width"], UNIT["length"], analysis.q1_current(27), "tt", 27,
                                vds=0.35)
    sigma_vt = mos.sigma_vt("p", UNIT["width"], UNIT["length"])
    hand = mos.sigma_current_pct(point, sigma_vt) * math.sqrt(3 / 4)

    # The kit's VTH spread moves VSG by about three quarters of itself at
    # this bias, and 30 samples leave each sigma about 13 % uncertain.
    sampled = math.sqrt(sum(figures[f"output{index}_deviation_pct"] ** 2 for index in range(4)) / 4)
    assert 0.5 < sampled / hand < 1.3, (figures, hand)


# ----------------------------------------------------------------------------
# mirror_nmos
# ----------------------------------------------------------------------------
def test_pair_offset_meets_the_pelgrom_estimate():
    figures = simulate("mirror_nmos", [27], samples=30)[27.0]
    params = mirror.check(mirror.CELLS["mirror_nmos"])
    units = params["pattern"].count("A")
    hand = math.sqrt(2) * 1e3 * mos.sigma_vt("n", params["width"], params["length"], units)
    assert 0.5 < figures["pair_offset_mv"] / hand < 1.3, (figures, hand)
