# ============================================================================
# pnp_array.py    common-centroid 1:N array of 3.4 um PNPs
# ============================================================================

from dataclasses import dataclass
from fractions import Fraction
from oshprim import rules, spice
from oshprim.layout import guard_ring, magic
from oshprim.layout.magic import Rect, paint, label

# ----------------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------------
DEVICE  = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
GENCELL = f"sky130::{DEVICE}"

DEFAULTS = {
    "ratio":   8,
    "pattern": "BBB/BAB/BBB",   # rows from the top; A is Q1, B a Q2 unit, D a dummy
}

# the kit's array step, where the collector rings merge; at the 6.70 um cell
# pitch they would stand 0.26 um apart, under the 0.27 um of diff/tap.3
STEP = 6.44

# kit cell outline and its layers, um from the unit's lower-left corner
UNIT         = 6.70
EMITTER_M1   = Rect(1.825, 1.825, 4.875, 4.875)
EMITTER_LI   = Rect(1.615, 1.615, 5.085, 5.085)
BASE_LI      = (0.945, 1.305)
COLLECTOR_LI = (0.13, 0.625)
BRIDGE       = 0.50

# the ring's implant must clear the kit cell's psdm, which fills the outline
RING_GAP = 0.52


# ----------------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------------
def check(params=None):
    merged = {**DEFAULTS, **(params or {})}
    unknown = set(merged) - set(DEFAULTS)
    if unknown:
        raise ValueError(f"pnp_array: unknown parameters {sorted(unknown)}")

    ratio = merged["ratio"]
    if not isinstance(ratio, int) or isinstance(ratio, bool) or not 1 <= ratio <= 8:
        raise ValueError(f"pnp_array: ratio must be a whole number from 1 to 8, not {ratio!r}")

    rows = merged["pattern"].split("/")
    if len(rows) != 3 or any(len(row) != 3 for row in rows):
        raise ValueError(f"pnp_array: pattern {merged['pattern']!r} is not 3 rows of 3 units")
    letters = "".join(rows)
    if set(letters) - set("ABD"):
        raise ValueError(f"pnp_array: pattern {merged['pattern']!r} holds letters other than A, B and D")
    if letters.count("A") != 1:
        raise ValueError(f"pnp_array: pattern {merged['pattern']!r} needs exactly one Q1 unit (A)")
    if rows[1][1] != "A":
        raise ValueError(f"pnp_array: pattern {merged['pattern']!r} must hold Q1 (A) in the centre, "
                         "inside the Q2 emitter ring")
    if letters.count("B") != ratio:
        raise ValueError(f"pnp_array: pattern {merged['pattern']!r} has {letters.count('B')} Q2 units, "
                         f"not the ratio {ratio}")

    # Q1 and Q2 must share their centroid
    centroids = {}
    for kind in "AB":
        places = [(column, row) for row, text in enumerate(rows) for column, letter in enumerate(text)
                  if letter == kind]
        centroids[kind] = (sum(Fraction(x) for x, _ in places) / len(places),
                           sum(Fraction(y) for _, y in places) / len(places))
    if centroids["A"] != centroids["B"]:
        raise ValueError(f"pnp_array: pattern {merged['pattern']!r} is not common-centroid "
                         f"(Q1 at {tuple(map(float, centroids['A']))}, Q2 at {tuple(map(float, centroids['B']))})")
    return merged


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Unit:
    name: str
    kind: str
    column: int
    row: int
    x: float
    y: float

    @property
    def emitter(self):
        return {"A": "E1", "B": "E2", "D": "VSS"}[self.kind]


def units(params):
    params = check(params)
    rows = params["pattern"].split("/")
    found, count = [], {"A": 0, "B": 0, "D": 0}
    for row in range(3):
        for column in range(3):
            kind = rows[2 - row][column]
            prefix = {"A": "Q1", "B": "Q2_", "D": "QD_"}[kind]
            name = prefix if kind == "A" else f"{prefix}{count[kind]}"
            count[kind] += 1
            found.append(Unit(name, kind, column, row, column * STEP, row * STEP))
    return found


def outline(params):
    params = check(params)
    size = 2 * STEP + UNIT
    return Rect(0, 0, size, size)


def ring(params):
    return guard_ring.ring({"kind": "p", "box": outline(params), "gap": RING_GAP})


def emitter_metal(params=None):
    """The Q1 emitter's metal3 strip across the array and the bottom side of the
    Q2 emitters' metal2 ring, where wiring above the array lands."""
    params = check(params)
    q1 = next(unit for unit in units(params) if unit.kind == "A")
    pad = EMITTER_M1.moved(q1.x, q1.y)
    box = outline(params)
    low, high = EMITTER_M1, EMITTER_M1.moved(2 * STEP, 2 * STEP)
    return {"E1": Rect(pad.x1, box.y1, pad.x2, box.y2), "E2": Rect(low.x1, low.y1, high.x2, low.y2)}


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
def render(params=None):
    params = check(params)
    return spice.render("pnp_array", ratio=params["ratio"], units=units(params))


# ----------------------------------------------------------------------------
# Magic Tcl
# ----------------------------------------------------------------------------
def tcl(params=None):
    params = check(params)
    cells = units(params)
    box = outline(params)
    shape = ring(params)
    mid = UNIT / 2
    half = BRIDGE / 2
    lines = []

    # units through the kit's generator
    for unit in cells:
        lines += [f"box position {unit.x:.3f}um {unit.y:.3f}um",
                  f"magic::gencell {GENCELL} {unit.name}"]

    # base to collector, on all four sides of every unit
    for unit in cells:
        x, y = unit.x, unit.y
        lines += paint(Rect(x + COLLECTOR_LI[0], y + mid - half, x + BASE_LI[1], y + mid + half), "locali")
        lines += paint(Rect(x + UNIT - BASE_LI[1], y + mid - half, x + UNIT - COLLECTOR_LI[0], y + mid + half), "locali")
        lines += paint(Rect(x + mid - half, y + COLLECTOR_LI[0], x + mid + half, y + BASE_LI[1]), "locali")
        lines += paint(Rect(x + mid - half, y + UNIT - BASE_LI[1], x + mid + half, y + UNIT - COLLECTOR_LI[0]), "locali")

    # dummies: emitter to base
    for unit in cells:
        if unit.kind == "D":
            lines += paint(Rect(unit.x + BASE_LI[0], unit.y + mid - half,
                                unit.x + EMITTER_LI.x1 + 0.2, unit.y + mid + half), "locali")

    # emitter pads on metal2
    for unit in cells:
        if unit.kind in "AB":
            lines += paint(EMITTER_M1.moved(unit.x, unit.y), "via1")

    # Q2 emitters on one metal2 ring over the eight outer units, so that a
    # dummy under it stays off the ring for want of a via
    low, high = EMITTER_M1, EMITTER_M1.moved(2 * STEP, 2 * STEP)
    for side in (Rect(low.x1, low.y1, high.x2, low.y2), Rect(low.x1, high.y1, high.x2, high.y2),
                 Rect(low.x1, low.y1, low.x2, high.y2), Rect(high.x1, low.y1, high.x2, high.y2)):
        lines += paint(side, "metal2")

    # Q1 emitter up to metal3, run across the array
    for unit in cells:
        if unit.kind == "A":
            pad = EMITTER_M1.moved(unit.x, unit.y)
            lines += paint(pad, "via2")
            lines += paint(emitter_metal(params)["E1"], "metal3")
            e1 = Rect(pad.x1, box.y2 - 1.0, pad.x2, box.y2)

    # guard ring and its ties to the collector rings
    lines += guard_ring.tcl(shape)
    for unit in cells:
        x, y = unit.x, unit.y
        if unit.column == 0:
            lines += paint(Rect(shape.inner.x1 - 0.1, y + mid - half, x + COLLECTOR_LI[1], y + mid + half), "locali")
        if unit.column == 2:
            lines += paint(Rect(x + UNIT - COLLECTOR_LI[1], y + mid - half, shape.inner.x2 + 0.1, y + mid + half), "locali")
        if unit.row == 0:
            lines += paint(Rect(x + mid - half, shape.inner.y1 - 0.1, x + mid + half, y + COLLECTOR_LI[1]), "locali")
        if unit.row == 2:
            lines += paint(Rect(x + mid - half, y + UNIT - COLLECTOR_LI[1], x + mid + half, shape.inner.y2 + 0.1), "locali")

    # ports, VSS on the bottom tie of the middle column
    q2 = next(unit for unit in cells if unit.kind == "B")
    pad = EMITTER_M1.moved(q2.x, q2.y)
    middle = next(unit for unit in cells if unit.column == 1 and unit.row == 0)
    vss = Rect(middle.x + mid - half, shape.inner.y1 - 0.08, middle.x + mid + half, box.y1 - 0.05)
    contact = Rect(middle.x + mid - rules.CONTACT / 2, vss.y2 - 0.06 - rules.CONTACT,
                   middle.x + mid + rules.CONTACT / 2, vss.y2 - 0.06)
    lines += paint(vss, "metal1")
    lines += paint(contact, "viali")
    lines += label(e1, "E1", "metal3", 1)
    lines += label(Rect(pad.x1, pad.y1, pad.x1 + 1.0, pad.y1 + 1.0), "E2", "metal2", 2)
    lines += label(vss, "VSS", "metal1", 3)
    return lines


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def build(out_dir="build", params=None):
    return magic.build(out_dir, "pnp_array", render(params), tcl(params))
