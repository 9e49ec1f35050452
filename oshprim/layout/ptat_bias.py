# ============================================================================
# ptat_bias.py    the PTAT reference assembled from the primitives
# ============================================================================

import re
from dataclasses import dataclass

import klayout.db as db

from oshprim import spice
from oshprim.layout import magic, mim_tile, mirror, pnp_array, resistor_array
from oshprim.layout.magic import Rect, paint, label

# ----------------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------------
BANKS = ("ptat_bias_pmos", "ptat_bias_load", "ptat_bias_nmos")
CHILDREN = (*BANKS, "pnp_array", "resistor_array", "mim_tile")

DEFAULTS = {
    "pc_tiles": 4,      # mim_tile from PC to VDD, 0.5 pF each
    "pg_tiles": 1,      # mim_tile from PG to VDD, 0.5 pF each
}

# at most 1 pF on PG, because more lengthens the start-up; the layout holds
# four PC tiles over the PMOS bank and one PG tile over the load
PG_TILES_MAX = 2
PC_TILES_MAX = 4
PG_TILES_DRAWN = 1

# nets that the benches probe and the layout labels
PROBED = ("E1", "E2", "S2", "PG", "PC", "NB")
LABELLED = (*PROBED, "DET", "OUTA", "TAIL")
PORTS  = ("VDD", "VSS", "IOUT0", "IOUT1", "IOUT2", "IOUT3")
OUTPUTS = ("IOUT0", "IOUT1", "IOUT2", "IOUT3")

# Magic's port class and use of each port, the DIRECTION and USE of its LEF pin
PORT_KINDS = {
    "VDD":   ("inout",  "power"),
    "VSS":   ("inout",  "ground"),
    "IOUT0": ("output", "analog"),
    "IOUT1": ("output", "analog"),
    "IOUT2": ("output", "analog"),
    "IOUT3": ("output", "analog"),
}

# ----------------------------------------------------------------------------
# Wiring, um
# ----------------------------------------------------------------------------
# Vertical metal4 columns in the channel between the PMOS bank and the load
# join the banks' metal3 tracks, left to right in this order; DET is last so
# that the kick tile beyond the load reaches it over the top on metal4.
COLUMN_NETS  = ("E1", "S2", "NB", "PC", "PG", "OUTA", "DET")
COLUMN       = 0.40
COLUMN_PITCH = 0.80
VIA3         = 0.32     # Magic's via3 box, the 0.2 um cut with 0.06 um all round
VIA2         = 0.28
VIA1         = 0.26
WIRE         = 0.40     # metal3 wires, as wide as the banks' tracks
METAL3_SPACE = 0.30
METAL4_SPACE = 0.40     # next to the wide top plate of a tile
VIA3_END     = 0.05     # metal4 past Magic's via3 box, for the 0.065 um enclosure
PLATE_SPACE  = 1.20     # a tile's bottom plate to other metal3 (capm.2b)
CELL_GAP     = 1.00     # ring to ring between primitives
CHANNEL_GAP  = 0.40
OFFSET_STEP  = 0.05
OFFSET_STEPS = 200

# implants and wells past the outer edge of a ring
P_RING_MARGIN = 0.125   # psdm round a p+ tap
N_RING_MARGIN = 0.18    # nwell round an n+ tap


# ----------------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------------
def check(params=None):
    merged = {**DEFAULTS, **(params or {})}
    unknown = set(merged) - set(DEFAULTS)
    if unknown:
        raise ValueError(f"ptat_bias: unknown parameters {sorted(unknown)}")
    for name, high in (("pc_tiles", PC_TILES_MAX), ("pg_tiles", PG_TILES_MAX)):
        value = merged[name]
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= high:
            raise ValueError(f"ptat_bias: {name} must be a whole number from 0 to {high}, not {value!r}")
    return merged


def check_drawn(params=None):
    params = check(params)
    if params["pg_tiles"] > PG_TILES_DRAWN:
        raise ValueError(f"ptat_bias: the layout holds {PG_TILES_DRAWN} PG tile over the load, "
                         f"not {params['pg_tiles']}")
    return params


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
def render(params=None, cell="ptat_bias"):
    params = check(params)
    ports = {name: mirror.ports(mirror.CELLS[name]) for name in BANKS}
    return spice.render("ptat_bias", name=cell, ports=ports, **params)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Placed:
    cell:  str
    x:     float        # origin of the child
    y:     float
    box:   Rect         # outline in the child's own um

    @property
    def outline(self):
        return self.box.moved(self.x, self.y)

    def at(self, rect):
        return rect.moved(self.x, self.y)


@dataclass(frozen=True)
class Wire:
    layer: str
    rect:  Rect
    net:   str


@dataclass(frozen=True)
class Plan:
    children: list      # Placed
    banks:    dict      # cell: mirror.Layout
    wires:    list      # Wire
    vias:     list      # (layer, rect)
    columns:  dict      # net: column rect
    pins:     dict      # net: (layer, rect)
    outline:  Rect


def _bank_params(cell):
    return mirror.check(mirror.CELLS[cell])


def _bank_box(plan, kind):
    margin = N_RING_MARGIN if kind == "p" else P_RING_MARGIN
    return plan.ring.outer.grown(margin)


def _tracks(plan):
    return {**plan.lower, **plan.upper}


def _via(centre_x, centre_y, size):
    return Rect(centre_x - size / 2, centre_y - size / 2, centre_x + size / 2, centre_y + size / 2)


def _middle(rect):
    return (rect.x1 + rect.x2) / 2, (rect.y1 + rect.y2) / 2


def _apart(spans, others, space):
    return all(high + space <= low_other or high_other + space <= low
               for low, high in spans for low_other, high_other in others)


def _stack_to_metal1(x, y):
    """Via1 and via2 on one spot, from metal3 down to a ring's metal1."""
    pad = _via(x, y, VIA2 + 0.1)
    return [("via1", _via(x, y, VIA1)), ("metal2", pad), ("via2", _via(x, y, VIA2))]


def layout(params=None):
    params = check_drawn(params)
    banks = {cell: mirror.layout(_bank_params(cell)) for cell in BANKS}
    kinds = {cell: _bank_params(cell)["kind"] for cell in BANKS}
    boxes = {cell: _bank_box(banks[cell], kinds[cell]) for cell in BANKS}
    tile = mim_tile.tile({})
    tile_box = tile.outline
    wires, vias = [], []

    # NMOS bank at the origin, the PMOS bank above it, left edges flush
    pmos_box, load_box, nmos_box = (boxes[cell] for cell in BANKS)
    pmos_x = nmos_box.x1 - pmos_box.x1
    pmos_y = nmos_box.y2 + CELL_GAP - pmos_box.y1
    pmos, load, nmos = (banks[cell] for cell in BANKS)

    # channel of columns right of the PMOS bank
    left_drop = pmos_x + pmos_box.x2 + CHANNEL_GAP + VIA3 / 2
    first = left_drop + VIA3 / 2 + METAL4_SPACE
    columns_x = {net: first + number * COLUMN_PITCH for number, net in enumerate(COLUMN_NETS)}
    right_drop = columns_x[COLUMN_NETS[-1]] + COLUMN + METAL4_SPACE + VIA3 / 2
    load_x = right_drop + VIA3 / 2 + CHANNEL_GAP - load_box.x1

    # PMOS tiles under the upper tracks, the PG tile above the load's lower tracks
    pmos_tracks = _tracks(pmos)
    load_tracks = _tracks(load)
    pc_tile_y = pmos_y + min(track.y1 for track in pmos.upper.values()) - PLATE_SPACE - tile_box.height
    pg_tile_y = max(track.y2 for track in load.lower.values()) + PLATE_SPACE
    pg_tile_x = load.ring.inner.x2 - METAL3_SPACE - tile_box.width

    def left_spans():
        spans = [(pmos_y + track.y1, pmos_y + track.y2) for net, track in pmos_tracks.items() if net in COLUMN_NETS]
        if params["pc_tiles"]:
            centre = pc_tile_y + tile.bus.height / 2
            spans.append((centre - WIRE / 2, centre + WIRE / 2))
        return spans

    def right_spans(load_y):
        spans = [(load_y + track.y1, load_y + track.y2) for net, track in load_tracks.items() if net in COLUMN_NETS]
        if params["pg_tiles"]:
            centre = load_y + pg_tile_y + tile.bus.height / 2
            spans.append((centre - WIRE / 2, centre + WIRE / 2))
        return spans

    # the load as low as the NMOS bank allows, then raised until no metal3
    # wire from its side of the channel runs beside one from the PMOS side
    lowest = nmos_box.y2 + CELL_GAP - load_box.y1
    for step in range(OFFSET_STEPS):
        load_y = round(lowest + step * OFFSET_STEP, 3)
        if _apart(left_spans(), right_spans(load_y), METAL3_SPACE):
            break
    else:
        raise ValueError("ptat_bias: no height of the load keeps its channel wires apart from the PMOS bank's")

    placed = {
        "ptat_bias_nmos": Placed("ptat_bias_nmos", 0.0, 0.0, nmos_box),
        "ptat_bias_pmos": Placed("ptat_bias_pmos", pmos_x, pmos_y, pmos_box),
        "ptat_bias_load": Placed("ptat_bias_load", load_x, load_y, load_box),
    }
    top = pmos_y + pmos_box.y2
    bottom = nmos_box.y1

    # the resistor, the PNP array and the kick tile in a column on the right
    res_params = resistor_array.check()
    pnp_params = pnp_array.check()
    res_box = resistor_array.ring(res_params).outer.grown(P_RING_MARGIN)
    pnp_box = pnp_array.ring(pnp_params).outer.grown(P_RING_MARGIN)
    right_x = max(nmos_box.x2, load_x + load_box.x2) + CELL_GAP
    res = Placed("resistor_array", right_x - res_box.x1, bottom - res_box.y1, res_box)
    pnp = Placed("pnp_array", right_x - pnp_box.x1, res.outline.y2 + CELL_GAP - pnp_box.y1, pnp_box)

    # a shorter NMOS bank lowers the PMOS bank's top; the kick tile above the
    # PNP array then sets the top instead
    top = max(top, pnp.outline.y2 + METAL3_SPACE + tile_box.height + 2 * METAL4_SPACE)
    kick = Placed("mim_tile", right_x, top - 2 * METAL4_SPACE - tile_box.height, tile_box)

    tiles = [Placed("mim_tile", pmos_x + number * tile_box.width, pc_tile_y, tile_box)
             for number in range(params["pc_tiles"])]
    pg_tiles = [Placed("mim_tile", load_x + pg_tile_x, load_y + pg_tile_y, tile_box)
                for _ in range(params["pg_tiles"])]
    children = [*placed.values(), res, pnp, kick, *tiles, *pg_tiles]

    # bank tracks into the channel, and the NMOS tracks under it
    ends = {net: [] for net in COLUMN_NETS}
    column = {net: Rect(x, 0, x + COLUMN, 1) for net, x in columns_x.items()}
    for net, track in pmos_tracks.items():
        if net not in COLUMN_NETS:
            continue
        track = placed["ptat_bias_pmos"].at(track)
        wires.append(Wire("metal3", Rect(track.x2 - WIRE, track.y1, column[net].x2, track.y2), net))
        ends[net].append(_middle(track)[1])
    for net, track in load_tracks.items():
        if net not in COLUMN_NETS:
            continue
        track = placed["ptat_bias_load"].at(track)
        wires.append(Wire("metal3", Rect(column[net].x1, track.y1, track.x1 + WIRE, track.y2), net))
        ends[net].append(_middle(track)[1])
    for net, track in _tracks(nmos).items():
        if net not in COLUMN_NETS:
            continue
        if not track.x1 <= column[net].x1 and column[net].x2 <= track.x2:
            raise ValueError(f"ptat_bias: the {net} column does not cross the NMOS bank's track")
        ends[net].append(_middle(track)[1])

    # tile top plates: metal4 out of the tile, down to metal3, across to the column
    if tiles:
        bus = tiles[-1].at(tile.bus)
        y = _middle(bus)[1]
        wires.append(Wire("metal4", Rect(bus.x2 - WIRE, bus.y1, left_drop + VIA3 / 2 + VIA3_END, bus.y2), "PC"))
        vias.append(("via3", _via(left_drop, y, VIA3)))
        wires.append(Wire("metal3", Rect(left_drop - VIA3 / 2, y - WIRE / 2, column["PC"].x2, y + WIRE / 2), "PC"))
        ends["PC"].append(y)
    for pg_tile in pg_tiles:
        bus = pg_tile.at(tile.bus)
        y = _middle(bus)[1]
        wires.append(Wire("metal4", Rect(right_drop - VIA3 / 2 - VIA3_END, bus.y1, bus.x1 + WIRE, bus.y2), "PG"))
        vias.append(("via3", _via(right_drop, y, VIA3)))
        wires.append(Wire("metal3", Rect(column["PG"].x1, y - WIRE / 2, right_drop + VIA3 / 2, y + WIRE / 2), "PG"))
        ends["PG"].append(y)

    # kick tile: its bridge up out of the tile, then left on metal4 to DET
    bridge = kick.at(tile.bridge)
    over = Rect(column["DET"].x1, top - METAL4_SPACE, bridge.x2, top)
    wires.append(Wire("metal4", Rect(bridge.x1, bridge.y2 - WIRE, bridge.x2, top), "DET"))
    wires.append(Wire("metal4", over, "DET"))

    # columns from their lowest to their highest landing
    columns = {}
    for net in COLUMN_NETS:
        if len(ends[net]) < 2:
            raise ValueError(f"ptat_bias: net {net} reaches the channel from only {len(ends[net])} place")
        low, high = min(ends[net]) - VIA3 / 2 - VIA3_END, max(ends[net]) + VIA3 / 2 + VIA3_END
        if net == "DET":
            high = top
        columns[net] = Rect(column[net].x1, low, column[net].x2, high)
        for y in ends[net]:
            vias.append(("via3", _via(_middle(column[net])[0], y, VIA3)))
        wires.append(Wire("metal4", columns[net], net))

    # E1 and S2 of the NMOS bank run on to the PNP array and the resistor
    nmos_tracks = _tracks(nmos)
    pads = {name: res.at(pad) for name, pad in resistor_array.port_pads(res_params).items()}
    emitters = {name: pnp.at(rect) for name, rect in pnp_array.emitter_metal(pnp_params).items()}
    s2 = nmos_tracks["S2"]
    a0_x, s2_y = _middle(pads["A0"])[0], _middle(s2)[1]
    wires.append(Wire("metal3", Rect(s2.x2 - WIRE, s2.y1, a0_x + VIA2 / 2 + 0.06, s2.y2), "S2"))
    vias.append(("via2", _via(a0_x, s2_y, VIA2)))
    wires.append(Wire("metal2", Rect(pads["A0"].x1, pads["A0"].y1, pads["A0"].x2, s2_y + VIA2 / 2 + 0.05), "S2"))

    e1 = nmos_tracks["E1"]
    strip = emitters["E1"]
    e1_x = _middle(strip)[0]
    wires.append(Wire("metal3", Rect(e1.x2 - WIRE, e1.y1, e1_x + 0.5, e1.y2), "E1"))
    wires.append(Wire("metal3", Rect(e1_x - 0.5, e1.y1, e1_x + 0.5, strip.y1 + 1.0), "E1"))

    # E2 from the resistor's lower end right of its straps, then up to the
    # bottom side of the Q2 emitter ring
    a1 = pads["A1"]
    e2_x = a1.x2 + 0.35
    wires.append(Wire("metal2", Rect(a1.x1, a1.y1, e2_x + 0.3, a1.y2), "E2"))
    e2 = Rect(e2_x, a1.y1, e2_x + 0.3, _middle(emitters["E2"])[1])
    wires.append(Wire("metal2", e2, "E2"))
    if not emitters["E2"].x1 <= e2.x1 and e2.x2 <= emitters["E2"].x2:
        raise ValueError("ptat_bias: the E2 riser misses the Q2 emitter ring")

    # VSS rings joined on metal1: NMOS to resistor, resistor to PNP array
    rings = {name: child.at(ring.outer) for name, child, ring in (
        ("nmos", placed["ptat_bias_nmos"], nmos.ring), ("pmos", placed["ptat_bias_pmos"], pmos.ring),
        ("load", placed["ptat_bias_load"], load.ring))}
    res_ring = res.at(resistor_array.ring(res_params).outer)
    pnp_ring = pnp.at(pnp_array.ring(pnp_params).outer)
    width = nmos.ring.width
    y = (res_ring.y1 + res_ring.y2) / 2
    wires.append(Wire("metal1", Rect(rings["nmos"].x2 - width, y - 0.5, res_ring.x1 + width, y + 0.5), "VSS"))
    x = res_ring.x1 + 1.0
    wires.append(Wire("metal1", Rect(x, res_ring.y2 - width, x + 1.0, pnp_ring.y1 + width), "VSS"))

    # VDD rings joined across the channel on metal1
    y = placed["ptat_bias_pmos"].y + (pmos.ring.inner.y1 + pmos.ring.inner.y2) / 2
    wires.append(Wire("metal1", Rect(rings["pmos"].x2 - width, y - 0.5, rings["load"].x1 + width, y + 0.5), "VDD"))

    # tile bottom plates down to the nearest VDD ring
    if tiles:
        x = rings["pmos"].x1 + width / 2
        y = tiles[0].outline.y1 + 1.0
        wires.append(Wire("metal3", Rect(rings["pmos"].x1, y - 0.5, tiles[0].outline.x1 + 0.1, y + 0.5), "VDD"))
        vias += _stack_to_metal1(x, y)
    side = Rect(rings["load"].x2 - width, rings["load"].y1, rings["load"].x2, rings["load"].y2)
    for pg_tile in pg_tiles:
        y = pg_tile.outline.y1 + 1.0
        wires.append(Wire("metal3", Rect(pg_tile.outline.x2 - 0.1, y - 0.5, side.x2, y + 0.5), "VDD"))
        vias += _stack_to_metal1(_middle(side)[0], y)

    # the kick tile's plate joins the PG tile's, which the plate spacing asks
    # of two tiles this close; without one it lands on the ring itself
    beside = pg_tiles[0].outline if pg_tiles else side
    y = max(beside.y1, kick.outline.y1) + 1.0
    if y + 0.5 > min(beside.y2, kick.outline.y2):
        raise ValueError("ptat_bias: the kick tile does not reach the load's ring or the PG tile")
    wires.append(Wire("metal3", Rect(beside.x2 - 0.1 if pg_tiles else side.x1, y - 0.5, kick.outline.x1 + 0.1,
                                     y + 0.5), "VDD"))
    if not pg_tiles:
        vias += _stack_to_metal1(_middle(side)[0], y)

    # pins: the outputs run out to the left edge on metal3
    left = nmos_box.x1
    pins = {}
    for net in OUTPUTS:
        track = placed["ptat_bias_pmos"].at(pmos_tracks[net])
        stub = Rect(left, track.y1, track.x1 + WIRE, track.y2)
        wires.append(Wire("metal3", stub, net))
        pins[net] = ("metal3", Rect(left, track.y1, left + WIRE, track.y2))
    pmos_left = Rect(rings["pmos"].x1, rings["pmos"].y1, rings["pmos"].x1 + width, rings["pmos"].y2)
    nmos_left = Rect(rings["nmos"].x1, rings["nmos"].y1, rings["nmos"].x1 + width, rings["nmos"].y2)
    pins["VDD"] = ("metal1", Rect(pmos_left.x1, pmos_left.y2 - 1.0, pmos_left.x2, pmos_left.y2 - 0.5))
    pins["VSS"] = ("metal1", Rect(nmos_left.x1, nmos_left.y1 + 0.5, nmos_left.x2, nmos_left.y1 + 1.0))

    # probed nets on the columns and on the E2 riser
    for net in ("E1", "S2", "NB", "PC", "PG", "OUTA", "DET"):
        middle = _middle(columns[net])[1]
        pins[net] = ("metal4", Rect(columns[net].x1, middle - 0.2, columns[net].x2, middle + 0.2))
    tail = nmos_tracks["TAIL"]
    pins["TAIL"] = ("metal3", Rect(tail.x2 - 1.0, tail.y1, tail.x2 - 0.5, tail.y2))
    wires.append(Wire("metal3", pins["TAIL"][1], "TAIL"))
    pins["E2"] = ("metal2", Rect(e2.x1, e2.y1 + 0.5, e2.x2, e2.y1 + 1.0))

    outline = Rect(left, bottom, pnp.outline.x2, top)
    for child in children:
        box = child.outline
        if box.x1 < outline.x1 - 1e-6 or box.x2 > outline.x2 + 1e-6 or box.y1 < outline.y1 - 1e-6 \
                or box.y2 > outline.y2 + 1e-6:
            raise ValueError(f"ptat_bias: {child.cell} reaches outside the cell")
    return Plan(children, banks, wires, vias, columns, pins, outline)


# ----------------------------------------------------------------------------
# Magic Tcl
# ----------------------------------------------------------------------------
def _child_tcl():
    """Every primitive drawn in the same session, so the top cell places cells
    that Magic holds in memory with their kit devices."""
    lines = []
    drawings = {cell: mirror.tcl(_bank_params(cell)) for cell in BANKS}
    drawings["pnp_array"] = pnp_array.tcl()
    drawings["resistor_array"] = resistor_array.tcl()
    for cell, drawing in drawings.items():
        lines += [f"load {cell} -silent", "box values 0 0 0 0", *drawing]
    lines += mim_tile.tcl({}, "mim_tile")
    return lines


def tcl(params=None, cell="ptat_bias"):
    plan = layout(params)
    lines = _child_tcl()
    lines += [f"load {cell} -silent", "box values 0 0 0 0"]
    for child in plan.children:
        lines += [f"getcell {child.cell} child 0 0 parent {child.x:.3f}um {child.y:.3f}um"]
    for wire in plan.wires:
        lines += paint(wire.rect, wire.layer)
    for layer, rect in plan.vias:
        lines += paint(rect, layer)
    for number, net in enumerate(PORTS, start=1):
        layer, rect = plan.pins[net]
        lines += label(rect, net, layer, number, *PORT_KINDS[net])
    for net in LABELLED:
        layer, rect = plan.pins[net]
        lines += label(rect, net, layer)
    return lines


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def build(out_dir="build", params=None, cell="ptat_bias"):
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell) or cell in CHILDREN:
        raise ValueError(f"ptat_bias: cell name {cell!r} is not a plain identifier of its own")
    gds = magic.build(out_dir, cell, render(params, cell), tcl(params, cell))
    check_placement(gds, params, cell)
    return gds


def check_placement(gds, params=None, cell="ptat_bias"):
    """Every child sits at its planned origin and inside its planned outline,
    because the wiring and the spacing assume both. A child may draw less than
    its outline, as a primitive with a ring left out does."""
    plan = layout(params)
    layout_db = db.Layout()
    layout_db.read(str(gds))
    top = layout_db.cell(cell)
    if top is None:
        raise magic.MagicError(f"ptat_bias: no cell {cell} in {gds}")
    found = sorted((layout_db.cell(instance.cell_index).name, round(instance.dcplx_trans.disp.x, 3),
                    round(instance.dcplx_trans.disp.y, 3)) for instance in top.each_inst())
    wanted = sorted((child.cell, round(child.x, 3), round(child.y, 3)) for child in plan.children)
    if found != wanted:
        missed = [item for item in wanted if item not in found]
        raise magic.MagicError(f"ptat_bias: the placed cells in {gds} differ from the plan "
                               f"(first expected and not found: {missed[:1]})")

    outlines = {(child.cell, round(child.x, 3), round(child.y, 3)): child.outline for child in plan.children}
    for instance in top.each_inst():
        name = layout_db.cell(instance.cell_index).name
        box = instance.dbbox()
        outline = outlines[(name, round(instance.dcplx_trans.disp.x, 3), round(instance.dcplx_trans.disp.y, 3))]
        if box.left < outline.x1 - 1e-3 or box.bottom < outline.y1 - 1e-3 or \
                box.right > outline.x2 + 1e-3 or box.top > outline.y2 + 1e-3:
            raise magic.MagicError(f"ptat_bias: {name} in {gds} reaches outside its planned outline")
    return plan
