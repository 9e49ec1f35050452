# ============================================================================
# datasheet.py    plots of the ptat_bias datasheet from one signoff run
# ============================================================================

import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

SOFTWARE = "oshprim/datasheet.py"

# ----------------------------------------------------------------------------
# Rows and files of the run
# ----------------------------------------------------------------------------
TEMPERATURE_ROW = "output_current_temperature"
SUPPLY_ROW      = "output_current_supply"
CURRENT_FIGURE  = "output_current_ua"
CURRENT_BENCH   = "supply"

STARTUP_ROWS    = ("startup_time", "startup_time_supply")
STARTUP_FIGURE  = "startup_time_us"
STARTUP_BENCH   = "startup"
WAVEFORM        = "startup_wave.txt"
WAVE_COLUMNS    = ("time", "v(vdd)", "i(vout0)", "i(vout1)", "i(vout2)", "i(vout3)",
                   "on_state0", "on_state1", "on_state2", "on_state3")
RISE_SHARE      = 0.9
BELOW_ZERO      = 0.4      # share of the on state drawn under zero

OUTPUTS         = 4
MISMATCH_ROWS   = tuple(f"output{index}_mismatch" for index in range(OUTPUTS))
MISMATCH_BENCH  = "mismatch"
MISMATCH_LIMIT  = 3.0      # %, the locked rows

VALUE_COLUMNS   = ["row", "where", "value", "unit", "netlist"]
CORNER_ORDER    = ("tt", "ss", "ff")

# ----------------------------------------------------------------------------
# Agreement with the run's values.csv
# ----------------------------------------------------------------------------
# command.log holds six digits, and values.csv the same numbers or a
# statistic of them, so anything looser than this is another run.
VALUE_TOLERANCE = 1e-5
# The 90 % time is recomputed on the waveform file, whose time points are
# those of the deck; the printed figure carries six digits.
TIME_TOLERANCE  = 1e-3     # us

# ----------------------------------------------------------------------------
# Image
# ----------------------------------------------------------------------------
FIGURE_SIZE = (6.4, 3.8)   # in
DPI         = 100
COLOURS     = {"tt": "#1f5fb4", "ss": "#c03020", "ff": "#208040"}
OUTPUT_COLOURS = ("#1f5fb4", "#c03020", "#208040", "#9a5fb0")

_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
_WHERE  = re.compile(r"^(?P<corner>[a-z]+)(?P<items>(?: [a-z_]+=[-+.\w]+)*)"
                     r"(?:, (?P<statistic>\S+) of (?P<samples>\d+) samples)?$")


class DatasheetError(Exception):
    """The run cannot give the figure that was asked for."""


# ============================================================================
# The run's files
# ============================================================================

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float


@dataclass(frozen=True)
class Point:
    corner: str
    items: tuple           # (name, text) pairs, in the order printed
    samples: int = 0

    def get(self, name):
        for key, text in self.items:
            if key == name:
                return float(text)
        raise DatasheetError(f"point {self.label} has no {name}")

    @property
    def label(self):
        return " ".join([self.corner, *(f"{key}={text}" for key, text in self.items)])

    def folders(self, spec, bench):
        """Run folders of this point; one for each sample of a sampled row."""
        name = "_".join([self.corner, *(f"{key}_{text}" for key, text in self.items)])
        if not self.samples:
            return [spec / bench / name]
        return [spec / bench / f"{name}_sample_{index}" for index in range(1, self.samples + 1)]


def parse_where(where):
    match = _WHERE.match(where)
    if not match:
        raise DatasheetError(f"values.csv: point {where!r} cannot be read")
    items = tuple(tuple(item.split("=", 1)) for item in match["items"].split())
    return Point(match["corner"], items, int(match["samples"] or 0))


def read_value_file(path):
    """Every line of a values.csv that signoff wrote, as a Value."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: the first line is not {','.join(VALUE_COLUMNS)}")
        for number, line in enumerate(reader, 2):
            if len(line) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path} line {number} cannot be read: {','.join(line)}")
            try:
                value = float(line[2])
            except ValueError:
                raise DatasheetError(f"{path} line {number}: {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: {line[0]} is {line[2]}")
            values.append(Value(line[0], line[1], value))
    return values


def read_values(spec):
    return read_value_file(spec / "values.csv")


def row_points(values, row):
    """{where: [values]} of one row, in the order of values.csv."""
    points = {}
    for value in values:
        if value.row == row:
            points.setdefault(value.where, []).append(value.value)
    if not points:
        raise DatasheetError(f"values.csv holds no row {row}")
    return points


def read_figures(folder):
    """{name: [values]} that one run printed into its command.log."""
    path = folder / "command.log"
    if not folder.is_dir():
        raise DatasheetError(f"run folder {folder} is missing")
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = _FIGURE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path} line {number} cannot be read: {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {match[1]} is {match[2]}")
        figures.setdefault(match[1], []).append(value)
    if not figures:
        raise DatasheetError(f"{path} holds no figures")
    return figures


def figure(figures, name, folder, count=1):
    values = figures.get(name, [])
    if len(values) != count:
        raise DatasheetError(f"{folder / 'command.log'} prints {name} {len(values)} times, not {count}")
    return values


def close(first, second, tolerance=VALUE_TOLERANCE):
    return math.isclose(first, second, rel_tol=tolerance, abs_tol=1e-12)


# ============================================================================
# Output current over temperature and supply
# ============================================================================

def current_curves(spec, values, row, variable):
    """{corner: [(x, [four currents])]} of a stretch row of the supply bench,
    each point read from its folder and held to values.csv."""
    curves = {}
    for where, listed in row_points(values, row).items():
        point = parse_where(where)
        folder = point.folders(spec, CURRENT_BENCH)[0]
        currents = figure(read_figures(folder), CURRENT_FIGURE, folder, OUTPUTS)
        if len(listed) != OUTPUTS or not all(map(close, sorted(currents), sorted(listed))):
            raise DatasheetError(f"{folder}: {CURRENT_FIGURE} {currents} is not what values.csv "
                                 f"holds for {row} at {where}: {listed}")
        curves.setdefault(point.corner, []).append((point.get(variable), currents))
    for corner, points in curves.items():
        if len(points) < 2:
            raise DatasheetError(f"{row} has {len(points)} point at {corner}, too few for a curve")
        points.sort(key=lambda item: item[0])
    return dict(sorted(curves.items(), key=lambda item: _corner_rank(item[0])))


def _corner_rank(corner):
    return CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)


# ============================================================================
# Start-up
# ============================================================================

@dataclass(frozen=True)
class Waveform:
    time: list
    supply: list
    outputs: list          # four lists of A
    on_states: list        # four A


def slowest_startup(values):
    """(where, us) of the point with the longest time to 90 %."""
    found = None
    for row in STARTUP_ROWS:
        for where, listed in row_points(values, row).items():
            if len(listed) != 1:
                raise DatasheetError(f"values.csv holds {len(listed)} values of {row} at {where}")
            if found is None or listed[0] > found[1]:
                found = (where, listed[0])
    return found


def read_waveform(path):
    if not path.is_file():
        raise DatasheetError(f"waveform file {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != WAVE_COLUMNS:
        raise DatasheetError(f"{path}: the first line is not the columns {' '.join(WAVE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(WAVE_COLUMNS) or not all(map(math.isfinite, row)):
            raise DatasheetError(f"{path} line {number} cannot be read: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds {len(rows)} time points")
    columns = list(zip(*rows))
    on_states = [columns[6 + index][0] for index in range(OUTPUTS)]
    if any(state <= 0 for state in on_states):
        raise DatasheetError(f"{path}: an on-state current is not positive: {on_states}")
    return Waveform(list(columns[0]), list(columns[1]), [list(columns[2 + index]) for index in range(OUTPUTS)],
                    on_states)


def rise_time(wave, share=RISE_SHARE):
    """Time in s after which every output holds share of its on-state current,
    as the startup deck reads it: the point after the last one below, or the
    end of the window when the last point is below."""
    worst = 0.0
    for current, on_state in zip(wave.outputs, wave.on_states):
        below = [index for index, value in enumerate(current) if value < share * on_state]
        if not below:
            reached = wave.time[0]
        elif below[-1] == len(current) - 1:
            reached = wave.time[-1]
        else:
            reached = wave.time[below[-1] + 1]
        worst = max(worst, reached)
    return worst


def startup_wave(spec, values):
    """(point, printed us, waveform) of the slowest start-up of the run."""
    where, printed = slowest_startup(values)
    point = parse_where(where)
    folder = point.folders(spec, STARTUP_BENCH)[0]
    logged = figure(read_figures(folder), STARTUP_FIGURE, folder)[0]
    if not close(logged, printed):
        raise DatasheetError(f"{folder}: {STARTUP_FIGURE} = {logged:g}, values.csv holds {printed:g}")
    wave = read_waveform(folder / "restored" / WAVEFORM)
    found = 1e6 * rise_time(wave)
    if abs(found - printed) > TIME_TOLERANCE:
        raise DatasheetError(f"{folder}: the waveform reaches {100 * RISE_SHARE:g} % at {found:.4f} us, "
                             f"the run printed {printed:g} us")
    return point, printed, wave


# ============================================================================
# Mismatch
# ============================================================================

def spread(samples):
    """(mean - 3 sigma, mean + 3 sigma) with the sample sigma, as signoff gives it."""
    mean = statistics.mean(samples)
    sigma = statistics.stdev(samples)
    return mean - 3 * sigma, mean + 3 * sigma


def worst_mismatch(values):
    """where of the mismatch point whose mean +- 3 sigma lies furthest from 0."""
    found = None
    for row in MISMATCH_ROWS:
        for where, listed in row_points(values, row).items():
            for value in listed:
                if found is None or abs(value) > found[1]:
                    found = (where, abs(value))
    return found[0]


def mismatch_samples(spec, values):
    """(point, [deviations of each output]) at the worst mismatch point, each
    output's mean +- 3 sigma held to the pair of values.csv."""
    where = worst_mismatch(values)
    point = parse_where(where)
    if point.samples < 2:
        raise DatasheetError(f"values.csv point {where!r} names no samples")
    deviations = [[] for _ in range(OUTPUTS)]
    for folder in point.folders(spec, MISMATCH_BENCH):
        figures = read_figures(folder)
        for index in range(OUTPUTS):
            deviations[index] += figure(figures, f"output{index}_deviation_pct", folder)
    for index, row in enumerate(MISMATCH_ROWS):
        listed = row_points(values, row).get(where)
        if listed is None or len(listed) != 2:
            raise DatasheetError(f"values.csv holds no mean +- 3 sigma pair of {row} at {where}")
        found = spread(deviations[index])
        if not all(map(close, found, sorted(listed))):
            raise DatasheetError(f"{row} at {where}: the samples give {found[0]:.6g} to {found[1]:.6g} %, "
                                 f"values.csv holds {sorted(listed)}")
    return point, deviations


# ============================================================================
# Plots
# ============================================================================

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _figure(pyplot, run):
    plot = pyplot.figure(figsize=FIGURE_SIZE, dpi=DPI)
    plot.text(0.01, 0.01, f"{run}, drawn by {SOFTWARE}", fontsize=6.5, color="#505050")
    return plot


def _save(pyplot, plot, path, title, run):
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    plot.savefig(path, dpi=DPI, metadata={"Title": title, "Software": SOFTWARE,
                                          "Source": run, "Description": f"generated by {SOFTWARE} from {run}"})
    pyplot.close(plot)


def _mean(currents):
    return sum(currents) / len(currents)


def plot_curves(pyplot, curves, path, run, xlabel, title):
    plot = _figure(pyplot, run)
    axes = plot.add_subplot()
    for corner, points in curves.items():
        axes.plot([x for x, _ in points], [_mean(currents) for _, currents in points], marker="o",
                  markersize=3.5, color=COLOURS.get(corner), label=corner)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("output current (uA)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="#dddddd")
    axes.legend(title="corner", fontsize=8, title_fontsize=8)
    _save(pyplot, plot, path, title, run)


def plot_startup(pyplot, point, printed, wave, path, run):
    plot = _figure(pyplot, run)
    axes = plot.add_subplot()
    time = [1e6 * value for value in wave.time]
    for index, current in enumerate(wave.outputs):
        axes.plot(time, [1e6 * value for value in current], color=OUTPUT_COLOURS[index], linewidth=1,
                  label=f"IOUT{index}")
    low = min(wave.on_states)
    axes.axhline(1e6 * RISE_SHARE * low, color="#808080", linestyle=":", linewidth=1)
    axes.axvline(printed, color="#808080", linestyle="--", linewidth=1)
    axes.annotate(f"90 % at {printed:.2f} us", (printed, 1e6 * RISE_SHARE * low), xytext=(6, -14),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output current (uA)")
    axes.grid(True, color="#dddddd")

    # While VDD is still under the held 0.6 V the outputs' drain junctions
    # conduct into the cell; that spike would flatten the rise, so it is
    # left off the scale and its lowest value written on the plot.
    highest = max(max(current) for current in wave.outputs)
    bottom = -BELOW_ZERO * 1e6 * max(wave.on_states)
    axes.set_ylim(bottom, 1.1e6 * highest)
    lowest = min(min(current) for current in wave.outputs)
    if 1e6 * lowest < bottom:
        index = min(range(OUTPUTS), key=lambda output: min(wave.outputs[output]))
        at = 1e6 * wave.time[wave.outputs[index].index(lowest)]
        axes.text(0.98, 0.04, f"off the scale: lowest {1e6 * lowest:.1f} uA at {at:.2f} us",
                  transform=axes.transAxes, ha="right", fontsize=7, color="#505050")

    supply = axes.twinx()
    supply.plot(time, wave.supply, color="#404040", linestyle="--", linewidth=0.8, label="VDD")
    supply.set_ylabel("VDD (V)")
    supply.set_ylim(0, 1.1 * max(wave.supply))

    lines = axes.get_legend_handles_labels()
    extra = supply.get_legend_handles_labels()
    axes.legend(lines[0] + extra[0], lines[1] + extra[1], fontsize=8, loc="center right")
    title = f"Start-up on a 10 us VDD ramp, slowest point: {_describe(point)}"
    axes.set_title(title, fontsize=10)
    _save(pyplot, plot, path, title, run)


def plot_mismatch(pyplot, point, deviations, path, run):
    plot = _figure(pyplot, run)
    axes = plot.add_subplot()
    everything = [value for output in deviations for value in output]
    edge = max(MISMATCH_LIMIT, max(map(abs, everything))) * 1.05
    bins = [-edge + 2 * edge * index / 40 for index in range(41)]
    for index, output in enumerate(deviations):
        low, high = spread(output)
        axes.hist(output, bins=bins, histtype="step", color=OUTPUT_COLOURS[index], linewidth=1.2,
                  label=f"IOUT{index}: {low:+.2f} to {high:+.2f} %")
    for limit in (-MISMATCH_LIMIT, MISMATCH_LIMIT):
        axes.axvline(limit, color="#808080", linestyle="--", linewidth=1)
    axes.set_xlabel("deviation from the mean of the four outputs (%)")
    axes.set_ylabel(f"samples (of {point.samples})")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(title="mean +- 3 sigma", fontsize=7, title_fontsize=7, loc="upper left")
    title = f"Output mismatch, {point.samples} samples at {_describe(point)}"
    axes.set_title(title, fontsize=10)
    _save(pyplot, plot, path, title, run)


def _describe(point):
    words = [point.corner]
    for key, text in point.items:
        if key == "temp":
            words.append(f"{text} C")
        elif key == "vdd":
            words.append(f"{text} V")
        else:
            words.append(f"{key} {text}")
    if not any(key == "vdd" for key, _ in point.items):
        words.append("1.8 V")
    return ", ".join(words)


# ============================================================================
# Command line
# ============================================================================

PLOTS = ("ptat_bias_temperature.png", "ptat_bias_supply.png", "ptat_bias_startup.png", "ptat_bias_mismatch.png")


def build(folder, run, out):
    """Reads every figure first, so that no plot is written from a run that
    cannot give them all. Returns the lines of the summary."""
    if not run.strip():
        raise DatasheetError("the run must be named")
    spec = Path(folder) / "spec"
    values = read_values(spec)

    temperature = current_curves(spec, values, TEMPERATURE_ROW, "temp")
    supply = current_curves(spec, values, SUPPLY_ROW, "vdd")
    point, printed, wave = startup_wave(spec, values)
    worst, deviations = mismatch_samples(spec, values)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pyplot = _pyplot()
    plot_curves(pyplot, temperature, out / PLOTS[0], run, "temperature (C)",
                "Output current over temperature, VDD 1.8 V")
    plot_curves(pyplot, supply, out / PLOTS[1], run, "VDD (V)", "Output current over supply, 27 C")
    plot_startup(pyplot, point, printed, wave, out / PLOTS[2], run)
    plot_mismatch(pyplot, worst, deviations, out / PLOTS[3], run)

    summary = [f"slowest start-up: {point.label}, {printed:g} us to 90 %",
               f"mismatch histogram: {worst.label}, {worst.samples} samples"]
    for index, output in enumerate(deviations):
        low, high = spread(output)
        summary.append(f"  IOUT{index}: {low:.4f} to {high:.4f} %")
    for name, curves in (("temperature", temperature), ("supply", supply)):
        for corner, points in curves.items():
            summary.append(f"{name} {corner}: " + ", ".join(f"{x:g} {_mean(currents):.5f}" for x, currents in points))
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oshprim.datasheet",
                                     description="Draw the datasheet plots of ptat_bias from one signoff run.")
    parser.add_argument("folder", help="the run's folder, build/signoff/ptat_bias")
    parser.add_argument("--run", required=True, help="the run's name, printed on every plot")
    parser.add_argument("--out", required=True, help="folder of the PNG files")
    arguments = parser.parse_args(argv)
    try:
        summary = build(arguments.folder, arguments.run, arguments.out)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for line in summary:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
