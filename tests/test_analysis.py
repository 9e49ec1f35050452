# ============================================================================
# test_analysis.py    hand analysis of the PNP array's dVBE error
# ============================================================================

import functools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oshprim import analysis
from oshprim.analysis import ModelError
from oshprim.layout import pnp_array

ROOT    = Path(__file__).resolve().parents[1]
KIT     = analysis.default_library()
TIMEOUT = 1800

# At default tolerances ngspice's .op lands up to 0.004 points from the fully
# converged figure at the nine points, while the smallest term that matters
# (BF, 0.06 points) and any factor of 2 or sign error lie far outside.
TOLERANCE_POINTS = 0.02

@functools.lru_cache(maxsize=None)
def _model(corner):
    return analysis.load_pnp(corner)


def _hand(corner, temp, units=analysis.ARRAY_UNITS):
    return analysis.dvbe_error(_model(corner), temp, units)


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
    folder = tmp_path_factory.mktemp("ngspice")
    units = (analysis.ARRAY_UNITS, analysis.FAULT_UNITS)
    (folder / "dvbe.sp").write_text(_deck(units))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "dvbe.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT)
    log = done.stdout + done.stderr
    (folder / "dvbe.log").write_text(log)
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*(error|fatal)\b", log), log
    figures = {}
    for count in units:
        match = re.search(rf"(?m)^dvbe{count}_pct\s*=\s*(\S+)", done.stdout)
        assert match, log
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
    command = ["signoff", "sim", "signoff/ptat_bias.toml", "pnp_array_dvbe", "--corner", "tt", "--schematic",
               "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    printed = {}
    for line in done.stdout.splitlines():
        if match := re.match(r"pnp_array_dvbe tt\b([^:]*):.*\bdvbe_error_pct=([-+.\deE]+)", line):
            temp = re.search(r"temp=(\S+)", match[1])
            printed[float(temp[1]) if temp else 27.0] = float(match[2])
    assert 27.0 in printed, log
    for temp, figure in printed.items():
        assert _hand("tt", temp).abs_error_pct == pytest.approx(figure, abs=TOLERANCE_POINTS), (temp, log)


# ----------------------------------------------------------------------------
# Predictions at every corner and temperature
# ----------------------------------------------------------------------------
POINTS = [(corner, temp) for corner in analysis.CORNERS for temp in analysis.TEMPERATURES]


@pytest.mark.parametrize("corner, temp", POINTS)
def test_clean_array_is_within_limit(corner, temp):
    assert _hand(corner, temp).abs_error_pct <= analysis.DVBE_LIMIT_PCT


@pytest.mark.parametrize("corner, temp", POINTS)
def test_one_to_seven_reads_past_limit(corner, temp):
    reading = _hand(corner, temp, analysis.FAULT_UNITS).abs_error_pct
    assert reading >= analysis.DVBE_LIMIT_PCT + analysis.FAULT_MARGIN_PCT


def test_split_is_led_by_var_then_ise():
    shares = analysis.error_split(_model("tt"), 27.0)
    terms = sorted(analysis.TERMS, key=lambda term: shares[term], reverse=True)
    assert terms[:2] == ["var", "ise"]
    assert abs(shares["interaction"]) < 0.1 * shares["total"]


def test_every_term_off_leaves_ideal_dvbe():
    bare = analysis.dvbe_error(_model("tt"), 27.0, without=analysis.TERMS)
    assert bare.error_pct == pytest.approx(0, abs=1e-6)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
FILES = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
         "models_global.spice", "models_bjt.spice"]


def _library(folder):
    """A tt section of the kit cut down to the files that the PNP card uses."""
    section = re.search(r"(?ms)^\.lib tt\s*$(.*?)^\.endl", KIT.read_text())[1]
    params = [line for line in section.splitlines() if line.lower().startswith(".param")]
    (folder / "continuous").mkdir()
    for name in FILES:
        shutil.copy(KIT.parent / "continuous" / name, folder / "continuous" / name)
    includes = [f".include continuous/{name}" for name in FILES]
    library = folder / "sky130.lib.spice"
    library.write_text("\n".join([".lib tt", *params, *includes, ".endl tt"]) + "\n")
    return library


def _edit(path, old, new, after=r"\A"):
    text = path.read_text()
    place = text.find(old, re.search(after, text, re.M).start())
    assert place >= 0, f"{old!r} is no longer in {path.name}"
    path.write_text(text[:place] + new + text[place + len(old):])


def test_cut_down_library_gives_the_kit_figure(tmp_path):
    model = analysis.load_pnp("tt", _library(tmp_path))
    assert analysis.dvbe_error(model, 27.0).error_pct == pytest.approx(_hand("tt", 27.0).error_pct, abs=1e-9)


def test_missing_library_raises(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        analysis.load_pnp("tt", tmp_path / "sky130.lib.spice")


def test_missing_section_raises(tmp_path):
    with pytest.raises(ModelError, match="no section"):
        analysis.load_pnp("zz", _library(tmp_path))


def test_missing_model_file_raises(tmp_path):
    library = _library(tmp_path)
    (tmp_path / "continuous/models_bjt.spice").unlink()
    with pytest.raises(ModelError, match="cannot read .*models_bjt.spice"):
        analysis.load_pnp("tt", library)


GARBLED = {
    "truncated card": ("+ var = 4.3 ikr = 0.0043", "+ var = 4.3 ikr", "no .ends"),
    "unbalanced is":  ("(1+mm_is)'", "(1+mm_is'", r"'\)' expected"),
    "stray text":     ("+ ikf = 0.00038589 ne = 1.64", "+ ikf = 0.00038589 ne = 1.6.4", "unexpected"),
    "var removed":    ("+ var = 4.3 ikr = 0.0043", "+ ikr = 0.0043", "lacks var"),
    "unknown switch": ("'16.603*dkbfpp5x*sw_nw_rs_mult", "'16.603*dkbfpp5x*sw_nw_rs_multi", "sw_nw_rs_multi is not defined"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_model_file_raises(tmp_path, name):
    old, new, message = GARBLED[name]
    library = _library(tmp_path)
    model_file = tmp_path / "continuous/models_bjt.spice"
    header = rf"^\.subckt\s+{analysis.PNP_UNIT}\b"
    if name == "truncated card":
        text = model_file.read_text()
        model_file.write_text(text[:text.index(old, re.search(header, text, re.M).start()) + len(new)])
    else:
        _edit(model_file, old, new, after=header)
    with pytest.raises(ModelError, match=message):
        analysis.load_pnp("tt", library)


def test_missing_corner_switch_raises(tmp_path):
    library = _library(tmp_path)
    _edit(tmp_path / "continuous/parameters_fet_tt.spice", ".param sw_nw_rs_mult", ".param sw_nw_rs_spare")
    with pytest.raises(ModelError, match="sw_nw_rs_mult is not defined"):
        analysis.load_pnp("tt", library)
