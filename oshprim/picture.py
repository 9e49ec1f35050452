# ============================================================================
# picture.py    PNG floorplan of one cell of a built GDS
# ============================================================================

import argparse
import math
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from oshprim import gds
from oshprim.rules import LAYERS

KIT_PREFIX = "sky130_fd_pr__"
SOFTWARE   = "oshprim/picture.py"

# ----------------------------------------------------------------------------
# Image geometry, px
# ----------------------------------------------------------------------------
WIDTH        = 800
MAX_HEIGHT   = 1000
MARGIN       = 24
CAPTION      = 34
FRAME_WIDTH  = 3
FONT_SIZE    = 1
CHAR_WIDTH   = 9
LABEL_HEIGHT = 24
LABEL_PAD    = 4

# ----------------------------------------------------------------------------
# Layer styles
# ----------------------------------------------------------------------------
# Listed bottom to top. Front-end layers get light colours and sparse
# patterns so the metal routing stays readable over them.
STYLES = (
    # layer    colour     pattern  width
    ("nwell",  "#c8b070", 3,       1),
    ("diff",   "#50b050", 5,       1),
    ("tap",    "#90a020", 9,       1),
    ("poly",   "#e05050", 9,       1),
    ("li",     "#a088d8", 5,       1),
    ("met1",   "#2050f0", 4,       1),
    ("met2",   "#c020c0", 8,       1),
    ("met3",   "#109090", 4,       1),
    ("capm",   "#a06030", 9,       2),
    ("met4",   "#e08000", 8,       1),
)

FRAME_COLOUR = "#202020"
BACKGROUND   = "#ffffff"


class PictureError(Exception):
    """The picture could not be drawn from its input."""


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def load(gds_path, cell):
    path = Path(gds_path)
    layout = gds.read(path, PictureError)

    top = layout.cell(cell)
    if top is None:
        raise PictureError(f"cell {cell} not found in {path}")
    if top.bbox().empty():
        raise PictureError(f"cell {cell} in {path} is empty")
    return layout, top


def child_frames(top):
    frames = []
    for instance in top.each_inst():
        child = instance.cell
        if child.name.startswith(KIT_PREFIX) or child.bbox().empty():
            continue
        for member in instance.cell_inst.each_cplx_trans():
            frames.append((child.name, child.bbox().transformed(member)))
    frames.sort(key=lambda frame: (frame[1].bottom, frame[1].left, frame[0]))
    return frames


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
def caption_text(top, title):
    box = top.dbbox()
    text = f"{top.name}    {box.width():.2f} x {box.height():.2f} um"
    if title:
        text += f"    {title}"
    return text


def label(string, point, valign):
    text = db.Text(string, db.Trans(point))
    text.halign = db.HAlign.HAlignLeft
    text.valign = valign
    return text


def geometry(top, dbu):
    box = top.bbox()

    # Scale in database units per pixel, set by the width unless the cell
    # is tall.
    scale = max(box.width() / (WIDTH - 2 * MARGIN),
                box.height() / (MAX_HEIGHT - 2 * MARGIN - CAPTION))
    width = int(math.ceil(box.width() / scale)) + 2 * MARGIN
    height = int(math.ceil(box.height() / scale)) + 2 * MARGIN + CAPTION

    left = box.left - MARGIN * scale
    bottom = box.bottom - (MARGIN + CAPTION) * scale
    target = db.DBox(left * dbu, bottom * dbu,
                     (left + width * scale) * dbu, (bottom + height * scale) * dbu)
    return width, height, scale, target


def annotate(layout, top, caption, scale):
    # Named layers cannot clash with the numbered layers read from GDS.
    backing = layout.layer(db.LayerInfo("picture_backing"))
    frames = layout.layer(db.LayerInfo("picture_frames"))

    def pixels(count):
        return int(round(count * scale))

    for name, box in child_frames(top):
        top.shapes(frames).insert(box)
        corner = db.Point(box.left + pixels(LABEL_PAD), box.top - pixels(LABEL_PAD))
        top.shapes(frames).insert(label(name, corner, db.VAlign.VAlignTop))
        top.shapes(backing).insert(db.Box(
            box.left, box.top - pixels(LABEL_HEIGHT),
            box.left + pixels(len(name) * CHAR_WIDTH + 2 * LABEL_PAD), box.top))

    box = top.bbox()
    corner = db.Point(box.left, box.bottom - pixels((MARGIN + CAPTION) / 2))
    top.shapes(frames).insert(label(caption, corner, db.VAlign.VAlignCenter))
    return backing, frames


def layer_properties(colour, pattern, width):
    properties = lay.LayerProperties()
    properties.source_cellview = 0
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = pattern
    properties.width = width
    return properties


def render(layout, top, caption):
    width, height, scale, target = geometry(top, layout.dbu)
    backing, frames = annotate(layout, top, caption, scale)
    cell = top.cell_index()

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", FRAME_COLOUR)
    view.set_config("default-font-size", str(FONT_SIZE))

    # The view owns the layout from here on and deletes it along with
    # itself, so top must not be used after render returns.
    view.show_layout(layout, False)
    view.active_cellview().cell_index = cell
    view.max_hier()

    # Later entries of the layer list are drawn on top.
    view.clear_layers()
    for name, colour, pattern, line in STYLES:
        properties = layer_properties(colour, pattern, line)
        properties.source_layer, properties.source_datatype = LAYERS[name]
        view.insert_layer(view.end_layers(), properties)

    for index, colour, pattern, line in ((backing, BACKGROUND, 0, 0),
                                         (frames, FRAME_COLOUR, 1, FRAME_WIDTH)):
        properties = layer_properties(colour, pattern, line)
        properties.source_layer_index = index
        view.insert_layer(view.end_layers(), properties)

    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, target)
    return pixels.to_png_data()


# ----------------------------------------------------------------------------
# PNG text chunk
# ----------------------------------------------------------------------------
def text_chunk(keyword, text):
    data = keyword.encode("latin-1") + b"\0" + text.encode("latin-1", "replace")
    kind = b"tEXt"
    return (struct.pack(">I", len(data)) + kind + data
            + struct.pack(">I", zlib.crc32(kind + data) & 0xffffffff))


def with_text(png, texts):
    # IHDR always comes first and is 25 bytes long after the 8-byte signature.
    head = 8 + 25
    chunks = b"".join(text_chunk(keyword, text) for keyword, text in texts)
    return png[:head] + chunks + png[head:]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m oshprim.picture",
        description="Draw the floorplan of one GDS cell into a PNG.")
    parser.add_argument("gds", help="GDS file written by Magic")
    parser.add_argument("--cell", required=True, help="cell to draw")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--title", default="", help="text added to the caption")
    arguments = parser.parse_args(argv)

    source = Path(arguments.gds).as_posix()
    try:
        layout, top = load(arguments.gds, arguments.cell)
        caption = caption_text(top, arguments.title)
        png = render(layout, top, caption)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    except RuntimeError as error:
        print(f"picture: KLayout failed on {source}: {error}", file=sys.stderr)
        return 1

    png = with_text(png, [
        ("Title",       caption),
        ("Software",    SOFTWARE),
        ("Source",      source),
        ("Description", f"generated by {SOFTWARE} from {source}, cell {arguments.cell}"),
    ])

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes(png)
    print(f"picture: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
