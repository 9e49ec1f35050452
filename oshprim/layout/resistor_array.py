# ============================================================================
# resistor_array.py    interdigitated row of xhigh_po resistor units
# ============================================================================

import re
from dataclasses import dataclass

from oshprim import numbers, rules, spice
from oshprim.layout import guard_ring, magic
from oshprim.layout.magic import Rect, paint, label

# ----------------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------------
DEVICE  = "sky130_fd_pr__res_xhigh_po_0p69"
GENCELL = f"sky130::{DEVICE}"

DEFAULTS = {
    "width":   0.69,
    "length":  2.09,           # body length of one unit, the kit's l
    "pattern": "DAAAAAAAAD",   # left to right, D for a dummy
}

CELLS = {
    "resistor_array": {},
    "resistor_pair":  {"pattern": "DABABABABABABABABD"},
}

WIDTH      = 0.69
MAX_LENGTH = 20.0

# The kit's lmin is 0.50 um, but Magic draws the uhrpoly body 0.16 um short
# of l and flags a body under 0.35 um (P+ poly.1a), so 0.51 um is the least.
MIN_LENGTH = 0.51

# The kit's generator centres each unit, so a length off the 0.01 um grid
# leaves the poly ends half a step off Magic's grid and they move by 0.005 um.
LENGTH_GRID = 0.01

# D is taken by the dummies, so the resistor letters step over it.
# There is one strap track for each on the met1 head.
RESISTORS = "ABCEF"

# ----------------------------------------------------------------------------
# Kit cell, um from the lower-left corner of its poly
# ----------------------------------------------------------------------------
PITCH      = 1.17      # the kit's own nx step, 0.48 um of poly.9 between units
HEAD       = 2.08      # poly from each end to the body
RPM_SIDE   = 0.29
RPM_END    = 0.20
HEAD_LI    = 2.16
HEAD_M1    = 0.03      # met1 head in from the poly end, 2.105 um long

# poly.9 holds the tap 0.48 um off the resistor poly, which at the ends is
# 0.01 um more than the 0.27 um from the urpm box that the ring check asks
POLY_TO_TAP = 0.48

# ----------------------------------------------------------------------------
# Strap tracks on metal2, counted inward from each poly end
# ----------------------------------------------------------------------------
VIA         = 0.26     # Magic's via1 box, the 0.15 um cut with 0.055 um all round
VIA_END     = 0.03     # metal2 past the via box, for the 0.085 um end enclosure
TRACK       = 0.26
TRACK_PITCH = 0.40     # 0.14 um of m2.2 between tracks


# ----------------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------------
def check(params=None):
    merged = {**DEFAULTS, **(params or {})}
    unknown = set(merged) - set(DEFAULTS)
    if unknown:
        raise ValueError(f"resistor_array: unknown parameters {sorted(unknown)}")

    width = merged["width"]
    if not numbers.is_number(width) or abs(width - WIDTH) > 1e-9:
        raise ValueError(f"resistor_array: width must be {WIDTH} um ({DEVICE}), not {width!r}")

    length = merged["length"]
    if not numbers.is_number(length):
        raise ValueError(f"resistor_array: length must be a number of um, not {length!r}")
    if length < MIN_LENGTH:
        raise ValueError(f"resistor_array: length {length} um is below the minimum of {MIN_LENGTH} um")
    if length > MAX_LENGTH:
        raise ValueError(f"resistor_array: length {length} um is above the limit of {MAX_LENGTH} um")
    if abs(round(length / LENGTH_GRID) * LENGTH_GRID - length) > 1e-9:
        raise ValueError(f"resistor_array: length {length} um is off the {LENGTH_GRID} um grid")

    pattern = merged["pattern"]
    if not isinstance(pattern, str):
        raise ValueError(f"resistor_array: pattern must be a string, not {pattern!r}")
    if not re.fullmatch(r"[A-Z]+", pattern):
        raise ValueError(f"resistor_array: pattern {pattern!r} holds characters other than the letters A to Z")
    if pattern[0] != "D" or pattern[-1] != "D":
        raise ValueError(f"resistor_array: pattern {pattern!r} needs a dummy (D) at each end")
    inner = pattern.strip("D")
    if not inner:
        raise ValueError(f"resistor_array: pattern {pattern!r} holds no resistor")
    if "D" in inner:
        raise ValueError(f"resistor_array: pattern {pattern!r} has a dummy inside the row, "
                         "but dummies are tied off only at the ends")

    letters = sorted(set(inner))
    beyond = [letter for letter in letters if letter not in RESISTORS]
    if beyond:
        raise ValueError(f"resistor_array: pattern {pattern!r} names resistor {beyond[0]}, but the heads hold "
                         f"strap tracks for {len(RESISTORS)} resistors only ({', '.join(RESISTORS)})")
    last = max(RESISTORS.index(letter) for letter in letters)
    missing = [letter for letter in RESISTORS[:last + 1] if letter not in letters]
    if missing:
        raise ValueError(f"resistor_array: pattern {pattern!r} has no unit of resistor {missing[0]}, "
                         f"and resistor letters must run {', '.join(RESISTORS)} without a gap")
    return merged


def resistors(params):
    return sorted(set(check(params)["pattern"]) - {"D"}, key=RESISTORS.index)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Unit:
    name: str
    letter: str
    column: int
    index: int         # place in its resistor's chain
    first: str         # net at the end the chain enters by
    second: str
    x: float

    @property
    def dummy(self):
        return self.letter == "D"

    @property
    def centre(self):
        return self.x + WIDTH / 2


def units(params):
    params = check(params)
    pattern = params["pattern"]
    counts = {letter: pattern.count(letter) for letter in set(pattern)}
    seen = {letter: 0 for letter in counts}
    found = []
    for column, letter in enumerate(pattern):
        index = seen[letter]
        seen[letter] += 1
        if letter == "D":
            first = second = "VSS"
        else:
            nets = [f"{letter}0"] + [f"{letter}_{step}" for step in range(1, counts[letter])] + [f"{letter}1"]
            first, second = nets[index], nets[index + 1]
        found.append(Unit(f"R{letter}{index}", letter, column, index, first, second, column * PITCH))
    return found


def poly_height(params):
    return check(params)["length"] + 2 * HEAD


def outline(params):
    """The urpm box of the row."""
    params = check(params)
    columns = len(params["pattern"])
    return Rect(-RPM_SIDE, -RPM_END, (columns - 1) * PITCH + WIDTH + RPM_SIDE, poly_height(params) + RPM_END)


def ring(params):
    box = outline(params)
    top = poly_height(params)
    inner = Rect(box.x1 - rules.TAP_SPACING, min(box.y1 - rules.TAP_SPACING, -POLY_TO_TAP),
                 box.x2 + rules.TAP_SPACING, max(box.y2 + rules.TAP_SPACING, top + POLY_TO_TAP))
    return guard_ring.ring({"kind": "p", "box": inner.grown(-rules.TAP_SPACING), "gap": rules.TAP_SPACING})


def track(params, letter, end):
    """Metal2 track span in y of one resistor at the bottom or top heads."""
    offset = HEAD_M1 + RESISTORS.index(letter) * TRACK_PITCH
    if end == "bottom":
        return offset, offset + TRACK
    top = poly_height(params)
    return top - offset - TRACK, top - offset


def chain_ends(unit):
    """The ends of a unit where its chain comes in and goes out."""
    entry = "bottom" if unit.index % 2 == 0 else "top"
    leave = "top" if entry == "bottom" else "bottom"
    return entry, leave


def strap_via(params, unit, end):
    """The via1 box of one unit at its bottom or top head."""
    y1, y2 = track(params, unit.letter, end)
    return Rect(unit.centre - VIA / 2, y1, unit.centre + VIA / 2, y2)


def port_pads(params=None):
    """The metal2 pad of every free resistor end, by port name."""
    params = check(params)
    row = units(params)
    pads = {}
    for letter in resistors(params):
        chain = [unit for unit in row if unit.letter == letter]
        entry, _ = chain_ends(chain[0])
        _, leave = chain_ends(chain[-1])
        for name, unit, end in ((f"{letter}0", chain[0], entry), (f"{letter}1", chain[-1], leave)):
            via = strap_via(params, unit, end)
            pads[name] = Rect(via.x1 - VIA_END, via.y1, via.x2 + VIA_END, via.y2)
    return pads


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
def render(params=None, cell="resistor_array"):
    params = check(params)
    ports = [f"{letter}{end}" for letter in resistors(params) for end in "01"] + ["VSS"]
    return spice.render("resistor_array", name=cell, ports=ports, units=units(params),
                        device=DEVICE, length=f"{params['length']:g}", pattern=params["pattern"])


# ----------------------------------------------------------------------------
# Magic Tcl
# ----------------------------------------------------------------------------
def tcl(params=None):
    params = check(params)
    row = units(params)
    shape = ring(params)
    top = poly_height(params)
    lines = []

    # units through the kit's generator
    for unit in row:
        lines += [f"box position {unit.x:.3f}um 0um",
                  f"magic::gencell {GENCELL} {unit.name} w {WIDTH} l {params['length']:g} guard 0"]

    # dummy heads tied to the ring on li
    pattern = params["pattern"]
    leading = len(pattern) - len(pattern.lstrip("D"))
    trailing = len(pattern) - len(pattern.rstrip("D"))
    left = (leading - 1) * PITCH + WIDTH
    right = (len(pattern) - trailing) * PITCH
    for y1, y2 in ((0, HEAD_LI), (top - HEAD_LI, top)):
        lines += paint(Rect(shape.outer.x1, y1, left, y2), "locali")
        lines += paint(Rect(right, y1, shape.outer.x2, y2), "locali")

    # series straps, one metal2 track for each resistor at each end
    for letter in resistors(params):
        chain = [unit for unit in row if unit.letter == letter]
        for unit in chain:
            for end in ("bottom", "top"):
                lines += paint(strap_via(params, unit, end), "via1")
        for here, there in zip(chain, chain[1:]):
            _, end = chain_ends(here)
            start, stop = strap_via(params, here, end), strap_via(params, there, end)
            lines += paint(Rect(start.x1 - VIA_END, start.y1, stop.x2 + VIA_END, stop.y2), "metal2")

    # ports: the free ends of every resistor, then VSS on the ring
    number = 0
    for name, pad in port_pads(params).items():
        number += 1
        lines += paint(pad, "metal2")
        lines += label(pad, name, "metal2", number)
    lines += guard_ring.tcl(shape, port=number + 1)
    return lines


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def build(out_dir="build", params=None, cell="resistor_array"):
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
        raise ValueError(f"resistor_array: cell name {cell!r} is not a plain identifier")
    return magic.build(out_dir, cell, render(params, cell), tcl(params))
