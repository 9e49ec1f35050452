# ============================================================================
# test_guard_ring.py    parameters, geometry and build of guard rings
# ============================================================================

import pytest

from oshprim import rules
from oshprim.layout import guard_ring
from oshprim.layout.magic import Rect

BOX = Rect(0, 0, 5, 3)


# ----------------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("params, words", [
    ({"kind": "x"}, "kind"),
    ({"width": rules.TAP_WIDTH - rules.GRID}, "width"),
    ({"gap": rules.TAP_SPACING - rules.GRID}, "tap spacing"),
    ({"colour": "red"}, "unknown"),
])
def test_bad_parameters_are_refused(params, words):
    with pytest.raises(ValueError, match=words):
        guard_ring.check({"box": BOX, **params})


def test_missing_box_is_refused():
    with pytest.raises(ValueError, match="no box"):
        guard_ring.check({})


def test_limits_themselves_are_taken():
    shape = guard_ring.ring({"box": BOX, "width": rules.TAP_WIDTH, "gap": rules.TAP_SPACING})
    assert shape.inner.x1 == pytest.approx(-rules.TAP_SPACING)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kind, net", [("p", "VSS"), ("n", "VDD")])
def test_sides_close_the_ring(kind, net):
    shape = guard_ring.ring({"kind": kind, "box": BOX})
    assert shape.net == net
    bottom, top, left, right = shape.sides()
    assert (left.x1, left.y1, left.y2) == (shape.outer.x1, shape.outer.y1, shape.outer.y2)
    assert (right.x2, right.y1, right.y2) == (shape.outer.x2, shape.outer.y1, shape.outer.y2)
    assert bottom.y2 == top.y1 - shape.inner.height
    assert all(side.width >= rules.TAP_WIDTH - 1e-9 or side.height >= rules.TAP_WIDTH - 1e-9
               for side in shape.sides())


def test_n_ring_sits_in_a_well_and_p_ring_does_not():
    n_lines = guard_ring.tcl(guard_ring.ring({"kind": "n", "box": BOX}))
    p_lines = guard_ring.tcl(guard_ring.ring({"kind": "p", "box": BOX}))
    assert "paint nwell" in n_lines and "paint nsubdiff" in n_lines
    assert "paint nwell" not in p_lines and "paint psubdiff" in p_lines


# ----------------------------------------------------------------------------
# Sign-off cell through Magic
# ----------------------------------------------------------------------------
def test_cell_build_writes_views(tmp_path):
    gds = guard_ring.build(tmp_path)
    assert gds.stat().st_size > 0
    spice = (tmp_path / "spice" / "guard_ring.spice").read_text()
    assert ".subckt guard_ring D VDD VSS" in spice
    assert "sky130_fd_pr__pfet_01v8_lvt" in spice
