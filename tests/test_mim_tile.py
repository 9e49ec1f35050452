# ============================================================================
# test_mim_tile.py    parameters, template and build of mim_tile
# ============================================================================

import re

import klayout.db as db
import pytest

from oshprim import passives, rules
from oshprim.layout import magic, mim_tile


# ----------------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("key", ["width", "length"])
@pytest.mark.parametrize("value, words", [
    (1.995, "outside the kit's 2 to 30 um"),
    (30.005, "outside the kit's 2 to 30 um"),
    (15.663, "not on the 0.005 um grid"),
    ("15", "must be a number"),
    (None, "must be a number"),
])
def test_bad_size_is_refused(key, value, words):
    with pytest.raises(ValueError, match=words):
        mim_tile.check({key: value})


@pytest.mark.parametrize("value", [2.0, 30.0])
def test_size_at_each_limit_is_taken(value):
    assert mim_tile.check({"width": value, "length": value})["width"] == value


@pytest.mark.parametrize("key", ["columns", "rows"])
@pytest.mark.parametrize("value", [0, 9, 2.0, True, "2"])
def test_bad_array_is_refused(key, value):
    with pytest.raises(ValueError, match=f"{key} must be a whole number from 1 to 8"):
        mim_tile.check({key: value})


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError, match="unknown parameters \\['ccov'\\]"):
        mim_tile.check({"ccov": 100})


def test_named_cell_keeps_its_array():
    with pytest.raises(ValueError, match="mim_tile_2x2 is 2 x 2 tiles, not 1 x 1"):
        mim_tile.render({}, "mim_tile_2x2")


def test_bad_cell_name_is_refused():
    with pytest.raises(ValueError, match="not a cell name"):
        mim_tile.render({}, "mim tile")


# ----------------------------------------------------------------------------
# Template and hand figure
# ----------------------------------------------------------------------------
def test_template_repeats_the_tile_without_m():
    text = mim_tile.render(mim_tile.CELLS["mim_tile_2x2"], "mim_tile_2x2")
    assert ".subckt mim_tile_2x2 TOP BOT" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 4
    assert all(fields[1:] == ["TOP", "BOT", "sky130_fd_pr__cap_mim_m3_1", "w=15.66", "l=15.66"]
               for fields in devices)
    assert not re.search(r"\bm\s*=", text, re.I)


def test_default_tile_is_half_a_picofarad():
    # 2 fF/um2 over (15.66 + 0.15)^2 um2
    hand = passives.mim_capacitance(passives.kit("tt"), 15.66, 15.66)
    assert hand == pytest.approx(2e-15 * 15.81 ** 2, rel=1e-6)
    assert hand == pytest.approx(0.5e-12, rel=0.01)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
def test_abutted_capm_keeps_its_spacing():
    unit = mim_tile.tile({})
    width, height = unit.pitch
    assert width - unit.capm.width >= rules.CAPM_SPACING
    assert height - unit.capm.height >= rules.CAPM_SPACING


def test_bottom_contact_clears_the_next_tile_top_metal():
    unit = mim_tile.tile({})
    width, height = unit.pitch
    neighbour = unit.top_plate.moved(width, 0)
    assert neighbour.x1 - unit.strip.x2 >= rules.M4_WIDE_SPACE
    assert unit.bus.moved(0, height).y1 - unit.strip.y2 >= rules.M4_WIDE_SPACE
    assert unit.strip.y1 - unit.bus.y2 >= rules.M4_WIDE_SPACE


def test_top_metal_spans_the_tile_for_abutment():
    unit = mim_tile.tile({})
    assert unit.bridge.y1 == 0 and unit.bridge.y2 == unit.pitch[1]
    assert unit.bus.x1 == 0 and unit.bus.x2 == unit.pitch[0]
    assert unit.bridge.x1 <= unit.top_plate.x1 and unit.bridge.x2 >= unit.top_plate.x2


def test_array_outline_is_whole_tiles():
    box = mim_tile.outline(mim_tile.CELLS["mim_tile_2x2"])
    width, height = mim_tile.tile({}).pitch
    assert (box.width, box.height) == pytest.approx((2 * width, 2 * height))


# ----------------------------------------------------------------------------
# Build through Magic
# ----------------------------------------------------------------------------
def test_build_writes_every_view(tmp_path):
    gds = mim_tile.build(tmp_path, mim_tile.CELLS["mim_tile_2x2"], "mim_tile_2x2")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("mim_tile_2x2")
    capm = layout.layer(*rules.LAYERS["capm"])
    assert db.Region(top.begin_shapes_rec(capm)).count() == 4
    mag = (tmp_path / "mag" / "mim_tile_2x2.mag").read_text()
    for port in ("TOP", "BOT"):
        assert re.search(rf"^rlabel \S+ .* {port}$", mag, re.M), port


def test_build_with_a_bad_parameter_writes_nothing(tmp_path):
    with pytest.raises(ValueError):
        mim_tile.build(tmp_path, {"width": 40.0})
    assert not (tmp_path / "gds").exists()


def test_build_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        mim_tile.build(tmp_path)


def test_build_fails_when_the_kit_cell_moves_its_plate(tmp_path, monkeypatch):
    # the kit's full via3 array puts metal4 over the whole plate, not where the tile is wired for
    monkeypatch.setattr(mim_tile, "COVER", 100)
    with pytest.raises(magic.MagicError, match="met4"):
        mim_tile.build(tmp_path)
