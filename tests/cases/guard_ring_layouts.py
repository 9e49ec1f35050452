# ============================================================================
# guard_ring_layouts.py    GDS inputs for the guard-ring check tests
# ============================================================================

import os
from pathlib import Path

import klayout.db as db

from oshprim.rules import CONTACT, LAYERS, NWELL_TAP_ENC, TAP_SPACING, TAP_WIDTH

PNP_CELL    = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_STEP    = 6.44
IMPLANT_ENC = 0.125
DBU         = 0.001
TOP_CELL    = "guard_ring_case"


def kit_gds():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"


# ----------------------------------------------------------------------------
# Building blocks
# ----------------------------------------------------------------------------
def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell(TOP_CELL)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def kit_pnp(layout):
    # The kit cell is copied at run time, so no kit file enters the repository.
    source = db.Layout()
    source.read(str(kit_gds()))
    kit = source.cell(PNP_CELL)
    if kit is None:
        raise RuntimeError(f"{PNP_CELL} not found in {kit_gds()}")
    cell = layout.create_cell(PNP_CELL)
    cell.copy_tree(kit)
    return cell


def stub_device(layout, name, size=2.0):
    cell = layout.create_cell(name)
    cell.shapes(layer(layout, "diff")).insert(db.DBox(0, 0, size, size))
    return cell


def place(parent, cell, x=0.0, y=0.0, count=1, step=PNP_STEP):
    """Place a count x count array and return its box in the parent."""
    instance = parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y),
                                               db.DVector(step, 0), db.DVector(0, step),
                                               count, count))
    return instance.dbbox()


def frame(outer, inner):
    return db.Region(outer.to_itype(DBU)) - db.Region(inner.to_itype(DBU))


def ring(cell, devices, spacing=TAP_SPACING, kind="p+", gap=0.0, contacts=True):
    """Tap ring around a device box, with an optional slot in its right side."""
    layout = cell.layout()
    inner = devices.enlarged(spacing, spacing)
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)

    tap = frame(outer, inner)
    if gap:
        middle = outer.center().y
        tap -= db.Region(db.DBox(inner.right, middle, outer.right + 1.0,
                                 middle + gap).to_itype(DBU))
    cell.shapes(layer(layout, "tap")).insert(tap)

    implant = "psdm" if kind == "p+" else "nsdm"
    cell.shapes(layer(layout, implant)).insert(
        frame(outer.enlarged(IMPLANT_ENC, IMPLANT_ENC), inner.enlarged(-IMPLANT_ENC, -IMPLANT_ENC)))
    if kind == "n+":
        cell.shapes(layer(layout, "nwell")).insert(
            frame(outer.enlarged(NWELL_TAP_ENC, NWELL_TAP_ENC),
                  inner.enlarged(-NWELL_TAP_ENC, -NWELL_TAP_ENC)))

    # contacts away from the slot
    if contacts:
        offset = (TAP_WIDTH - CONTACT) / 2
        middle = outer.center()
        for x, y in ((outer.left + offset, middle.y),
                     (middle.x, outer.bottom + offset),
                     (middle.x, outer.top - TAP_WIDTH + offset)):
            cell.shapes(layer(layout, "licon")).insert(db.DBox(x, y, x + CONTACT, y + CONTACT))


def write(layout, path):
    layout.write(str(path))
    return Path(path)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def pnp_ring(path, **ring_options):
    layout, top = new_layout()
    ring(top, place(top, kit_pnp(layout)), **ring_options)
    return write(layout, path)


def wrapped_pnp_ring(path):
    """PNP and its ring each placed through a plain subcell."""
    layout, top = new_layout()
    unit = layout.create_cell("pnp_unit")
    shapes = layout.create_cell("pnp_ring_shapes")
    ring(shapes, place(unit, kit_pnp(layout)))
    place(top, unit, x=5.0, y=3.0)
    place(top, shapes, x=5.0, y=3.0)
    return write(layout, path)


def pnp_kit_array(path):
    layout, top = new_layout()
    place(top, kit_pnp(layout), count=3)
    return write(layout, path)


def two_pnp_groups(path, ringed):
    """Two single PNPs 20 um apart, only the one at index `ringed` ringed."""
    layout, top = new_layout()
    pnp = kit_pnp(layout)
    boxes = [place(top, pnp, x=0.0), place(top, pnp, x=20.0)]
    ring(top, boxes[ringed])
    return write(layout, path)


def stub_ring(path, name, kind=None):
    layout, top = new_layout()
    devices = place(top, stub_device(layout, name))
    if kind:
        ring(top, devices, kind=kind)
    return write(layout, path)

