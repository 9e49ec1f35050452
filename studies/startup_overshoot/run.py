# ============================================================================
# run.py    start-up overshoot variants of ptat_bias
# ============================================================================

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from oshprim import gds, spice

MAIN    = Path(__file__).resolve().parents[2]
SCRATCH = Path("/tmp/overshoot")
CONFIG  = "signoff/ptat_bias.toml"
CORES   = 3

# the figures of report.md come from this commit, which still holds K at
# 2.5 um and the start-up deck without its .ic line
COMMIT  = "81f480e"

STATE_BENCHES = ["startup", "zero_state", "high_state"]
ALL_BENCHES   = ["startup", "zero_state", "high_state", "dvbe", "supply", "line", "mismatch", "psrr",
                 "compliance", "stability"]

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
# Each variant is a set of finger widths (um) and an optional NMOS pattern,
# written over the ptat_bias_nmos and ptat_bias_load entries of CELLS.
NMOS_PATTERN = '"pattern":  "DPKNABABTBABANSRD",'
NMOS_WIDTHS  = '"widths":   {{"K": {K}, "S": {S}, "R": {R}, "P": 2.5}},'
LOAD_WIDTHS  = '"widths":    {{"P": 0.5, "U": {U}}},'
BASE         = {"K": 2.5, "S": 1.0, "R": 1.0, "U": 0.42, "pattern": "DPKNABABTBABANSRD"}

# the second K unit sits on the far side of the core, so that the centroids
# of A with B and of N with T stay on the T unit
TWO_K = "DPKNABABTBABANKSRD"

VARIANTS = {
    "baseline":    {},
    "k5":          {"K": 5.0},
    "k10":         {"K": 5.0, "pattern": TWO_K},
    "s0p5":        {"S": 0.5},
    "s0p42":       {"S": 0.42},
    "r0p42":       {"R": 0.42},
    "sr2":         {"S": 2.0, "R": 2.0},
    "u1":          {"U": 1.0},
    "k5_s0p42":    {"K": 5.0, "S": 0.42},
    "k10_s0p42":   {"K": 5.0, "S": 0.42, "pattern": TWO_K},
    "k10_sr0p42":  {"K": 5.0, "S": 0.42, "R": 0.42, "pattern": TWO_K},
    "k10_sr2":     {"K": 5.0, "S": 2.0, "R": 2.0, "pattern": TWO_K},
}

BEST       = "k10"
FULL_CHECK = ["baseline", "k5", BEST, "k10_sr2"]

# worst point of the peak, and the worst start-up point of the best variant
PEAK_POINT  = "ss_temp_-40_vdd_1.98"
START_POINT = "ff_temp_125_vdd_1.62"
WAVES = [("baseline", PEAK_POINT, False), ("s0p42", PEAK_POINT, False), ("r0p42", PEAK_POINT, False),
         ("k5", PEAK_POINT, False), (BEST, PEAK_POINT, False),
         ("baseline", PEAK_POINT, True), (BEST, PEAK_POINT, True),
         ("baseline", START_POINT, False), (BEST, START_POINT, False), (BEST, START_POINT, True)]


def sizes(name):
    return {**BASE, **VARIANTS[name]}


def describe(name):
    size = sizes(name)
    changed = [f"{key} {size[key]:g}" for key in ("K", "S", "R", "U") if size[key] != BASE[key]]
    if size["pattern"] != BASE["pattern"]:
        changed.append(f"pattern {size['pattern']}")
    return ", ".join(changed) or "as drawn"


# ----------------------------------------------------------------------------
# Scratch copy
# ----------------------------------------------------------------------------
def run(command, folder, log=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if log:
        Path(log).write_text(result.stdout + result.stderr)
    return result


def edit_cells(path, name):
    size = sizes(name)
    text = path.read_text()
    swaps = [(NMOS_PATTERN, NMOS_PATTERN.replace(BASE["pattern"], size["pattern"])),
             (NMOS_WIDTHS.format(**BASE), NMOS_WIDTHS.format(**size)),
             (LOAD_WIDTHS.format(**BASE), LOAD_WIDTHS.format(**size))]
    for old, new in swaps:
        if text.count(old) != 1:
            raise SystemExit(f"run.py: {path} no longer holds {old!r} exactly once")
        text = text.replace(old, new)
    path.write_text(text)


def snapshot():
    """One clone of COMMIT, so that every variant starts from the same files."""
    folder = SCRATCH / "source"
    shutil.rmtree(folder, ignore_errors=True)
    SCRATCH.mkdir(parents=True, exist_ok=True)
    subprocess.run(["git", "clone", "-q", str(MAIN), str(folder)], check=True)
    subprocess.run(["git", "checkout", "-q", COMMIT], cwd=folder, check=True)
    return {"head": run(["git", "rev-parse", "--short", "HEAD"], folder).stdout.strip()}


def prepare(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(SCRATCH / "source", folder, symlinks=True)
    (folder / ".venv").symlink_to(MAIN / ".venv")
    edit_cells(folder / "oshprim/layout/mirror.py", name)
    views = run([".venv/bin/python", "-m", "oshprim.views", "--out", "build"], folder, folder / "views.log")
    return {"views": views.returncode}


# ----------------------------------------------------------------------------
# Sign-off runs
# ----------------------------------------------------------------------------
ROW = re.compile(r"^row (\w+), ([^:]+): (\S+) (\S*) ?\(([^)]*)\) at ([^;]+)(?:; (.*))?$")


def simulate(name, benches, tag):
    folder = SCRATCH / name
    out = folder / tag
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", "--out", str(out), "-j", str(CORES)]
    result = run(command, folder, folder / f"{tag}.log")
    rows = {}
    for line in result.stdout.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise SystemExit(f"run.py: cannot read {line!r} in {folder / tag}.log")
        if match[1] in rows:
            raise SystemExit(f"run.py: row {match[1]} is printed twice in {folder / tag}.log")
        rows[match[1]] = {"status": match[2], "worst": match[3], "unit": match[4], "limit": match[5],
                          "where": match[6], "spread": match[7] or ""}
    if not rows:
        raise SystemExit(f"run.py: signoff printed no row, see {folder / tag}.log")

    values = {}
    table = out / "spec" / "values.csv"
    if not table.exists():
        raise SystemExit(f"run.py: signoff wrote no {table}")
    with table.open() as handle:
        for entry in csv.DictReader(handle):
            value = float(entry["value"])
            if not math.isfinite(value):
                raise SystemExit(f"run.py: {table} holds {value} for {entry['row']} at {entry['where']}")
            values.setdefault(entry["row"], []).append((entry["where"], value))
    shown = " ".join(command).replace(str(out), f"/tmp/overshoot/{name}/{tag}")
    return {"rc": result.returncode, "rows": rows, "values": values, "command": shown}


def extreme(values, rows, pick=max):
    missing = [row for row in rows if not values.get(row)]
    if missing:
        raise SystemExit(f"run.py: no value of {', '.join(missing)}")
    found = [pair for row in rows for pair in values[row]]
    return pick(found, key=lambda pair: pair[1])


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def devices(netlist, subckt, letter):
    inside, found = False, []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and re.fullmatch(rf"X{letter}\d+_\d+", words[0]):
            found.append((words[0].lower(), words[-3]))
    if not found:
        raise SystemExit(f"run.py: no {letter} device in subcircuit {subckt}")
    return found


def probe(bank, instance, model):
    return f"@m.xdut.{bank}.{instance}.m{model}[id]"


def waveform(name, point, zero_start=False):
    """Reruns the start-up deck of one point with the detector currents written out."""
    source = SCRATCH / name / "states/spec/startup" / point / "restored"
    folder = SCRATCH / name / f"wave_{point}{'_zero' if zero_start else ''}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # an ammeter in series with the kick tile, probes on K, S, R and U
    netlist = (source / "netlist.spice").read_text()
    if netlist.count("XKICK DET VDD mim_tile") != 1:
        raise SystemExit(f"run.py: no single kick tile in {source}")
    netlist = netlist.replace("XKICK DET VDD mim_tile", "XKICK DET KICK mim_tile\nVKICK VDD KICK 0")
    (folder / "netlist.spice").write_text(netlist)
    groups = {letter: [probe(bank, instance, model) for instance, model in devices(netlist, subckt, letter)]
              for letter, bank, subckt in (("K", "xnmos", "ptat_bias_nmos"), ("S", "xnmos", "ptat_bias_nmos"),
                                           ("R", "xnmos", "ptat_bias_nmos"), ("U", "xload", "ptat_bias_load"))}
    probes = [vector for group in groups.values() for vector in group]
    vectors = ["v(vdd)", "v(xdut.det)", "v(xdut.pg)", "v(xdut.pc)", "v(xdut.nb)", "i(vout0)",
               "i(v.xdut.vkick)", *probes]

    deck = (source / "run.sp").read_text()
    tran = "tran 20n 40u 0 20n uic"
    if deck.count(tran) != 1:
        raise SystemExit(f"run.py: {source}/run.sp holds no single {tran!r}")
    deck = deck.replace(tran, f"save all {' '.join(probes)}\n{tran}\nwrdata wave.txt {' '.join(vectors)}")

    # Under uic ngspice starts the transient from the node sets, so PG, PC
    # and NB begin near their on-state values with VDD at 0 V. The zero
    # start holds every node set at 0 V with .ic, which the op ignores.
    if zero_start:
        nodes = sorted(set(re.findall(r"v\((xdut\.\w+)\)=", deck)))
        if not nodes or deck.count(".options method=gear maxord=2") != 1:
            raise SystemExit(f"run.py: {source}/run.sp holds no node set or no single .options line")
        deck = deck.replace(".options method=gear maxord=2",
                            ".ic " + " ".join(f"v({node})=0" for node in nodes) + "\n.options method=gear maxord=2")

    output = spice.ngspice(deck, folder)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))

    rows = []
    for line in (folder / "wave.txt").read_text().splitlines():
        numbers = [float(word) for word in line.split()]
        if len(numbers) != 2 * len(vectors):
            raise SystemExit(f"run.py: {folder}/wave.txt has {len(numbers)} columns, not {2 * len(vectors)}")
        values = numbers[1::2]
        names = ["t", "vdd", "det", "pg", "pc", "nb", "out0", "kick"]
        point = dict(zip(names, [numbers[0], *values[:7]]))
        rest, index = values[7:], 0
        for letter, group in groups.items():
            point[letter] = sum(rest[index:index + len(group)])
            index += len(group)
        rows.append(point)
    if not rows or not math.isclose(rows[-1]["t"], 40e-6, rel_tol=1e-6):
        raise SystemExit(f"run.py: {folder}/wave.txt does not reach the end of the transient")
    return {"rows": rows, "figures": figures, "command": f"ngspice -b run.sp in {folder}"}


def sample(rows, time):
    if not rows or not rows[0]["t"] <= time <= rows[-1]["t"]:
        raise SystemExit(f"run.py: the trace holds no step near {1e6 * time:g} us")
    return min(rows, key=lambda row: abs(row["t"] - time))


def mechanism(wave):
    rows = wave["rows"]
    final = rows[-1]
    on = final["out0"]
    peak = max(rows, key=lambda row: row["out0"])
    early = [row for row in rows if 1e-6 <= row["t"] <= 4e-6]
    if not early:
        raise SystemExit("run.py: the trace holds no step from 1 us to 4 us")
    if "peak_output_pct" not in wave["figures"]:
        raise SystemExit("run.py: the rerun printed no peak_output_pct")
    det_high = max(rows, key=lambda row: row["det"])
    pg_low = min((row for row in rows if row["t"] > 3e-6), key=lambda row: row["pg"])
    pc_low = min((row for row in rows if row["t"] > 3e-6), key=lambda row: row["pc"])
    s_peak = max(rows, key=lambda row: row["S"])
    overtakes = next((row for row in rows if row["t"] > 1e-6 and row["K"] > row["kick"]), None)
    released = next((row for row in rows if row["t"] > det_high["t"] and row["det"] < 0.3), None)
    outside = [row for row in rows if abs(row["out0"] / on - 1) > 0.1]
    return {
        "start_pg":      rows[0]["pg"],
        "start_pc":      rows[0]["pc"],
        "start_nb":      rows[0]["nb"],
        "det_ratio":     sum(row["det"] / row["vdd"] for row in early) / len(early),
        "kick_na":       1e9 * sum(row["kick"] for row in early) / len(early),
        "k_early_na":    1e9 * max(row["K"] for row in early),
        "det_high":      (det_high["det"], 1e6 * det_high["t"]),
        "s_peak":        (1e6 * s_peak["S"], 1e6 * s_peak["t"]),
        "pg_low":        (pg_low["pg"], 1e6 * pg_low["t"]),
        "pc_low":        (pc_low["pc"], 1e6 * pc_low["t"]),
        "overtakes":     (1e6 * overtakes["t"], 1e9 * overtakes["K"], 1e6 * overtakes["out0"]) if overtakes else None,
        "released":      (1e6 * released["t"], 1e6 * released["out0"]) if released else None,
        "peak":          (1e6 * peak["out0"], 1e6 * peak["t"], peak["vdd"] - peak["pg"], peak["nb"],
                          1e9 * peak["K"]),
        "on":            (1e6 * on, final["vdd"] - final["pg"], final["nb"]),
        "settled":       1e6 * outside[-1]["t"] if outside else 0.0,
        "bench_peak":    wave["figures"]["peak_output_pct"],
    }


# ----------------------------------------------------------------------------
# Layout outline
# ----------------------------------------------------------------------------
def outline(name, cell):
    path = SCRATCH / name / "build/gds" / f"{cell}.gds"
    layout = gds.read(path, SystemExit)
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"run.py: {path} holds no cell {cell}")
    box = top.dbbox()
    return box.width(), box.height()


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def number(value, digits=4):
    return f"{value:.{digits}g}"


def states_table(results):
    lines = ["| variant | change | peak % (point) | peak % at 125 C | startup_time us | settling us | "
             "zero_state_escape % | zero_state_end_error % | high_state_escape % | rows |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        values = result["values"]
        peak = extreme(values, ["startup_peak"])
        hot = [value for where, value in values.get("startup_peak", []) if "temp=125" in where]
        if not hot:
            raise SystemExit(f"run.py: {name} has no startup_peak value at 125 C")
        start = extreme(values, ["startup_time", "startup_time_supply"])
        settle = extreme(values, ["startup_settling"])
        escape = extreme(values, ["zero_state_escape", "zero_state_escape_supply"], min)
        landing = extreme(values, ["zero_state_end_error"])
        high = extreme(values, ["high_state_escape"])
        status = "all met" if result["rc"] == 0 else "a row missed"
        lines.append(f"| {name} | {describe(name)} | {number(peak[1])} ({peak[0]}) | "
                     f"{number(min(hot))}-{number(max(hot))} | {number(start[1])} ({start[0]}) | "
                     f"{number(settle[1])} ({settle[0]}) | {number(escape[1])} | {number(landing[1])} | "
                     f"{number(high[1])} | {status} |")
    return lines


def full_table(results):
    names = list(results)
    lines = ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    order = list(dict.fromkeys(row for result in results.values() for row in result["rows"]))
    for row in order:
        first = next(result["rows"][row] for result in results.values() if row in result["rows"])
        cells = []
        for name in names:
            entry = results[name]["rows"].get(row)
            if entry is None:
                raise SystemExit(f"run.py: {name} printed no row {row}")
            if entry["limit"] == "no limit":
                spread = re.search(r"from (\S+) to (\S+)", entry["spread"])
                cells.append(f"{spread[1]} to {spread[2]} {entry['unit']}" if spread else f"{entry['worst']} {entry['unit']}")
            else:
                mark = "" if entry["status"].startswith("met") else f" ({entry['status']})"
                cells.append(f"{number(float(entry['worst']))} {entry['unit']} at {entry['where']}{mark}")
        lines.append(f"| {row} | {first['limit']} | " + " | ".join(cells) + " |")
    return lines


def wave_table(waves):
    names = list(waves)
    found = {name: mechanism(wave) for name, wave in waves.items()}

    def pair(value, unit, second="us"):
        return f"{number(value[0], 3)} {unit} at {number(value[1], 3)} {second}"

    entries = [
        ("PG, PC, NB at the first step (V)", lambda m: " / ".join(number(m[key], 3) for key in ("start_pg", "start_pc", "start_nb"))),
        ("DET / VDD, mean over 1-4 us", lambda m: number(m["det_ratio"], 3)),
        ("kick current into DET, mean over 1-4 us", lambda m: f"{number(m['kick_na'], 3)} nA"),
        ("K current, largest over 1-4 us", lambda m: f"{number(m['k_early_na'], 3)} nA"),
        ("DET highest", lambda m: pair(m["det_high"], "V")),
        ("S current highest", lambda m: pair(m["s_peak"], "uA")),
        ("PG lowest", lambda m: pair(m["pg_low"], "V")),
        ("PC lowest", lambda m: pair(m["pc_low"], "V")),
        ("K current first above the kick", lambda m: (f"{number(m['overtakes'][0], 3)} us, i(out0) "
                                                      f"{number(m['overtakes'][2], 3)} uA") if m["overtakes"] else "never"),
        ("DET back under 0.3 V", lambda m: (f"{number(m['released'][0], 3)} us, i(out0) "
                                            f"{number(m['released'][1], 3)} uA") if m["released"] else "never"),
        ("i(out0) peak", lambda m: f"{number(m['peak'][0], 3)} uA at {number(m['peak'][1], 3)} us"),
        ("VSG of the sources at the peak", lambda m: f"{number(m['peak'][2], 3)} V"),
        ("NB at the peak", lambda m: f"{number(m['peak'][3], 3)} V"),
        ("K current at the peak", lambda m: f"{number(m['peak'][4], 3)} nA"),
        ("i(out0), VSG, NB at 40 us", lambda m: f"{number(m['on'][0], 3)} uA, {number(m['on'][1], 3)} V, "
                                                 f"{number(m['on'][2], 3)} V"),
        ("i(out0) last outside 10 %", lambda m: f"{number(m['settled'], 4)} us"),
        ("peak_output_pct of the rerun", lambda m: m["bench_peak"]),
    ]
    lines = ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for label, make in entries:
        lines.append(f"| {label} | " + " | ".join(make(found[name]) for name in names) + " |")
    return lines


def trace_table(wave, times):
    lines = ["| t us | VDD V | DET V | PG V | PC V | NB V | i(out0) uA | kick nA | K nA | S uA | R uA | U nA |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for time in times:
        row = sample(wave["rows"], time * 1e-6)
        lines.append(f"| {1e6 * row['t']:.2f} | {row['vdd']:.3f} | {row['det']:.3f} | {row['pg']:.3f} | "
                     f"{row['pc']:.3f} | {row['nb']:.3f} | {1e6 * row['out0']:.3f} | {1e9 * row['kick']:.0f} | "
                     f"{1e9 * row['K']:.0f} | {1e6 * row['S']:.3f} | {1e6 * row['R']:.3f} | "
                     f"{1e9 * abs(row['U']):.2f} |")
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="run.py")
    parser.add_argument("variants", nargs="*", default=list(VARIANTS), help="variants to run (default: all)")
    parser.add_argument("--tables", default=str(SCRATCH / "tables.md"), help="file for the tables")
    args = parser.parse_args(argv)
    unknown = [name for name in args.variants if name not in VARIANTS]
    if unknown:
        print(f"run.py: no variant named {', '.join(unknown)}", file=sys.stderr)
        return 2

    source = snapshot()
    out = ["# Start-up overshoot variants\n", f"Commit {source['head']} of {MAIN}.\n"]

    states, full, waves, prepared = {}, {}, {}, {}
    for name in args.variants:
        prepared[name] = prepare(name)
        print(f"{name}: views exit {prepared[name]['views']}", flush=True)
        if prepared[name]["views"] != 0:
            continue
        states[name] = simulate(name, STATE_BENCHES, "states")
        print(f"{name}: states exit {states[name]['rc']}", flush=True)
        if name in FULL_CHECK:
            full[name] = simulate(name, ALL_BENCHES, "full")
            print(f"{name}: full exit {full[name]['rc']}", flush=True)
    for name, point, zero_start in WAVES:
        if name in states:
            waves[(name, point, zero_start)] = waveform(name, point, zero_start)

    # outline of the NMOS bank and of the whole cell
    out += ["## Variants\n", "| variant | change | views exit | NMOS bank um | ptat_bias um |", "|---|---|---|---|---|"]
    for name, entry in prepared.items():
        bank, whole = None, None
        if entry["views"] == 0:
            bank, whole = outline(name, "ptat_bias_nmos"), outline(name, "ptat_bias")
        size = lambda box: f"{box[0]:.2f} x {box[1]:.2f}" if box else "none"
        out.append(f"| {name} | {describe(name)} | {entry['views']} | {size(bank)} | {size(whole)} |")

    out += ["\n## Start-up, zero-state and high-state rows\n", "```"]
    out += [f"{result['command']}    # {name}" for name, result in states.items()]
    out += ["```\n", *states_table(states)]

    # waveforms, grouped by point and start
    for point in (PEAK_POINT, START_POINT):
        for zero_start in (False, True):
            group = {name: wave for (name, where, zero), wave in waves.items() if where == point and zero == zero_start}
            if not group:
                continue
            start = "every node at 0 V" if zero_start else "bench start"
            out += [f"\n## Waveform at {point}, {start}\n", "```"]
            out += [wave["command"] for wave in group.values()]
            out += ["```\n", *wave_table(group)]
            if point == PEAK_POINT and not zero_start:
                for name, wave in group.items():
                    out += [f"\n### Trace of {name}\n",
                            *trace_table(wave, [1, 2, 3, 4, 4.5, 5, 5.5, 6, 6.5, 7, 7.5, 8, 9, 10, 12, 14, 20, 40])]

    if full:
        out += ["\n## Every row\n", "```"]
        out += [f"{result['command']}    # {name}" for name, result in full.items()]
        out += ["```\n", *full_table(full)]
        out += ["", "| variant | signoff exit |", "|---|---|"]
        out += [f"| {name} | {result['rc']} |" for name, result in full.items()]

    text = "\n".join(out) + "\n"
    Path(args.tables).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
