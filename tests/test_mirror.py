# ============================================================================
# test_mirror.py    parameters, template and build of the mirror rows
# ============================================================================

import re

import pytest

from oshprim.checks import guard_ring as ring_check
from oshprim.layout import magic, mirror

NMOS = mirror.CELLS["mirror_nmos"]


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("params, words", [
    ({"width": 0.41}, "width 0.41 um is below the kit's model limit of 0.42"),
    ({"kind": "n", "width": 0.41, **{key: NMOS[key] for key in ("pattern", "nets", "cascode", "centroid")},
      "widths": {}, "length": 1.0}, "width 0.41 um is below the kit's model limit"),
    ({"width": 100.01}, "above the limit of 100.0"),
    ({"length": 0.34}, "length 0.34 um is below the kit's model limit of 0.35"),
    ({"length": 20.21}, "length 20.21 um is above the limit of 20.2"),
    ({"cascode": 0.34}, "cascode length 0.34 um is below"),
    ({"length": 2.005}, "off the 0.01 um grid"),
    ({"width": "7.5"}, "width must be a number"),
    ({"length": True}, "length must be a number"),
    ({"widths": {"B": 0.40}}, "width of device B 0.4 um is below"),
    ({"widths": {"B": 100.01}}, "width of device B 100.01 um is above"),
    ({"cascode": 20.21}, "cascode length 20.21 um is above"),
    ({**NMOS, "length": 0.14}, "length 0.14 um is below the kit's model limit of 0.15"),
])
def test_size_without_a_model_is_refused(params, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        mirror.check(params)


@pytest.mark.parametrize("params", [
    {"width": 0.42, "fingers": 1},
    {"length": 0.35},
    {"length": 20.2},
    {"cascode": 0.35},
    {**NMOS, "length": 0.15},
    {"width": 100.0},
])
def test_size_at_each_limit_is_taken(params):
    mirror.check(params)


def test_nfet_takes_a_shorter_length_than_the_pfet():
    mirror.check({**NMOS, "length": 0.15})
    with pytest.raises(ValueError, match="below the kit's model limit of 0.35"):
        mirror.check({"length": 0.15})


@pytest.mark.parametrize("params, words", [
    ({"fingers": 2}, "odd whole number"),
    ({"fingers": 0}, "odd whole number"),
    ({"fingers": 11}, "odd whole number"),
    ({"fingers": 1.0}, "odd whole number"),
    ({"stack": 3}, "stack must be 1 or 2"),
    ({"stack": 0}, "stack must be 1 or 2"),
    ({"stack": True}, "stack must be 1 or 2"),
    ({"kind": "q"}, "kind must be 'p'"),
    ({"fingers": 3, "widths": {"A": 0.85}}, "device A is under 0.86 um wide"),
])
def test_bad_counts_are_refused(params, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        mirror.check(params)


def test_narrow_device_with_three_fingers_at_the_limit_is_taken():
    mirror.check({"fingers": 3, "widths": {"A": 0.86}})


# ----------------------------------------------------------------------------
# Pattern and nets
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pattern, words", [
    ("DAB-ICED", "other than the letters"),
    ("dabiced", "other than the letters"),
    ("", "other than the letters"),
    ("ABICED", "dummy (D) at each end"),
    ("DABICE", "dummy (D) at each end"),
    ("DDD", "holds no device"),
    ("DABDICED", "dummy inside the row"),
    ("DABCED", "device I has nets but no unit"),
    ("DABICEFD", "places device F, which has no nets"),
    ("D" + ("ABICE" * 8)[:39] + "D", "41 units, more than the 40"),
    (None, "must be a string"),
    (list("DABICED"), "must be a string"),
])
def test_garbled_pattern_is_refused(pattern, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        mirror.check({"pattern": pattern})


def test_row_of_forty_units_is_taken():
    mirror.check({"pattern": "D" + ("ABICE" * 8)[:38] + "D"})


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError, match=re.escape("unknown parameters ['units']")):
        mirror.check({"units": 4})


@pytest.mark.parametrize("change, words", [
    ({"A": {"gate": "PG", "drain": "OUT0", "source": "VDD"}}, "must give exactly gate, drain, source, cascode"),
    ({"A": {"gate": "PG", "drain": "out0", "source": "VDD", "cascode": "PC"}}, "is not a plain upper-case name"),
    ({"A": {"gate": "PG", "drain": "A0_C", "source": "VDD", "cascode": "PC"}}, "is not a plain upper-case name"),
    ({"A": {"gate": "PG", "drain": "OUT0", "source": "X", "cascode": "PC"}}, "must be VDD, the well"),
    ({"A": None}, "must give exactly"),
    ({"D": {"gate": "PG", "drain": "OUT0", "source": "VDD", "cascode": "PC"}}, "other than the dummy D"),
])
def test_bad_nets_are_refused(change, words):
    nets = {**mirror.PMOS_NETS, **change}
    with pytest.raises(ValueError, match=re.escape(words)):
        mirror.check({"nets": nets})


def test_missing_nets_are_refused():
    nets = dict(mirror.PMOS_NETS)
    del nets["C"]
    with pytest.raises(ValueError, match="places device C, which has no nets"):
        mirror.check({"nets": nets})


# ----------------------------------------------------------------------------
# Unmatched PMOS devices
# ----------------------------------------------------------------------------
LOAD = mirror.CELLS["ptat_bias_load"]


def test_unmatched_pmos_may_take_another_source():
    params = mirror.check(LOAD)
    assert params["nets"]["U"]["source"] == "PC"


@pytest.mark.parametrize("change, words", [
    ({"unmatched": []}, "source of PMOS device U must be VDD"),
    ({"unmatched": ["U", "Q"]}, "unmatched names device 'Q'"),
    ({"unmatched": "U"}, "unmatched must be a list"),
    ({"unmatched": ["U"], "centroid": ["LU"]}, "centroid group 'LU' holds a device listed as unmatched"),
])
def test_bad_unmatched_lists_are_refused(change, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        mirror.check({**LOAD, **change})


def test_nets_without_a_cascode_row_need_no_cascode_gate():
    nets = {letter: {key: net for key, net in entry.items() if key != "cascode"}
            for letter, entry in mirror.PMOS_NETS.items()}
    mirror.check({"nets": nets, "cascode": None})
    with pytest.raises(ValueError, match="must give exactly gate, drain, source"):
        mirror.check({"nets": nets})


@pytest.mark.parametrize("widths, words", [
    ({"F": 7.5}, "widths name device 'F'"),
    ([7.5], "widths must be a table"),
])
def test_bad_letter_widths_are_refused(widths, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        mirror.check({"widths": widths})


@pytest.mark.parametrize("pattern", ["DKNABTBANSD", "DSNABTBANKD", "DKNBATABNSD"])
def test_common_centroid_pair_is_taken(pattern):
    mirror.check({**NMOS, "pattern": pattern})


@pytest.mark.parametrize("pattern, group", [
    ("DKNAABTBNSD", "AB"),
    ("DKNBATBANSD", "AB"),
    ("DKNABBTANSD", "AB"),
    ("DNKABTBANSD", "NT"),
])
def test_pair_off_its_centroid_is_refused(pattern, group):
    with pytest.raises(ValueError, match=f"does not give {group} one centroid"):
        mirror.check({**NMOS, "pattern": pattern})


@pytest.mark.parametrize("centroid, words", [
    (["A"], "two or more devices"),
    (["AZ"], "two or more devices of the pattern"),
    ("AB", "must be a list"),
])
def test_bad_centroid_groups_are_refused(centroid, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        mirror.check({**NMOS, "centroid": centroid})


def test_every_named_cell_passes_its_own_check():
    for params in mirror.CELLS.values():
        mirror.check(params)


def test_bad_cell_name_is_refused(tmp_path):
    with pytest.raises(ValueError, match="plain identifier"):
        mirror.build(tmp_path, {}, "mirror pmos")


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
def _devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_pmos_bank_is_four_outputs_and_an_input_each_on_a_cascode():
    devices = _devices(mirror.render({}, "mirror"))
    assert len(devices) == 14
    main = [words for words in devices if "l=20" in words]
    cascode = [words for words in devices if "l=1" in words]
    assert len(main) == len(cascode) == 7
    drains = sorted(words[1] for words in cascode if words[2] == "PC")
    assert drains == ["OUT0", "OUT1", "OUT2", "OUT3", "PG"]
    assert all(words[2] == "PG" and words[3] == "VDD" for words in main if not words[0].startswith("XD"))
    dummies = [words for words in devices if words[0].startswith("XD")]
    assert len(dummies) == 4 and all(words[2] == words[4] == "VDD" for words in dummies)


def test_template_writes_no_multiplier_and_one_line_per_device():
    for cell, params in mirror.CELLS.items():
        text = mirror.render(params, cell)
        assert not re.search(r"\bm\s*=", text, re.I)
        assert len(_devices(text)) == sum(len(unit.devices) for unit in mirror.units(params))


def test_stacked_unit_puts_two_devices_in_series_under_the_cascode():
    devices = _devices(mirror.render({"stack": 2}, "stacked"))
    unit = [words for words in devices if words[0].startswith("XA0_")]
    assert [words[0] for words in unit] == ["XA0_0", "XA0_1", "XA0_C"]
    assert unit[0][1] == unit[1][3] == "A0_S1"
    assert unit[1][1] == unit[2][3] == "A0_C"
    assert unit[0][3] == "VDD" and unit[2][1] == "OUT0"


def test_letter_width_reaches_its_devices_only():
    devices = _devices(mirror.render({"widths": {"B": 7.68}}, "wider"))
    widths = {words[0]: words[6] for words in devices}
    assert widths["XB0_0"] == widths["XB0_C"] == "w=7.68"
    assert widths["XA0_0"] == widths["XD0_0"] == "w=7.5"


def test_fingers_give_the_total_width_and_nf():
    devices = _devices(mirror.render({"fingers": 3, "width": 2.5}, "fingered"))
    assert all(words[6] == "w=7.5" and words[8] == "nf=3" for words in devices)


def test_nmos_pair_shares_its_tail_and_the_ports_are_sorted():
    text = mirror.render(NMOS, "mirror_nmos")
    assert re.search(r"^\.subckt mirror_nmos VSS DET INA INB NB OUTA OUTB PG TAIL$", text, re.M)
    pair = [words for words in _devices(text) if words[0][1] in "AB"]
    assert len(pair) == 4 and all(words[3] == "TAIL" and words[4] == "VSS" for words in pair)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
def test_risers_of_different_nets_never_overlap_within_a_unit():
    for params in list(mirror.CELLS.values()) + [{"stack": 2}, {"fingers": 3, "width": 2.5}]:
        plan = mirror.layout(params)
        for unit in plan.units:
            risers = mirror.risers(unit)
            for first in risers:
                for second in risers:
                    if first is second or first.net == second.net:
                        continue
                    apart_x = first.x + mirror.VIA1 <= second.x or second.x + mirror.VIA1 <= first.x
                    apart_y = first.high <= second.low or second.high <= first.low
                    assert apart_x or apart_y, (unit.name, first.net, second.net)


def test_nets_on_both_sides_are_joined_at_the_end_of_the_row():
    assert set(mirror.layout({}).joins) == {"PG"}
    assert set(mirror.layout(NMOS).joins) == {"DET", "NB", "TAIL"}


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    return {cell: mirror.build(folder, params, cell) for cell, params in mirror.CELLS.items()}


@pytest.mark.parametrize("cell", list(mirror.CELLS))
def test_build_puts_every_device_inside_its_ring(built, cell):
    assert ring_check.main([str(built[cell]), "--cell", cell]) == 0


def test_placement_check_catches_a_moved_device(built, tmp_path):
    moved = {**mirror.CELLS["mirror"], "width": 7.6}
    with pytest.raises(magic.MagicError, match="not where the wiring expects them"):
        mirror.check_placement(built["mirror"], "mirror", moved)
