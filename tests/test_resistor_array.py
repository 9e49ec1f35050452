# ============================================================================
# test_resistor_array.py    parameters, template and build of resistor_array
# ============================================================================

import re

import pytest

from oshprim import rules
from oshprim.layout import magic, resistor_array


# ----------------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("length, words", [
    (0.50, "below the minimum"),
    (20.01, "above the limit"),
    (2.145, "off the 0.01 um grid"),
    ("2.14", "must be a number"),
    (True, "must be a number"),
])
def test_bad_length_is_refused(length, words):
    with pytest.raises(ValueError, match=words):
        resistor_array.check({"length": length})


@pytest.mark.parametrize("length", [0.51, 20.0])
def test_length_at_each_limit_is_taken(length):
    assert resistor_array.check({"length": length})["length"] == length


@pytest.mark.parametrize("width", [0.70, 0.35, 1.41, "0.69"])
def test_other_widths_are_refused(width):
    with pytest.raises(ValueError, match="width must be 0.69"):
        resistor_array.check({"width": width})


@pytest.mark.parametrize("pattern, words", [
    ("DA-AD", "other than the letters"),
    ("dabad", "other than the letters"),
    ("", "other than the letters"),
    ("AAAAD", "dummy \\(D\\) at each end"),
    ("DAAAA", "dummy \\(D\\) at each end"),
    ("DDD", "no resistor"),
    ("DAADAAD", "dummy inside the row"),
    ("DBBD", "no unit of resistor A"),
    ("DACD", "no unit of resistor B"),
    ("DAGD", "names resistor G"),
    (None, "must be a string"),
    (["D", "A", "D"], "must be a string"),
])
def test_garbled_pattern_is_refused(pattern, words):
    with pytest.raises(ValueError, match=words):
        resistor_array.check({"pattern": pattern})


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError, match="unknown parameters \\['pitch'\\]"):
        resistor_array.check({"pitch": 1.17})


def test_every_named_cell_passes_its_own_check():
    for params in resistor_array.CELLS.values():
        resistor_array.check(params)


def test_bad_cell_name_is_refused(tmp_path):
    with pytest.raises(ValueError, match="plain identifier"):
        resistor_array.build(tmp_path, {}, "resistor array")


# ----------------------------------------------------------------------------
# Chains and template
# ----------------------------------------------------------------------------
def _devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_default_is_eight_units_in_series_between_dummies():
    devices = _devices(resistor_array.render())
    assert len(devices) == 10
    dummies = [fields for fields in devices if fields[0].startswith("XRD")]
    assert len(dummies) == 2
    assert all(fields[1:4] == ["VSS", "VSS", "VSS"] for fields in dummies)

    # one chain from A0 to A1 that passes each unit once
    chain = {fields[1]: fields[2] for fields in devices if fields[0].startswith("XRA")}
    node, steps = "A0", 0
    while node != "A1":
        node = chain[node]
        steps += 1
    assert steps == 8


def test_pair_interleaves_two_chains_of_eight():
    params = resistor_array.CELLS["resistor_pair"]
    text = resistor_array.render(params, "resistor_pair")
    assert ".subckt resistor_pair A0 A1 B0 B1 VSS" in text
    letters = [unit.letter for unit in resistor_array.units(params)]
    assert "".join(letters) == params["pattern"]
    devices = _devices(text)
    assert sum(fields[0].startswith("XRA") for fields in devices) == 8
    assert sum(fields[0].startswith("XRB") for fields in devices) == 8


def test_template_repeats_units_without_m():
    text = resistor_array.render(resistor_array.CELLS["resistor_pair"], "resistor_pair")
    assert not re.search(r"\bm\s*=", text, re.I)
    assert all(fields[-2:] == ["sky130_fd_pr__res_xhigh_po_0p69", "l=2.09"] for fields in _devices(text))


def test_chain_alternates_its_ends():
    units = [unit for unit in resistor_array.units({}) if unit.letter == "A"]
    ends = [resistor_array.chain_ends(unit) for unit in units]
    assert ends[0] == ("bottom", "top")
    assert ends[1] == ("top", "bottom")
    assert all(ends[index][1] == ends[index + 1][0] for index in range(len(ends) - 1))


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
def test_ring_clears_the_resistor_implant():
    params = resistor_array.CELLS["resistor_pair"]
    box = resistor_array.outline(params)
    ring = resistor_array.ring(params)
    assert box.x1 - ring.inner.x1 >= rules.TAP_SPACING - 1e-9
    assert ring.inner.y1 <= -resistor_array.POLY_TO_TAP
    assert ring.inner.y2 >= resistor_array.poly_height(params) + resistor_array.POLY_TO_TAP
    assert box.width == pytest.approx(17 * resistor_array.PITCH + 0.69 + 2 * resistor_array.RPM_SIDE)


def test_strap_tracks_do_not_touch():
    tracks = [resistor_array.track({}, letter, "bottom") for letter in resistor_array.RESISTORS]
    for (_, top), (bottom, _) in zip(tracks, tracks[1:]):
        assert bottom - top >= 0.14 - 1e-9


# ----------------------------------------------------------------------------
# Build through Magic
# ----------------------------------------------------------------------------
def test_build_writes_every_view(tmp_path):
    gds = resistor_array.build(tmp_path)
    assert gds.stat().st_size > 0
    spice = (tmp_path / "spice" / "resistor_array.spice").read_text()
    assert ".subckt resistor_array A0 A1 VSS" in spice
    mag = (tmp_path / "mag" / "resistor_array.mag").read_text()
    for port in ("A0", "A1", "VSS"):
        assert re.search(rf"^rlabel \S+ .* {port}$", mag, re.M), port


def test_build_with_a_bad_parameter_writes_nothing(tmp_path):
    with pytest.raises(ValueError):
        resistor_array.build(tmp_path, {"length": 0.5})
    assert not (tmp_path / "gds").exists()


def test_build_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        resistor_array.build(tmp_path)
