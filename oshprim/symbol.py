# ============================================================================
# symbol.py    xschem symbol and testbench of ptat_bias
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from oshprim.bench import BenchError, parse_figures
from oshprim.layout.ptat_bias import OUTPUTS, PORTS
from oshprim.numbers import finite, is_number

CELL        = "ptat_bias"
GENERATOR   = "oshprim/symbol.py"
COMMAND     = "python -m oshprim.symbol"
XSCHEM      = "xschem version=3.4.7 file_version=1.2"
SYMBOL      = f"{CELL}.sym"
TESTBENCH   = f"{CELL}_tb.sch"

# ----------------------------------------------------------------------------
# Symbol geometry, xschem units
# ----------------------------------------------------------------------------
BOX_X       = 80
BOX_Y       = 100
SUPPLY_LEAD = 20
OUTPUT_LEAD = 40
OUTPUT_Y    = (-60, -20, 20, 60)
ARROW       = (100, 110, 5)     # tail x, tip x, half height
PIN_HALF    = 2.5

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------
SUPPLY_V    = 1.8
OUTPUT_V    = 0.6
DUT         = "xdut"
LOAD_W      = 1         # um; a diode of this size sits near 0.6 V at 1 uA, tt 27 C
LOAD_L      = 3
COLUMNS     = {"IOUT3": 200, "IOUT2": 300, "IOUT1": 400, "IOUT0": 540}

# The bench block repeats the node sets of benches/supply.sp with VDD at 1.8 V,
# because the extracted netlist can settle with PG near VSS without them.
# temp_c is set by oshprim.bench.
BENCH = f"""\
.nodeset v({DUT}.pg)={{{SUPPLY_V} - 0.82}} v({DUT}.pc)={{{SUPPLY_V} - 1.056 - 0.0009*(temp_c - 27)}}
.nodeset v({DUT}.e1)={{0.665 - 0.00176*(temp_c - 27)}} v({DUT}.s2)={{0.665 - 0.00176*(temp_c - 27)}}
.nodeset v({DUT}.e2)={{0.611 - 0.00196*(temp_c - 27)}} v({DUT}.nb)={{0.465 - 0.00026*(temp_c - 27)}}
.nodeset v({DUT}.tail)={{0.236 - 0.0011*(temp_c - 27)}} v({DUT}.det)=0 v({DUT}.outa)={{{SUPPLY_V} - 0.80}}
.options reltol=1e-6 abstol=1e-15 vntol=1e-8
.control
op
print all > rails.txt
let supply_current_ua = -1e6 * i(vsup)
let output0_ua = 1e6 * i(vmeas0)
let output1_ua = 1e6 * i(vout1)
let output2_ua = 1e6 * i(vout2)
let output3_ua = 1e6 * i(vout3)
let output0_v = v(iout0)
echo supply_current_ua = $&supply_current_ua
echo output_current_ua = $&output0_ua
echo output_current_ua = $&output1_ua
echo output_current_ua = $&output2_ua
echo output_current_ua = $&output3_ua
echo output0_voltage_v = $&output0_v
.endc
"""

NOTE = ("Run the netlist through oshprim.bench, which gives the models,\n"
        "the extracted cell with the xhigh_po R(T) restored and temp_c.")

# ----------------------------------------------------------------------------
# Output currents against the supply bench
# ----------------------------------------------------------------------------
CURRENT_FIGURE = "output_current_ua"
CURRENT_LIMIT  = 1e-3   # relative


class SymbolError(ValueError):
    """A symbol, netlist or figure that does not match the cell."""


# ============================================================================
# Writers
# ============================================================================

def _header(kind):
    return f"v {{{XSCHEM}\n* {kind} of {CELL}, written by {GENERATOR} ({COMMAND}); do not edit.\n}}"


def _escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


def _pin(name, x, y, direction, extra=""):
    box = " ".join(f"{value:g}" for value in (x - PIN_HALF, y - PIN_HALF, x + PIN_HALF, y + PIN_HALF))
    return f"B 5 {box} {{name={name} dir={direction}{extra}}}"


def pin_places():
    """{port: (x, y)} of every pin of the symbol."""
    places = {"VDD": (0, -BOX_Y - SUPPLY_LEAD), "VSS": (0, BOX_Y + SUPPLY_LEAD)}
    places.update({name: (BOX_X + OUTPUT_LEAD, y) for name, y in zip(OUTPUTS, OUTPUT_Y)})
    return places


def symbol():
    if set(PORTS) != {"VDD", "VSS", *OUTPUTS} or len(OUTPUTS) != len(OUTPUT_Y):
        raise SymbolError(f"no pin place for every port of {CELL}: {' '.join(PORTS)}")
    places = pin_places()
    tail, tip, half = ARROW
    lines = [
        _header("Symbol"),
        "G {}",
        "K {type=primitive",
        f'format="@name @pinlist {CELL}"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body
    lines += [f"L 4 {-BOX_X} {-BOX_Y} {BOX_X} {-BOX_Y} {{}}", f"L 4 {BOX_X} {-BOX_Y} {BOX_X} {BOX_Y} {{}}",
              f"L 4 {BOX_X} {BOX_Y} {-BOX_X} {BOX_Y} {{}}", f"L 4 {-BOX_X} {BOX_Y} {-BOX_X} {-BOX_Y} {{}}"]

    # supply leads
    lines += [f"L 4 0 {-BOX_Y - SUPPLY_LEAD} 0 {-BOX_Y} {{}}", f"L 4 0 {BOX_Y} 0 {BOX_Y + SUPPLY_LEAD} {{}}"]

    # output leads, each with an arrow out of the cell
    for name in OUTPUTS:
        _, y = places[name]
        lines.append(f"L 4 {BOX_X} {y} {BOX_X + OUTPUT_LEAD} {y} {{}}")
        lines.append(f"P 4 4 {tail} {y - half} {tip} {y} {tail} {y + half} {tail} {y - half} {{fill=true}}")

    # pins in the order of the cell's ports
    for name in PORTS:
        x, y = places[name]
        if name in OUTPUTS:
            lines.append(_pin(name, x, y, "out", " current=source"))
        else:
            lines.append(_pin(name, x, y, "in"))

    # texts
    lines.append(f"T {{VDD}} 0 {-BOX_Y + 5} 0 0 0.2 0.2 {{hcenter=true}}")
    lines.append(f"T {{VSS}} 0 {BOX_Y - 20} 0 0 0.2 0.2 {{hcenter=true}}")
    for name in OUTPUTS:
        _, y = places[name]
        lines.append(f"T {{{name}}} {BOX_X - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        lines.append(f"T {{1 uA}} {tail - 10} {y - 16} 0 0 0.15 0.15 {{layer=7}}")
    lines.append(f"T {{{CELL}}} 0 -12 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} {BOX_X + 5} {-BOX_Y - 25} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def _wire(x1, y1, x2, y2, net):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}"


def _place(symbol_name, x, y, properties, flip=0):
    return f"C {{{symbol_name}}} {x} {y} 0 {flip} {{{properties}}}"


def _ground(x, y, number):
    return _place("devices/gnd.sym", x, y, f"name=l{number} lab=GND")


def testbench():
    places = pin_places()
    vdd_x, vdd_y = places["VDD"]
    vss_x, vss_y = places["VSS"]
    supply_x, rail_y = -200, vdd_y - 40
    lines = [_header("Testbench"), "G {}", "K {}", "V {}", "S {}", "E {}"]

    # cell and supply
    lines += [
        _place(SYMBOL, 0, 0, f"name={DUT}"),
        _wire(vdd_x, vdd_y, vdd_x, rail_y, "VDD"),
        _wire(vdd_x, rail_y, supply_x, rail_y, "VDD"),
        _wire(supply_x, rail_y, supply_x, -30, "VDD"),
        _place("devices/lab_pin.sym", vdd_x, rail_y, "name=p1 lab=VDD", flip=1),
        _place("devices/vsource.sym", supply_x, 0, f"name=Vsup value={SUPPLY_V} savecurrent=false"),
        _wire(supply_x, 30, supply_x, 60, "GND"),
        _ground(supply_x, 60, 1),
        _wire(vss_x, vss_y, vss_x, vss_y + 40, "GND"),
        _ground(vss_x, vss_y + 40, 2),
    ]

    # IOUT1 to IOUT3 held at 0.6 V, nearest column first
    for number, name in enumerate(("IOUT3", "IOUT2", "IOUT1"), start=2):
        x, y = places[name]
        column = COLUMNS[name]
        lines += [
            _wire(x, y, column, y, name),
            _place("devices/lab_pin.sym", column, y, f"name=p{number} lab={name}", flip=1),
            _place("devices/vsource.sym", column, y + 30, f"name=Vout{name[-1]} value={OUTPUT_V} savecurrent=false"),
            _wire(column, y + 60, column, y + 90, "GND"),
            _ground(column, y + 90, number + 1),
        ]

    # IOUT0 into a diode-connected kit NMOS, read by a 0 V source
    x, y = places["IOUT0"]
    column = COLUMNS["IOUT0"]
    gate_y = y + 60
    device_y = gate_y + 30
    lines += [
        _wire(x, y, column, y, "IOUT0"),
        _place("devices/lab_pin.sym", column, y, "name=p5 lab=IOUT0", flip=1),
        _place("devices/ammeter.sym", column, y + 30, "name=Vmeas0 savecurrent=false"),
        _wire(column - 40, device_y, column - 40, gate_y, "#net1"),
        _wire(column - 40, gate_y, column, gate_y, "#net1"),
        _place("sky130_fd_pr/nfet_01v8_lvt.sym", column - 20, device_y, "\n".join([
            "name=M0",
            f"L={LOAD_L}",
            f"W={LOAD_W}",
            "nf=1",
            "mult=1",
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
            "sa=0 sb=0 sd=0",
            "model=nfet_01v8_lvt",
            "spiceprefix=X",
        ])),
        _place("devices/lab_pin.sym", column, device_y, "name=p6 lab=GND", flip=1),
        _wire(column, device_y + 30, column, device_y + 60, "GND"),
        _ground(column, device_y + 60, 6),
    ]

    # models and bench commands
    lines += [
        _place("sky130_fd_pr/corner.sym", -420, 220, "name=CORNER only_toplevel=true corner=tt"),
        _place("devices/code_shown.sym", -200, 260, f'name=BENCH only_toplevel=true\nvalue="{_escape(BENCH)}"'),
        f"T {{{NOTE}}} -200 170 0 0 0.3 0.3 {{}}",
    ]
    return "\n".join(lines) + "\n"


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in ((SYMBOL, symbol()), (TESTBENCH, testbench())):
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


# ============================================================================
# Checks
# ============================================================================

_NUMBER = r"[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
_PIN    = re.compile(rf"^B 5 {_NUMBER} {_NUMBER} {_NUMBER} {_NUMBER} \{{([^}}]*)\}}\s*$", re.I)
_PORT   = re.compile(rf"^\.subckt\s+{CELL}\s+(.+?)\s*$", re.I | re.M)


def symbol_pins(text):
    """[(name, {property: value})] of the pins of a symbol, in the file's order,
    which is the order of xschem's @pinlist."""
    pins = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        match = _PIN.match(line)
        if not match:
            raise SymbolError(f"symbol line {number} is no pin: {line}")
        properties = dict(word.split("=", 1) for word in match[1].split() if "=" in word)
        if "name" not in properties:
            raise SymbolError(f"symbol line {number}: pin without a name")
        pins.append((properties["name"], properties))
    return pins


def subckt_ports(netlist):
    found = _PORT.findall(netlist)
    if len(found) != 1:
        raise SymbolError(f"{len(found)} .subckt lines of {CELL} in the netlist, not one")
    return found[0].split()


def check_pins(symbol_text, netlist):
    """The symbol's pins follow the cell's ports, and every output sources current."""
    pins = symbol_pins(symbol_text)
    ports = subckt_ports(netlist)
    names = [name for name, _ in pins]
    if missing := [port for port in ports if port not in names]:
        raise SymbolError(f"the symbol has no pin {missing[0]}")
    if extra := [name for name in names if name not in ports]:
        raise SymbolError(f"the symbol's pin {extra[0]} is no port of {CELL}")
    if len(set(names)) != len(names):
        raise SymbolError("the symbol has a pin twice")
    for index, (name, port) in enumerate(zip(names, ports)):
        if name != port:
            raise SymbolError(f"pin {index + 1} of the symbol is {name}, the cell's port {index + 1} is {port}")
    for name, properties in pins:
        outward = properties.get("dir") == "out" and properties.get("current") == "source"
        if (name in OUTPUTS) != outward:
            raise SymbolError(f"pin {name}: dir={properties.get('dir')} current={properties.get('current')}")
    return names


def instance_nets(netlist, instance=DUT):
    """The nets of instance on an xschem netlist, after checking that it calls
    the cell and that the netlist holds no body of the cell."""
    if re.search(rf"^\s*\.subckt\s+{CELL}\b", netlist, re.I | re.M):
        raise SymbolError(f"the netlist holds a .subckt {CELL} of its own")
    lines = [line.split() for line in netlist.splitlines() if line.split()[:1] == [instance]]
    if len(lines) != 1:
        raise SymbolError(f"{len(lines)} lines of instance {instance}, not one")
    words = lines[0]
    if words[-1] != CELL:
        raise SymbolError(f"instance {instance} calls {words[-1]}, not {CELL}")
    return words[1:-1]


def output_currents(printed):
    """The output currents, in port order, that a bench printed."""
    try:
        currents = parse_figures(printed, (CURRENT_FIGURE,))[CURRENT_FIGURE]
    except BenchError as error:
        raise SymbolError(str(error)) from None
    if len(currents) != len(OUTPUTS):
        raise SymbolError(f"{len(currents)} figures {CURRENT_FIGURE}, not {len(OUTPUTS)}")
    return currents


def current_difference(testbench_currents, supply_currents):
    """(output, relative difference) of the output whose current on the
    testbench lies furthest from the supply bench's."""
    for what, values in (("testbench", testbench_currents), ("supply bench", supply_currents)):
        if len(values) != len(OUTPUTS):
            raise SymbolError(f"the {what} gives {len(values)} output currents, not {len(OUTPUTS)}")
    differences = []
    for index, pair in enumerate(zip(testbench_currents, supply_currents)):
        if not all(is_number(value) for value in pair):
            raise SymbolError(f"{OUTPUTS[index]} current is no number: {pair}")
        ours, theirs = (finite(value, f"{OUTPUTS[index]} current", SymbolError) for value in pair)
        if ours <= 0 or theirs <= 0:
            raise SymbolError(f"{OUTPUTS[index]} sources no current: {ours:g} and {theirs:g} uA")
        differences.append(abs(ours / theirs - 1))
    worst = max(range(len(differences)), key=differences.__getitem__)
    return OUTPUTS[worst], differences[worst]


def check_currents(testbench_currents, supply_currents, limit=CURRENT_LIMIT):
    output, difference = current_difference(testbench_currents, supply_currents)
    if difference > limit:
        raise SymbolError(f"{output} differs from the supply bench by {100 * difference:.4f} %, "
                          f"more than {100 * limit:g} %")
    return output, difference


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"Write the xschem symbol and testbench of {CELL}.")
    parser.add_argument("--out", default="symbols", help="folder of the written files")
    parser.add_argument("--ports", type=Path, help=f"netlist whose .subckt {CELL} line the pins must follow")
    arguments = parser.parse_args(argv)
    try:
        if arguments.ports:
            check_pins(symbol(), arguments.ports.read_text())
        written = write(arguments.out)
    except (SymbolError, OSError) as error:
        print(f"symbol: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"symbol: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
