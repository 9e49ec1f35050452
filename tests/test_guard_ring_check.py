# ============================================================================
# test_guard_ring_check.py    guard-ring check against generated layouts
# ============================================================================

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import guard_ring_layouts as cases
from oshprim.checks.guard_ring import CheckError, check
from oshprim.layout import guard_ring, pnp_array
from oshprim.rules import GRID, LAYERS, TAP_SPACING

REPO = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Ring shape and type
# ----------------------------------------------------------------------------
def test_closed_ring_passes(tmp_path):
    assert check(cases.pnp_ring(tmp_path / "ring.gds")) == []


def test_ring_in_subcell_passes(tmp_path):
    assert check(cases.wrapped_pnp_ring(tmp_path / "wrapped.gds")) == []


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    problems = check(cases.pnp_ring(tmp_path / "gap.gds", gap=GRID))
    assert len(problems) == 1 and "no closed" in problems[0]


def test_n_ring_around_pnp_fails(tmp_path):
    problems = check(cases.pnp_ring(tmp_path / "n_ring.gds", kind="n+"))
    assert len(problems) == 1 and "p+" in problems[0]


def test_kit_rings_alone_fail(tmp_path):
    problems = check(cases.pnp_kit_array(tmp_path / "kit_array.gds"))
    assert len(problems) == 1 and "no closed" in problems[0]


def test_ring_without_contacts_fails(tmp_path):
    problems = check(cases.pnp_ring(tmp_path / "no_licon.gds", contacts=False))
    assert len(problems) == 1 and "licon" in problems[0]


@pytest.mark.parametrize("spacing, passes", [
    (TAP_SPACING - GRID, False),
    (TAP_SPACING,        True),
    (TAP_SPACING + GRID, True),
])
def test_tap_spacing_limit(tmp_path, spacing, passes):
    problems = check(cases.pnp_ring(tmp_path / "spacing.gds", spacing=spacing))
    assert (problems == []) == passes


@pytest.mark.parametrize("ringed, bare", [(0, 2), (1, 1)])
def test_one_of_two_groups_ringed_fails(tmp_path, ringed, bare):
    problems = check(cases.two_pnp_groups(tmp_path / "two.gds", ringed))
    assert len(problems) == 1 and problems[0].startswith(f"group {bare}:")


# ----------------------------------------------------------------------------
# Ring type table
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, kind, passes", [
    ("sky130_fd_pr__pfet_01v8_lvt_ABC123", "n+", True),
    ("sky130_fd_pr__pfet_01v8_lvt_ABC123", "p+", False),
    ("sky130_fd_pr__nfet_01v8_ABC123",     "p+", True),
    ("sky130_fd_pr__res_high_po_0p35",     "p+", True),
    ("sky130_fd_pr__cap_mim_m3_1",         None, True),
])
def test_ring_type_by_device(tmp_path, name, kind, passes):
    problems = check(cases.stub_ring(tmp_path / "device.gds", name, kind))
    assert (problems == []) == passes


def test_unknown_kit_device_cannot_run(tmp_path):
    path = cases.stub_ring(tmp_path / "unknown.gds", "sky130_fd_pr__widget_ABC123", "p+")
    with pytest.raises(CheckError, match="unknown kit device"):
        check(path)


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------
def test_missing_file_cannot_run(tmp_path):
    with pytest.raises(CheckError):
        check(tmp_path / "absent.gds")


def test_random_bytes_cannot_run(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(CheckError):
        check(path)


def test_truncated_gds_cannot_run(tmp_path):
    whole = cases.pnp_ring(tmp_path / "ring.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(CheckError):
        check(path)


def test_missing_cell_cannot_run(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        check(cases.pnp_ring(tmp_path / "ring.gds"), cell="absent_cell")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def run_cli(*arguments):
    result = subprocess.run(
        [sys.executable, "-m", "oshprim.checks.guard_ring", *map(str, arguments)],
        cwd=REPO, capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def test_cli_pass(tmp_path):
    code, lines = run_cli(cases.pnp_ring(tmp_path / "ring.gds"))
    assert code == 0 and lines[-1] == "guard ring check: PASS"
    assert lines[0].startswith("group 1:")


def test_cli_fail(tmp_path):
    code, lines = run_cli(cases.two_pnp_groups(tmp_path / "two.gds", 0), "--cell", cases.TOP_CELL)
    assert code == 1 and lines[-1].startswith("guard ring check: FAIL: ")
    assert len(lines) == 3


def test_cli_cannot_run(tmp_path):
    code, lines = run_cli(tmp_path / "absent.gds")
    assert code == 2 and lines[-1].startswith("guard ring check: FAIL: ")


# ----------------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def pnp_array_gds(tmp_path_factory):
    return Path(pnp_array.build(tmp_path_factory.mktemp("pnp_array")))


@pytest.fixture(scope="module")
def guard_ring_gds(tmp_path_factory):
    return Path(guard_ring.build(tmp_path_factory.mktemp("guard_ring")))


def without_own_tap(gds, cell, folder):
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell(cell).shapes(layout.layer(*LAYERS["tap"])).clear()
    path = folder / f"{cell}_no_ring.gds"
    layout.write(str(path))
    return path


def test_pnp_array_passes(pnp_array_gds):
    assert check(pnp_array_gds, cell="pnp_array") == []


def test_pnp_array_without_outer_ring_fails(pnp_array_gds, tmp_path):
    problems = check(without_own_tap(pnp_array_gds, "pnp_array", tmp_path), cell="pnp_array")
    assert problems and "no valid p+ ring" in problems[0]


def test_guard_ring_cell_passes(guard_ring_gds):
    assert check(guard_ring_gds, cell="guard_ring") == []


def test_guard_ring_cell_without_rings_fails(guard_ring_gds, tmp_path):
    problems = check(without_own_tap(guard_ring_gds, "guard_ring", tmp_path), cell="guard_ring")
    assert problems and "no valid n+ ring" in problems[0]
