# ============================================================================
# mos.py    gm/ID tables of single kit MOS devices
# ============================================================================

import bisect
import math
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from oshprim import numbers, spice

DEVICES = {"p": "sky130_fd_pr__pfet_01v8_lvt", "n": "sky130_fd_pr__nfet_01v8_lvt"}
CORNERS = ("tt", "ss", "ff")

# ----------------------------------------------------------------------------
# Sweep set-up
# ----------------------------------------------------------------------------
VDD          = 1.8       # V, PMOS source and bulk
GATE_SPAN    = 1.8       # V, |VGS| is swept from 0 to this
GATE_STEP    = 0.001     # V
INSTANCE     = "xm1"
SPICE_INIT   = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                "set ngbehavior=hsa")

# ----------------------------------------------------------------------------
# Model limits, um
# ----------------------------------------------------------------------------
WIDTH_RANGE  = (0.42, 1010.0)     # per finger
LENGTH_MAX   = 20.2
LENGTH_MIN   = {"sky130_fd_pr__pfet_01v8_lvt": 0.35, "sky130_fd_pr__nfet_01v8_lvt": 0.15}
ROUNDING     = 1e-9

# Below this the drain current is the leakage floor, where a table may stall
LEAKAGE      = 1e-9      # A


class MosError(Exception):
    """A run or an input that cannot give a trusted figure."""


@dataclass(frozen=True)
class Point:
    current: float     # |ID|, A
    vgs:     float     # |VGS|, V
    gm_id:   float     # 1/V
    vdsat:   float     # |VDS,sat| of the model, V
    cgg:     float     # F


# ============================================================================
# Inputs
# ============================================================================

def device_name(kind):
    if kind not in DEVICES:
        raise MosError(f"kind {kind!r} is neither 'p' nor 'n'")
    return DEVICES[kind]


def _number(value, what):
    return numbers.finite(value, what, MosError)


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MosError(f"{what} {value!r} is not a whole number of 1 or more")
    return value


def check_size(kind, width, length, fingers=1):
    """The device name, once width (per finger) and length sit inside its models."""
    device = device_name(kind)
    width, length = _number(width, "width"), _number(length, "length")
    _count(fingers, "fingers")
    least, most = WIDTH_RANGE
    if width < least - ROUNDING:
        raise MosError(f"{device}: width {width:g} um per finger is below the models' least of {least:g} um")
    if width > most + ROUNDING:
        raise MosError(f"{device}: width {width:g} um per finger is above the models' most of {most:g} um")
    if length < LENGTH_MIN[device] - ROUNDING:
        raise MosError(f"{device}: length {length:g} um is below the models' least of {LENGTH_MIN[device]:g} um")
    if length > LENGTH_MAX + ROUNDING:
        raise MosError(f"{device}: length {length:g} um is above the models' most of {LENGTH_MAX:g} um")
    return device


# ============================================================================
# Kit files
# ============================================================================

def kit_root(library_root=None):
    if library_root is not None:
        return Path(library_root)
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" / "combined"


def header(corner, temp, library_root=None):
    """The model lines that signoff writes for a corner, with mismatch off."""
    if corner not in CORNERS:
        raise MosError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    temp = _number(temp, "temperature")
    root = kit_root(library_root)
    names = [f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    missing = [name for name in names if not (root / name).is_file()]
    if missing:
        raise MosError(f"the kit under {root} lacks {', '.join(missing)}")

    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {root / name}" for name in names]
    lines.append(f".temp {temp!r}")
    return "\n".join(lines) + "\n"


# ============================================================================
# One ngspice run
# ============================================================================

def _read_table(path, columns):
    if not path.is_file():
        raise MosError(f"ngspice wrote no {path.name} in {path.parent}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        words = line.split()
        if len(words) != columns:
            raise MosError(f"{path} line {number} has {len(words)} columns, not {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MosError(f"{path} line {number} holds a word that is not a number") from None
        if not all(map(math.isfinite, row)):
            raise MosError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise MosError(f"{path} holds no rows")
    return rows


def _run(deck, folder, columns):
    (folder / "table.txt").unlink(missing_ok=True)
    try:
        spice.ngspice(deck, folder, SPICE_INIT)
    except spice.SimulationError as error:
        raise MosError(str(error)) from None
    return _read_table(folder / "table.txt", columns)


def simulate(circuit, analysis, vectors, corner="tt", temp=27.0, folder=None):
    """Columns of one swept run of circuit under the kit header: the sweep, then each vector."""
    vectors = list(vectors)
    title = f"* mos characterisation at {corner}, {_number(temp, 'temperature'):g} C"
    deck = "\n".join([title, header(corner, temp).rstrip("\n"), circuit.rstrip("\n"),
                      ".control", "save " + " ".join(vectors), analysis,
                      "set wr_singlescale", "set wr_vecnames",
                      "wrdata table.txt " + " ".join(vectors), ".endc", ".end"]) + "\n"

    if folder is None:
        with tempfile.TemporaryDirectory(prefix="oshprim_mos_") as scratch:
            rows = _run(deck, Path(scratch), len(vectors) + 1)
    else:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        rows = _run(deck, folder, len(vectors) + 1)
    return {name: [row[index] for row in rows] for index, name in enumerate(["sweep", *vectors])}


def probe(device, quantity, instance=INSTANCE):
    """The ngspice vector of one model quantity inside a kit subcircuit instance."""
    return f"@m.{instance}.m{device}[{quantity}]"


# ============================================================================
# Tables
# ============================================================================

def log_slopes(vgs, currents):
    """d ln(ID) / dVGS at every point, centred where both neighbours exist."""
    if len(vgs) != len(currents) or len(vgs) < 2:
        raise MosError("a slope needs two or more points of VGS and current")
    logs = [math.log(_positive(current)) for current in currents]
    slopes = []
    for index in range(len(vgs)):
        low, high = max(index - 1, 0), min(index + 1, len(vgs) - 1)
        step = vgs[high] - vgs[low]
        if step == 0:
            raise MosError(f"two points share |VGS| = {vgs[low]:g} V")
        slopes.append((logs[high] - logs[low]) / step)
    return slopes


def _positive(current):
    if not (math.isfinite(current) and current > 0):
        raise MosError(f"current {current!r} A is not positive")
    return current


def rising(points):
    """The table trimmed to where its current keeps rising from the leakage floor up."""
    start = 0
    for index in range(1, len(points)):
        if points[index].current <= points[index - 1].current:
            if points[index].current > LEAKAGE:
                raise MosError(f"the current falls to {points[index].current:.4g} A at "
                               f"|VGS| = {points[index].vgs:.3f} V")
            start = index
    return points[start:]


def sweep(kind, width, length, corner="tt", temp=27.0, vds=0.4, vsb=0.0, fingers=1, folder=None):
    """Bias points of one device from |VGS| = 0 to 1.8 V on a 1 mV grid, in rising current."""
    device = check_size(kind, width, length, fingers)
    width, length = float(width), float(length)
    vds, vsb = _number(vds, "vds"), _number(vsb, "vsb")
    if not 0 < vds <= VDD:
        raise MosError(f"vds {vds:g} V is outside 0 to {VDD:g} V")
    if not 0 <= vsb < VDD:
        raise MosError(f"vsb {vsb:g} V is outside 0 to {VDD:g} V")

    # PMOS mirrored about VDD
    if kind == "p":
        bulk, source, sign = VDD, VDD - vsb, -1
    else:
        bulk, source, sign = 0.0, vsb, 1
    drain = source + sign * vds
    circuit = "\n".join([
        f"vbulk b 0 {bulk!r}",
        f"vsource s 0 {source!r}",
        f"vdrain d 0 {drain!r}",
        f"vgate g 0 {source!r}",
        f"{INSTANCE} d g s b {device} w={width * fingers!r} l={length!r} nf={fingers}",
    ])
    stop = source + sign * GATE_SPAN
    analysis = f"dc vgate {source!r} {stop!r} {sign * GATE_STEP!r}"
    quantities = ("gm", "id", "vdsat", "cgg")
    vectors = ["i(vdrain)", *(probe(device, quantity) for quantity in quantities)]
    columns = simulate(circuit, analysis, vectors, corner, temp, folder)

    expected = round(GATE_SPAN / GATE_STEP) + 1
    if len(columns["sweep"]) != expected:
        raise MosError(f"{device}: the sweep gave {len(columns['sweep'])} points, not {expected}")
    points = []
    for gate, current, gm, model_current, vdsat, cgg in zip(columns["sweep"], *map(columns.get, vectors)):
        if model_current == 0:
            raise MosError(f"{device}: the model gives no current at |VGS| = {abs(gate - source):.3f} V")
        points.append(Point(abs(current), abs(gate - source), abs(gm / model_current), abs(vdsat), abs(cgg)))
    return rising(points)


# ============================================================================
# Interpolation
# ============================================================================

def at_current(points, current):
    """The point at current, interpolated in log(current) between its neighbours."""
    current = _positive(_number(current, "current"))
    table = sorted(points, key=lambda point: point.current)
    if len(table) < 2:
        raise MosError("a table needs two or more points")
    for low, high in zip(table, table[1:]):
        _positive(low.current)
        if high.current == low.current or high.vgs <= low.vgs:
            raise MosError(f"the table does not rise in both current and |VGS| near {low.current:.4g} A")
    if not table[0].current <= current <= table[-1].current:
        raise MosError(f"{current:.4g} A is outside the table, {table[0].current:.4g} to "
                       f"{table[-1].current:.4g} A")

    index = min(bisect.bisect_right([point.current for point in table], current), len(table) - 1)
    low, high = table[index - 1], table[index]
    share = math.log(current / low.current) / math.log(high.current / low.current)

    def between(name):
        return getattr(low, name) + share * (getattr(high, name) - getattr(low, name))

    return Point(current, between("vgs"), between("gm_id"), between("vdsat"), between("cgg"))


def operating_point(kind, width, length, current, corner="tt", temp=27.0, vds=0.4, vsb=0.0, fingers=1):
    return at_current(sweep(kind, width, length, corner, temp, vds, vsb, fingers), current)


# ============================================================================
# Pelgrom mismatch
# ============================================================================

def mismatch_coefficient(kind, library_root=None):
    """The kit's sw_mm_vth0 of the device, V um, read by name from models_global.spice."""
    device = device_name(kind)
    path = kit_root(library_root) / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MosError(f"cannot read {path}: {error}") from None
    name = f"sw_mm_vth0_{device}"
    found = re.findall(rf"^\+?\s*{name}\s*=\s*([^\s;]+)", text, re.M | re.I)
    if len(found) != 1:
        raise MosError(f"{path} sets {name} {len(found)} times, not once")
    value = _number(found[0], f"{name} in {path}")
    if value <= 0:
        raise MosError(f"{name} in {path} is {value:g}, not positive")
    return value


def sigma_vt(kind, width, length, units=1, library_root=None):
    """One device's sigma of VT, V, over a gate of W x L um in units parallel devices."""
    width, length = _number(width, "width"), _number(length, "length")
    _count(units, "units")
    if width <= 0 or length <= 0:
        raise MosError(f"gate {width:g} x {length:g} um has no area")
    return mismatch_coefficient(kind, library_root) / math.sqrt(width * length * units)


def sigma_current_pct(point, sigma_vt_volts):
    sigma_vt_volts = _number(sigma_vt_volts, "sigma_vt")
    if sigma_vt_volts < 0:
        raise MosError(f"sigma_vt {sigma_vt_volts:g} V is negative")
    return 100 * point.gm_id * sigma_vt_volts
