# ============================================================================
# views.py    render every template and run every generator
# ============================================================================

import argparse
import sys
from pathlib import Path

from oshprim import lef
from oshprim.layout import guard_ring, magic, mim_tile, mirror, pnp_array, ptat_bias, resistor_array

PRIMITIVES = {
    "guard_ring":     guard_ring,
    "pnp_array":      pnp_array,
    "resistor_array": resistor_array,
    "mim_tile":       mim_tile,
    "mirror":         mirror,
    "ptat_bias":      ptat_bias,
}

# a primitive with a CELLS table builds one cell for each of its entries
CELLS = {cell: module for name, module in PRIMITIVES.items() for cell in getattr(module, "CELLS", [name])}

# cells drawn so far only as a schematic
SCHEMATICS = {}

# cells that ship a LEF abstract, written into build/lef
ABSTRACTS = ("ptat_bias",)


def build(cell, out_dir):
    if cell in SCHEMATICS:
        return SCHEMATICS[cell].build(out_dir)
    module = CELLS[cell]
    if hasattr(module, "CELLS"):
        return module.build(out_dir, module.CELLS[cell], cell)
    return module.build(out_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oshprim.views")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    names = args.cells or [*CELLS, *SCHEMATICS]
    unknown = [name for name in names if name not in CELLS and name not in SCHEMATICS]
    if unknown:
        print(f"views: no cell named {', '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        try:
            gds = build(name, Path(args.out))
            abstract = lef.write(name, args.out) if name in ABSTRACTS else None
        except (ValueError, magic.MagicError) as error:
            print(f"views: {name}: {error}", file=sys.stderr)
            return 1
        print(f"views: {name}: {gds}")
        if abstract:
            print(f"views: {name}: {abstract}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
