# ============================================================================
# gather.py    worst figure of each row at each corner
# ============================================================================

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from oshprim import datasheet

ROOT    = Path(__file__).resolve().parents[2]
CONFIG  = "studies/crossings/ptat_bias-crossings.toml"
BASE    = ("tt", "ss", "ff")      # the locked corners, left out of the worst points
LAYOUT_FIGURES = (".area_um2", ".width_um", ".height_um")


class GatherError(Exception):
    """An input that gives no figure to trust."""


@dataclass(frozen=True)
class Row:
    name:   str
    low:    float | None
    high:   float | None
    unit:   str
    layout: bool            # a figure of the drawn cell, which no corner bears on


@dataclass(frozen=True)
class Value:
    row:    str
    corner: str
    point:  str
    value:  float


# ============================================================================
# Inputs
# ============================================================================

def _tables(path, root, seen=()):
    """The TOML tables of a configuration and of every file it includes."""
    path = Path(path)
    if path in seen:
        raise GatherError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GatherError(f"{path}: {error}") from None
    included = table.get("include", [])
    tables = []
    for name in [included] if isinstance(included, str) else included:
        tables += _tables(root / name, root, (*seen, path))
    return tables + [table]


def read_config(path, root=ROOT):
    """{corner: (temp, vdd)} in order and every row, from a configuration and its includes."""
    corners, rows = {}, {}
    for table in _tables(path, root):
        for corner in table.get("corner", []):
            if corner.get("name") in corners or not {"name", "temp", "vdd"} <= set(corner):
                raise GatherError(f"corner {corner.get('name')!r} is given twice or lacks its temp or vdd")
            corners[corner["name"]] = (corner["temp"], corner["vdd"])
        for spec in table.get("spec", []):
            if spec.get("name") in rows or not {"name", "figure"} <= set(spec):
                raise GatherError(f"row {spec.get('name')!r} is given twice or lacks its figure")
            layout = spec["figure"].endswith(LAYOUT_FIGURES)
            rows[spec["name"]] = Row(spec["name"], spec.get("min"), spec.get("max"), spec.get("unit", ""), layout)
    if not corners:
        raise GatherError(f"{path} and its includes give no corner")
    return corners, rows


def read_values(path, corners, rows):
    """Every value of values.csv that signoff wrote, with its corner and point."""
    try:
        found = datasheet.read_value_file(path)
    except datasheet.DatasheetError as error:
        raise GatherError(str(error)) from None
    values = []
    for number, line in enumerate(found, 2):
        where = line.where.split(",")[0].split()
        if line.row not in rows:
            raise GatherError(f"{path} line {number}: no row {line.row} in the configuration")
        if rows[line.row].layout:
            where = ["", *where]
        elif not where or where[0] not in corners:
            raise GatherError(f"{path} line {number}: {line.where!r} names no corner of the configuration")
        values.append(Value(line.row, where[0], " ".join(where[1:]), line.value))
    if not values:
        raise GatherError(f"{path} holds no value")
    return values


# ============================================================================
# Worst figures
# ============================================================================

def margin(row, value):
    """Distance to the nearer limit, negative past it; None for a row without one."""
    ends = [value - row.low] if row.low is not None else []
    ends += [row.high - value] if row.high is not None else []
    return min(ends) if ends else None


def worst(row, values):
    """The value of least margin; for a row without a limit, the least and the greatest."""
    if not values:
        raise GatherError(f"no value of row {row.name}")
    if row.low is None and row.high is None:
        return min(values, key=lambda item: item.value), max(values, key=lambda item: item.value)
    return (min(values, key=lambda item: margin(row, item.value)),)


def point(value, corners):
    """temp=-40 vdd=1.62 as -40 C, 1.62 V, with the corner's own where none is given."""
    temp, vdd = corners[value.corner]
    parts = dict(part.split("=", 1) for part in value.point.split() if "=" in part)
    return f"{float(parts.get('temp', temp)):g} C, {float(parts.get('vdd', vdd)):g} V"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f"at least {row.low:g}"
    if row.high is not None:
        return f"at most {row.high:g}"
    return "none"


def status(row, found):
    if row.low is None and row.high is None:
        return "measured"
    return "missed" if margin(row, found[0].value) < 0 else "met"


def figures(found):
    return " to ".join(f"{item.value:.4g}" for item in found)


def cell(row, found):
    return figures(found) + (" (missed)" if status(row, found) == "missed" else "")


# ============================================================================
# Tables
# ============================================================================

def tables(corners, rows, values):
    """Markdown table of each row's worst figure at each corner."""
    present = [corner for corner in corners if any(item.corner == corner for item in values)]
    lines = ["| row | unit | limit | " + " | ".join(present) + " |",
             "|---|---|---|" + "---|" * len(present)]
    for name, row in rows.items():
        mine = [item for item in values if item.row == name]
        if not mine or row.layout:
            continue
        cells = []
        for corner in present:
            there = [item for item in mine if item.corner == corner]
            cells.append(cell(row, worst(row, there)) if there else "")
        lines.append(f"| {name} | {row.unit} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def worst_points(rows, values, corners, crossings):
    """Markdown table of each row's worst figure over the crossings, with its point."""
    lines = ["| row | unit | limit | worst | corner and point | status |", "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        mine = [item for item in values if item.row == name and (item.corner in crossings or row.layout)]
        if not mine:
            continue
        found = worst(row, mine)
        where = "layout" if row.layout else " and ".join(f"{item.corner}, {point(item, corners)}" for item in found)
        lines.append(f"| {name} | {row.unit} | {limit_text(row)} | {figures(found)} | {where} | {status(row, found)} |")
    return "\n".join(lines) + "\n"


def points_table(rows, values, corners, crossings, names):
    """Markdown table of the named rows' worst figure at each crossing, with its point."""
    lines = ["| row | unit | limit | " + " | ".join(crossings) + " |", "|---|---|---|" + "---|" * len(crossings)]
    for name in names:
        if name not in rows:
            raise GatherError(f"no row {name} in the configuration")
        row, cells = rows[name], []
        for corner in crossings:
            there = [item for item in values if item.row == name and item.corner == corner]
            found = worst(row, there)
            places = " and ".join(point(item, corners) for item in found)
            missed = ", missed" if status(row, found) == "missed" else ""
            cells.append(f"{figures(found)} ({places}{missed})")
        lines.append(f"| {name} | {row.unit} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/crossings/gather.py",
                                     description="Worst figure of each row at each corner, from values.csv.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default=ROOT / CONFIG)
    parser.add_argument("--points", metavar="ROW,ROW", help="only these rows, each crossing with its worst point")
    arguments = parser.parse_args(argv)
    try:
        corners, rows = read_config(arguments.config)
        values = read_values(arguments.values, corners, rows)
        crossings = [corner for corner in corners if corner not in BASE]
        if arguments.points:
            print(points_table(rows, values, corners, crossings, arguments.points.split(",")))
        else:
            print(tables(corners, rows, values))
            print(worst_points(rows, values, corners, crossings))
    except GatherError as error:
        print(f"gather: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
