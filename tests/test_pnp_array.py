# ============================================================================
# test_pnp_array.py    parameters, template and build of pnp_array
# ============================================================================

import re

import pytest

from oshprim.layout import pnp_array


# ----------------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [0, 9, -1, 8.0, True, "8"])
def test_bad_ratio_is_refused(ratio):
    with pytest.raises(ValueError, match="ratio"):
        pnp_array.check({"ratio": ratio})


def test_single_q2_unit_cannot_share_the_centroid():
    with pytest.raises(ValueError, match="common-centroid"):
        pnp_array.check({"ratio": 1, "pattern": "DDD/DAB/DDD"})


@pytest.mark.parametrize("ratio, pattern", [
    (2, "DDD/BAB/DDD"),
    (3, "DBD/DAB/BDD"),
    (4, "DBD/BAB/DBD"),
    (8, "BBB/BAB/BBB"),
])
def test_common_centroid_patterns_are_taken(ratio, pattern):
    assert pnp_array.check({"ratio": ratio, "pattern": pattern})["ratio"] == ratio


@pytest.mark.parametrize("pattern", ["BAB/BBB/BBB", "ABB/BBB/BBB", "BBB/BBA/BBB"])
def test_off_centre_q1_is_refused(pattern):
    with pytest.raises(ValueError, match="centre"):
        pnp_array.check({"pattern": pattern})


@pytest.mark.parametrize("ratio, pattern", [(3, "BBD/DAB/DDD"), (2, "BBD/DAD/DDD"), (5, "BBB/BAD/BDD")])
def test_lopsided_q2_is_refused(ratio, pattern):
    with pytest.raises(ValueError, match="common-centroid"):
        pnp_array.check({"ratio": ratio, "pattern": pattern})


def test_one_to_seven_on_three_by_three_is_refused():
    with pytest.raises(ValueError, match="common-centroid"):
        pnp_array.check({"ratio": 7, "pattern": "BBB/BAB/BBD"})


@pytest.mark.parametrize("pattern, words", [
    ("BBB/BAB", "3 rows of 3"),
    ("BBBB/BAB/BBB", "3 rows of 3"),
    ("BBB/BXB/BBB", "letters"),
    ("BBB/AAB/BBB", "exactly one Q1"),
    ("BBB/BBB/BBB", "exactly one Q1"),
])
def test_garbled_pattern_is_refused(pattern, words):
    with pytest.raises(ValueError, match=words):
        pnp_array.check({"ratio": 8, "pattern": pattern})


def test_ratio_must_match_the_pattern():
    with pytest.raises(ValueError, match="not the ratio 7"):
        pnp_array.check({"ratio": 7})


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError, match="unknown"):
        pnp_array.check({"pitch": 6.7})


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
def test_template_repeats_units_without_m():
    text = pnp_array.render()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 9
    assert sum(line.split()[3] == "E1" for line in devices) == 1
    assert sum(line.split()[3] == "E2" for line in devices) == 8
    assert not re.search(r"\bm\s*=", text, re.I)


def test_dummy_has_its_emitter_on_vss():
    text = pnp_array.render({"ratio": 4, "pattern": "DBD/BAB/DBD"})
    dummies = [line.split() for line in text.splitlines() if line.startswith("XQD")]
    assert len(dummies) == 4
    assert all(fields[1:4] == ["VSS", "VSS", "VSS"] for fields in dummies)


def test_q1_sits_in_the_centre():
    centre = [unit for unit in pnp_array.units({}) if unit.kind == "A"]
    assert [(unit.column, unit.row) for unit in centre] == [(1, 1)]
    assert centre[0].x == centre[0].y == pnp_array.STEP


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
def test_ring_clears_the_kit_outline_by_the_tap_spacing():
    from oshprim import rules
    box = pnp_array.outline({})
    ring = pnp_array.ring({})
    assert box.x2 == pytest.approx(2 * 6.44 + 6.70)
    assert box.x1 - ring.inner.x1 >= rules.TAP_SPACING
    assert ring.outer.width > ring.inner.width


# ----------------------------------------------------------------------------
# Build through Magic
# ----------------------------------------------------------------------------
def test_build_writes_every_view(tmp_path):
    gds = pnp_array.build(tmp_path)
    assert gds.stat().st_size > 0
    assert (tmp_path / "mag" / "pnp_array.mag").is_file()
    spice = (tmp_path / "spice" / "pnp_array.spice").read_text()
    assert ".subckt pnp_array E1 E2 VSS" in spice
    mag = (tmp_path / "mag" / "pnp_array.mag").read_text()
    for port in ("E1", "E2", "VSS"):
        assert re.search(rf"^rlabel metal\d .* {port}$", mag, re.M), port


def test_build_with_a_bad_parameter_writes_nothing(tmp_path):
    with pytest.raises(ValueError):
        pnp_array.build(tmp_path, {"ratio": 0})
    assert not (tmp_path / "gds" / "pnp_array.gds").exists()
