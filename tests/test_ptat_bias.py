# ============================================================================
# test_ptat_bias.py    schematic and layout of the PTAT reference
# ============================================================================

import re

import klayout.db as db
import pytest

from oshprim import views
from oshprim.layout import magic, mirror, ptat_bias
from oshprim.layout.magic import Rect


def _instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def test_schematic_holds_every_primitive_once():
    found = _instances(ptat_bias.render())
    cells = [words[-1] for words in found.values()]
    for cell in ptat_bias.CHILDREN:
        assert cell in cells, cell


def test_ports_follow_the_specification():
    text = ptat_bias.render()
    assert re.search(r"^\.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3$", text, re.M)


def test_bank_instances_follow_their_port_order():
    found = _instances(ptat_bias.render())
    for name, instance in (("ptat_bias_pmos", "XPMOS"), ("ptat_bias_load", "XLOAD"), ("ptat_bias_nmos", "XNMOS")):
        assert found[instance] == [*mirror.ports(mirror.CELLS[name]), name]


def test_probed_nets_keep_their_names():
    nets = {net for words in _instances(ptat_bias.render()).values() for net in words[:-1]}
    assert set(ptat_bias.PROBED) <= nets


def test_core_sources_are_centred_by_width():
    params = mirror.check(mirror.CELLS["ptat_bias_pmos"])
    assert mirror.width_of(params, "B") / mirror.width_of(params, "A") == pytest.approx(1.024)


def test_no_multiplier_on_any_instance():
    assert not re.search(r"\bm\s*=", ptat_bias.render(), re.I)


@pytest.mark.parametrize("params, count", [({"pg_tiles": 0}, 0), ({"pg_tiles": 2}, 2)])
def test_tiles_on_pg_follow_the_parameter(params, count):
    assert sum(words[:2] == ["PG", "VDD"] for words in _instances(ptat_bias.render(params)).values()) == count


@pytest.mark.parametrize("params, count", [({}, 4), ({"pc_tiles": 1}, 1), ({"pc_tiles": 0}, 0)])
def test_tiles_on_pc_follow_the_parameter(params, count):
    found = [words for words in _instances(ptat_bias.render(params)).values() if words[:2] == ["PC", "VDD"]]
    assert len(found) == count
    assert all(words[-1] == "mim_tile" for words in found)


@pytest.mark.parametrize("params, words", [
    ({"pg_tiles": 3}, "pg_tiles must be a whole number from 0 to 2"),
    ({"pc_tiles": -1}, "pc_tiles must be a whole number from 0 to 4"),
    ({"pc_tiles": 5}, "from 0 to 4"),
    ({"pg_tiles": True}, "pg_tiles must be"),
    ({"pg_tiles": 1.0}, "pg_tiles must be"),
    ({"tiles": 1}, "unknown parameters"),
])
def test_bad_parameters_are_refused(params, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        ptat_bias.check(params)


def test_views_write_schematic_and_layout(tmp_path):
    assert views.main(["--out", str(tmp_path), "ptat_bias"]) == 0
    assert (tmp_path / "spice" / "ptat_bias.spice").read_text() == ptat_bias.render()
    assert (tmp_path / "gds" / "ptat_bias.gds").is_file()


# ----------------------------------------------------------------------------
# Layout plan
# ----------------------------------------------------------------------------
SPACING = {"metal1": 0.14, "metal2": 0.14, "metal3": 0.30, "metal4": 0.30}


def _apart(first, second, space):
    return (first.x2 + space <= second.x1 or second.x2 + space <= first.x1 or
            first.y2 + space <= second.y1 or second.y2 + space <= first.y1)


@pytest.fixture(scope="module")
def plan():
    return ptat_bias.layout()


def test_wires_of_two_nets_keep_their_spacing(plan):
    for number, wire in enumerate(plan.wires):
        for other in plan.wires[number + 1:]:
            if wire.layer == other.layer and wire.net != other.net:
                assert _apart(wire.rect, other.rect, SPACING[wire.layer]), (wire, other)


def test_spacing_check_sees_two_wires_too_close():
    close = Rect(0, 0, 1, 0.4), Rect(0, 0.69, 1, 1.09)
    assert not _apart(*close, SPACING["metal3"])
    assert not _apart(*close[::-1], SPACING["metal3"])
    assert _apart(close[0], close[1].moved(0, 0.02), SPACING["metal3"])


def test_columns_stand_in_their_order_and_apart(plan):
    xs = [plan.columns[net].x1 for net in ptat_bias.COLUMN_NETS]
    assert xs == sorted(xs)
    assert all(right - left >= ptat_bias.COLUMN + 0.3 for left, right in zip(xs, xs[1:]))


def test_children_stay_inside_the_cell_and_apart(plan):
    tiles = [child for child in plan.children if child.cell == "mim_tile"]
    others = [child for child in plan.children if child.cell != "mim_tile"]
    for child in plan.children:
        box = child.outline
        assert plan.outline.x1 <= box.x1 and box.x2 <= plan.outline.x2 + 1e-9
        assert plan.outline.y1 <= box.y1 and box.y2 <= plan.outline.y2 + 1e-9
    for number, child in enumerate(others):
        for other in others[number + 1:]:
            assert _apart(child.outline, other.outline, 0.5), (child.cell, other.cell)
    for number, tile in enumerate(tiles):
        for other in tiles[number + 1:]:
            assert not (tile.outline.x1 < other.outline.x2 - 1e-9 and other.outline.x1 < tile.outline.x2 - 1e-9 and
                        tile.outline.y1 < other.outline.y2 - 1e-9 and other.outline.y1 < tile.outline.y2 - 1e-9)


def test_tiles_over_a_bank_sit_inside_its_ring(plan):
    rings = {child.cell: child.at(plan.banks[child.cell].ring.inner) for child in plan.children
             if child.cell in ptat_bias.BANKS}
    over = [tile for tile in plan.children if tile.cell == "mim_tile" and
            any(not _apart(tile.outline, ring, 0) for ring in rings.values())]
    assert len(over) == 5
    for tile in over:
        assert any(ring.x1 + 0.27 <= tile.outline.x1 and tile.outline.x2 <= ring.x2 - 0.27 and
                   ring.y1 <= tile.outline.y1 and tile.outline.y2 <= ring.y2 for ring in rings.values())


def test_every_port_and_probed_net_is_labelled(plan):
    assert set(ptat_bias.PORTS) | set(ptat_bias.PROBED) <= set(plan.pins)
    left = plan.outline.x1
    for net in ptat_bias.OUTPUTS:
        layer, rect = plan.pins[net]
        assert (layer, rect.x1) == ("metal3", left)


@pytest.mark.parametrize("params", [{"pc_tiles": 0, "pg_tiles": 0}, {"pc_tiles": 1}, {"pg_tiles": 0}])
def test_other_tile_counts_are_planned(params):
    plan = ptat_bias.layout(params)
    tiles = sum(child.cell == "mim_tile" for child in plan.children)
    merged = ptat_bias.check(params)
    assert tiles == merged["pc_tiles"] + merged["pg_tiles"] + 1


def test_layout_refuses_a_second_pg_tile():
    ptat_bias.check({"pg_tiles": 2})
    with pytest.raises(ValueError, match="holds 1 PG tile"):
        ptat_bias.layout({"pg_tiles": 2})


def test_cell_name_of_a_child_is_refused(tmp_path):
    with pytest.raises(ValueError, match="plain identifier of its own"):
        ptat_bias.build(tmp_path, None, "pnp_array")


def test_shorter_nmos_bank_lets_the_kick_tile_set_the_top(plan, monkeypatch):
    bare = dict(mirror.CELLS["ptat_bias_nmos"], pattern="DPKNABABTBABAND", widths={"P": 2.5},
                nets={key: value for key, value in mirror.CORE_NMOS_NETS.items() if key not in "SR"})
    monkeypatch.setitem(mirror.CELLS, "ptat_bias_nmos", bare)
    shorter = ptat_bias.layout()
    placed = {child.cell: child for child in shorter.children if child.cell != "mim_tile"}
    pnp, pmos = placed["pnp_array"], placed["ptat_bias_pmos"]
    kick = max((child for child in shorter.children if child.cell == "mim_tile"), key=lambda child: child.x)
    assert kick.outline.y1 >= pnp.outline.y2 + 0.3 - 1e-9
    assert shorter.outline.y2 > pmos.outline.y2
    assert plan.outline.y2 == pytest.approx(next(child for child in plan.children
                                                 if child.cell == "ptat_bias_pmos").outline.y2)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return ptat_bias.build(tmp_path_factory.mktemp("ptat_bias"))


def _edited(gds, folder, edit):
    layout = db.Layout()
    layout.read(str(gds))
    edit(layout)
    path = folder / "edited.gds"
    layout.write(str(path))
    return path


def test_placement_check_stops_a_layout_off_its_plan(built):
    ptat_bias.check_placement(built)
    with pytest.raises(magic.MagicError, match="differ from the plan"):
        ptat_bias.check_placement(built, {"pc_tiles": 3})
    with pytest.raises(magic.MagicError, match="no cell"):
        ptat_bias.check_placement(built, None, "nocell")


def test_placement_check_takes_a_child_that_draws_less(built, tmp_path):
    def clear_ring(layout):
        cell = layout.cell("pnp_array")
        before = cell.bbox()
        inner = before.enlarged(-500, -500)
        for index in layout.layer_indexes():
            edge = [shape for shape in cell.shapes(index).each() if not shape.bbox().inside(inner)]
            for shape in edge:
                cell.shapes(index).erase(shape)
        assert cell.bbox().width() < before.width()
    ptat_bias.check_placement(_edited(built, tmp_path, clear_ring))


def test_placement_check_stops_a_moved_child(built, tmp_path):
    def move(layout):
        top = layout.cell("ptat_bias")
        instance = next(item for item in top.each_inst() if layout.cell(item.cell_index).name == "pnp_array")
        instance.transform(db.DTrans(0.01, 0.0))
    with pytest.raises(magic.MagicError, match="differ from the plan"):
        ptat_bias.check_placement(_edited(built, tmp_path, move))


def test_placement_check_stops_a_child_past_its_outline(built, tmp_path):
    def grow(layout):
        cell = layout.cell("resistor_array")
        box = cell.dbbox()
        cell.shapes(layout.layer(68, 20)).insert(db.DBox(box.right, box.bottom, box.right + 0.2, box.bottom + 0.2))
    with pytest.raises(magic.MagicError, match="outside its planned outline"):
        ptat_bias.check_placement(_edited(built, tmp_path, grow))
