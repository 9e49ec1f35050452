# ============================================================================
# magic.py    run Magic in batch on a written Tcl script
# ============================================================================

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


class MagicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Rectangles in microns
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle {self}")

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, by):
        return Rect(self.x1 - by, self.y1 - by, self.x2 + by, self.y2 + by)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def box(self):
        return f"box values {self.x1:.3f}um {self.y1:.3f}um {self.x2:.3f}um {self.y2:.3f}um"


def paint(rect, *layers):
    return [rect.box()] + [f"paint {layer}" for layer in layers]


def label(rect, text, layer, port=None, direction=None, use=None):
    """Direction and use are Magic's port class and use, which lef write
    gives as the pin's DIRECTION and USE."""
    lines = [rect.box(), f"label {text} c {layer}"]
    if port is not None:
        lines += [f"port make {port}"]
        if direction is not None:
            lines += [f"port class {direction}"]
        if use is not None:
            lines += [f"port use {use}"]
    elif direction is not None or use is not None:
        raise ValueError(f"label {text}: a direction or use needs a port number")
    return lines


# ----------------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------------
DONE = "oshprim: script finished"


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not path.is_file():
        raise MagicError(f"no Magic start-up file at {path}")
    return path


def run(lines, work_dir, name):
    """Runs the script in work_dir and returns Magic's output."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    script = work_dir / f"{name}.tcl"
    body = "\n    ".join(lines)
    script.write_text(
        "if {[catch {\n    " + body + "\n} message]} {\n"
        "    puts \"oshprim: script failed: $message\"\n"
        "    quit -noprompt\n}\n"
        f"puts \"{DONE}\"\nquit -noprompt\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name],
        cwd=work_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (work_dir / f"{name}.out").write_text(output)

    # gencell draw procedures report their faults on stderr and go on
    if result.returncode != 0 or DONE not in result.stdout or result.stderr.strip():
        tail = "\n".join(output.strip().splitlines()[-15:])
        raise MagicError(f"Magic failed on {script}:\n{tail}")
    return output


# ----------------------------------------------------------------------------
# One cell's views
# ----------------------------------------------------------------------------
# Every cell drawn in the session is saved, the kit devices that gencell
# placed among them, so that the .mag views load whole. The kit's own cells
# are left unmodified and so are not written.
SAVE_DRAWN = [
    "set drawn {}",
    "foreach name [cellname list allcells] {",
    "    if {\"modified\" in [cellname flags $name]} { lappend drawn $name }",
    "}",
    "writeall force {*}$drawn",
]


def build(out_dir, cell, spice, drawing):
    """Writes the cell's SPICE, .mag and GDS under out_dir and returns the GDS path."""
    out_dir = Path(out_dir)
    for folder in ("spice", "mag", "gds", "magic"):
        (out_dir / folder).mkdir(parents=True, exist_ok=True)
    (out_dir / "spice" / f"{cell}.spice").write_text(spice)
    gds = (out_dir / "gds" / f"{cell}.gds").resolve()
    lines = ["drc off", f"load {cell} -silent", "box values 0 0 0 0", *drawing,
             "select top cell", f"cd {(out_dir / 'mag').resolve()}", *SAVE_DRAWN, f"gds write {gds}"]
    run(lines, out_dir / "magic", cell)
    return out_dir / "gds" / f"{cell}.gds"

