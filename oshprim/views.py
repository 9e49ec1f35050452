# ============================================================================
# views.py    render every template and run every generator
# ============================================================================

import argparse
import sys
from pathlib import Path

from oshprim.layout import guard_ring, magic, pnp_array

PRIMITIVES = {
    "guard_ring": guard_ring,
    "pnp_array":  pnp_array,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oshprim.views")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    names = args.cells or list(PRIMITIVES)
    unknown = [name for name in names if name not in PRIMITIVES]
    if unknown:
        print(f"views: no primitive named {', '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        try:
            gds = PRIMITIVES[name].build(Path(args.out))
        except (ValueError, magic.MagicError) as error:
            print(f"views: {name}: {error}", file=sys.stderr)
            return 1
        print(f"views: {name}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
