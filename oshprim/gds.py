# ============================================================================
# gds.py    reading a GDS stream with KLayout
# ============================================================================

from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


def read(gds_path, error):
    """The layout of a GDS file. A missing, foreign or unreadable file raises
    error, the caller's own exception class."""
    path = Path(gds_path)
    if not path.is_file():
        raise error(f"no such file: {path}")

    # KLayout also reads OASIS, DXF and CIF, so the GDS header is tested first.
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise error(f"not a GDS stream: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"unreadable GDS {path}: {problem}") from None
    return layout
