# ============================================================================
# va_model.py    Verilog-A model of ptat_bias against the extracted cell
# ============================================================================

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from oshprim import bench, spice
from oshprim.cards import ModelError, evaluate
from oshprim.numbers import finite

ROOT          = Path(__file__).resolve().parents[1]
SOURCE        = ROOT / "va" / "ptat_bias.va"
CONFIG        = "signoff/ptat_bias.toml"
MODEL_NAME    = "ptat_bias_model"

# ----------------------------------------------------------------------------
# Points and limits of the comparison
# ----------------------------------------------------------------------------
TEMPERATURES     = (-40.0, 27.0, 125.0)
SUPPLIES         = (1.62, 1.98)
OUTPUTS          = 4
OUTPUT_LIMIT_PCT = 2.0
SUPPLY_LIMIT_PCT = 5.0
OUTPUT_FIGURE    = "output_current_ua"
SUPPLY_FIGURE    = "supply_current_ua"

# ----------------------------------------------------------------------------
# Parameters held to the hand analysis, with their relative tolerance
# ----------------------------------------------------------------------------
LAW_TOLERANCE     = 1e-3     # the source writes four digits
CURRENT_TOLERANCE = 0.02     # i0 is the extracted cell's figure, 1.1 % under the hand figure
SHEET_PARAMETER   = "sw_sky130_fd_pr__res_xhigh_po_rs"

_PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)\s*(?:from\b[^;]*)?;", re.M)
_TEMP      = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.M | re.I)
_SUPPLY    = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.M | re.I)
_NODESET   = re.compile(r"^\s*\.nodeset\b", re.I)
_NODE      = re.compile(r"v\(\s*([^)\s]+)\s*\)", re.I)


class VaModelError(RuntimeError):
    """A model or a comparison that cannot be trusted."""


# ============================================================================
# Model build and netlist
# ============================================================================

def compile_model(source, output):
    """Compiles a Verilog-A source with OpenVAF for any CPU of the host's target."""
    if shutil.which("openvaf") is None:
        raise VaModelError("openvaf is not on PATH")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", "--target_cpu", "generic", str(source), "-o", str(output)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not output.is_file():
        log = (done.stdout + done.stderr).strip()
        raise VaModelError(f"openvaf did not compile {source}: {log[-600:]}")
    return output


def netlist(params=None):
    """ptat_bias as one OSDI instance of the model, with parameters set on its card."""
    card = " ".join([f".model {MODEL_NAME} ptat_bias",
                     *(f"{name}={value:.6g}" for name, value in (params or {}).items())])
    return "\n".join(["* ptat_bias as one instance of va/ptat_bias.va",
                      ".subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3",
                      f"N1 VDD VSS IOUT0 IOUT1 IOUT2 IOUT3 {MODEL_NAME}",
                      ".ends ptat_bias",
                      card, ""])


def model_deck(deck_text):
    """The bench deck without its node sets. They name inner nets of the cell,
    which the model does not have, and ngspice stops on a node set of an
    absent node once an OSDI device is loaded."""
    lines, dropping = [], False
    for line in deck_text.splitlines():
        if dropping and line.startswith("+"):
            continue
        dropping = bool(_NODESET.match(line))
        if dropping:
            nodes = _NODE.findall(line)
            if not nodes or any(not node.lower().startswith(bench.RAILS_SCOPE) for node in nodes):
                raise VaModelError(f"a node set names a net outside the cell: {line.strip()}")
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_model(deck_text, header, osdi, folder, temp, repeated=(), params=None):
    """Figures of a bench deck on the model, with the header of a signoff run."""
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise VaModelError(f"no compiled model at {osdi}")
    text = bench.with_params(model_deck(deck_text), {"temp_c": temp})
    try:
        return bench.run(text, header, netlist(params), folder, repeated,
                         init=(*spice.SPICE_INIT, f"osdi {osdi}"))
    except bench.BenchError as error:
        raise VaModelError(str(error)) from None


# ============================================================================
# The extracted cell's runs
# ============================================================================

def point_of(header_text, where):
    """(temperature, supply) that a signoff header sets."""
    temps, supplies = _TEMP.findall(header_text), _SUPPLY.findall(header_text)
    if len(temps) != 1 or len(supplies) != 1:
        raise VaModelError(f"{where} sets .temp {len(temps)} times and vdd {len(supplies)} times, not once each")
    return (finite(temps[0], f"{where}: .temp", VaModelError),
            finite(supplies[0], f"{where}: vdd", VaModelError))


def signoff_runs(bench_name, out, temps=TEMPERATURES, supplies=SUPPLIES, jobs=1):
    """The command and {(temp, vdd): folder} of one signoff sim run of a bench
    on the extracted netlist at tt."""
    out = Path(out)
    command = ["signoff", "sim", CONFIG, bench_name, "--corner", "tt", "--out", str(out), "-j", str(jobs),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in temps),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in supplies)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)

    # rows held at 27 C alone, output_current among them, miss elsewhere and
    # signoff sim exits 1, so each point's own figures are read instead
    if done.returncode not in (0, 1) or "Extracted netlists" not in done.stdout:
        raise VaModelError(f"{' '.join(command)} failed\n{done.stdout}{done.stderr}")
    folders = {}
    for header in sorted((out / "spec" / bench_name).glob("*/header.spice")):
        folders[point_of(header.read_text(), header)] = header.parent
    wanted = [(temp, vdd) for temp in temps for vdd in supplies]
    if missing := [point for point in wanted if point not in folders]:
        raise VaModelError(f"{' '.join(command)} left no run at {where(missing[0])}")
    return " ".join(command), {point: folders[point] for point in wanted}


def cell_figures(folder, repeated=()):
    """The figures that oshprim.bench printed in one signoff run folder."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise VaModelError(f"{folder} holds no command.log")
    try:
        figures = bench.parse_figures(log.read_text(), repeated)
    except bench.BenchError as error:
        raise VaModelError(f"{log}: {error}") from None
    if not figures:
        raise VaModelError(f"{log} holds no figures")
    return figures


def where(point):
    temp, vdd = point
    return f"{temp:g} C, {vdd:g} V"


# ============================================================================
# Comparison
# ============================================================================

@dataclass(frozen=True)
class Worst:
    figure:    str      # output0 to output3, or supply
    error_pct: float    # model against cell, signed
    point:     tuple    # (temperature, supply)
    limit_pct: float

    @property
    def passed(self):
        return abs(self.error_pct) <= self.limit_pct


@dataclass(frozen=True)
class Comparison:
    worst:  tuple       # one Worst for each output and the supply
    errors: dict        # {(temperature, supply): {figure: error_pct}}

    @property
    def passed(self):
        return all(item.passed for item in self.worst)

    def failed_points(self):
        """Points at which any figure lies past its limit."""
        limits = {item.figure: item.limit_pct for item in self.worst}
        return [point for point, row in self.errors.items()
                if any(abs(error) > limits[name] for name, error in row.items())]


def _currents(figures, what):
    outputs = figures.get(OUTPUT_FIGURE)
    if not isinstance(outputs, (list, tuple)) or len(outputs) != OUTPUTS:
        raise VaModelError(f"{what} has no {OUTPUTS} values of {OUTPUT_FIGURE}: {outputs!r}")
    if SUPPLY_FIGURE not in figures:
        raise VaModelError(f"{what} has no {SUPPLY_FIGURE}")
    values = [finite(value, f"{what}: {OUTPUT_FIGURE}", VaModelError) for value in outputs]
    values.append(finite(figures[SUPPLY_FIGURE], f"{what}: {SUPPLY_FIGURE}", VaModelError))
    if any(value <= 0 for value in values):
        raise VaModelError(f"{what} has a current at or below zero: {values}")
    return values


def compare(cell, model):
    """Worst relative error of each output current and of the supply current,
    model against cell, over the points {(temp, vdd): figures} of both."""
    if not cell:
        raise VaModelError("no points of the cell to compare")
    if missing := [point for point in cell if point not in model]:
        raise VaModelError(f"the model has no figures at {where(missing[0])}")
    if extra := [point for point in model if point not in cell]:
        raise VaModelError(f"the cell has no figures at {where(extra[0])}")

    names = [f"output{index}" for index in range(OUTPUTS)] + ["supply"]
    errors = {}
    for point in sorted(cell):
        measured = _currents(cell[point], f"the cell at {where(point)}")
        modelled = _currents(model[point], f"the model at {where(point)}")
        errors[point] = {name: 100 * (value / reference - 1)
                         for name, value, reference in zip(names, modelled, measured)}

    worst = []
    for name in names:
        point = max(errors, key=lambda each: abs(errors[each][name]))
        limit = SUPPLY_LIMIT_PCT if name == "supply" else OUTPUT_LIMIT_PCT
        worst.append(Worst(name, errors[point][name], point, limit))
    return Comparison(tuple(worst), errors)


def report(comparison):
    lines = [f"{'figure':<10}{'worst error %':>15}{'limit %':>10}   at"]
    for item in comparison.worst:
        lines.append(f"{item.figure:<10}{item.error_pct:>+15.4f}{item.limit_pct:>10g}   {where(item.point)}"
                     + ("" if item.passed else "   past the limit"))
    return "\n".join(lines)


# ============================================================================
# Parameters against the hand analysis
# ============================================================================

def parameters(source_text):
    """{name: default} of every real parameter of a Verilog-A source."""
    found = {}
    for name, text in _PARAMETER.findall(source_text):
        if name in found:
            raise VaModelError(f"parameter {name} is declared twice")
        found[name] = finite(text, f"parameter {name}", VaModelError)
    declared = re.findall(r"^\s*parameter\b", source_text, re.M)
    if len(declared) != len(found):
        raise VaModelError(f"{len(declared) - len(found)} parameter lines cannot be read as "
                           f"'parameter real NAME = NUMBER'")
    if not found:
        raise VaModelError("the source declares no parameter")
    return found


def expected_parameters(corner="tt", library=None):
    """{name: (value, relative tolerance)} of the parameters that the kit's
    xhigh_po models and oshprim's hand analysis give."""
    from oshprim import analysis, passives

    values = passives.kit(corner, library)
    body, head = values.models.body, values.models.head

    def number(text, sheet=None):
        def lookup(name):
            if name.lower() == SHEET_PARAMETER and sheet is not None:
                return sheet
            raise ModelError(f"{name} is not known in an xhigh_po coefficient")
        return evaluate(text, lookup, "xhigh_po coefficient")

    # the kit writes the body's tc1 as a linear expression of the sheet
    tc1_fixed = number(body.tc1, 0.0)
    tc1_sheet = number(body.tc1, 1.0) - tc1_fixed
    if not math.isclose(tc1_fixed + tc1_sheet * values.sheet, number(body.tc1, values.sheet),
                        rel_tol=1e-9, abs_tol=1e-15):
        raise VaModelError(f"the body's tc1 {body.tc1} is not linear in the sheet")
    tnom = number(body.tnom)
    if number(head.tnom) != tnom:
        raise VaModelError(f"the head's tnom {head.tnom} differs from the body's {body.tnom}")

    from oshprim.layout import resistor_array
    cell = resistor_array.check(resistor_array.CELLS["resistor_array"])
    units = passives.string(values, cell["width"], cell["length"], cell["pattern"].count("A"), tnom,
                            passives.core_current(tnom, corner, library), passives.CORE_LOW_END)
    head_share = sum(2 * unit.head for unit in units) / passives.resistance(units)

    law = {
        "sheet":      values.sheet,
        "tc1_fixed":  tc1_fixed,
        "tc1_sheet":  tc1_sheet,
        "tc2":        number(body.tc2),
        "head_tc1":   number(head.tc1),
        "head_tc2":   number(head.tc2),
        "tnom":       tnom,
        "head_share": head_share,
        "tref":       analysis.SIZING_TEMP,
    }
    found = {name: (value, LAW_TOLERANCE) for name, value in law.items()}
    found["i0"] = (analysis.q1_current(analysis.SIZING_TEMP, corner, library), CURRENT_TOLERANCE)
    return found


def parameter_errors(found, expected):
    """Messages for every expected parameter that is missing or off its value."""
    errors = []
    for name, (value, tolerance) in expected.items():
        if name not in found:
            errors.append(f"{name} is not a parameter of the model")
        elif not math.isclose(found[name], value, rel_tol=tolerance, abs_tol=0.0):
            errors.append(f"{name} = {found[name]:.6g}, where the hand analysis gives {value:.6g} "
                          f"(tolerance {100 * tolerance:g} %)")
    return errors


# ============================================================================
# Command line
# ============================================================================

def supply_points(folders, osdi, out, params=None):
    """{point: figures} of the extracted cell and of the model at every folder."""
    deck = (ROOT / "benches" / "supply.sp").read_text()
    cell, model = {}, {}
    for point, folder in folders.items():
        cell[point] = cell_figures(folder, (OUTPUT_FIGURE,))
        model[point] = run_model(deck, folder / "header.spice", osdi,
                                 Path(out) / f"temp_{point[0]:g}_vdd_{point[1]:g}", point[0],
                                 (OUTPUT_FIGURE,), params)
    return cell, model


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oshprim.va_model",
                                     description="Compare va/ptat_bias.va with the extracted cell at tt.")
    parser.add_argument("--out", default=str(ROOT / "build" / "va_model"), help="folder of the runs")
    parser.add_argument("-j", dest="jobs", type=int, default=1, help="cores for signoff sim")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    try:
        osdi = compile_model(SOURCE, out / "ptat_bias.osdi")
        command, folders = signoff_runs("supply", out / "signoff", jobs=arguments.jobs)
        comparison = compare(*supply_points(folders, osdi, out / "model"))
    except (VaModelError, ModelError, OSError) as error:
        print(f"va_model: {error}", file=sys.stderr)
        return 1
    print(f"cell: {command}")
    print(report(comparison))
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main())
