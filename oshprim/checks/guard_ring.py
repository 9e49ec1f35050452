# ============================================================================
# guard_ring.py    closed tap rings around kit devices
# ============================================================================

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from oshprim import gds
from oshprim.rules import LAYERS, TAP_SPACING

KIT_PREFIX = "sky130_fd_pr__"

# ----------------------------------------------------------------------------
# Ring type by kit device
# ----------------------------------------------------------------------------
# Matched against the cell name after the kit prefix and an optional "rf_".
# None marks a device that needs no ring.
RING_TYPES = (
    ("pnp_",     "p+"),
    ("nfet_",    "p+"),
    ("res_",     "p+"),
    ("pfet_",    "n+"),
    ("cap_mim_", None),
)


class CheckError(Exception):
    """The check could not run on its input."""


@dataclass
class Group:
    number:  int
    devices: list
    outline: db.Region
    extent:  db.DBox
    ring:    str | None = None
    status:  str = ""
    problem: str = ""


def ring_type(name):
    kind = name[len(KIT_PREFIX):]
    if kind.startswith("rf_"):
        kind = kind[len("rf_"):]
    for prefix, ring in RING_TYPES:
        if kind.startswith(prefix):
            return ring
    raise CheckError(f"unknown kit device {name}: its guard ring type is not known")


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def load(gds_path, cell):
    path = Path(gds_path)
    layout = gds.read(path, CheckError)

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise CheckError(f"{path} needs --cell, its top cells are: {names}")
        return layout, tops[0]

    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"cell {cell} not found in {path}")
    return layout, top


def kit_instances(top):
    found = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            for member in instance.cell_inst.each_cplx_trans():
                placed = trans * member
                if not child.name.startswith(KIT_PREFIX):
                    walk(child, placed)
                    continue
                if child.bbox().empty():
                    raise CheckError(f"kit cell {child.name} is empty, so it has no outline")
                found.append((child.name, child.bbox().transformed(placed)))

    walk(top, db.ICplxTrans())
    return found


def layer_region(layout, top, name, skip_cells=None):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.RecursiveShapeIterator(layout, top, index)
    if skip_cells:
        shapes.unselect_cells(skip_cells)
    return db.Region(shapes).merged()


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------
def device_groups(instances, dbu):
    parent = list(range(len(instances)))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for first in range(len(instances)):
        for second in range(first + 1, len(instances)):
            if instances[first][1].touches(instances[second][1]):
                parent[root(first)] = root(second)

    members = {}
    for item in range(len(instances)):
        members.setdefault(root(item), []).append(instances[item])

    groups = []
    for items in members.values():
        outline = db.Region()
        for _, box in items:
            outline.insert(box)
        groups.append((outline.merged(), [name for name, _ in items]))
    groups.sort(key=lambda group: (group[0].bbox().left, group[0].bbox().bottom))

    return [Group(number + 1, names, outline, outline.bbox().to_dtype(dbu))
            for number, (outline, names) in enumerate(groups)]


# ----------------------------------------------------------------------------
# Ring search
# ----------------------------------------------------------------------------
def loops_around(tap, outline):
    """Tap polygons with a hole holding the whole outline, innermost first."""
    loops = []
    for polygon in tap.merged(True, 0).each():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole)))
            if (outline - db.Region(inside)).is_empty():
                loops.append((inside.area(), polygon))
    loops.sort(key=lambda loop: loop[0])
    return [polygon for _, polygon in loops]


def ring_faults(polygon, group, outlines, licon, spacing, dbu):
    ring = db.Region(polygon)
    faults = []

    if not (ring & outlines).is_empty():
        faults.append("ring overlaps a kit device outline")

    pairs = ring.separation_check(group.outline, spacing)
    if not pairs.is_empty():
        closest = min(pair.distance() for pair in pairs.each()) * dbu
        faults.append(f"ring is {closest:.3f} um from the devices, "
                      f"under the {TAP_SPACING:.3f} um tap spacing")

    if (licon & ring).is_empty():
        faults.append("ring carries no licon")

    return faults


def judge(group, taps, own_tap, outlines, licon, spacing, dbu):
    wanted = group.ring
    loops = loops_around(taps[wanted], group.outline)

    first_faults = None
    for polygon in loops:
        faults = ring_faults(polygon, group, outlines, licon, spacing, dbu)
        if not faults:
            group.status = f"{wanted} ring found"
            return
        if first_faults is None:
            first_faults = faults

    if first_faults:
        why = ", ".join(first_faults)
    else:
        other = "n+" if wanted == "p+" else "p+"
        if loops_around(taps[other], group.outline):
            why = f"only a closed {other} ring encloses the devices"
        elif loops_around(own_tap, group.outline):
            why = f"the own tap loop is not wholly {wanted} (implant or nwell)"
        else:
            why = "no closed own tap loop encloses the devices"

    group.status = f"{wanted} ring not found: {why}"
    group.problem = f"group {group.number}: no valid {wanted} ring, {why}"


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def examine(gds_path, cell=None):
    layout, top = load(gds_path, cell)
    dbu = layout.dbu
    spacing = int(round(TAP_SPACING / dbu))

    instances = kit_instances(top)
    if not instances:
        return [], [f"no kit device cells ({KIT_PREFIX}*) in {top.name}"]

    kit_cells = sorted({layout.cell(name).cell_index() for name, _ in instances})
    own_tap = layer_region(layout, top, "tap", kit_cells)
    licon = layer_region(layout, top, "licon", kit_cells)
    psdm = layer_region(layout, top, "psdm")
    nsdm = layer_region(layout, top, "nsdm")
    nwell = layer_region(layout, top, "nwell")
    taps = {
        "p+": (own_tap & psdm) - nwell,
        "n+": own_tap & nsdm & nwell,
    }

    groups = device_groups(instances, dbu)
    outlines = db.Region()
    for group in groups:
        outlines += group.outline

    for group in groups:
        needs = {ring_type(name) for name in group.devices} - {None}
        if not needs:
            group.status = "no ring needed"
        elif len(needs) > 1:
            group.status = "needs both p+ and n+ rings"
            group.problem = f"group {group.number}: mixes devices that need p+ and n+ rings"
        else:
            group.ring = needs.pop()
            judge(group, taps, own_tap, outlines, licon, spacing, dbu)

    problems = [group.problem for group in groups if group.problem]
    return groups, problems


def check(gds_path, cell=None):
    """Return the guard-ring problems of one cell, an empty list on pass."""
    return examine(gds_path, cell)[1]


def describe(group):
    counts = Counter(group.devices)
    devices = ", ".join(f"{count} x {name}" for name, count in sorted(counts.items()))
    box = group.extent
    corners = f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f})"
    return f"group {group.number}: {devices} at {corners}: {group.status}"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def summary(problems):
    if not problems:
        return "guard ring check: PASS"
    if len(problems) == 1:
        return f"guard ring check: FAIL: {problems[0]}"
    return f"guard ring check: FAIL: {len(problems)} problems, first {problems[0]}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m oshprim.checks.guard_ring",
        description="Check that every kit device group sits inside its own closed tap ring.")
    parser.add_argument("gds", help="GDS file written by Magic")
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    arguments = parser.parse_args(argv)

    # Any crash is reported as a check that could not run, never as a pass.
    try:
        groups, problems = examine(arguments.gds, arguments.cell)
    except CheckError as error:
        print(f"guard ring check: FAIL: cannot run: {error}")
        return 2
    except Exception as error:
        print(f"guard ring check: FAIL: cannot run: {type(error).__name__}: {error}")
        return 2

    for group in groups:
        print(describe(group))
    print(summary(problems))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
