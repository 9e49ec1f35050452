# ============================================================================
# guard_ring.py    p+ and n+ tap rings around a box
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from oshprim import rules, spice
from oshprim.layout import magic
from oshprim.layout.magic import Rect, paint, label

# ----------------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------------
DEFAULTS = {
    "kind":  "p",                  # p: p+ tap on VSS, n: n+ tap in n-well on VDD
    "width": rules.TAP_WIDTH,
    "gap":   rules.TAP_SPACING,    # from the enclosed box to the tap
}

LAYERS = {
    #        tap          contact         net
    "p": ("psubdiff", "psubdiffcont", "VSS"),
    "n": ("nsubdiff", "nsubdiffcont", "VDD"),
}


# ----------------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------------
def check(params):
    merged = {**DEFAULTS, **params}
    unknown = set(merged) - set(DEFAULTS) - {"box"}
    if unknown:
        raise ValueError(f"guard ring: unknown parameters {sorted(unknown)}")
    if merged["kind"] not in LAYERS:
        raise ValueError(f"guard ring: kind must be 'p' or 'n', not {merged['kind']!r}")
    if merged["width"] < rules.TAP_WIDTH:
        raise ValueError(f"guard ring: width {merged['width']} um is below {rules.TAP_WIDTH} um")
    if merged["gap"] < rules.TAP_SPACING:
        raise ValueError(f"guard ring: gap {merged['gap']} um is below the tap spacing {rules.TAP_SPACING} um")
    if "box" not in merged:
        raise ValueError("guard ring: no box to enclose")
    return merged


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Ring:
    inner: Rect
    width: float
    kind: str

    @property
    def outer(self):
        return self.inner.grown(self.width)

    def sides(self, inset=0.0):
        """Four rectangles that make the ring, each side shrunk by inset."""
        o, i = self.outer.grown(-inset), self.inner.grown(inset)
        return [
            Rect(o.x1, o.y1, o.x2, i.y1),
            Rect(o.x1, i.y2, o.x2, o.y2),
            Rect(o.x1, o.y1, i.x1, o.y2),
            Rect(i.x2, o.y1, o.x2, o.y2),
        ]

    @property
    def net(self):
        return LAYERS[self.kind][2]


def ring(params):
    params = check(params)
    return Ring(params["box"].grown(params["gap"]), params["width"], params["kind"])


# ----------------------------------------------------------------------------
# Magic Tcl
# ----------------------------------------------------------------------------
def tcl(shape, port=None):
    tap, contact, net = LAYERS[shape.kind]

    # contacts stay 0.12 um inside the tap on both sides
    inset = (shape.width - rules.CONTACT) / 2
    lines = []
    if shape.kind == "n":
        lines += paint(shape.outer.grown(rules.NWELL_TAP_ENC), "nwell")
    for side in shape.sides():
        lines += paint(side, tap, "locali", "metal1")
    for side in shape.sides(inset):
        lines += paint(side, contact, "viali")
    if port is not None:
        top = shape.sides()[1]
        lines += label(Rect(top.x1 + 0.5, top.y1, top.x1 + 0.5 + rules.CONTACT, top.y2), net, "metal1", port)
    return lines


# ----------------------------------------------------------------------------
# Sign-off cell: a diode-connected PMOS in an n+ ring, inside a p+ ring
# ----------------------------------------------------------------------------
PFET        = "sky130_fd_pr__pfet_01v8_lvt"
PFET_PARAMS = "w 2 l 1 nf 1 guard 0 topc 1 botc 0"

# the kit generator's cell for PFET_PARAMS, um from its lower-left corner
PFET_SIZE   = (1.94, 2.815)
PFET_SOURCE = Rect(0.21, 0.31, 0.44, 2.31)
PFET_DRAIN  = Rect(1.50, 0.31, 1.73, 2.31)
PFET_GATE   = Rect(0.49, 2.515, 1.45, 2.745)

# p+ tap outside the n-well: 0.18 um enclosure and 0.13 um to the well edge
WELL_TO_PTAP = 0.31


def cell_geometry():
    device = Rect(0, 0, *PFET_SIZE)
    inner = ring({"kind": "n", "box": device})
    well = inner.outer.grown(rules.NWELL_TAP_ENC)
    outer = ring({"kind": "p", "box": well, "gap": WELL_TO_PTAP})
    return device, inner, outer


def render():
    return spice.render("guard_ring", device=PFET)


def tcl_cell():
    device, inner, outer = cell_geometry()
    lines = [f"box position {device.x1:.3f}um {device.y1:.3f}um",
             f"magic::gencell sky130::{PFET} M1 {PFET_PARAMS}"]

    # drain to gate, source out to the n+ ring
    lines += paint(Rect(PFET_GATE.x2 - 0.2, PFET_DRAIN.y2 - 0.3, PFET_DRAIN.x2, PFET_GATE.y2), "metal1")
    lines += paint(Rect(inner.outer.x1, PFET_SOURCE.y1 + 0.6, PFET_SOURCE.x2, PFET_SOURCE.y1 + 1.0), "metal1")

    lines += tcl(inner, port=2) + tcl(outer, port=3)
    lines += label(Rect(PFET_DRAIN.x1, PFET_DRAIN.y1, PFET_DRAIN.x2, PFET_DRAIN.y1 + 0.5), "D", "metal1", 1)
    return lines


def build(out_dir="build"):
    gds = magic.build(out_dir, "guard_ring", render(), tcl_cell())

    # the wiring above assumes the kit generator's cell size
    layout = db.Layout()
    layout.read(str(gds))
    kit = [cell for cell in layout.each_cell() if cell.name.startswith(PFET)]
    size = tuple(round(length * layout.dbu, 3) for length in (kit[0].bbox().width(), kit[0].bbox().height())) \
        if len(kit) == 1 else None
    if size != PFET_SIZE:
        raise magic.MagicError(f"guard_ring: the kit's {PFET} cell is {size} um, not the {PFET_SIZE} um "
                               "that the wiring is drawn for")
    return gds
