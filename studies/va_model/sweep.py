# ============================================================================
# sweep.py    supply and output sweeps, extracted cell against model
# ============================================================================

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from oshprim import bench, spice, va_model

ROOT     = Path(__file__).resolve().parents[2]
REPORT   = Path(__file__).with_name("report.md")
FOLDER   = ROOT / "build" / "va_sweep"
TOP      = 1.98       # V, where each supply sweep starts
NOMINAL  = 1.8        # V, supply of the output sweeps
HOLDS    = (0.0, 0.6)
STEP     = 0.01
HOLD_PCT = 1.0        # an output holds within this of its value at TOP
SUPPLIES = (1.62, NOMINAL, TOP)
SLOPE_SPAN = (0.6, 1.0)   # V, outputs over which out_slope is read, clear of the knee

# a point of the cell's sweep in the state with PG near VSS, or at a false
# solution, is left out: its supply current leaves the on state's ratio
SECOND_STATE_RATIO = 0.25
CLEAR_OF_KNEE      = 0.6      # V, VDD - IOUT above which the ratio is judged

SUPPLY_POINTS   = (1.3, 1.2, 1.1, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5)
HEADROOM_POINTS = (0.5, 0.4, 0.3, 0.2, 0.1, 0.05, 0.0, -0.05)

NODESETS = """
.nodeset v(xdut.pg)={supply - 0.82} v(xdut.pc)={supply - 1.056 - 0.0009*(temp_c - 27)}
.nodeset v(xdut.e1)={0.665 - 0.00176*(temp_c - 27)} v(xdut.s2)={0.665 - 0.00176*(temp_c - 27)}
.nodeset v(xdut.e2)={0.611 - 0.00196*(temp_c - 27)} v(xdut.nb)={0.465 - 0.00026*(temp_c - 27)}
.nodeset v(xdut.tail)={0.236 - 0.0011*(temp_c - 27)} v(xdut.det)=0 v(xdut.outa)={supply - 0.80}
"""

DECK = """** ptat_bias {title}
.param supply={supply}
xdut vdd 0 out0 out1 out2 out3 ptat_bias
vsup  vdd  0    {{supply}}
vhold hold 0    {hold}
vout0 out0 hold 0
vout1 out1 hold 0
vout2 out2 hold 0
vout3 out3 hold 0
{nodesets}
.options rshunt=1e15

.control
op
dc {source} {start} {stop} {step}
wrdata sweep.txt i(vout0) i(vsup) {probes}
let points = length(v(vdd))
echo "points = $&points"
.endc
.end
"""


# ============================================================================
# Runs
# ============================================================================

def signoff_points(out, jobs):
    """The command, {(temp, vdd): folder} of the supply bench, and the
    folders at TOP, whose headers and netlists the sweeps take."""
    command, folders = va_model.signoff_runs("supply", out, supplies=SUPPLIES, jobs=jobs)
    return command, folders, {temp: folder for (temp, vdd), folder in folders.items() if vdd == TOP}


def decks(probes):
    """{(kind, hold): deck text}, writing the probes beside the currents."""
    found = {}
    for hold in HOLDS:
        found["supply", hold] = DECK.format(title=f"supply sweep, outputs at {hold:g} V", supply=TOP, hold=hold,
                                            nodesets=NODESETS, source="vsup", start=TOP, stop=0.3,
                                            step=-STEP, probes=probes)
    found["output", 0.6] = DECK.format(title="output sweep", supply=NOMINAL, hold=0.6, nodesets=NODESETS,
                                       source="vhold", start=0.6, stop=NOMINAL + 0.1, step=STEP,
                                       probes=probes)
    return found


def sweep(deck, header, netlist, folder, temp, model=None):
    """[(swept voltage, output current, supply current, PG)] in V and A; PG
    is None on the model, which has no such net."""
    if model is None:
        bench.run(bench.with_params(deck, {"temp_c": temp}), header, netlist, folder)
    else:
        va_model.run_model(deck, header, model, folder, temp)
    rows = []
    for line in (folder / "sweep.txt").read_text().splitlines():
        words = [float(word) for word in line.split()]
        rows.append((round(words[0], 4), words[1], -words[3], words[5] if model is None else None))
    return rows


def run_all(folders, osdi, jobs):
    jobs_list = []
    for temp, folder in folders.items():
        header = folder / "header.spice"
        netlist = (folder / "restored" / "netlist.spice").read_text()
        for (kind, hold), deck in decks("v(xdut.pg)").items():
            place = FOLDER / "runs" / f"{kind}_{hold:g}_{temp:g}"
            jobs_list.append(((kind, hold, temp, "cell"), (deck, header, netlist, place / "cell", temp)))
        for (kind, hold), deck in decks("").items():
            place = FOLDER / "runs" / f"{kind}_{hold:g}_{temp:g}"
            jobs_list.append(((kind, hold, temp, "model"), (deck, header, None, place / "model", temp, osdi)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(sweep, *arguments) for key, arguments in jobs_list}
    return {key: future.result() for key, future in futures.items()}


def rerun(folders, points, jobs):
    """[(temp, hold, row)] of single operating points of the cell at points
    [(temp, hold, supply)], each with the node sets at its own supply; a
    point that finds none is not returned."""
    def one(temp, hold, supply):
        folder = folders[temp]
        deck = DECK.format(title=f"operating point, outputs at {hold:g} V", supply=supply, hold=hold,
                           nodesets=NODESETS, source="vsup", start=supply, stop=supply, step=STEP,
                           probes="v(xdut.pg)")
        place = FOLDER / "runs" / f"point_{hold:g}_{temp:g}_{supply:g}"
        try:
            return sweep(deck, folder / "header.spice", (folder / "restored" / "netlist.spice").read_text(),
                         place, temp)[0]
        except bench.BenchError:
            return None

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(point, pool.submit(one, *point)) for point in points]
    return [(temp, hold, future.result()) for (temp, hold, _), future in futures if future.result() is not None]


# ============================================================================
# Reading the sweeps
# ============================================================================

def on_state(rows, reference, hold):
    """The rows with PG within the supply that keep the ratio of supply to
    output current of the reference row. The ratio is judged only where the
    outputs, held at hold, stand clear of their knee."""
    ratio = reference[2] / reference[1]
    kept = []
    for row in rows:
        if not -bench.RAIL_MARGIN <= row[3] <= row[0] + bench.RAIL_MARGIN:
            continue
        if (row[0] - hold >= CLEAR_OF_KNEE and row[1] > 0.005 * reference[1]
                and abs(row[2] / row[1] / ratio - 1) > SECOND_STATE_RATIO):
            continue
        if row[2] > 1.2 * reference[2]:
            continue
        kept.append(row)
    return kept


def continuous(rows, reference):
    """The rows without single points that leave both neighbours, which
    agree with each other, by a tenth of the reference output. The steepest
    fall of the cell is 3 % of its output in a 10 mV step."""
    jump = 0.1 * reference[1]
    kept = rows[:1]
    for before, row, after in zip(rows, rows[1:], rows[2:]):
        if abs(row[1] - before[1]) > jump and abs(row[1] - after[1]) > jump and abs(after[1] - before[1]) < jump:
            continue
        kept.append(row)
    return kept + rows[-1:]


def holding_supply(rows):
    """The lowest supply above which the output stays within HOLD_PCT of its
    value at the top, as text; a range where points are left out below it."""
    top = rows[0][1]
    lowest, below = rows[0][0], None
    for voltage, current, *_ in rows:
        if abs(current / top - 1) * 100 > HOLD_PCT:
            below = voltage
            break
        lowest = voltage
    if below is not None and lowest - below > 1.5 * STEP:
        return f"{below + STEP:.2f} to {lowest:.2f}"
    return f"{lowest:.2f}"


def at(rows, voltage):
    found = [row for row in rows if abs(row[0] - voltage) < STEP / 2]
    return found[0] if found else None


def compliance_headroom(rows):
    """VDD less the output voltage where the output falls HOLD_PCT below its value at 0.6 V, interpolated."""
    first = rows[0][1]
    for (low, current_low, *_), (high, current_high, *_) in zip(rows, rows[1:]):
        ratio_low, ratio_high = current_low / first, current_high / first
        limit = 1 - HOLD_PCT / 100
        if ratio_low >= limit > ratio_high:
            return NOMINAL - (low + (high - low) * (ratio_low - limit) / (ratio_low - ratio_high))
    raise SystemExit("sweep.py: no output fell 1 % in the output sweep")


# ============================================================================
# Fits of the model's supply and knee parameters
# ============================================================================

DROP = ("drop_vt", "drop_vt_tc", "drop_vov", "drop_vov_tc", "drop_n", "drop_knee")
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
FIT_RANGE = (0.003, 0.9995)     # output over its value at the top of the sweep


def hold(values, temp, supply):
    """The supply limit of va/ptat_bias.va, for the fit."""
    vt, vt_tc, vov, vov_tc, slope, knee = values
    thermal = 2 * slope * BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    threshold = vt + vt_tc * (temp - 27)
    overdrive = max(vov + vov_tc * (temp - 27), 0.02)
    soft = max(supply - threshold, 0) + thermal * math.log(1 + math.exp(-abs(supply - threshold) / thermal))
    drive = (soft / overdrive) ** 2
    return drive / (1 + drive ** knee) ** (1 / knee)


def minimise(cost, start, steps, rounds=3000):
    """Nelder-Mead simplex from start, with first steps of the given sizes."""
    size = len(start)
    simplex = [list(start)] + [[value + (steps[index] if index == column else 0) for index, value in enumerate(start)]
                               for column in range(size)]
    values = [cost(point) for point in simplex]
    for _ in range(rounds):
        order = sorted(range(size + 1), key=values.__getitem__)
        simplex, values = [simplex[index] for index in order], [values[index] for index in order]
        centre = [sum(point[index] for point in simplex[:-1]) / size for index in range(size)]
        moved = lambda factor: [centre[index] + factor * (simplex[-1][index] - centre[index]) for index in range(size)]
        reflected = moved(-1)
        value = cost(reflected)
        if value < values[0]:
            expanded = moved(-2)
            expanded_value = cost(expanded)
            simplex[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = moved(0.5)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                simplex = [simplex[0]] + [[best + (point - best) / 2 for best, point in zip(simplex[0], other)]
                                          for other in simplex[1:]]
                values = [values[0]] + [cost(point) for point in simplex[1:]]
    return simplex[values.index(min(values))]


def fit_drop(sweeps, start):
    """drop_* parameters by least squares over {temp: rows} of the cell's
    supply sweeps with outputs at 0 V, in log and in linear measure."""
    points = [(temp, row[0], row[1] / rows[0][1]) for temp, rows in sweeps.items() for row in rows
              if FIT_RANGE[0] < row[1] / rows[0][1] < FIT_RANGE[1]]

    def cost(values):
        if values[2] <= 0.05 or values[4] <= 0.3 or values[5] <= 1:
            return math.inf
        return sum(math.log(hold(values, temp, supply) / ratio) ** 2
                   + ((hold(values, temp, supply) - ratio) / 0.01) ** 2 for temp, supply, ratio in points)

    return dict(zip(DROP, minimise(cost, start, [0.02, 3e-4, 0.02, 2e-4, 0.2, 1.0])))


def measured(points, knee_rows):
    """i0, quiescent, line, out_slope and quiescent_line of the cell at 27 C,
    from the supply bench at three supplies and the output sweep."""
    figures = {vdd: va_model.cell_figures(folder, (va_model.OUTPUT_FIGURE,))
               for (temp, vdd), folder in points.items() if temp == 27.0}
    output = {vdd: sum(each[va_model.OUTPUT_FIGURE]) / va_model.OUTPUTS for vdd, each in figures.items()}
    inner = {vdd: each[va_model.SUPPLY_FIGURE] - va_model.OUTPUTS * output[vdd] for vdd, each in figures.items()}
    low, high = SUPPLIES[0], SUPPLIES[-1]

    near, far = (at(knee_rows, voltage)[1] for voltage in SLOPE_SPAN)
    out_slope = (near - far) / near / (SLOPE_SPAN[1] - SLOPE_SPAN[0])
    return {
        "i0":             output[NOMINAL] * 1e-6,
        "quiescent":      inner[NOMINAL] / output[NOMINAL],
        "line":           (output[high] - output[low]) / output[NOMINAL] / (high - low) - out_slope,
        "out_slope":      out_slope,
        "quiescent_line": (inner[high] - inner[low]) / inner[NOMINAL] / (high - low),
    }


def fit_headroom(headrooms):
    """headroom at 27 C and its slope by least squares through that point."""
    middle = headrooms[27.0]
    slope = (sum((temp - 27) * (value - middle) for temp, value in headrooms.items())
             / sum((temp - 27) ** 2 for temp in headrooms))
    return {"headroom": middle, "headroom_tc": slope}


# ============================================================================
# Report
# ============================================================================

def ratio_table(heading, points, sweeps, voltage_of=lambda point: point):
    """Markdown rows of each sweep's output at the points over its first
    value, cell / model, a column for each temperature of sweeps."""
    temps = sorted(sweeps)
    lines = [f"| {heading} | " + " | ".join(f"{temp:g} C" for temp in temps) + " |",
             "|---|" + "---|" * len(temps)]
    for point in points:
        cells = []
        for temp in temps:
            cell, model = sweeps[temp]
            measured, modelled = at(cell, voltage_of(point)), at(model, voltage_of(point))
            cells.append("left out" if measured is None else
                         f"{measured[1] / cell[0][1]:.4f} / {modelled[1] / model[0][1]:.4f}")
        lines.append(f"| {point:g} | " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Sweeps of the extracted ptat_bias and its model.")
    parser.add_argument("-j", dest="jobs", type=int, default=2)
    arguments = parser.parse_args()

    osdi = va_model.compile_model(va_model.SOURCE, FOLDER / "ptat_bias.osdi")
    command, points, folders = signoff_points(FOLDER / "signoff", arguments.jobs)
    runs = run_all(folders, osdi, arguments.jobs)
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
    temps = sorted(folders)

    # points that the sweep left at a false solution are run again alone
    cell, model, dropped = {}, {}, {}
    for temp in temps:
        for hold in HOLDS:
            rows = runs["supply", hold, temp, "cell"]
            cell[temp, hold] = on_state(rows, rows[0], hold)
            model[temp, hold] = runs["supply", hold, temp, "model"]
    again = [(temp, hold, row[0]) for (temp, hold), kept in cell.items()
             for row in runs["supply", hold, temp, "cell"] if row not in kept]
    for temp, hold, row in rerun(folders, again, arguments.jobs):
        cell[temp, hold] += on_state([row], runs["supply", hold, temp, "cell"][0], hold)
    for (temp, hold), kept in cell.items():
        rows = runs["supply", hold, temp, "cell"]
        kept = continuous(sorted(kept, key=lambda row: -row[0]), rows[0])
        dropped[temp, hold] = [row[0] for row in rows if row[0] not in {each[0] for each in kept}]
        cell[temp, hold] = kept

    lines = [
        "# ptat_bias model at low supply and at its output knee",
        "",
        "This page is written by `studies/va_model/sweep.py` and is replaced on every run. It compares "
        "`va/ptat_bias.va` with the extracted cell where the cell leaves its nominal range, which the "
        "comparison of `tests/test_va_model.py` does not reach.",
        "",
        "## 1. Runs",
        "",
        "The supply bench figures, headers and restored netlists come from the run below, on commit "
        f"{revision or 'unknown'}. Each sweep is a DC sweep of ngspice on that netlist, with the node sets of "
        "the benches, ngspice's default tolerances and a 1e15 ohm shunt on every node (rshunt), and the same "
        "deck without node sets on the model. At the compliance bench's tolerances (reltol 1e-5) sweeps of "
        "this kind at -40 C and 27 C fell back on transient operating points, which the project does not "
        "trust, while the default tolerances judge a 1 % point to 0.1 %. Without the shunt the sweep at 27 C "
        "with outputs at 0 V stopped on an overflow of the kit's xhigh_po body expression during gmin "
        "stepping.",
        "",
        f"    {command}",
        "",
        f"The supply sweeps run from {TOP} V down to 0.3 V in {STEP * 1000:g} mV steps with every output held at "
        f"0 V or at 0.6 V. The output sweep holds VDD at {NOMINAL} V and moves the four outputs together from "
        f"0.6 V to {NOMINAL + 0.1:g} V. A point of the cell's supply sweep with PG outside the supply, or whose "
        f"supply current leaves the ratio to the output current that it has at {TOP} V by more than "
        f"{SECOND_STATE_RATIO:.0%} while the outputs have {CLEAR_OF_KNEE:g} V of headroom, or exceeds its "
        f"value at {TOP} V by a fifth, lies in the state with PG near "
        "VSS or at a false solution of the sweep. Such a point is run again as a single operating point with "
        "the node sets at its own supply, and left out when that is false too. A single point whose output "
        "leaves both its neighbours by a tenth of the output at the top, such as a point in the all-off state, "
        "is left out as well.",
        "",
        "## 2. Supply where the cell holds",
        "",
        f"The table gives the lowest supply above which output 0 stays within {HOLD_PCT:g} % of its current at "
        f"{TOP} V, and the points left out of the cell's sweep after their second run.",
        "",
        "| temperature (C) | outputs at (V) | cell (V) | model (V) | cell points left out (V) |",
        "|---|---|---|---|---|",
    ]
    for temp in temps:
        for hold in HOLDS:
            left = ", ".join(f"{value:g}" for value in dropped[temp, hold]) or "none"
            lines.append(f"| {temp:g} | {hold:g} | {holding_supply(cell[temp, hold])} | "
                         f"{holding_supply(model[temp, hold])} | {left} |")

    lines += [
        "",
        "## 3. Output current below that supply",
        "",
        f"The table gives output 0 over its value at {TOP} V, outputs at 0 V, cell / model.",
        "",
        *ratio_table("VDD (V)", SUPPLY_POINTS, {temp: (cell[temp, 0.0], model[temp, 0.0]) for temp in temps}),
        "",
        "## 4. Output knee",
        "",
        f"The table gives output 0 over its value at 0.6 V against the headroom VDD - IOUT at {NOMINAL} V, "
        "cell / model. Above VDD the output takes current back into the cell.",
        "",
        *ratio_table("headroom (V)", HEADROOM_POINTS,
                     {temp: (runs["output", 0.6, temp, "cell"], runs["output", 0.6, temp, "model"])
                      for temp in temps}, lambda headroom: round(NOMINAL - headroom, 4)),
    ]

    headrooms = {temp: compliance_headroom(runs["output", 0.6, temp, "cell"]) for temp in temps}
    lines += [
        "",
        f"The headroom at which the output falls {HOLD_PCT:g} %, interpolated between sweep points, is given below.",
        "",
        "| temperature (C) | cell (V) | model (V) |",
        "|---|---|---|",
        *(f"| {temp:g} | {headrooms[temp]:.3f} | {compliance_headroom(runs['output', 0.6, temp, 'model']):.3f} |"
          for temp in temps),
    ]

    carried = va_model.parameters(va_model.SOURCE.read_text())
    fitted = measured(points, runs["output", 0.6, 27.0, "cell"])
    fitted.update(fit_drop({temp: cell[temp, 0.0] for temp in temps}, [carried[name] for name in DROP]))
    fitted.update(fit_headroom(headrooms))
    lines += [
        "",
        "## 5. Parameters taken from the cell",
        "",
        f"i0 is the mean of the four outputs at 27 C and {NOMINAL} V in the supply bench, and quiescent the rest "
        "of the supply current over it. quiescent_line is the change of that rest from "
        f"{SUPPLIES[0]} V to {SUPPLIES[-1]} V over its value at {NOMINAL} V and per volt. out_slope is the fall "
        f"of output 0 from {SLOPE_SPAN[0]:g} V to {SLOPE_SPAN[1]:g} V in the output sweep at 27 C, and line the "
        "change of the outputs over the same supply span less out_slope.",
        "",
        "The drop parameters are fitted by least squares, in log and linear measure, to the cell's supply "
        f"sweeps with outputs at 0 V where output 0 lies between {FIT_RANGE[0]:g} and {FIT_RANGE[1]:g} of its "
        "value at the top, at all three temperatures at once. The headroom is the cell's at 27 C, and its slope "
        "a least-squares line through that point.",
        "",
        "The table gives the value of this run and the value that `va/ptat_bias.va` carries.",
        "",
        "| parameter | this run | model |",
        "|---|---|---|",
        *(f"| {name} | {value:.4g} | {carried[name]:.4g} |" for name, value in fitted.items()),
        "",
    ]
    REPORT.write_text("\n".join(lines))
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    sys.exit(main())
