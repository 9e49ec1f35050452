# ============================================================================
# test_ptat_bias.py    schematic of the PTAT reference
# ============================================================================

import re

import pytest

from oshprim import views
from oshprim.layout import mirror, ptat_bias


def _instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def test_schematic_holds_every_primitive_once():
    found = _instances(ptat_bias.render())
    cells = [words[-1] for words in found.values()]
    for cell in ("pnp_array", "resistor_array", *ptat_bias.BANKS, "mim_tile", "mim_tile_2x2"):
        assert cell in cells, cell


def test_ports_follow_the_specification():
    text = ptat_bias.render()
    assert re.search(r"^\.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3$", text, re.M)


def test_bank_instances_follow_their_port_order():
    found = _instances(ptat_bias.render())
    for name, instance in (("ptat_bias_pmos", "XPMOS"), ("ptat_bias_load", "XLOAD"), ("ptat_bias_nmos", "XNMOS")):
        assert found[instance] == [*mirror.ports(mirror.CELLS[name]), name]


def test_probed_nets_keep_their_names():
    nets = {net for words in _instances(ptat_bias.render()).values() for net in words[:-1]}
    assert set(ptat_bias.PROBED) <= nets


def test_core_sources_are_centred_by_width():
    params = mirror.check(mirror.CELLS["ptat_bias_pmos"])
    assert mirror.width_of(params, "B") / mirror.width_of(params, "A") == pytest.approx(1.024)


def test_no_multiplier_on_any_instance():
    assert not re.search(r"\bm\s*=", ptat_bias.render(), re.I)


@pytest.mark.parametrize("params, count", [({"pg_tiles": 0}, 0), ({"pg_tiles": 2}, 2)])
def test_tiles_on_pg_follow_the_parameter(params, count):
    assert sum(words[:2] == ["PG", "VDD"] for words in _instances(ptat_bias.render(params)).values()) == count


@pytest.mark.parametrize("params, words", [
    ({"pg_tiles": 3}, "pg_tiles must be a whole number from 0 to 2"),
    ({"pc_tiles": -1}, "pc_tiles must be a whole number from 0 to 4"),
    ({"pc_tiles": 5}, "from 0 to 4"),
    ({"pg_tiles": True}, "pg_tiles must be"),
    ({"pg_tiles": 1.0}, "pg_tiles must be"),
    ({"tiles": 1}, "unknown parameters"),
])
def test_bad_parameters_are_refused(params, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        ptat_bias.check(params)


def test_views_write_the_schematic(tmp_path):
    assert views.main(["--out", str(tmp_path), "ptat_bias"]) == 0
    assert (tmp_path / "spice" / "ptat_bias.spice").read_text() == ptat_bias.render()
