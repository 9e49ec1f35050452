# ============================================================================
# guard_ring.py    p+ and n+ tap rings around a box
# ============================================================================

from dataclasses import dataclass

from oshprim import rules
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

