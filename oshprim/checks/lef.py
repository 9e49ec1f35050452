# ============================================================================
# lef.py    the LEF abstract of a block against its GDS
# ============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from oshprim import gds, lef
from oshprim.lef import region
from oshprim.rules import LAYERS

# LEF routing layers and the GDS layer of their drawn metal
ROUTING = {
    "li1":  LAYERS["li"],
    "met1": LAYERS["met1"],
    "met2": LAYERS["met2"],
    "met3": LAYERS["met3"],
    "met4": LAYERS["met4"],
    "met5": LAYERS["met5"],
}

# DIRECTION and USE of each port, after the port table of the design
PIN_KINDS = {
    "ptat_bias": {
        "VDD":   ("INOUT",  "POWER"),
        "VSS":   ("INOUT",  "GROUND"),
        "IOUT0": ("OUTPUT", "ANALOG"),
        "IOUT1": ("OUTPUT", "ANALOG"),
        "IOUT2": ("OUTPUT", "ANALOG"),
        "IOUT3": ("OUTPUT", "ANALOG"),
    },
}

# Layers closed to a router over the whole outline but for each pin and its
# lane to the nearest edge, and the layers left open over the cell
CLOSED = ("li1", "met1", "met2", "met3", "met4")
OPEN   = ("met5",)


class CheckError(Exception):
    """The check could not run on its input."""


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
def area(found, dbu):
    return found.area() * dbu * dbu


def largest(found, dbu):
    """The area of found and its largest piece, or None if it is empty."""
    found = found.merged()
    if found.is_empty():
        return None
    piece = max(found.each(), key=lambda polygon: polygon.area())
    return (f"{area(found, dbu):.3f} um2", f"the largest piece {piece.area() * dbu * dbu:.3f} um2 "
            f"at {piece.bbox().to_dtype(dbu)}")


def left_out(found, cover, dbu):
    """What of found lies outside cover, with its largest piece, or None."""
    return largest(found - cover, dbu)


def drawn(top, layer_pair):
    """Merged shapes of one GDS layer in the cell."""
    index = top.layout().find_layer(*layer_pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def pins_on(macro, layer, dbu):
    return region([rect for pin in macro.pins.values() for rect in pin.shapes.get(layer, [])], dbu)


def obstructed(macro, layer, dbu):
    return region(macro.obstructions.get(layer, []), dbu)


# ----------------------------------------------------------------------------
# Checks, each a list of problems
# ----------------------------------------------------------------------------
def pin_kinds(macro, kinds):
    problems = []
    for name, (direction, use) in kinds.items():
        pin = macro.pins.get(name)
        if pin is None:
            problems.append(f"no PIN {name}")
        elif (pin.direction, pin.use) != (direction, use):
            problems.append(f"PIN {name} is DIRECTION {pin.direction} USE {pin.use}, "
                            f"not DIRECTION {direction} USE {use}")
    return problems


def open_layers(macro, metal, dbu):
    """A layer left open over the cell carries no OBS and no drawn metal."""
    problems = []
    for layer in OPEN:
        blocked = obstructed(macro, layer, dbu)
        if not blocked.is_empty():
            problems.append(f"{layer}: OBS blocks {area(blocked, dbu):.3f} um2 of a layer left open over the cell")
        if not metal.get(layer, db.Region()).is_empty():
            problems.append(f"{layer}: the cell draws {area(metal[layer], dbu):.3f} um2 on a layer left open over it")
    return problems


def channels(macro):
    """Each pin shape on a closed layer with its nearest edge and open
    rectangles, or the problem of a pin outside the outline."""
    found, problems = [], []
    for pin in macro.pins.values():
        for layer, rects in pin.shapes.items():
            if layer not in CLOSED:
                continue
            for rect in rects:
                try:
                    edge, opened = lef.channel(rect, macro.outline, lef.LANE[layer])
                except ValueError:
                    problems.append(f"PIN {pin.name}: {layer} shape {rect} reaches outside the SIZE box")
                    continue
                found.append((pin.name, layer, rect, edge, opened))
    return found, problems


def closed_layers(macro, dbu):
    """Each closed layer is under OBS over the whole outline but for the pin channels."""
    found, problems = channels(macro)
    outline = region([macro.outline], dbu)
    for layer in CLOSED:
        opened = region([piece for _, on, _, _, pieces in found if on == layer for piece in pieces], dbu)
        left = left_out(outline - opened, obstructed(macro, layer, dbu), dbu)
        if left:
            problems.append(f"{layer}: {left[0]} of the outline outside the pin channels under no OBS, {left[1]}")
    return problems


def channels_open(macro, dbu):
    """No OBS of its layer lies in the lane from a pin out to the nearest edge.
    A pin outside the outline is left to closed_layers."""
    found, _ = channels(macro)
    problems = []
    for name, layer, rect, edge, pieces in found:
        lane = region(pieces, dbu) - region([rect], dbu)
        blocked = largest(lane & obstructed(macro, layer, dbu), dbu)
        if blocked:
            problems.append(f"PIN {name}: {blocked[0]} of its {layer} lane to the {edge} edge under OBS, {blocked[1]}")
    return problems


def pins_blocked(macro, dbu):
    """No PIN lies under an OBS of its layer, where a router could not reach it."""
    problems = []
    for pin in macro.pins.values():
        for layer, rects in pin.shapes.items():
            under = region(rects, dbu) & obstructed(macro, layer, dbu)
            if not under.is_empty():
                problems.append(f"PIN {pin.name}: {area(under, dbu):.3f} um2 under {layer} OBS")
    return problems


def uncovered(macro, metal, dbu):
    """Every piece of drawn metal under a PIN or OBS of its layer."""
    problems = []
    for layer, found in metal.items():
        left = left_out(found, pins_on(macro, layer, dbu) + obstructed(macro, layer, dbu), dbu)
        if left:
            problems.append(f"{layer}: {left[0]} of metal under no PIN or OBS, {left[1]}")
    return problems


def outside(macro, extent):
    """The SIZE box holds everything the GDS draws."""
    box = macro.outline
    if (extent.left < box.x1 - 1e-6 or extent.bottom < box.y1 - 1e-6 or
            extent.right > box.x2 + 1e-6 or extent.top > box.y2 + 1e-6):
        return [f"the GDS reaches {extent}, outside SIZE and ORIGIN ({box.x1:.3f},{box.y1:.3f};"
                f"{box.x2:.3f},{box.y2:.3f})"]
    return []


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------
def examine(lef_path, gds_path, cell):
    """Per-layer areas and the problems found."""
    if cell not in PIN_KINDS:
        raise CheckError(f"no port table for {cell}")
    try:
        macro = lef.read(lef_path, cell)
    except lef.LefError as error:
        raise CheckError(str(error)) from None
    layout = gds.read(gds_path, CheckError)
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"no cell {cell} in {gds_path}")
    dbu = layout.dbu

    metal = {layer: drawn(top, pair) for layer, pair in ROUTING.items()}
    problems = (pin_kinds(macro, PIN_KINDS[cell]) + pins_blocked(macro, dbu) + closed_layers(macro, dbu) +
                channels_open(macro, dbu) + open_layers(macro, metal, dbu) + uncovered(macro, metal, dbu) +
                outside(macro, top.dbbox()))

    areas = {layer: (area(found, dbu), area(obstructed(macro, layer, dbu), dbu),
                     area(pins_on(macro, layer, dbu), dbu)) for layer, found in metal.items()}
    return areas, problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m oshprim.checks.lef",
        description="Check a block's LEF abstract against its GDS.")
    parser.add_argument("lef", type=Path, help="LEF file written by oshprim.lef")
    parser.add_argument("gds", type=Path, help="GDS of the same cell")
    parser.add_argument("--cell", default="ptat_bias")
    arguments = parser.parse_args(argv)

    # any crash is a check that could not run, never a pass
    try:
        areas, problems = examine(arguments.lef, arguments.gds, arguments.cell)
    except CheckError as error:
        print(f"lef check: FAIL: cannot run: {error}")
        return 2
    except Exception as error:
        print(f"lef check: FAIL: cannot run: {type(error).__name__}: {error}")
        return 2

    print(f"{'layer':6} {'drawn um2':>11} {'OBS um2':>11} {'PIN um2':>9}")
    for layer, (metal, blocked, pins) in areas.items():
        print(f"{layer:6} {metal:11.3f} {blocked:11.3f} {pins:9.3f}")
    for problem in problems:
        print(f"problem: {problem}")
    print(f"lef check: FAIL: {len(problems)} problems" if problems else "lef check: PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
