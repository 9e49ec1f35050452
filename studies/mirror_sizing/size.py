# ============================================================================
# size.py    mirror unit and input pair sizing over corners
# ============================================================================

import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

from oshprim import mos

ROOT   = Path(__file__).resolve().parents[2]
REPORT = Path(__file__).with_name("report.md")

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
CORNERS         = ("tt", "ss", "ff")
TEMPS           = (-40.0, 27.0, 125.0)
CURRENTS        = (0.66e-6, 1.00e-6, 1.70e-6)     # A, core currents
DESIGN          = ("tt", 27.0, 1.00e-6)
VDS             = 0.4                             # V

MIRROR_UNITS    = ((15.0, 10.0), (10.0, 15.0), (7.5, 20.0))
SERIES_UNIT     = (7.5, 20.0)                     # two in series, gates tied
PREFERRED       = "7.5 x 20"
OUTPUTS         = 4
MISMATCH_LIMIT  = 3.0                             # %, 3 sigma of the output mismatch rows

PAIR_UNITS      = ((4.0, 4.0), (5.0, 5.0), (6.0, 6.0))
PAIR_CURRENT    = 0.25e-6                         # A, half of a 0.5 uA tail
PAIR_UNITS_SIDE = 2


# ============================================================================
# Runs
# ============================================================================

def series_table(width, length, corner, temp):
    """Points of two pfets in series with their gates tied, seen as one device."""
    device = mos.check_size("p", width, length)
    circuit = "\n".join([
        f"vbulk b 0 {mos.VDD!r}",
        f"vsource s 0 {mos.VDD!r}",
        f"vdrain d 0 {mos.VDD - VDS!r}",
        f"vgate g 0 {mos.VDD!r}",
        f"xtop mid g s b {device} w={width!r} l={length!r}",
        f"xbottom d g mid b {device} w={width!r} l={length!r}",
    ])
    analysis = f"dc vgate {mos.VDD!r} {mos.VDD - mos.GATE_SPAN!r} {-mos.GATE_STEP!r}"
    vectors = ["i(vdrain)", "v(mid)", mos.probe(device, "vdsat", "xbottom"),
               mos.probe(device, "cgg", "xtop"), mos.probe(device, "cgg", "xbottom")]
    columns = mos.simulate(circuit, analysis, vectors, corner, temp)

    vsg = [mos.VDD - gate for gate in columns["sweep"]]
    currents = [abs(current) for current in columns["i(vdrain)"]]
    slopes = mos.log_slopes(vsg, currents)

    # VSD,sat of the stack is the drop across the source-side device plus the
    # drain-side device's own VSD,sat
    points = []
    for index, (gate, current, slope) in enumerate(zip(vsg, currents, slopes)):
        middle, vdsat, top_cgg, bottom_cgg = (columns[name][index] for name in vectors[1:])
        points.append(mos.Point(current, gate, slope, mos.VDD - middle + abs(vdsat),
                                abs(top_cgg) + abs(bottom_cgg)))
    return mos.rising(points)


def mismatch_3sigma(point, sigma_vt):
    """3 sigma of one output against the mean of four, %."""
    return 3 * math.sqrt((OUTPUTS - 1) / OUTPUTS) * mos.sigma_current_pct(point, sigma_vt)


def single_table(width, length, corner, temp):
    return mos.sweep("p", width, length, corner, temp, vds=VDS)


def mirror_rows():
    units = [(f"{width:g} x {length:g}", width * length, mos.sigma_vt("p", width, length), single_table,
              (width, length)) for width, length in MIRROR_UNITS]
    width, length = SERIES_UNIT
    units.append((f"2 x {width:g} x {length:g}", 2 * width * length, mos.sigma_vt("p", width, length, units=2),
                  series_table, SERIES_UNIT))

    rows = []
    for name, area, sigma_vt, table_of, size in units:
        for corner in CORNERS:
            for temp in TEMPS:
                table = table_of(*size, corner, temp)
                for current in CURRENTS:
                    point = mos.at_current(table, current)
                    rows.append({"unit": name, "area": area, "sigma_vt": sigma_vt, "corner": corner,
                                 "temp": temp, "current": current, "point": point,
                                 "mismatch": mismatch_3sigma(point, sigma_vt)})
    return rows


def pair_rows():
    rows = []
    for width, length in PAIR_UNITS:
        sigma_vt = mos.sigma_vt("n", width, length, units=PAIR_UNITS_SIDE)
        gm_id = {(corner, temp): mos.operating_point("n", width, length, PAIR_CURRENT, corner, temp, vds=VDS).gm_id
                 for corner in CORNERS for temp in TEMPS}
        rows.append({"unit": f"{width:g} x {length:g}", "area": PAIR_UNITS_SIDE * width * length,
                     "offset": math.sqrt(2) * sigma_vt, "gm_id": gm_id})
    return rows


# ============================================================================
# Report
# ============================================================================

def run_facts():
    script = Path(__file__).resolve()
    command = [os.path.relpath(sys.executable, ROOT), os.path.relpath(script, ROOT), *sys.argv[1:]]
    date = subprocess.run(["date", "-u"], capture_output=True, text=True, check=True).stdout.strip()
    version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\S+", version)
    if not found:
        raise mos.MosError("ngspice --version names no version")
    return shlex.join(command), date, found[0]


def triple(rows, text):
    return " / ".join(text(row) for row in rows)


def where(row):
    return f"{row['corner']}, {row['temp']:g} C, {row['current'] * 1e6:.2f} uA"


def worst(rows, unit):
    return max((row for row in rows if row["unit"] == unit), key=lambda row: row["mismatch"])


def triode_note(mirror):
    """A sentence on the points where the sweep's VSD leaves the unit in triode."""
    triode = [row for row in mirror if row["point"].vdsat > VDS]
    if not triode:
        return f"Every point has a VSD,sat below the {VDS:g} V of the sweep."
    counts = {}
    for row in triode:
        counts[row["unit"]] = counts.get(row["unit"], 0) + 1
    units = ", ".join(f"{count} of the {unit} unit" for unit, count in counts.items())
    return (f"VSD,sat exceeds the {VDS:g} V of the sweep at {len(triode)} of the {len(mirror)} points "
            f"({units}), where the unit is in triode at this bias.")


def choose(mirror):
    """The preferred single unit unless it misses the limit and another unit meets it."""
    units = list(dict.fromkeys(row["unit"] for row in mirror))
    worst_of = {unit: worst(mirror, unit)["mismatch"] for unit in units}
    if worst_of[PREFERRED] <= MISMATCH_LIMIT:
        return PREFERRED
    meeting = [unit for unit in units if worst_of[unit] <= MISMATCH_LIMIT]
    return min(meeting or units, key=lambda unit: worst_of[unit])


def report(mirror, pair, facts):
    command, date, version = facts
    lines = [
        "# Mirror unit sizing",
        "",
        "This page is written by `studies/mirror_sizing/size.py` and is replaced on every run.",
        "",
        "The mirror unit of ptat_bias is a pfet_01v8_lvt of about 150 um2 of gate, meant to run near "
        "gm/ID = 6 /V at 1.0 uA, 27 C and the tt corner. The figures below come from ngspice sweeps of "
        "the kit devices and size that unit and the NMOS input pair of the amplifier.",
        "",
        "## 1. Run",
        "",
        "Every figure on this page comes from the run below. Each device is swept through `oshprim.mos` "
        "with the model header that signoff writes, with mismatch off.",
        "",
        "| item | value |",
        "|---|---|",
        f"| command | `{command}` |",
        f"| date | {date} |",
        f"| simulator | {version} |",
        f"| kit | `{mos.kit_root()}` |",
        f"| corners | {', '.join(CORNERS)}, each at {', '.join(f'{temp:g}' for temp in TEMPS)} C |",
        f"| bias | drain {VDS:g} V and gate 0 to {mos.GATE_SPAN:g} V from the source in 1 mV steps, "
        "source on the bulk |",
        "",
        "For a single device gm/ID is the model's gm over its ID. For the series pair it is d ln(ID)/dVSG "
        "of the sweep, and VSD,sat is the drop across the source-side device plus the VSD,sat of the "
        "drain-side one. The Pelgrom 3 sigma is that of one output's deviation from the mean of four, "
        "3 sqrt(3/4) (gm/ID) sigma(VT), with sigma(VT) = A / sqrt(W L) over the whole gate of the unit and "
        f"A the kit's sw_mm_vth0 ({mos.mismatch_coefficient('p') * 1e3:.2f} mV um for pfet_01v8_lvt, "
        f"{mos.mismatch_coefficient('n') * 1e3:.3f} mV um for nfet_01v8_lvt).",
        "",
        "## 2. Mirror unit",
        "",
        "The table below holds each candidate pfet_01v8_lvt unit, sizes in um. Every cell gives the figures "
        f"at the core currents of {', '.join(f'{current * 1e6:.2f}' for current in CURRENTS)} uA, in that "
        f"order. The output mismatch rows of ptat_bias hold each output within ±{MISMATCH_LIMIT:g} % of the "
        f"mean at 3 sigma. {triode_note(mirror)}",
        "",
        "| unit | gate (um2) | sigma(VT) (mV) | corner | T (C) | VSG (V) | gm/ID (1/V) | VSD,sat (V) "
        "| 3 sigma (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    groups = {}
    for row in mirror:
        groups.setdefault((row["unit"], row["corner"], row["temp"]), []).append(row)
    for (unit, corner, temp), rows in groups.items():
        first = rows[0]
        lines.append(f"| {unit} | {first['area']:g} | {first['sigma_vt'] * 1e3:.3f} | {corner} | {temp:g} | "
                     f"{triple(rows, lambda row: format(row['point'].vgs, '.3f'))} | "
                     f"{triple(rows, lambda row: format(row['point'].gm_id, '.2f'))} | "
                     f"{triple(rows, lambda row: format(row['point'].vdsat, '.3f'))} | "
                     f"{triple(rows, lambda row: format(row['mismatch'], '.2f'))} |")

    lines += [
        "",
        "## 3. Input pair",
        "",
        f"The table below holds the nfet_01v8_lvt input pair at {PAIR_CURRENT * 1e6:g} uA per side, with "
        f"{PAIR_UNITS_SIDE} units per side. The offset sigma is sqrt(2) sigma(VT) of one side, and the range "
        "of gm/ID covers every corner and temperature.",
        "",
        "| unit (um) | gate per side (um2) | offset sigma (mV) | gm/ID at tt, 27 C (1/V) | gm/ID range (1/V) |",
        "|---|---|---|---|---|",
    ]
    for row in pair:
        values = row["gm_id"].values()
        lines.append(f"| {row['unit']} | {row['area']:g} | {row['offset'] * 1e3:.3f} | "
                     f"{row['gm_id'][('tt', 27.0)]:.2f} | {min(values):.2f} to {max(values):.2f} |")

    chosen = choose(mirror)
    design = next(row for row in mirror if row["unit"] == chosen
                  and (row["corner"], row["temp"], row["current"]) == DESIGN)
    series = f"2 x {SERIES_UNIT[0]:g} x {SERIES_UNIT[1]:g}"
    other = series if chosen != series else PREFERRED
    lines += [
        "",
        "## 4. Selected unit",
        "",
        f"The {chosen} um unit is taken for the mirror. At tt, 27 C and 1.0 uA it runs at "
        f"gm/ID = {design['point'].gm_id:.2f} /V, VSG = {design['point'].vgs:.3f} V and "
        f"VSD,sat = {design['point'].vdsat:.3f} V. Its worst Pelgrom 3 sigma is "
        f"{worst(mirror, chosen)['mismatch']:.2f} % at {where(worst(mirror, chosen))}, "
        f"{'within' if worst(mirror, chosen)['mismatch'] <= MISMATCH_LIMIT else 'above'} the "
        f"±{MISMATCH_LIMIT:g} % limit, against "
        f"{worst(mirror, other)['mismatch']:.2f} % at {where(worst(mirror, other))} for the {other} um unit.",
    ]
    return "\n".join(lines) + "\n"


def main():
    try:
        facts = run_facts()
        mirror, pair = mirror_rows(), pair_rows()
    except (mos.MosError, OSError, subprocess.CalledProcessError) as error:
        print(f"size: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(report(mirror, pair, facts))
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
