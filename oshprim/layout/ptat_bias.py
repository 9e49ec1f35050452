# ============================================================================
# ptat_bias.py    the PTAT reference assembled from the primitives
# ============================================================================

from pathlib import Path

from oshprim import spice
from oshprim.layout import mirror

# ----------------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------------
BANKS = ("ptat_bias_pmos", "ptat_bias_load", "ptat_bias_nmos")

DEFAULTS = {
    "pc_tiles": 1,      # mim_tile_2x2 from PC to VDD, 2 pF each
    "pg_tiles": 1,      # mim_tile from PG to VDD, 0.5 pF each
}

# at most 1 pF on PG, because more lengthens the start-up
PG_TILES_MAX = 2
PC_TILES_MAX = 4

# nets that the benches probe and the layout labels
PROBED = ("E1", "E2", "S2", "PG", "PC", "NB")


def check(params=None):
    merged = {**DEFAULTS, **(params or {})}
    unknown = set(merged) - set(DEFAULTS)
    if unknown:
        raise ValueError(f"ptat_bias: unknown parameters {sorted(unknown)}")
    for name, high in (("pc_tiles", PC_TILES_MAX), ("pg_tiles", PG_TILES_MAX)):
        value = merged[name]
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= high:
            raise ValueError(f"ptat_bias: {name} must be a whole number from 0 to {high}, not {value!r}")
    return merged


def render(params=None):
    params = check(params)
    ports = {name: mirror.ports(mirror.CELLS[name]) for name in BANKS}
    return spice.render("ptat_bias", ports=ports, **params)


def build(out_dir="build", params=None):
    """Writes the schematic; the layout comes with the cell's generator."""
    folder = Path(out_dir) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ptat_bias.spice"
    path.write_text(render(params))
    return path
