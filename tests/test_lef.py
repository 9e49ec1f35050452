# ============================================================================
# test_lef.py    LEF abstract of ptat_bias, its reader and its check
# ============================================================================

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from oshprim import lef
from oshprim.checks import lef as check
from oshprim.layout import magic, ptat_bias
from oshprim.layout.magic import Rect

CASES = Path(__file__).parent / "cases"
TOY   = (CASES / "lef_toy.lef").read_text()
DBU   = 0.001
KINDS = {"A": ("OUTPUT", "ANALOG"), "VDD": ("INOUT", "POWER")}


def toy(text=TOY):
    return lef.parse(text)["toy"]


def area(*rects):
    return check.region([Rect(*rect) for rect in rects], DBU)


def toy_metal(**changed):
    """Drawn metal of the toy block, exactly its pins and obstructions."""
    metal = {"li1": area(), "met1": area((0, -2, 8, 2), (0, 2, 0.5, 2.5)), "met2": area(),
             "met3": area((-1, 0, 4, 0.4)), "met4": area((2, -1, 6, 3)), "met5": area()}
    return {**metal, **changed}


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def test_toy_block_is_read():
    block = toy()
    assert block.block == "BLOCK"
    assert block.outline == Rect(-1, -2, 9, 4)
    assert (block.pins["A"].direction, block.pins["A"].use) == ("OUTPUT", "ANALOG")
    assert block.pins["VDD"].shapes == {"met1": [Rect(0, 2, 0.5, 2.5)]}
    assert sorted(block.obstructions) == ["met1", "met3", "met4"]


@pytest.mark.parametrize("old, new, says", [
    ("SIZE 10.000 BY 6.000 ;", "SIZE 10.000 6.000 ;", "unknown statement"),
    ("  SIZE 10.000 BY 6.000 ;\n", "", "no SIZE"),
    ("RECT -1.000 0.000 -0.600 0.400 ;", "RECT -1.000 0.000 -0.600 ;", "4 numbers"),
    ("RECT -1.000 0.000 -0.600 0.400 ;", "RECT -1.000 0.000 -0.600 0.4x0 ;", "not a number"),
    ("RECT -1.000 0.000 -0.600 0.400 ;", "RECT -1.000 0.000 -1.600 0.400 ;", "empty rectangle"),
    ("USE ANALOG ;", "USE ANALOG", "unknown statement"),
    ("      LAYER met1 ;\n        RECT 0.000 -2.000", "        RECT 0.000 -2.000", "before any LAYER"),
    ("      LAYER met4 ;", "      LAYER met4 ;\n        POLYGON 0 0 1 0 1 1 ;", "not a LAYER or RECT"),
    ("END toy\nEND LIBRARY\n", "", "ends inside"),
])
def test_garbled_lef_is_refused(old, new, says):
    assert old in TOY
    with pytest.raises(lef.LefError, match=says):
        lef.parse(TOY.replace(old, new))


def test_pin_given_twice_is_refused():
    with pytest.raises(lef.LefError, match="PIN A a second time"):
        lef.parse(TOY.replace("PIN VDD", "PIN A").replace("END VDD", "END A"))


def test_missing_file_or_macro_is_refused(tmp_path):
    with pytest.raises(lef.LefError, match="no such file"):
        lef.read(tmp_path / "absent.lef", "toy")
    with pytest.raises(lef.LefError, match="no MACRO ptat_bias"):
        lef.read(CASES / "lef_toy.lef", "ptat_bias")


# ----------------------------------------------------------------------------
# Checks on the toy block
# ----------------------------------------------------------------------------
def test_pin_kinds_hold():
    assert check.pin_kinds(toy(), KINDS) == []


@pytest.mark.parametrize("old, new, says", [
    ("USE ANALOG ;", "USE SIGNAL ;", "PIN A is DIRECTION OUTPUT USE SIGNAL, not DIRECTION OUTPUT USE ANALOG"),
    ("    DIRECTION INOUT ;\n", "", "PIN VDD is DIRECTION None USE POWER, not DIRECTION INOUT USE POWER"),
])
def test_wrong_pin_kind_fails(old, new, says):
    assert old in TOY
    assert check.pin_kinds(toy(TOY.replace(old, new)), KINDS) == [says]


def test_missing_pin_fails():
    assert check.pin_kinds(toy(), {**KINDS, "B": ("OUTPUT", "ANALOG")}) == ["no PIN B"]


def test_pin_abutting_its_obstruction_passes():
    assert check.pins_blocked(toy(), DBU) == []


def test_pin_one_grid_under_an_obstruction_fails():
    block = toy(TOY.replace("RECT -0.600 0.000 4.000 0.400 ;", "RECT -0.605 0.000 4.000 0.400 ;"))
    assert check.pins_blocked(block, DBU) == ["PIN A: 0.002 um2 under met3 OBS"]


def test_free_layer_without_obstruction_passes():
    assert check.free_layers(toy(), toy_metal(), DBU) == []


def test_obstruction_on_a_free_layer_fails():
    assert check.free_layers(toy(), toy_metal(met4=area()), DBU) == [
        "met4: the cell draws none, yet OBS blocks 16.000 um2"]
    grid = TOY.replace("  END\nEND toy", "      LAYER met5 ;\n        RECT 0.000 0.000 0.005 0.005 ;\n  END\nEND toy")
    assert check.free_layers(toy(grid), toy_metal(), DBU) == [
        "met5: the cell draws none, yet OBS blocks 0.000 um2"]


def test_tile_metal_under_obstruction_passes():
    assert check.tiles_blocked(toy(), [("met4", "metal4", area((2, -1, 6, 3)))], DBU) == []


def test_tile_metal_one_grid_outside_fails():
    problems = check.tiles_blocked(toy(), [("met4", "metal4", area((2, -1, 6.005, 3)))], DBU)
    assert problems == ["0.020 um2 of the tiles' metal4 outside met4 OBS, the largest piece 0.020 um2 "
                        "at (6,-1;6.005,3)"]


@pytest.mark.parametrize("pieces", [[(7, 0, 8, 1), (6.5, 2, 7, 2.5)], [(6.5, 2, 7, 2.5), (7, 0, 8, 1)]])
def test_tile_problem_names_the_largest_piece(pieces):
    problems = check.tiles_blocked(toy(), [("met4", "capm keep-out", area(*pieces))], DBU)
    assert problems == ["1.250 um2 of the tiles' capm keep-out outside met4 OBS, the largest piece 1.000 um2 "
                        "at (7,0;8,1)"]


def test_missing_tile_metal_fails():
    assert check.tiles_blocked(toy(), [("met3", "capm keep-out", area())], DBU) == [
        "no capm keep-out found in the MIM tiles"]


def test_covered_metal_passes():
    assert check.uncovered(toy(), toy_metal(), DBU) == []


def test_metal_one_grid_past_its_obstruction_fails():
    metal = toy_metal(met1=area((0, -2, 8.005, 2), (0, 2, 0.5, 2.5)))
    assert check.uncovered(toy(), metal, DBU) == [
        "met1: 0.020 um2 of metal under no PIN or OBS, the largest piece 0.020 um2 at (8,-2;8.005,2)"]


@pytest.mark.parametrize("pieces", [[(5, 0, 6, 0.4), (4.5, 1, 4.7, 2)], [(4.5, 1, 4.7, 2), (5, 0, 6, 0.4)]])
def test_uncovered_metal_names_the_largest_piece(pieces):
    metal = toy_metal(met3=area((-1, 0, 4, 0.4), *pieces))
    assert check.uncovered(toy(), metal, DBU) == [
        "met3: 0.600 um2 of metal under no PIN or OBS, the largest piece 0.400 um2 at (5,0;6,0.4)"]


def test_layout_inside_the_size_passes():
    assert check.outside(toy(), db.DBox(-1, -2, 9, 4)) == []


@pytest.mark.parametrize("extent", [db.DBox(-1.005, -2, 9, 4), db.DBox(-1, -2.005, 9, 4),
                                    db.DBox(-1, -2, 9.005, 4), db.DBox(-1, -2, 9, 4.005)])
def test_layout_one_grid_past_the_size_fails(extent):
    assert check.outside(toy(), extent)


# ----------------------------------------------------------------------------
# Abstract of ptat_bias
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    ptat_bias.build(folder)
    return folder, lef.write("ptat_bias", folder)


def test_abstract_passes_its_check(built):
    folder, path = built
    areas, problems = check.examine(path, folder / "gds" / "ptat_bias.gds", "ptat_bias")
    assert problems == []

    # hand figures: VDD and VSS labels 0.41 x 0.5 um on the rings' metal1,
    # each output 0.4 x 0.4 um on metal3; metal5 is left to the router
    assert areas["met1"][2] == pytest.approx(2 * 0.41 * 0.5)
    assert areas["met3"][2] == pytest.approx(4 * 0.4 * 0.4)
    assert areas["met5"] == (0, 0, 0)


def test_abstract_says_how_it_was_made(built):
    folder, path = built
    text = path.read_text()
    assert text.startswith("# =====")
    assert "Generated by oshprim/lef.py in make views" in "\n".join(text.splitlines()[:5])
    assert str(folder) not in text and "/tmp" not in text


def test_abstract_with_wrong_use_or_size_fails(built, tmp_path):
    folder, path = built
    text = path.read_text()
    edited = tmp_path / "edited.lef"
    edited.write_text(text.replace("USE ANALOG", "USE SIGNAL", 1).replace("SIZE 133.160", "SIZE 133.155"))
    _, problems = check.examine(edited, folder / "gds" / "ptat_bias.gds", "ptat_bias")
    assert problems[0] == "PIN IOUT0 is DIRECTION OUTPUT USE SIGNAL, not DIRECTION OUTPUT USE ANALOG"
    assert problems[-1].startswith("the GDS reaches")
    assert len(problems) == 2


def test_subcell_missing_beside_the_layout_is_refused(built, tmp_path):
    folder, _ = built
    copy = tmp_path / "build"
    shutil.copytree(folder / "mag", copy / "mag")
    shutil.copytree(folder / "gds", copy / "gds")
    caps = sorted((copy / "mag").glob("sky130_fd_pr__cap_mim_m3_1_*.mag"))
    assert caps
    caps[0].unlink()
    with pytest.raises(magic.MagicError, match=f"Cell {caps[0].stem} couldn't be read"):
        lef.write("ptat_bias", copy)


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(magic.MagicError, match="no layout"):
        lef.write("ptat_bias", tmp_path)


def test_command_line(built, tmp_path, capsys):
    folder, path = built
    gds = folder / "gds" / "ptat_bias.gds"
    assert check.main([str(path), str(gds)]) == 0
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(path.read_text().replace("END IOUT3", "END IOUT"))
    assert check.main([str(garbled), str(gds)]) == 2
    assert check.main([str(tmp_path / "absent.lef"), str(gds)]) == 2
    assert check.main([str(path), str(tmp_path / "absent.gds")]) == 2
    assert check.main([str(path), str(gds), "--cell", "nocell"]) == 2
    assert capsys.readouterr().out.count("FAIL: cannot run") == 4


def test_direction_without_a_port_is_refused():
    with pytest.raises(ValueError, match="needs a port number"):
        magic.label(Rect(0, 0, 1, 1), "X", "metal1", None, "output")
