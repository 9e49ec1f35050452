# ============================================================================
# test_variants.py    DRC and LVS of other sizes and patterns
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oshprim import views
from oshprim.checks import guard_ring as ring_check
from oshprim.layout import mim_tile, mirror, ptat_bias, resistor_array

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "tests/cases/variants.toml"
FOLDER  = ROOT / "build" / "variants"

# cell names as tests/cases/variants.toml lists them
VARIANTS = {
    "mim_small":    (mim_tile, {"width": 2.0, "length": 2.0, "columns": 3, "rows": 2}),
    "mim_wide":     (mim_tile, {"width": 30.0, "length": 7.5, "columns": 1, "rows": 2}),
    "res_five":     (resistor_array, {"length": 0.51, "pattern": "DABCEFABCEFD"}),
    "res_long":     (resistor_array, {"length": 20.0, "pattern": "DAABBAAD"}),
    "bank_stacked": (mirror, {"stack": 2, "widths": {"B": 7.68}}),
    "bank_fingers": (mirror, {"fingers": 3, "width": 2.5, "length": 10.0, "cascode": 0.5}),
    "pair_stacked": (mirror, {**mirror.CELLS["mirror_nmos"], "stack": 2, "length": 0.5, "fingers": 3,
                              "widths": {"K": 1.0, "S": 0.86}}),
    "ptat_bias_bare": (ptat_bias, {"pc_tiles": 0, "pg_tiles": 0}),
    "ptat_bias_one":  (ptat_bias, {"pc_tiles": 1}),
}


@pytest.fixture(scope="module")
def checked():
    shutil.rmtree(FOLDER, ignore_errors=True)
    for cell in ptat_bias.CHILDREN:
        views.build(cell, FOLDER)
    for cell, (module, params) in VARIANTS.items():
        module.build(FOLDER, params, cell)
    done = subprocess.run(["signoff", "run", CONFIG, "--only", "drc,lvs", "-v"], cwd=ROOT,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    return log


@pytest.mark.parametrize("check", ["drc", "lvs"])
@pytest.mark.parametrize("cell", list(VARIANTS))
def test_variant_passes(checked, check, cell):
    section = re.search(rf"^\S+\s+{check}\b.*?(?=^\S|\Z)", checked, re.M | re.S)
    assert section, checked
    assert re.search(rf"^\s+pass {cell}:", section[0], re.M), section[0]


@pytest.mark.parametrize("cell", [cell for cell, (module, _) in VARIANTS.items() if module in (mirror, ptat_bias)])
def test_mirror_variant_sits_in_its_ring(checked, cell):
    assert ring_check.main([str(FOLDER / "gds" / f"{cell}.gds"), "--cell", cell]) == 0
