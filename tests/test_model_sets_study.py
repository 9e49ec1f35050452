# ============================================================================
# test_model_sets_study.py    two model sets of the kit on ptat_bias
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

from oshprim import bench

_SPEC = importlib.util.spec_from_file_location(
    "model_sets", Path(__file__).parents[1] / "studies" / "model_sets" / "compare.py")
model_sets = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(model_sets)

OUTPUTS = "\n".join(f"output_current_ua = {value}" for value in (0.9, 1.0, 1.1, 1.2))


def test_current_is_the_mean_of_four_outputs():
    assert model_sets.current(bench.parse_figures(OUTPUTS, ["output_current_ua"]), "toy") == pytest.approx(1.05)


def test_fewer_than_four_outputs_fail():
    text = "output_current_ua = 1.0\noutput_current_ua = 1.1\noutput_current_ua = 0.9"
    with pytest.raises(SystemExit, match="no four output currents"):
        model_sets.current(bench.parse_figures(text, ["output_current_ua"]), "toy")
    with pytest.raises(SystemExit, match="no four output currents"):
        model_sets.current({}, "toy")


def test_log_without_output_currents_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_figures("supply_current_ua = 7.0", ["output_current_ua"])


def test_header_loads_the_ngspice_set_and_bench_refuses_it(tmp_path):
    header = model_sets.ngspice_header(tmp_path, "tt", 27)
    assert f".lib {model_sets.KIT / 'ngspice' / 'sky130.lib.spice'} tt" in header.read_text()
    with pytest.raises(bench.ModelError, match="libs.tech/ngspice model set"):
        bench.kit_models(header)


# the ngspice set gives a weaker slope over temperature, as the kit's
# instance coefficient tc1 = -1.47e-3 against the model's -2.47e-3 predicts
def test_ngspice_set_slope_meets_the_coefficients():
    rows = {}
    for line in (Path(model_sets.REPORT)).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] in ("ss", "tt", "ff"):
            rows[int(cells[1])] = (float(cells[2]), float(cells[3]))
    assert sorted(rows) == [-40, 27, 125]

    # R falls by 1 + tc1 dT + tc2 dT^2 from 27 C to 125 C; the corners move
    # both sets alike, so their ratio holds only the coefficients
    step = 125 - 27
    combined = 1 + (-2.47e-3) * step + 2.7e-6 * ((125 - 25) ** 2 - (27 - 25) ** 2)
    other    = 1 + (-1.47e-3) * step + 2.7e-6 * ((125 - 25) ** 2 - (27 - 25) ** 2)
    hand = (rows[125][1] / rows[27][1]) / (rows[125][0] / rows[27][0])
    assert hand == pytest.approx(combined / other, rel=0.03)
