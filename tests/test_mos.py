# ============================================================================
# test_mos.py    gm/ID tables and Pelgrom figures of kit MOS devices
# ============================================================================

import dataclasses
import math

import pytest

from oshprim import mos
from oshprim.mos import MosError, Point

THERMAL_VOLTAGE = 25.85e-3     # kT/q at 27 C, V
MIRROR_UNIT     = (7.5, 20)    # um


@pytest.fixture(scope="module")
def mirror_table():
    return mos.sweep("p", *MIRROR_UNIT)


# ----------------------------------------------------------------------------
# Sizes, corners and kinds
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kind, width, length, words", [
    ("n", 0.41, 1, "nfet_01v8_lvt: width 0.41 um per finger is below the models' least of 0.42"),
    ("p", 0.41, 1, "pfet_01v8_lvt: width 0.41 um per finger is below the models' least of 0.42"),
    ("n", 1010.1, 1, "nfet_01v8_lvt: width 1010.1 um per finger is above the models' most of 1010"),
    ("p", 1010.1, 1, "pfet_01v8_lvt: width 1010.1 um per finger is above the models' most of 1010"),
    ("n", 1, 20.3, "nfet_01v8_lvt: length 20.3 um is above the models' most of 20.2"),
    ("p", 1, 20.3, "pfet_01v8_lvt: length 20.3 um is above the models' most of 20.2"),
    ("n", 1, 0.14, "nfet_01v8_lvt: length 0.14 um is below the models' least of 0.15"),
    ("p", 1, 0.34, "pfet_01v8_lvt: length 0.34 um is below the models' least of 0.35"),
])
def test_size_past_a_model_limit_is_refused(kind, width, length, words):
    with pytest.raises(MosError, match=words):
        mos.check_size(kind, width, length)
    with pytest.raises(MosError, match=words):
        mos.sweep(kind, width, length)


@pytest.mark.parametrize("kind, width, length", [
    ("n", 0.42, 0.15), ("n", 1010, 20.2), ("p", 0.42, 0.35), ("p", 1010, 20.2),
])
def test_size_at_a_model_limit_is_accepted(kind, width, length):
    assert mos.check_size(kind, width, length) == mos.DEVICES[kind]


def test_width_is_per_finger():
    assert mos.check_size("n", 0.42, 1, fingers=4) == mos.DEVICES["n"]
    with pytest.raises(MosError, match="fingers"):
        mos.check_size("n", 1, 1, fingers=0)


@pytest.mark.parametrize("corner", ["fs", "sf", "TT", "typical"])
def test_wrong_corner_is_refused(corner):
    with pytest.raises(MosError, match="corner"):
        mos.header(corner, 27)
    with pytest.raises(MosError, match="corner"):
        mos.sweep("p", *MIRROR_UNIT, corner=corner)


@pytest.mark.parametrize("kind", ["P", "nmos", "", None])
def test_wrong_kind_is_refused(kind):
    with pytest.raises(MosError, match="kind"):
        mos.sweep(kind, 4, 4)
    with pytest.raises(MosError, match="kind"):
        mos.sigma_vt(kind, 4, 4)


# ----------------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------------
def test_header_is_the_signoff_header():
    root = mos.kit_root()
    includes = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", "continuous/models_bjt.spice",
                "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                "continuous/models_capacitors.spice", "corners/tt.spice",
                "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
                "rescap/res_typical__cap_typical__lin.spice"]
    expected = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    expected += [f".include {root}/{name}" for name in includes] + [".temp 27.0"]
    assert mos.header("tt", 27) == "\n".join(expected) + "\n"


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_other_corners_keep_typical_passives(corner):
    text = mos.header(corner, -40)
    assert f"parameters_fet_{corner}.spice" in text
    assert f"corners/{corner}.spice" in text and f"corners/{corner}/specialized_cells.spice" in text
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical.spice" in text
    assert "_tt." not in text and "/tt" not in text
    assert text.endswith(".temp -40.0\n")


def test_header_without_kit_files_fails(tmp_path):
    with pytest.raises(MosError, match="lacks"):
        mos.header("tt", 27, library_root=tmp_path)


def test_kit_is_found_through_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MosError, match=f"{tmp_path}/sky130A/libs.tech/combined lacks"):
        mos.header("ss", 27)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
def _table():
    return [Point(1e-9, 0.1, 30.0, 0.05, 1e-13),
            Point(1e-8, 0.2, 20.0, 0.10, 2e-13),
            Point(1e-7, 0.3, 10.0, 0.20, 4e-13)]


@pytest.mark.parametrize("current", [0.99e-9, 1.01e-7])
def test_current_outside_the_table_fails(current):
    with pytest.raises(MosError, match="outside the table"):
        mos.at_current(_table(), current)


@pytest.mark.parametrize("order", [1, -1])
def test_interval_is_found_in_either_order(order):
    table = _table()[::order]
    point = mos.at_current(table, 1e-8 * math.sqrt(10))
    assert point.vgs == pytest.approx(0.25)
    assert point.gm_id == pytest.approx(15.0)
    assert point.cgg == pytest.approx(3e-13)
    assert mos.at_current(table, 1e-9 * math.sqrt(10)).vgs == pytest.approx(0.15)
    assert mos.at_current(table, 1e-7).vdsat == pytest.approx(0.20)


def test_table_that_does_not_rise_with_vgs_fails():
    table = _table()
    table[1] = dataclasses.replace(table[1], vgs=0.35)
    with pytest.raises(MosError, match="does not rise"):
        mos.at_current(table, 5e-9)


def test_table_of_one_point_fails():
    with pytest.raises(MosError, match="two or more"):
        mos.at_current(_table()[:1], 1e-9)


# ----------------------------------------------------------------------------
# Pelgrom coefficients
# ----------------------------------------------------------------------------
def test_sigma_vt_of_the_mirror_unit():
    assert mos.sigma_vt("p", 7.5, 20) == pytest.approx(10.89e-3 / math.sqrt(150))
    assert mos.sigma_vt("p", 7.5, 20) == pytest.approx(0.889e-3, abs=0.0005e-3)


def test_sigma_vt_of_the_input_pair_unit():
    assert mos.sigma_vt("n", 4, 4, units=4) == pytest.approx(5.456e-3 / math.sqrt(64))


def _garbled_library(tmp_path, old, new):
    text = (mos.kit_root() / "continuous" / "models_global.spice").read_text()
    assert old in text
    folder = tmp_path / "continuous"
    folder.mkdir()
    (folder / "models_global.spice").write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("old, new, words", [
    ("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02", "", "0 times"),
    ("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.o89e-02",
     "not a number"),
    ("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = {a*b}",
     "not a number"),
    ("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02",
     "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 2e-02",
     "2 times"),
])
def test_garbled_mismatch_coefficient_fails(tmp_path, old, new, words):
    root = _garbled_library(tmp_path, old, new)
    with pytest.raises(MosError, match=words):
        mos.sigma_vt("p", 7.5, 20, library_root=root)


def test_missing_models_global_fails(tmp_path):
    with pytest.raises(MosError, match="cannot read"):
        mos.sigma_vt("n", 4, 4, library_root=tmp_path)


def test_sigma_current():
    point = Point(1e-6, 0.8, 6.0, 0.3, 8e-13)
    assert mos.sigma_current_pct(point, 0.889e-3) == pytest.approx(0.5334)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_weak_inversion_gm_id_meets_the_hand_figure(mirror_table):
    # At 10 nA this unit is in moderate inversion (inversion coefficient near
    # 0.7 in the kit model), so 1/(n kT/q) is checked at 30 pA instead.
    point = mos.at_current(mirror_table, 30e-12)
    assert 1 / (1.6 * THERMAL_VOLTAGE) < point.gm_id < 1 / (1.0 * THERMAL_VOLTAGE)


def test_model_gm_id_matches_the_slope_of_log_current(mirror_table):
    slopes = mos.log_slopes([point.vgs for point in mirror_table], [point.current for point in mirror_table])
    sloped = [dataclasses.replace(point, gm_id=slope) for point, slope in zip(mirror_table, slopes)]
    model, slope = mos.at_current(mirror_table, 1e-6), mos.at_current(sloped, 1e-6)
    assert slope.gm_id == pytest.approx(model.gm_id, rel=0.02)
    assert 4 < model.gm_id < 8


def test_mirror_table_spans_its_currents(mirror_table):
    currents = [point.current for point in mirror_table]
    assert currents == sorted(currents)
    assert currents[0] < 10e-9 and currents[-1] > 10e-6
    point = mos.at_current(mirror_table, 1e-6)
    assert 0.5 < point.vgs < 1.2 and 0 < point.vdsat < point.vgs and point.cgg > 0


def test_current_past_the_top_of_a_run_fails(mirror_table):
    # At VSD = 0.4 V and VSG up to the 1.8 V supply the unit is in triode and
    # tops out near 12 uA
    with pytest.raises(MosError, match="outside the table"):
        mos.at_current(mirror_table, 20e-6)


def test_input_pair_unit_spans_10_na_to_20_ua():
    currents = [point.current for point in mos.sweep("n", 4, 4, corner="ss", temp=-40)]
    assert currents[0] < 10e-9 and currents[-1] > 20e-6


def test_operating_point_of_the_input_pair():
    point = mos.operating_point("n", 4, 4, 0.25e-6, vsb=0.1)
    assert point.current == pytest.approx(0.25e-6)
    assert 10 < point.gm_id < 1 / THERMAL_VOLTAGE


def test_unknown_vector_fails_the_run(tmp_path):
    circuit = "vgate g 0 0\nrload g 0 1k"
    with pytest.raises(MosError, match="ngspice failed"):
        mos.simulate(circuit, "dc vgate 0 1 0.1", ["v(g)", mos.probe(mos.DEVICES["n"], "gm")],
                     folder=tmp_path)


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(MosError, match="ngspice is not on PATH"):
        mos.sweep("p", *MIRROR_UNIT)
