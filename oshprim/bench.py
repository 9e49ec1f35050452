# ============================================================================
# bench.py    ngspice runs with the xhigh_po temperature restored
# ============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

from oshprim import spice
from oshprim.cards import ModelError, read_cards
from oshprim.passives import XHIGH_PO, xhigh_po_models

# ----------------------------------------------------------------------------
# Kit device and wrapper names
# ----------------------------------------------------------------------------
WRAPPER      = "oshprim_tc_"
MODEL_FILE   = "models_resistors.spice"

_FIGURE      = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_NODE        = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
_DEVICE      = re.compile(rf"^{XHIGH_PO}(_\d+p\d+)?$", re.I)

# ----------------------------------------------------------------------------
# Operating points outside the rails
# ----------------------------------------------------------------------------
# A node may sit this far outside the supply, for junction drops of
# picoamperes, before the operating point counts as a false solution.
RAIL_MARGIN  = 0.05
RAILS_GLOB   = "rails*.txt"
RAILS_SCOPE  = "xdut."      # nodes of the cell under test; bench nodes may hold other values


class BenchError(RuntimeError):
    """A run that gave no figures that can be trusted."""


# ============================================================================
# The kit's body coefficients
# ============================================================================

def header_files(header):
    """The files that a signoff header includes or reads a .lib section of, in order."""
    files = []
    for card in read_cards(header):
        words = card.text.split()
        if words[0].lower() in (".include", ".inc") and len(words) == 2:
            files.append(Path(words[1].strip("\"'")))
        elif words[0].lower() == ".lib":
            if len(words) != 3:
                raise ModelError(f"{header}: {card.text!r} is no .lib line of a file and a section")
            files.append(Path(words[1].strip("\"'")))
    return files


def other_model_set(path):
    """True for a file of the kit's other model sets: libs.tech/ngspice and the
    device files of libs.ref that it includes."""
    parts = Path(path).parts
    return any(parts[index:index + 2] in (("libs.tech", "ngspice"), ("libs.ref", "sky130_fd_pr"))
               for index in range(len(parts) - 1))


def kit_models(header):
    """The xhigh_po coefficients from the one model file that the header includes.
    A header that loads the other model set is refused: its xhigh_po body
    carries tc1 and tc2 as instance parameters, which ngspice applies, so a
    restored netlist would count the coefficient twice."""
    files = header_files(header)
    if other := [path for path in files if other_model_set(path)]:
        raise ModelError(f"{header} loads {other[0]}, of the kit's libs.tech/ngspice model set, where "
                         f"ngspice already applies the xhigh_po body's tc1 and tc2; the restoration "
                         f"takes only the libs.tech/combined set that signoff loads")
    found = [path for path in files if path.name == MODEL_FILE]
    if len(found) != 1:
        raise ModelError(f"{header} includes {len(found)} files named {MODEL_FILE}, not one")
    return xhigh_po_models(read_cards(found[0]))


# ============================================================================
# Netlist rewrite
# ============================================================================

def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _device_word(words):
    """Index of the subcircuit name on an X line: the last word that is no parameter."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return plain[-1] if len(plain) > 1 else None


def wrapper(device, models, temp):
    body, bias = models.body, models.length_bias
    step = f"({temp:g} - {body.tnom})"
    width = " w=w" if device.lower() == XHIGH_PO else ""
    return "\n".join([
        f".subckt {WRAPPER}{device} r0 r1 sub l=1 w=1 mult=1",
        f".param tc_factor = {{1 + ({body.tc1})*{step} + ({body.tc2})*{step}*{step}}}",
        f"x0 r0 r1 sub {device} l={{{bias} + (l - {bias})*tc_factor}}{width} mult=mult",
        f".ends {WRAPPER}{device}",
    ])


def restore(netlist, temp, models):
    """The netlist with every xhigh_po instance calling a wrapper scaled for temp."""
    lines, used = [], []
    for line in _joined(netlist):
        words = line.split()
        if words and words[0][0] in "xX":
            index = _device_word(words)
            if index is not None and _DEVICE.match(words[index]):
                device = words[index].lower()
                if device not in used:
                    used.append(device)
                words[index] = WRAPPER + device
                line = " ".join(words)
        lines.append(line)
    wrappers = [wrapper(device, models, temp) for device in used]
    return "\n".join(lines + [""] + wrappers) + "\n", len(used) > 0


def count_devices(netlist):
    count = 0
    for line in _joined(netlist):
        words = line.split()
        if words and words[0][0] in "xX":
            index = _device_word(words)
            count += index is not None and bool(_DEVICE.match(words[index]))
    return count


# ============================================================================
# One ngspice run
# ============================================================================

def compose(deck_text, header, netlist):
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise BenchError("the deck has no title line")
    body = [line for line in lines[1:]
            if not re.match(r"\s*\.(include|inc|lib)\b", line, re.I)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def parse_figures(output, repeated=()):
    """{name: value}, or {name: [values]} for the names in repeated."""
    figures = {name: [] for name in repeated}
    for line in output.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is {text}")
        if name in repeated:
            figures[name].append(value)
        elif name in figures:
            raise BenchError(f"figure {name} is printed twice")
        else:
            figures[name] = value
    if empty := [name for name in repeated if not figures[name]]:
        raise BenchError(f"figure {empty[0]} is never printed")
    return figures


def check_rails(folder, supply="vdd"):
    """Every node of the cell under test that the deck wrote with 'print all >
    rails....txt' lies between 0 V and the supply node of the same file; a
    point outside them is a false one."""
    files = sorted(Path(folder).glob(RAILS_GLOB))
    if not files:
        raise BenchError(f"the deck wrote no {RAILS_GLOB} in {folder}")
    for path in files:
        values = {}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip():
                continue
            match = _NODE.match(line)
            if not match:
                raise BenchError(f"{path.name} line {number} cannot be read: {line.strip()}")
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise BenchError(f"{path.name} line {number}: {match[1]} is not a number") from None
        if supply not in values:
            raise BenchError(f"{path.name} holds no supply node {supply}")
        high = values[supply]
        nodes = {name: value for name, value in values.items()
                 if name.startswith(RAILS_SCOPE) and not name.endswith("#branch")}
        if not nodes:
            raise BenchError(f"{path.name} holds no node of the cell under test ({RAILS_SCOPE}*)")
        for name, value in nodes.items():
            if not math.isfinite(value) or not -RAIL_MARGIN <= value <= high + RAIL_MARGIN:
                raise BenchError(f"{path.name}: node {name} at {value:.4g} V lies outside the supply "
                                 f"of 0 to {high:g} V, a false operating point")


def run(deck_text, header, netlist_text, folder, repeated=(), rails=False, init=spice.SPICE_INIT):
    """Runs one deck on one netlist in folder and returns its figures. With
    rails, every node that the deck wrote must lie within the supply; init
    holds the .spiceinit lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob(RAILS_GLOB):
        stale.unlink()
    (folder / "netlist.spice").write_text(netlist_text)
    try:
        output = spice.ngspice(compose(deck_text, header, "netlist.spice"), folder, init)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    if rails:
        check_rails(folder)
    figures = parse_figures(output, repeated)
    if not figures:
        raise BenchError(f"ngspice printed no figures in {folder}")
    return figures


# ============================================================================
# Signoff command bench
# ============================================================================

def environment_value(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def with_params(deck_text, params):
    """The deck with .param lines for params after its title line."""
    if not params:
        return deck_text
    title, _, rest = deck_text.partition("\n")
    lines = [f".param {name}={value:.6e}" for name, value in params.items()]
    return "\n".join([title, *lines, rest])


def measure(deck, flat=False, params=None, repeated=(), rails=False):
    """Figures of a deck run on signoff's netlist with the kit's R(T) restored.
    The deck also gets temp_c, the temperature in C, for its node sets."""
    header = Path(environment_value("SIGNOFF_HEADER"))
    netlist = Path(environment_value("SIGNOFF_NETLIST")).read_text()
    folder = Path(environment_value("SIGNOFF_DIR"))
    temp = float(environment_value("SIGNOFF_TEMP"))
    deck_text = with_params(Path(deck).read_text(), {"temp_c": temp, **(params or {})})

    restored, _ = restore(netlist, temp, kit_models(header))
    figures = run(deck_text, header, restored, folder / "restored", repeated, rails)
    if flat:
        figures.update({f"{name}_flat": value
                        for name, value in run(deck_text, header, netlist, folder / "flat", repeated,
                                               rails).items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oshprim.bench",
                                     description="Run a deck on signoff's netlist with the xhigh_po "
                                                 "temperature coefficient restored.")
    parser.add_argument("deck")
    parser.add_argument("--flat", action="store_true", help="also run the netlist as ngspice leaves it")
    parser.add_argument("--compare", help="add the hand comparison of this cell")
    parser.add_argument("--rails", action="store_true",
                        help="fail the run when a node that the deck writes to rails*.txt leaves the supply")
    parser.add_argument("--repeated", action="append", default=[], metavar="NAME",
                        help="a figure that the deck prints more than once, each value judged")
    parser.add_argument("--core-current", action="store_true",
                        help="set .param core_current to the current of one core source at this temperature")
    arguments = parser.parse_args(argv)

    from oshprim import analysis, passives
    try:
        if arguments.compare and arguments.compare not in passives.COMPARISONS:
            raise BenchError(f"no hand comparison for {arguments.compare}")
        params = {}
        if arguments.core_current:
            params["core_current"] = analysis.q1_current(float(environment_value("SIGNOFF_TEMP")))
        figures = measure(arguments.deck, arguments.flat, params, tuple(arguments.repeated), arguments.rails)
        if arguments.core_current:
            figures["core_current_ua"] = 1e6 * params["core_current"]
        if arguments.compare:
            figures.update(passives.COMPARISONS[arguments.compare](figures))
    except (BenchError, ModelError, OSError, KeyError, ValueError) as error:
        print(f"bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
