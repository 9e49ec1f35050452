# ============================================================================
# compare.py    ptat_bias output current under the kit's two model sets
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

from oshprim import bench

ROOT    = Path(__file__).resolve().parents[2]
REPORT  = Path(__file__).with_name("report.md")
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
POINTS  = (("ss", -40), ("tt", 27), ("ff", 125))
SUPPLY  = 1.8
DECK    = ROOT / "benches" / "supply.sp"
FOLDER  = ROOT / "build" / "model_sets"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def signoff_points(out):
    """Folders of one signoff sim run of the supply bench on the schematic."""
    command = ["signoff", "sim", "signoff/ptat_bias.toml", "supply", "--schematic", "--out", str(out), "-j", "1",
               "--at", "temp=" + ",".join(str(temp) for _, temp in POINTS)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # output_current is a row at 27 C only, so the other temperatures miss it
    # and signoff sim exits 1; each point's figures are read instead
    if done.returncode not in (0, 1) or "Schematic of" not in done.stdout:
        raise SystemExit(f"compare.py: {' '.join(command)} failed\n{done.stdout}{done.stderr}")
    folders = {}
    for corner, temp in POINTS:
        folder = out / "spec" / "supply" / f"{corner}_temp_{float(temp):.1f}"
        if not (folder / "cells.spice").is_file():
            raise SystemExit(f"compare.py: {folder} holds no cells.spice")
        folders[corner, temp] = folder
    return " ".join(command), folders


def ngspice_header(folder, corner, temp):
    header = folder / "ngspice_header.spice"
    header.write_text("\n".join([f"* {corner} temp={temp}, libs.tech/ngspice",
                                 f".lib {KIT / 'ngspice' / 'sky130.lib.spice'} {corner}",
                                 f".temp {temp}", f".param vdd={SUPPLY}", ""]))
    return header


def current(figures, where):
    values = figures.get("output_current_ua")
    if not values or len(values) != 4:
        raise SystemExit(f"compare.py: {where} printed no four output currents")
    return sum(values) / 4


def main():
    command, folders = signoff_points(FOLDER / "signoff")
    rows = []
    for (corner, temp), folder in folders.items():
        deck = bench.with_params(DECK.read_text(), {"temp_c": temp})
        netlist = (folder / "cells.spice").read_text()
        combined = bench.parse_figures((folder / "command.log").read_text(), ["output_current_ua"])
        run = FOLDER / f"{corner}_{temp}"
        run.mkdir(parents=True, exist_ok=True)
        other = bench.run(deck, ngspice_header(run, corner, temp), netlist, run / "run", ["output_current_ua"],
                          rails=True)
        rows.append((corner, temp, current(combined, folder), current(other, "the ngspice set")))

    lines = [
        "# ptat_bias under the kit's two model sets",
        "",
        "This page is written by `studies/model_sets/compare.py` and is replaced on every run.",
        "",
        "The output current of ptat_bias is (kT/q) ln 8 / R, so its slope over temperature follows the "
        "temperature coefficient of the xhigh_po body. The kit carries that coefficient differently in its "
        "two model sets. In `libs.tech/combined`, which signoff loads, it sits on a model that ngspice leaves "
        "unused, and `oshprim.bench` restores it (tc1 = -2.47e-3 at the typical sheet). In `libs.tech/ngspice` "
        "it is an instance parameter of the body (tc1 = -1.47e-3, tc2 = 2.7e-6), which ngspice applies.",
        "",
        "## 1. Run",
        "",
        "The table below names the runs.",
        "",
        "| set | run |",
        "|---|---|",
        f"| libs.tech/combined, restored | `{command}` |",
        f"| libs.tech/ngspice, as ngspice applies it | `benches/supply.sp` on the same schematic netlist "
        f"(`cells.spice` of each point, not restored), header `.lib libs.tech/ngspice/sky130.lib.spice CORNER` |",
        "",
        "## 2. Output current",
        "",
        f"The table gives the mean of the four outputs at {SUPPLY} V, each output held at 0.6 V.",
        "",
        "| corner | temperature (C) | combined (uA) | ngspice (uA) | ngspice / combined |",
        "|---|---|---|---|---|",
        *(f"| {corner} | {temp} | {high:.4f} | {low:.4f} | {low / high:.4f} |" for corner, temp, high, low in rows),
        "",
    ]
    REPORT.write_text("\n".join(lines))
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    sys.exit(main())
