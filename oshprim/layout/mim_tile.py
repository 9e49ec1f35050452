# ============================================================================
# mim_tile.py    abutting 0.5 pF MIM capacitor tile and its arrays
# ============================================================================

import re
from dataclasses import dataclass

import klayout.db as db

from oshprim import rules, spice
from oshprim.layout import magic
from oshprim.layout.magic import Rect, paint, label

# ----------------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------------
DEVICE  = "sky130_fd_pr__cap_mim_m3_1"
GENCELL = f"sky130::{DEVICE}"

# 2 fF/um2 x (w + 0.15)(l + 0.15) at every corner gives 499.9 fF
DEFAULTS = {
    "width":   15.66,   # capm, um
    "length":  15.66,
    "columns": 1,
    "rows":    1,
}

CELLS = {
    "mim_tile":     {},
    "mim_tile_2x2": {"columns": 2, "rows": 2},
}

SIZE_RANGE  = (2.0, 30.0)   # the kit generator's wmin and wmax, lmin and lmax
ARRAY_LIMIT = 8

# kit cell layers, um from its lower-left corner, for a w x l capm
PLATE_SURROUND = 0.20           # metal3 around capm
TOP_INSET      = 0.195          # capm edge to the top-plate metal4
STRIP_X        = (1.36, 1.84)   # bottom-plate contact on metal4, from x = w
STRIP_Y        = (0.06, 0.34)   # from y = 0 and from y = l
PLATE_END      = 1.86           # metal3 beyond the contact, from x = w

# Magic's sky130A extraction counts metal4 over metal3 (84 aF/um2 and 70.5
# aF/um of edge) straight through the capm plate, which adds 24 fF to a tile
# with the kit's full via3 array. The top plate is therefore contacted by one
# column of via3 (the generator's ccov at its least), under a 0.33 um metal4
# strip, and the bridge follows that strip.
COVER        = 1        # ccov, percent; the generator widens it to one via3 column
CONTACT      = 0.32     # the generator's least mimcc width
TOP_SURROUND = 0.005    # metal4 past mimcc

# top-plate metal4 added to the kit cell
BUS    = 0.40   # along the bottom edge of the tile
BRIDGE = 0.40   # from the bus up over the contact column to the top edge


def snap(value):
    return round(round(value / rules.GRID) * rules.GRID, 3)


def size_text(value):
    return f"{value:g}"


# ----------------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------------
def check(params=None):
    merged = {**DEFAULTS, **(params or {})}
    unknown = set(merged) - set(DEFAULTS)
    if unknown:
        raise ValueError(f"mim_tile: unknown parameters {sorted(unknown)}")

    low, high = SIZE_RANGE
    for key in ("width", "length"):
        value = merged[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"mim_tile: {key} must be a number of um, not {value!r}")
        if not low <= value <= high:
            raise ValueError(f"mim_tile: {key} {value!r} um is outside the kit's {low:g} to {high:g} um")
        if abs(value / rules.GRID - round(value / rules.GRID)) > 1e-6:
            raise ValueError(f"mim_tile: {key} {value!r} um is not on the {rules.GRID} um grid")
        merged[key] = snap(value)

    for key in ("columns", "rows"):
        value = merged[key]
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= ARRAY_LIMIT:
            raise ValueError(f"mim_tile: {key} must be a whole number from 1 to {ARRAY_LIMIT}, not {value!r}")
    return merged


def cell_params(cell, params=None):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
        raise ValueError(f"mim_tile: {cell!r} is not a cell name")
    merged = check(CELLS.get(cell, {}) if params is None else params)
    if cell in CELLS:
        named = check(CELLS[cell])
        if (merged["columns"], merged["rows"]) != (named["columns"], named["rows"]):
            raise ValueError(f"mim_tile: {cell} is {named['columns']} x {named['rows']} tiles, "
                             f"not {merged['columns']} x {merged['rows']}")
    return merged


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Tile:
    width: float
    length: float

    @property
    def origin(self):
        """Lower-left corner of the kit cell in the tile."""
        return 0.0, snap(BUS + rules.M4_WIDE_SPACE - STRIP_Y[0])

    @property
    def pitch(self):
        x0, y0 = self.origin
        return (snap(x0 + self.width + PLATE_END),
                snap(y0 + self.length + STRIP_Y[1] + rules.M4_WIDE_SPACE))

    @property
    def name(self):
        return f"mim_tile_unit_{size_text(self.width)}x{size_text(self.length)}".replace(".", "p")

    @property
    def outline(self):
        return Rect(0, 0, *self.pitch)

    @property
    def capm(self):
        x0, y0 = self.origin
        return Rect(x0 + PLATE_SURROUND, y0 + PLATE_SURROUND,
                    snap(x0 + PLATE_SURROUND + self.width), snap(y0 + PLATE_SURROUND + self.length))

    @property
    def top_plate(self):
        """The kit cell's metal4 over its contact column."""
        middle = snap((self.capm.x1 + self.capm.x2) / 2)
        half = CONTACT / 2 + TOP_SURROUND
        inner = self.capm.grown(-TOP_INSET)
        return Rect(snap(middle - half), inner.y1, snap(middle + half), inner.y2)

    @property
    def strip(self):
        x0, y0 = self.origin
        return Rect(snap(x0 + self.width + STRIP_X[0]), snap(y0 + STRIP_Y[0]),
                    snap(x0 + self.width + STRIP_X[1]), snap(y0 + self.length + STRIP_Y[1]))

    @property
    def bus(self):
        return Rect(0, 0, self.pitch[0], BUS)

    @property
    def bridge(self):
        middle = snap((self.capm.x1 + self.capm.x2) / 2)
        return Rect(snap(middle - BRIDGE / 2), 0, snap(middle + BRIDGE / 2), self.pitch[1])

    @property
    def plate(self):
        """The kit cell's metal3 bottom plate."""
        x0, y0 = self.origin
        return Rect(x0, y0, self.pitch[0], snap(y0 + self.length + 2 * PLATE_SURROUND))

    @property
    def bands(self):
        """Metal3 below and above the kit cell, joining the bottom plates of a column."""
        width, height = self.pitch
        return [Rect(0, 0, width, self.plate.y1), Rect(0, self.plate.y2, width, height)]

    @property
    def top_metal(self):
        return [self.top_plate, self.bus, self.bridge]


@dataclass(frozen=True)
class Placement:
    name: str
    column: int
    row: int
    x: float
    y: float


def tile(params):
    params = check(params)
    return Tile(params["width"], params["length"])


def placements(params):
    params = check(params)
    pitch_x, pitch_y = tile(params).pitch
    found = []
    for row in range(params["rows"]):
        for column in range(params["columns"]):
            found.append(Placement(f"C{len(found)}", column, row, snap(column * pitch_x), snap(row * pitch_y)))
    return found


def outline(params):
    params = check(params)
    pitch_x, pitch_y = tile(params).pitch
    return Rect(0, 0, snap(params["columns"] * pitch_x), snap(params["rows"] * pitch_y))


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
def render(params=None, cell="mim_tile"):
    params = cell_params(cell, params)
    return spice.render("mim_tile", name=cell, device=DEVICE, columns=params["columns"], rows=params["rows"],
                        width=size_text(params["width"]), length=size_text(params["length"]),
                        tiles=placements(params))


# ----------------------------------------------------------------------------
# Magic Tcl
# ----------------------------------------------------------------------------
def tcl(params=None, cell="mim_tile"):
    params = cell_params(cell, params)
    unit = tile(params)
    x0, y0 = unit.origin

    # unit tile
    lines = [f"load {unit.name} -silent",
             f"box position {x0:.3f}um {y0:.3f}um",
             f"magic::gencell {GENCELL} C0 w {size_text(unit.width)} l {size_text(unit.length)} ccov {COVER}"]
    for rect in unit.bands:
        lines += paint(rect, "metal3")
    for rect in (unit.bus, unit.bridge):
        lines += paint(rect, "metal4")

    # tiles abutted at the pitch
    lines += [f"load {cell} -silent", "box values 0 0 0 0"]
    for place in placements(params):
        lines += [f"box position {place.x:.3f}um {place.y:.3f}um", f"getcell {unit.name}"]

    # ports, TOP on the first bus and BOT on metal3 between plate and contact
    top = Rect(0, 0, 1.0, BUS)
    bottom = Rect(unit.capm.x2 + 0.4, y0 + 0.5, unit.capm.x2 + 0.9, y0 + 1.0)
    lines += paint(top, "metal4") + label(top, "TOP", "metal4", 1)
    lines += paint(bottom, "metal3") + label(bottom, "BOT", "metal3", 2)
    return lines


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def kit_shapes(layout, layer):
    """Shapes of one layer in each kit cell, um from the cell's lower-left corner."""
    index = layout.find_layer(*rules.LAYERS[layer])
    found = []
    for cell in layout.each_cell():
        if not cell.name.startswith(DEVICE):
            continue
        corner = cell.dbbox().p1
        region = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        found.append(sorted(tuple(round(value, 3) for value in (box.left - corner.x, box.bottom - corner.y,
                                                                box.right - corner.x, box.top - corner.y))
                            for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each())))
    return found


def build(out_dir="build", params=None, cell="mim_tile"):
    params = cell_params(cell, params)
    gds = magic.build(out_dir, cell, render(params, cell), tcl(params, cell))

    # the tile's wiring assumes the kit generator's capm and contact places
    unit = tile(params)
    x0, y0 = unit.origin
    layout = db.Layout()
    layout.read(str(gds))
    expected = {
        "capm": [[tuple(round(value, 3) for value in (unit.capm.x1 - x0, unit.capm.y1 - y0,
                                                      unit.capm.x2 - x0, unit.capm.y2 - y0))]],
        "met4": [sorted(tuple(round(value, 3) for value in (rect.x1 - x0, rect.y1 - y0, rect.x2 - x0, rect.y2 - y0))
                        for rect in (unit.top_plate, unit.strip))],
    }
    for layer, shapes in expected.items():
        found = kit_shapes(layout, layer)
        if found != shapes:
            raise magic.MagicError(f"mim_tile: the kit's {DEVICE} cell has {layer} at {found}, "
                                   f"not at {shapes} as the tile is drawn for")
    return gds
