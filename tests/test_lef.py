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
    """Drawn metal of the toy block, all under its pins and obstructions."""
    metal = {"li1": area(), "met1": area((0, -2, 8, 2), (0, 2, 0.5, 2.5)), "met2": area(),
             "met3": area((-1, 0, 4, 0.4)), "met4": area((2, -1, 6, 3)), "met5": area()}
    return {**metal, **changed}


def with_holes(block, layer, *holes):
    """The block with OBS on one layer over the whole outline but the holes."""
    left = check.region([block.outline], DBU) - area(*holes)
    pieces = left.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    block.obstructions[layer] = [Rect(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
                                 for box in (piece.bbox() for piece in pieces.each())]
    return block


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def test_toy_block_is_read():
    block = toy()
    assert block.block == "BLOCK"
    assert block.outline == Rect(-1, -2, 9, 4)
    assert (block.pins["A"].direction, block.pins["A"].use) == ("OUTPUT", "ANALOG")
    assert block.pins["VDD"].shapes == {"met1": [Rect(0, 2, 0.5, 2.5)]}
    assert sorted(block.obstructions) == ["li1", "met1", "met2", "met3", "met4"]


@pytest.mark.parametrize("old, new, says", [
    ("SIZE 10.000 BY 6.000 ;", "SIZE 10.000 6.000 ;", "unknown statement"),
    ("  SIZE 10.000 BY 6.000 ;\n", "", "no SIZE"),
    ("RECT -1.000 0.000 -0.600 0.400 ;", "RECT -1.000 0.000 -0.600 ;", "4 numbers"),
    ("RECT -1.000 0.000 -0.600 0.400 ;", "RECT -1.000 0.000 -0.600 0.4x0 ;", "not a number"),
    ("RECT -1.000 0.000 -0.600 0.400 ;", "RECT -1.000 0.000 -1.600 0.400 ;", "empty rectangle"),
    ("USE ANALOG ;", "USE ANALOG", "unknown statement"),
    ("  OBS\n      LAYER li1 ;\n", "  OBS\n", "before any LAYER"),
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
# Pin channels
# ----------------------------------------------------------------------------
OUTLINE = Rect(0, 0, 10, 6)


@pytest.mark.parametrize("pin, edge, lane", [
    (Rect(1, 2, 1.5, 2.5),   "left",   Rect(0, 1.9, 1, 2.6)),
    (Rect(4, 0.5, 4.5, 1),   "bottom", Rect(3.9, 0, 4.6, 0.5)),
    (Rect(9, 3, 9.4, 3.4),   "right",  Rect(9.4, 2.85, 10, 3.55)),
    (Rect(5, 5.2, 5.4, 5.6), "top",    Rect(4.85, 5.6, 5.55, 6)),
])
def test_channel_runs_to_the_nearest_edge(pin, edge, lane):
    assert lef.channel(pin, OUTLINE, 0.7) == (edge, [pin, lane])


@pytest.mark.parametrize("pin, edge", [
    (Rect(0.3, 0.305, 0.6, 0.6), "left"),
    (Rect(0.305, 0.3, 0.6, 0.6), "bottom"),
    (Rect(0.3, 0.3, 0.6, 0.6),   "left"),
])
def test_channel_takes_the_nearer_of_two_edges(pin, edge):
    assert lef.channel(pin, OUTLINE, 0.7)[0] == edge


def test_channel_of_a_pin_at_the_edge_is_the_pin():
    pin = Rect(0, 2, 0.4, 2.4)
    assert lef.channel(pin, OUTLINE, 1.1) == ("left", [pin])


def test_lane_is_as_wide_as_a_wide_pin_and_stays_inside():
    assert lef.channel(Rect(1, 2, 1.5, 3), OUTLINE, 0.7)[1][1] == Rect(0, 2, 1, 3)
    assert lef.channel(Rect(0.1, 0.15, 0.3, 0.35), OUTLINE, 0.7)[1][1] == Rect(0, 0, 0.1, 0.6)


def test_lane_off_the_grid_is_widened_to_it():
    assert lef.channel(Rect(1, 2, 1.5, 2.505), OUTLINE, 0.7)[1][1] == Rect(0, 1.9, 1, 2.605)


def test_pin_one_grid_outside_the_outline_is_refused():
    with pytest.raises(ValueError, match="outside the outline"):
        lef.channel(Rect(-0.005, 2, 0.5, 2.5), OUTLINE, 0.7)


def test_lanes_hold_a_wire_with_wide_spacing():
    assert lef.LANE == {"li1": 0.51, "met1": 0.7, "met2": 0.7, "met3": 1.1, "met4": 1.1}


def test_pin_text_holds_the_antenna_figures():
    assert lef._pin_text(TOY)[0] == "  PIN A"
    assert lef._pin_text(TOY)[-1] == "  END VDD"
    assert lef._pin_text(TOY.replace("1.000000", "2.000000")) != lef._pin_text(TOY)
    bare = TOY[:TOY.index("  OBS\n")] + TOY[TOY.index("END toy"):]
    assert lef._pin_text(bare) == lef._pin_text(TOY)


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
    block = toy(TOY.replace("RECT -0.600 0.000 9.000 0.400 ;", "RECT -0.605 0.000 9.000 0.400 ;"))
    assert check.pins_blocked(block, DBU) == ["PIN A: 0.002 um2 under met3 OBS"]


def test_closed_layers_pass():
    assert check.closed_layers(toy(), DBU) == []


def test_hole_one_grid_high_in_the_blockage_fails():
    block = toy(TOY.replace("RECT -1.000 2.600 9.000 4.000 ;", "RECT -1.000 2.605 9.000 4.000 ;"))
    assert check.closed_layers(block, DBU) == [
        "met1: 0.050 um2 of the outline outside the pin channels under no OBS, the largest piece 0.050 um2 "
        "at (-1,2.6;9,2.605)"]


def test_layer_without_obstruction_fails():
    block = toy(TOY.replace("      LAYER met2 ;\n        RECT -1.000 -2.000 9.000 4.000 ;\n", ""))
    assert check.closed_layers(block, DBU) == [
        "met2: 60.000 um2 of the outline outside the pin channels under no OBS, the largest piece 60.000 um2 "
        "at (-1,-2;9,4)"]


@pytest.mark.parametrize("holes, largest", [
    ([(1, 1, 2, 2), (5, 1, 5.5, 1.5)], "(1,1;2,2)"),
    ([(1, 1, 1.5, 1.5), (5, 1, 6, 2)], "(5,1;6,2)"),
])
def test_hole_problem_names_the_largest_piece(holes, largest):
    block = with_holes(toy(), "met2", *holes)
    assert check.closed_layers(block, DBU) == [
        f"met2: 1.250 um2 of the outline outside the pin channels under no OBS, the largest piece 1.000 um2 "
        f"at {largest}"]


def test_pin_outside_the_size_fails():
    block = toy(TOY.replace("RECT -1.000 0.000 -0.600 0.400 ;", "RECT -1.005 0.000 -0.600 0.400 ;"))
    problems = check.closed_layers(block, DBU)
    assert problems[0] == ("PIN A: met3 shape Rect(x1=-1.005, y1=0.0, x2=-0.6, y2=0.4) "
                           "reaches outside the SIZE box")
    assert check.channels_open(block, DBU) == []


def test_open_lanes_pass():
    assert check.channels_open(toy(), DBU) == []


def test_lane_stopping_one_grid_short_of_the_edge_fails():
    block = toy(TOY.replace("RECT -1.000 2.600 9.000 4.000 ;",
                            "RECT -1.000 2.600 9.000 4.000 ;\n        RECT -1.000 1.900 -0.995 2.600 ;"))
    assert check.channels_open(block, DBU) == [
        "PIN VDD: 0.004 um2 of its met1 lane to the left edge under OBS, the largest piece 0.004 um2 "
        "at (-1,1.9;-0.995,2.6)"]


def test_lane_one_grid_narrow_fails():
    block = toy(TOY.replace("RECT 0.000 1.900 0.500 2.000 ;",
                            "RECT 0.000 1.900 0.500 2.000 ;\n        RECT -1.000 1.900 0.000 1.905 ;"))
    assert check.closed_layers(block, DBU) == []
    assert check.channels_open(block, DBU) == [
        "PIN VDD: 0.005 um2 of its met1 lane to the left edge under OBS, the largest piece 0.005 um2 "
        "at (-1,1.9;0,1.905)"]


@pytest.mark.parametrize("pieces, largest", [
    ([(-1, 1.9, -0.9, 2.6), (-0.2, 2.0, -0.1, 2.1)], "0.070 um2 at (-1,1.9;-0.9,2.6)"),
    ([(-1, 2.0, -0.99, 2.1), (-0.3, 1.9, 0, 2.6)], "0.210 um2 at (-0.3,1.9;0,2.6)"),
])
def test_lane_problem_names_the_largest_piece(pieces, largest):
    block = toy()
    block.obstructions["met1"] += [Rect(*piece) for piece in pieces]
    problems = check.channels_open(block, DBU)
    assert len(problems) == 1
    assert problems[0].endswith(f"the largest piece {largest}")


def test_open_layer_without_obstruction_passes():
    assert check.open_layers(toy(), toy_metal(), DBU) == []


def test_obstruction_one_grid_wide_on_the_open_layer_fails():
    grid = TOY.replace("  END\nEND toy", "      LAYER met5 ;\n        RECT 0.000 0.000 0.005 1.000 ;\n  END\nEND toy")
    assert check.open_layers(toy(grid), toy_metal(), DBU) == [
        "met5: OBS blocks 0.005 um2 of a layer left open over the cell"]


def test_metal_drawn_on_the_open_layer_fails():
    assert check.open_layers(toy(), toy_metal(met5=area((0, 0, 0.005, 1))), DBU) == [
        "met5: the cell draws 0.005 um2 on a layer left open over it"]


def test_covered_metal_passes():
    assert check.uncovered(toy(), toy_metal(), DBU) == []


def test_metal_one_grid_past_the_outline_fails():
    metal = toy_metal(met1=area((0, -2.005, 8, 2), (0, 2, 0.5, 2.5)))
    assert check.uncovered(toy(), metal, DBU) == [
        "met1: 0.040 um2 of metal under no PIN or OBS, the largest piece 0.040 um2 at (0,-2.005;8,-2)"]


def test_metal_one_grid_into_a_lane_fails():
    metal = toy_metal(met1=area((0, -2, 8, 2), (-0.005, 2, 0.5, 2.5)))
    assert check.uncovered(toy(), metal, DBU) == [
        "met1: 0.003 um2 of metal under no PIN or OBS, the largest piece 0.003 um2 at (-0.005,2;0,2.5)"]


@pytest.mark.parametrize("pieces, largest", [
    ([(-1, 2.0, -0.5, 2.4), (-0.3, 2.1, -0.1, 2.2)], "(-1,2;-0.5,2.4)"),
    ([(-1, 2.1, -0.8, 2.2), (-0.5, 2.0, 0, 2.4)], "(-0.5,2;0,2.4)"),
])
def test_uncovered_metal_names_the_largest_piece(pieces, largest):
    metal = toy_metal(met1=area((0, -2, 8, 2), (0, 2, 0.5, 2.5), *pieces))
    assert check.uncovered(toy(), metal, DBU) == [
        f"met1: 0.220 um2 of metal under no PIN or OBS, the largest piece 0.200 um2 at {largest}"]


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
    # 0.18 and 0.125 um in from the left edge, each output 0.4 x 0.4 um on
    # metal3 at the edge; metal5 is left to the router
    outline = 133.16 * 49.51
    for layer in ("li1", "met2", "met4"):
        assert areas[layer][1] == pytest.approx(outline)
    assert areas["met1"][1] == pytest.approx(outline - 2 * 0.41 * 0.5 - (0.18 + 0.125) * 0.7)
    assert areas["met1"][2] == pytest.approx(2 * 0.41 * 0.5)
    assert areas["met3"][1] == pytest.approx(outline - 4 * 0.4 * 0.4)
    assert areas["met3"][2] == pytest.approx(4 * 0.4 * 0.4)
    assert areas["met5"] == (0, 0, 0)


def test_abstract_with_a_rectangle_of_blockage_removed_fails(built, tmp_path):
    folder, path = built
    lines = path.read_text().splitlines()
    first = lines.index("      LAYER met4 ;") + 1
    assert lines[first].split()[0] == "RECT"
    edited = tmp_path / "edited.lef"
    edited.write_text("\n".join(lines[:first] + lines[first + 1:]) + "\n")
    _, problems = check.examine(edited, folder / "gds" / "ptat_bias.gds", "ptat_bias")
    assert len(problems) == 1
    assert problems[0].startswith("met4: ") and "of the outline outside the pin channels under no OBS" in problems[0]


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
