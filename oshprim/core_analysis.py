# ============================================================================
# core_analysis.py    hand analysis of the ptat_bias core
# ============================================================================

import bisect
import cmath
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from oshprim import analysis, bench, mos, numbers, passives
from oshprim.layout import mim_tile, mirror, ptat_bias, resistor_array

# ----------------------------------------------------------------------------
# Supply, corners and limits
# ----------------------------------------------------------------------------
VDD              = 1.8       # V
VDD_LOW          = 1.62      # V, low end of the supply range
CORNERS          = analysis.CORNERS
TEMPERATURES     = analysis.TEMPERATURES
HEADROOM_POINTS  = (("ss", -40.0), ("ff", 125.0))     # every path is listed at these
STARTUP_POINTS   = (("ss", -40.0, VDD_LOW), ("tt", 27.0, VDD))
OUTPUT_VOLTS     = 0.6       # V, every bench holds the outputs here
RAMP_TIME        = 10e-6     # s, the VDD ramp of benches/startup.sp
SETTLED_SHARE    = 0.9       # startup_time counts from 90 % of the on-state current

RATIO_LIMIT      = 1.0       # positive-feedback ratio, below
PHASE_MARGIN_MIN = 45.0      # degrees, at least
MARGIN_MIN       = 0.0       # V, every headroom margin, at least
STARTUP_LIMIT    = 20e-6     # s, at most
SUPPLY_LIMIT     = 12e-6     # A, at most, tt at 27 C and 1.8 V

# ----------------------------------------------------------------------------
# Solver and table settings
# ----------------------------------------------------------------------------
PASSES           = 12        # fixed-point passes of each node solve
SETTLE_VOLTS     = 1e-3      # V, a node solve ends once it moves less
SETTLE_SHARE     = 1e-9      # relative, the core current solve
DRAIN_STEP       = 0.01      # V, the vds of a cached table is rounded to this
BODY_STEP        = 1e-3      # V, and its vsb to this
DERIVATIVE_SHARE = 0.005     # +- share of the current for re
CONDUCTANCE_STEP = 0.05      # V, +- around vds for gds
FREQUENCY_SPAN   = (1.0, 1e9)   # Hz
PER_DECADE       = 200
STARTUP_STEPS    = 4000      # Euler steps over the ramp; twice as many are allowed

# ----------------------------------------------------------------------------
# Cell structure
# ----------------------------------------------------------------------------
PMOS_BANK    = "ptat_bias_pmos"
LOAD_BANK    = "ptat_bias_load"
NMOS_BANK    = "ptat_bias_nmos"
PNP_UNITS    = analysis.ARRAY_UNITS
GATE_NET     = "PG"
DETECTOR_VDS = 0.01      # V, K holds DET near VSS in the on state

# every subcircuit the schematic must place, with the nets it sits on
INSTANCES = {
    "pnp_array":      ["E1", "E2", "VSS"],
    "resistor_array": ["S2", "E2", "VSS"],
    PMOS_BANK:        None,      # the bank's own ports, in order
    LOAD_BANK:        None,
    NMOS_BANK:        None,
}
TILE_CELLS   = tuple(mim_tile.CELLS)

SPICE_FOLDER = Path("build/spice")
CORE_CELLS   = ("pnp_array", "resistor_array", "mim_tile", "mim_tile_2x2", PMOS_BANK, LOAD_BANK, NMOS_BANK)

# a deck breaks a bank's port by naming its net PORT_GATES in place of PORT
BREAK_SUFFIX = "_GATES"


class CoreError(Exception):
    """An input, a table or a solve that gives no figure to trust."""


def _number(value, what):
    """value as a float; infinity passes, for a start-up that never ends."""
    return numbers.finite(value, what, CoreError, infinite=True)


def _corner(corner):
    if corner not in CORNERS:
        raise CoreError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return corner


# ============================================================================
# Devices of the banks
# ============================================================================

@dataclass(frozen=True)
class Device:
    kind:   str
    width:  float     # um
    length: float     # um
    units:  int


@functools.lru_cache(maxsize=None)
def _bank(bank):
    if bank not in mirror.CELLS:
        raise CoreError(f"no bank named {bank}")
    return mirror.check(mirror.CELLS[bank])


def device(bank, letter, cascode=False):
    params = _bank(bank)
    if letter not in params["nets"]:
        raise CoreError(f"{bank} has no device {letter}")
    length = params["cascode"] if cascode else params["length"]
    if length is None:
        raise CoreError(f"{bank} has no cascode row")
    return Device(params["kind"], mirror.width_of(params, letter), length, params["pattern"].count(letter))


def letters_on(bank, role, net):
    """Letters of a bank whose gate, drain or source is net."""
    return sorted(letter for letter, nets in _bank(bank)["nets"].items() if nets[role] == net)


# ============================================================================
# Schematic
# ============================================================================

@dataclass(frozen=True)
class Schematic:
    instances: dict      # subcircuit name: nets
    tiles:     dict      # node: [(tile cell, bottom-plate node)]


def read_schematic(text=None):
    """The instances of ptat_bias and the MIM tiles on each node, from its netlist."""
    text = ptat_bias.render() if text is None else text
    instances, tiles = {}, {}
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "ptat_bias"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] != "x" or len(words) < 3:
            raise CoreError(f"schematic line {number} cannot be read: {line.strip()}")
        cell, nets = words[-1], words[1:-1]
        if cell in TILE_CELLS:
            if len(nets) != 2:
                raise CoreError(f"schematic line {number}: {cell} takes two nets, not {len(nets)}")
            tiles.setdefault(nets[0], []).append((cell, nets[1]))
        elif cell in instances:
            raise CoreError(f"schematic line {number}: {cell} is placed twice")
        else:
            instances[cell] = nets

    for cell, expected in INSTANCES.items():
        if cell not in instances:
            raise CoreError(f"the schematic places no {cell}")
        expected = expected or mirror.ports(_bank(cell))
        if instances[cell] != expected:
            raise CoreError(f"the schematic places {cell} on {' '.join(instances[cell])}, "
                            f"not {' '.join(expected)}")
    return Schematic(instances, tiles)


def tile_capacitance(schematic, node, corner):
    """MIM capacitance from node to VDD, F."""
    total = 0.0
    for cell, bottom in schematic.tiles.get(node, []):
        if bottom != "VDD":
            raise CoreError(f"a {cell} on {node} has its bottom plate on {bottom}, not VDD")
        params = mim_tile.check(mim_tile.CELLS[cell])
        tiles = params["columns"] * params["rows"]
        total += tiles * passives.mim_capacitance(passives.kit(corner), params["width"], params["length"])
    return total


# ============================================================================
# MOS tables
# ============================================================================

@functools.lru_cache(maxsize=None)
def _table(kind, width, length, corner, temp, vds, vsb):
    return tuple(mos.sweep(kind, width, length, corner, temp, vds, vsb))


def table(part, corner, temp, vds, vsb=0.0):
    vds, vsb = _number(vds, "vds"), _number(vsb, "vsb")
    if vds <= 0:
        raise CoreError(f"{part.kind}mos {part.width:g}/{part.length:g} has no |VDS| left ({vds:.3f} V)")
    if vsb < 0:
        raise CoreError(f"{part.kind}mos {part.width:g}/{part.length:g} has its source "
                        f"{-vsb:.3f} V past its bulk")
    return _table(part.kind, part.width, part.length, corner, float(temp),
                  round(max(round(vds / DRAIN_STEP), 1) * DRAIN_STEP, 6),
                  round(round(vsb / BODY_STEP) * BODY_STEP, 6))


def at_current(part, current, corner, temp, vds, vsb=0.0):
    """The bias point of one unit of part at current."""
    return mos.at_current(table(part, corner, temp, vds, vsb), current)


def current_at(points, vgs):
    """|ID| at |VGS|, interpolated in log(current) between its neighbours."""
    vgs = _number(vgs, "vgs")
    gates = [point.vgs for point in points]

    # Below a table cut at the leakage floor the current is taken as the floor
    # itself, which bounds it from above.
    if len(points) >= 2 and 0 <= vgs < gates[0] and points[0].current <= mos.LEAKAGE:
        return points[0].current
    if len(points) < 2 or not gates[0] <= vgs <= gates[-1]:
        raise CoreError(f"|VGS| = {vgs:.4f} V is outside the table")
    index = min(max(bisect.bisect_right(gates, vgs), 1), len(points) - 1)
    low, high = points[index - 1], points[index]
    share = (vgs - low.vgs) / (high.vgs - low.vgs)
    return math.exp(math.log(low.current) + share * (math.log(high.current) - math.log(low.current)))


def unit_current(part, vgs, corner, temp, vds, vsb=0.0):
    return current_at(table(part, corner, temp, vds, vsb), vgs)


def point_at(part, vgs, corner, temp, vds, vsb=0.0):
    """The bias point of one unit of part at |VGS|."""
    points = table(part, corner, temp, vds, vsb)
    return mos.at_current(points, current_at(points, vgs))


def conductance(part, vgs, corner, temp, vds, vsb=0.0):
    """gds of one unit at |VGS|, from the current CONDUCTANCE_STEP either side of vds."""
    low = unit_current(part, vgs, corner, temp, vds - CONDUCTANCE_STEP, vsb)
    high = unit_current(part, vgs, corner, temp, vds + CONDUCTANCE_STEP, vsb)
    return (high - low) / (2 * CONDUCTANCE_STEP)


def _settle(update, start, what):
    value = start
    for _ in range(PASSES):
        following = update(value)
        if abs(following - value) < SETTLE_VOLTS:
            return following
        value = following
    raise CoreError(f"{what} did not settle in {PASSES} passes")


# ============================================================================
# PNP pair and R
# ============================================================================

@functools.lru_cache(maxsize=None)
def pnp_model(corner):
    return analysis.load_pnp(_corner(corner))


def _card(model, name):
    if name not in model.values:
        raise CoreError(f"the PNP model at {model.corner} gives no {name}")
    return _number(model.values[name], f"{name} of the PNP model")


def emitter_capacitance(model, veb, resistance):
    """Emitter-base depletion at veb plus the diffusion term tf / re, F. cje and vje are
    taken at the card's own temperature; these poles lie two decades past the crossover."""
    cje, vje, mje, fc, tf = (_card(model, name) for name in ("cje", "vje", "mje", "fc", "tf"))
    if veb < fc * vje:
        depletion = cje * (1 - veb / vje) ** -mje
    else:
        depletion = cje / (1 - fc) ** (1 + mje) * (1 - fc * (1 + mje) + mje * veb / vje)
    return depletion + tf / resistance


@dataclass(frozen=True)
class Core:
    corner:     str
    temp:       float
    ratio:      float     # B current over A current
    current:    float     # A, Q1 and every output unit
    veb1:       float     # V
    veb2:       float
    resistance: float     # ohm, R at ratio x current
    re1:        float     # ohm, dVEB/dIE of Q1
    re2:        float     # ohm, of the array against its whole current
    c_e1:       float     # F, Q1 alone
    c_e2:       float     # F, the array

    @property
    def across(self):
        return self.ratio * self.current * self.resistance

    @property
    def s2(self):
        return self.veb2 + self.across

    @property
    def feedback(self):
        return feedback_ratio(self.re1, self.resistance, self.re2, self.ratio)


def feedback_ratio(re1, resistance, re2, ratio):
    """dVE1 / dVS2 for a change of PG: B carries ratio times A's change."""
    return re1 / (ratio * (resistance + re2))


def resistor_units():
    params = resistor_array.check(resistor_array.CELLS["resistor_array"])
    return params["width"], params["length"], params["pattern"].count("A")


def solve_core(corner, temp, ratio, model=None):
    """Q1 current at which VEB(Q1) - VEB(array) drives ratio times it through R."""
    model = model or pnp_model(corner)
    unit = analysis.scaled(model, temp)
    kit = passives.kit(_corner(corner))
    width, length, count = resistor_units()

    def veb(current):
        return analysis.emitter_voltage(unit, current)

    def string_resistance(current, low_end):
        return passives.resistance(passives.string(kit, width, length, count, temp, current, low_end))

    current = passives.core_current(temp, corner) / ratio
    for _ in range(4 * PASSES):
        veb1, veb2 = veb(current), veb(ratio * current / PNP_UNITS)
        resistance = string_resistance(ratio * current, veb2)
        following = (veb1 - veb2) / (ratio * resistance)
        if not following > 0:
            raise CoreError(f"VEB(Q1) - VEB(array) is {1e3 * (veb1 - veb2):.3f} mV at {corner}, {temp:g} C")
        settled = abs(following / current - 1) < SETTLE_SHARE
        current = following
        if settled:
            break
    else:
        raise CoreError(f"the core current did not settle at {corner}, {temp:g} C")

    step = DERIVATIVE_SHARE * current
    re1 = (veb(current + step) - veb(current - step)) / (2 * step)
    total = ratio * current
    re2 = (veb((total + DERIVATIVE_SHARE * total) / PNP_UNITS)
           - veb((total - DERIVATIVE_SHARE * total) / PNP_UNITS)) / (2 * DERIVATIVE_SHARE * total)
    veb1, veb2 = veb(current), veb(total / PNP_UNITS)
    return Core(corner, float(temp), ratio, current, veb1, veb2, string_resistance(total, veb2), re1, re2,
                emitter_capacitance(model, veb1, re1),
                PNP_UNITS * emitter_capacitance(model, veb2, re2 * PNP_UNITS))


# ============================================================================
# Operating point
# ============================================================================

@dataclass(frozen=True)
class Bias:
    corner:      str
    temp:        float
    vdd:         float
    core:        Core
    nodes:       dict       # V
    points:      dict       # mos.Point of one unit of each device
    currents:    dict       # A, every branch from VDD
    caps:        dict       # F, on PG, OUTA, E1, S2, E2 and NB
    gm_side:     float      # S, one side of the OTA pair
    g_pg:        float      # S, the OTA's output conductance on PG
    diode_units: int        # N units on NB


def _main_ratio(corner, temp, vsg, vsd):
    main, wide = device(PMOS_BANK, "A"), device(PMOS_BANK, "B")
    return unit_current(wide, vsg, corner, temp, vsd) / unit_current(main, vsg, corner, temp, vsd)


def operating_point(corner, temp, vdd=VDD, schematic=None, model=None):
    """Every node, device and branch of the core at one corner, temperature and supply."""
    corner, temp, vdd = _corner(corner), _number(temp, "temperature"), _number(vdd, "vdd")
    schematic = schematic or read_schematic()
    main, cascode = device(PMOS_BANK, "A"), device(PMOS_BANK, "A", cascode=True)
    wide = device(PMOS_BANK, "B")
    diode, tail_unit = device(NMOS_BANK, "N"), device(NMOS_BANK, "T")
    pair, sink = device(NMOS_BANK, "B"), device(NMOS_BANK, "P")
    detector, startup, restart = device(NMOS_BANK, "K"), device(NMOS_BANK, "S"), device(NMOS_BANK, "R")
    load, mirror_out = device(LOAD_BANK, "L"), device(LOAD_BANK, "M")
    bias_diode, pullup = device(LOAD_BANK, "P"), device(LOAD_BANK, "U")

    # core current, with the B to A ratio from the PMOS tables
    guess = at_current(main, passives.core_current(temp, corner), corner, temp, 0.4)
    core = solve_core(corner, temp, _main_ratio(corner, temp, guess.vgs, 0.4), model)
    first = at_current(main, core.current, corner, temp, 0.4)
    core = solve_core(corner, temp, _main_ratio(corner, temp, first.vgs, 0.4), model)
    current = core.current
    e1, e2, s2 = core.veb1, core.veb2, core.s2

    # NB from the N diode, which takes T's current
    nb = _settle(lambda volts: at_current(diode, current / diode.units, corner, temp, volts).vgs, 0.45, "NB")

    # PC from the P diode, with the sink, the pull-up U and R's leakage on it;
    # U is taken at zero VSG once PC falls below NB
    def pc_update(volts):
        pulled = (unit_current(sink, nb, corner, temp, volts) * sink.units
                  + unit_current(pullup, max(volts - nb, 0.0), corner, temp, volts, vdd - volts)
                  + unit_current(restart, 0.0, corner, temp, volts))
        return vdd - at_current(bias_diode, pulled, corner, temp, vdd - volts).vgs

    pc = _settle(pc_update, vdd - 1.05, "PC")

    # main and cascode of the core sources
    def source_update(vsd):
        vsg_cascode = at_current(cascode, current, corner, temp, vdd - vsd - e1, vsd).vgs
        return vdd - pc - vsg_cascode

    vsd_main = _settle(source_update, 0.4, "the main sources' VSD")
    point_main = at_current(main, current, corner, temp, vsd_main)
    point_cascode = at_current(cascode, current, corner, temp, vdd - vsd_main - e1, vsd_main)
    pg = vdd - point_main.vgs
    point_wide = at_current(wide, core.ratio * current, corner, temp, vsd_main)

    # OTA tail and pair under the input common mode
    common = (e1 + s2) / 2

    def tail_update(volts):
        tail_current = unit_current(tail_unit, nb, corner, temp, volts) * tail_unit.units
        return common - at_current(pair, tail_current / 2 / pair.units, corner, temp, pg - volts, volts).vgs

    tail = _settle(tail_update, 0.25, "TAIL")
    tail_current = unit_current(tail_unit, nb, corner, temp, tail) * tail_unit.units
    point_tail = at_current(tail_unit, tail_current / tail_unit.units, corner, temp, tail)
    point_pair = at_current(pair, tail_current / 2 / pair.units, corner, temp, pg - tail, tail)

    # mirror load
    side = tail_current / 2
    vsg_load = _settle(lambda volts: at_current(load, side, corner, temp, volts).vgs, 0.8, "OUTA")
    outa = vdd - vsg_load
    point_load = at_current(load, side, corner, temp, vsg_load)
    point_mirror = at_current(mirror_out, side, corner, temp, vdd - pg)
    point_diode = at_current(diode, current / diode.units, corner, temp, nb)

    # detector and leakage
    sink_current = unit_current(sink, nb, corner, temp, pc) * sink.units
    pullup_current = unit_current(pullup, max(pc - nb, 0.0), corner, temp, pc, vdd - pc)
    startup_leak = unit_current(startup, 0.0, corner, temp, pg) * startup.units
    restart_leak = unit_current(restart, 0.0, corner, temp, pc) * restart.units
    point_bias = at_current(bias_diode, sink_current + pullup_current + restart_leak, corner, temp, vdd - pc)

    # branches from VDD
    currents = {}
    for letter in letters_on(PMOS_BANK, "gate", GATE_NET):
        part = device(PMOS_BANK, letter)
        currents[letter] = part.units * unit_current(part, point_main.vgs, corner, temp, vsd_main)
    currents.update({"OTA": tail_current, "P": sink_current, "K": pullup_current,
                     "leakage": startup_leak + restart_leak})

    # capacitance of the loop's nodes
    c_pg = tile_capacitance(schematic, GATE_NET, corner)
    for letter in letters_on(PMOS_BANK, "gate", GATE_NET):
        part = device(PMOS_BANK, letter)
        c_pg += part.units * at_current(part, currents[letter] / part.units, corner, temp, vsd_main).cgg
    c_pg += drain_capacitance(mirror_out, point_mirror.vgs, vdd - pg, 0.0, corner, temp)
    c_pg += pair.units * drain_capacitance(pair, point_pair.vgs, pg - tail, tail, corner, temp)
    caps = {
        "PG":   c_pg,
        "OUTA": point_load.cgg * load.units + point_mirror.cgg * mirror_out.units,
        "E1":   core.c_e1 + pair.units * point_pair.cgg,
        "S2":   pair.units * point_pair.cgg,
        "E2":   core.c_e2,
        "NB":   (diode.units * point_diode.cgg + tail_unit.units * point_tail.cgg
                 + sink.units * at_current(sink, sink_current / sink.units, corner, temp, pc).cgg
                 + detector.units * point_at(detector, nb, corner, temp, DETECTOR_VDS).cgg
                 + pullup.units * point_at(pullup, max(pc - nb, 0.0), corner, temp, pc, vdd - pc).cgg),
    }

    g_pg = (conductance(mirror_out, point_mirror.vgs, corner, temp, vdd - pg)
            + pair.units * conductance(pair, point_pair.vgs, corner, temp, pg - tail, tail))

    nodes = {"PG": pg, "PC": pc, "NB": nb, "E1": e1, "E2": e2, "S2": s2, "TAIL": tail, "OUTA": outa,
             "CASCODE": vdd - vsd_main}
    points = {"main": point_main, "wide": point_wide, "cascode": point_cascode, "diode": point_diode,
              "tail": point_tail, "pair": point_pair, "load": point_load, "mirror": point_mirror,
              "bias": point_bias}
    return Bias(corner, temp, vdd, core, nodes, points, currents, caps,
                pair.units * point_pair.gm_id * point_pair.current, g_pg, diode.units)


def drain_capacitance(part, vgs, vds, vsb, corner, temp):
    """cdd plus the drain junction of one unit at its bias, from one ngspice point."""
    name = mos.check_size(part.kind, part.width, part.length)
    sign = -1 if part.kind == "p" else 1
    bulk = mos.VDD if part.kind == "p" else 0.0
    source = bulk + sign * vsb
    circuit = "\n".join([f"vbulk b 0 {bulk!r}", f"vsource s 0 {source!r}",
                         f"vdrain d 0 {source + sign * vds!r}", f"vgate g 0 {source + sign * vgs!r}",
                         f"{mos.INSTANCE} d g s b {name} w={part.width!r} l={part.length!r}"])
    gate = source + sign * vgs
    columns = mos.simulate(circuit, f"dc vgate {gate!r} {gate!r} 1",
                           [mos.probe(name, "cdd"), mos.probe(name, "capbd")], corner, temp)
    values = [columns[vector][0] for vector in (mos.probe(name, "cdd"), mos.probe(name, "capbd"))]
    return sum(abs(_number(value, "drain capacitance")) for value in values)


# ============================================================================
# Headroom
# ============================================================================

@dataclass(frozen=True)
class Margin:
    path:      str
    available: float     # V
    needed:    float     # V

    @property
    def margin(self):
        return self.available - self.needed


def source_margin(vdd, drains, vdsat_main, vdsat_cascode):
    """Main and cascode saturated above the highest core drain."""
    return Margin("core source", vdd, vdsat_main + vdsat_cascode + max(drains))


def pg_line_margin(vsg_main, vdsat_mirror):
    """M holds PG a unit's VSG below VDD and must stay saturated there."""
    return Margin("PG line", vsg_main, vdsat_mirror)


def ota_input_margin(inputs, vgs_pair, vdsat_tail):
    return Margin("OTA input", min(inputs), vgs_pair + vdsat_tail)


def ota_output_margin(pg, tail, vdsat_pair):
    return Margin("OTA output", pg - tail, vdsat_pair)


def cascode_window(vdd, pc, vsg_cascode, vdsat_main, vdsat_cascode, drains):
    """PC below the top of the window (main saturated) and above its floor (cascode saturated)."""
    top = vdd - vsg_cascode - vdsat_main
    floor = max(drains) + vdsat_cascode - vsg_cascode
    return [Margin("PC below top", top, pc), Margin("PC above floor", pc, floor)]


def output_margin(pc, vsg_cascode, vdsat_cascode, output=OUTPUT_VOLTS):
    """Highest output voltage with the output's source and cascode saturated, against output."""
    return Margin("output", pc + vsg_cascode - vdsat_cascode, output)


def margins(bias):
    nodes, points = bias.nodes, bias.points
    drains = (nodes["E1"], nodes["S2"], nodes["NB"])
    cascode = points["cascode"]
    return [
        source_margin(bias.vdd, drains, points["main"].vdsat, cascode.vdsat),
        pg_line_margin(points["main"].vgs, points["mirror"].vdsat),
        ota_input_margin((nodes["E1"], nodes["S2"]), points["pair"].vgs, points["tail"].vdsat),
        ota_output_margin(nodes["PG"], nodes["TAIL"], points["pair"].vdsat),
        *cascode_window(bias.vdd, nodes["PC"], cascode.vgs, points["main"].vdsat, cascode.vdsat, drains),
        output_margin(nodes["PC"], cascode.vgs, cascode.vdsat),
    ]


# ============================================================================
# Amplifier loop
# ============================================================================

def loop_gain(bias, frequency):
    """Return ratio of the loop broken at the PMOS gates on PG, positive for negative feedback.
    The tail copy T moves NB, and so the OTA's tail current, with PG. Above the mirror pole
    only B's half of that change reaches PG, which puts a right-half-plane zero near the
    mirror pole and costs several degrees at the crossover, so the tail path is kept."""
    core, caps, points = bias.core, bias.caps, bias.points
    s = 2j * math.pi * frequency
    gm = {name: point.gm_id * point.current for name, point in points.items()}

    # PMOS currents and the nodes they drive, for 1 V on the gates
    z_e2 = core.re2 / (1 + s * core.re2 * caps["E2"])
    z_s2 = 1 / (s * caps["S2"] + 1 / (core.resistance + z_e2))
    z_e1 = core.re1 / (1 + s * core.re1 * caps["E1"])
    s2 = -gm["wide"] * z_s2
    e1 = -gm["main"] * z_e1
    nb = -gm["main"] / (bias.diode_units * gm["diode"] + s * caps["NB"])

    # OTA with its mirror load
    tail_change = gm["tail"] * nb
    tail = (s2 + e1) / 2 - tail_change / (2 * bias.gm_side)
    side_a = bias.gm_side * (s2 - tail)
    side_b = bias.gm_side * (e1 - tail)
    mirror_gain = 1 / (1 + s * caps["OUTA"] / gm["load"])
    return -(mirror_gain * side_a - side_b) / (bias.g_pg + s * caps["PG"])


def frequencies(span=FREQUENCY_SPAN, per_decade=PER_DECADE):
    low, high = (math.log10(value) for value in span)
    count = round((high - low) * per_decade)
    return [10 ** (low + (high - low) * index / count) for index in range(count + 1)]


@dataclass(frozen=True)
class Crossing:
    dc_gain:      float     # |T| at the lowest frequency
    frequency:    float     # Hz, where |T| falls through 1
    phase_margin: float     # degrees


def unwrapped(values):
    phases, last = [], None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    return phases


def crossing(points):
    """Unity-gain frequency and phase margin of a table of (frequency, complex T)."""
    if len(points) < 2:
        raise CoreError("a loop-gain table needs two or more points")
    for index, (frequency, value) in enumerate(points):
        _number(frequency, "frequency")
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise CoreError(f"the loop gain at {frequency:g} Hz is not finite")
        if index and frequency <= points[index - 1][0]:
            raise CoreError(f"the loop-gain table does not rise in frequency at {frequency:g} Hz")
    first = points[0][1]
    if first.real <= 0:
        raise CoreError(f"the loop gain at {points[0][0]:g} Hz is {first.real:.4g}, so the loop is "
                        "positive feedback")
    if abs(first) <= 1:
        raise CoreError(f"the loop gain at {points[0][0]:g} Hz is {abs(first):.4g}, below 1")
    phases = unwrapped([value for _, value in points])
    for index in range(1, len(points)):
        (f_low, low), (f_high, high) = points[index - 1], points[index]
        if abs(high) <= 1 < abs(low):
            share = math.log(abs(low)) / (math.log(abs(low)) - math.log(abs(high)))
            frequency = f_low * (f_high / f_low) ** share
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return Crossing(abs(first), frequency, 180 + phase)
    raise CoreError(f"the loop gain stays above 1 up to {points[-1][0]:g} Hz")


def hand_crossing(bias):
    return crossing([(frequency, loop_gain(bias, frequency)) for frequency in frequencies()])


# ============================================================================
# Start-up
# ============================================================================

@dataclass(frozen=True)
class Startup:
    c_pg:      float     # F
    vsg_on:    float     # V, main VSG at SETTLED_SHARE of the current
    vdd_ready: float     # V, the supply at which an output's source and cascode saturate
    ready:     float     # s, when the ramp reaches vdd_ready
    escape:    float     # s, when S has pulled PG vsg_on below VDD
    current:   float     # A, S at its gate at vdd_ready

    @property
    def time(self):
        return max(self.ready, self.escape)


def startup(bias, ramp=RAMP_TIME, steps=STARTUP_STEPS):
    """Start-up on a VDD ramp from 0 V. Every capacitance on PG returns to VDD, so PG rides
    the ramp until S pulls it down; DET rides the ramp through the kick tile, and S's gate
    with it, while NB is still low."""
    points, vdd = bias.points, bias.vdd
    switch = device(NMOS_BANK, "S")
    main_table = table(device(PMOS_BANK, "A"), bias.corner, bias.temp, vdd - bias.nodes["CASCODE"])
    vsg_on = mos.at_current(main_table, SETTLED_SHARE * points["main"].current).vgs
    vdd_ready = OUTPUT_VOLTS + points["main"].vdsat + points["cascode"].vdsat
    if vdd_ready >= vdd:
        raise CoreError(f"the outputs need {vdd_ready:.3f} V, above the supply of {vdd:g} V")
    s_table = table(switch, bias.corner, bias.temp, vdd_ready - vsg_on / 2)
    c_pg = bias.caps["PG"]

    step, vsg, escape = ramp / steps, 0.0, math.inf
    for index in range(1, 2 * steps + 1):
        supply = vdd * min(index * step / ramp, 1.0)
        vsg += switch.units * current_at(s_table, supply) * step / c_pg
        if vsg >= vsg_on:
            escape = index * step
            break
    return Startup(c_pg, vsg_on, vdd_ready, ramp * vdd_ready / vdd, escape,
                   switch.units * current_at(s_table, vdd_ready))


# ============================================================================
# Checks
# ============================================================================

@dataclass(frozen=True)
class Check:
    name:   str
    where:  str
    value:  float      # SI units
    limit:  float
    sense:  str        # "below", "at least" or "at most"
    unit:   str = ""   # of the report, value times scale
    scale:  float = 1.0

    @property
    def passed(self):
        return judge(self.value, self.limit, self.sense)


def judge(value, limit, sense):
    value, limit = _number(value, "value"), _number(limit, "limit")
    if sense == "below":
        return value < limit
    if sense == "at least":
        return value >= limit
    if sense == "at most":
        return value <= limit
    raise CoreError(f"no sense {sense!r}")


def ratio_passes(ratio):
    return judge(ratio, RATIO_LIMIT, "below")


def phase_margin_passes(degrees):
    return judge(degrees, PHASE_MARGIN_MIN, "at least")


def margin_passes(volts):
    return judge(volts, MARGIN_MIN, "at least")


def startup_passes(seconds):
    return judge(seconds, STARTUP_LIMIT, "at most")


def supply_passes(amperes):
    return judge(amperes, SUPPLY_LIMIT, "at most")


def least(named):
    """(name, value) of the smallest value in a {name: value} table."""
    if not named:
        raise CoreError("no values to choose from")
    return min(((name, _number(value, name)) for name, value in named.items()), key=lambda item: item[1])


def greatest(named):
    if not named:
        raise CoreError("no values to choose from")
    return max(((name, _number(value, name)) for name, value in named.items()), key=lambda item: item[1])


# ============================================================================
# Simulation decks
# ============================================================================

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def bank_netlists(spice_folder=SPICE_FOLDER, cells=CORE_CELLS):
    """The subcircuits of the core from spice_folder, each cell's own file."""
    texts, ports = [], {}
    for cell in cells:
        path = Path(spice_folder) / f"{cell}.spice"
        if not path.is_file():
            raise CoreError(f"{path} is missing; build the views first")
        text = path.read_text()
        found = {match[1]: [word for word in match[2].split() if "=" not in word]
                 for match in _SUBCKT.finditer(text)}
        if cell not in found:
            raise CoreError(f"{path} defines no subcircuit {cell}")
        ports.update(found)
        texts.append(text)
    return "\n".join(texts), ports


def check_instances(deck_text, ports, named=(PMOS_BANK, LOAD_BANK, NMOS_BANK)):
    """Every X line of the deck gives its subcircuit as many nets as it has ports. A bank's
    ports carry the names of their nets, so each must sit on its own net or on PORT_GATES."""
    for number, line in enumerate(deck_text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        cell = words[-1]
        if cell not in ports:
            continue
        nets, expected = words[1:-1], ports[cell]
        if len(nets) != len(expected):
            raise CoreError(f"deck line {number}: {cell} takes {len(expected)} nets, not {len(nets)}")
        for net, port in zip(nets, expected):
            if cell in named and net.upper() not in (port.upper(), port.upper() + BREAK_SUFFIX):
                raise CoreError(f"deck line {number}: {cell} port {port} is on {net}")


def run_deck(deck, corner, temp, vdd, folder, spice_folder=SPICE_FOLDER):
    """Figures of a deck on the core's subcircuits, with the kit's R(T) restored."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(mos.header(_corner(corner), temp))
    netlist, ports = bank_netlists(spice_folder)
    deck_text = Path(deck).read_text()
    check_instances(deck_text, ports)
    restored, found = bench.restore(netlist, temp, bench.kit_models(header))
    if not found:
        raise CoreError("the netlist holds no xhigh_po resistor to restore")
    deck_text = bench.with_params(deck_text, {"temp_c": float(temp), "vdd": float(vdd)})
    return bench.run(deck_text, header, restored, folder, rails=vdd)


def read_loop_table(path):
    """(frequency, complex T) rows of the loop deck's table."""
    path = Path(path)
    if not path.is_file():
        raise CoreError(f"the loop deck wrote no {path.name} in {path.parent}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        words = line.split()
        if len(words) != 3:
            raise CoreError(f"{path} line {number} has {len(words)} columns, not 3")
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise CoreError(f"{path} line {number} holds a word that is not a number") from None
        rows.append((frequency, complex(real, imaginary)))
    if not rows:
        raise CoreError(f"{path} holds no rows")
    return rows


# ============================================================================
# Report
# ============================================================================

@dataclass(frozen=True)
class Analysis:
    points:   dict       # (corner, temp, vdd): Bias
    loops:    dict       # (corner, temp, vdd): Crossing
    startups: dict       # (corner, temp, vdd): Startup
    sizing:   object


def run(schematic=None):
    """The analysis at every corner and temperature, at 1.8 V and at 1.62 V."""
    schematic = schematic or read_schematic()
    points, loops = {}, {}
    for vdd in (VDD, VDD_LOW):
        for corner in CORNERS:
            for temp in TEMPERATURES:
                bias = operating_point(corner, temp, vdd, schematic)
                points[(corner, temp, vdd)] = bias
                loops[(corner, temp, vdd)] = hand_crossing(bias)
    startups = {key: startup(bias) for key, bias in points.items()}
    return Analysis(points, loops, startups, analysis.size_resistor(pnp_model("tt")))


def checks(result):
    """Each check at its worst point."""
    found = []
    name, ratio = greatest({_where(key): bias.core.feedback for key, bias in result.points.items()})
    found.append(Check("positive-feedback ratio", name, ratio, RATIO_LIMIT, "below"))
    name, degrees = least({_where(key): loop.phase_margin for key, loop in result.loops.items()})
    found.append(Check("phase margin", name, degrees, PHASE_MARGIN_MIN, "at least", "deg"))
    low = {key: bias for key, bias in result.points.items() if key[2] == VDD_LOW}
    name, volts = least({f"{_where(key)} ({item.path})": item.margin
                         for key, bias in low.items() for item in margins(bias)})
    found.append(Check("headroom margin", name, volts, MARGIN_MIN, "at least", "mV", 1e3))
    name, seconds = greatest({_where(key): item.time for key, item in result.startups.items()})
    found.append(Check("start-up time", name, seconds, STARTUP_LIMIT, "at most", "us", 1e6))
    typical = result.points[("tt", 27.0, VDD)]
    found.append(Check("supply current", _where(("tt", 27.0, VDD)), sum(typical.currents.values()),
                       SUPPLY_LIMIT, "at most", "uA", 1e6))
    return found


def _where(key):
    corner, temp, *rest = key
    return f"{corner} {temp:g} C" + (f" {rest[0]:g} V" if rest else "")


def _microamps(amperes):
    return f"{amperes * 1e6:.4f}" if amperes >= 1e-10 else f"{amperes * 1e6:.2e}"


def _table_lines(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"
    return [line(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|", *map(line, rows)]


BRANCHES = (
    ("A", "core branch A into Q1"),
    ("B", "core branch B into R and the array"),
    ("C", "output IOUT0"),
    ("E", "output IOUT1"),
    ("F", "output IOUT2"),
    ("G", "output IOUT3"),
    ("T", "tail copy T into N"),
    ("OTA", "OTA tail through L and M"),
    ("P", "cascode bias, P sink"),
    ("K", "detector K, fed through U"),
    ("leakage", "start-up leakage of S and R"),
)


def report(result=None):
    result = result or run()
    command = "python -m oshprim.core_analysis"
    lines = [
        "<!-- Generated by python -m oshprim.core_analysis from the kit models; do not edit. -->",
        "",
        "# ptat_bias core: hand analysis",
        "",
        "The core forces the dVBE of Q1 (one PNP unit) and the array of eight units across R. The OTA "
        "compares E1 with S2 and drives PG, the gate line of every PMOS source, so that the current "
        "through R makes S2 equal to E1. Branch B is 2.4 % wider than A, so the array and R carry "
        "that much more current than Q1. The tail copy T feeds the N diode, which sets NB for the "
        "OTA tail, the detector K and the cascode-bias sink. The P diode turns the sink current into "
        "PC, the gate of every cascode.",
        "",
        "Every MOS figure comes from ngspice sweeps of single kit devices (oshprim.mos), the PNP from "
        "the kit's Gummel-Poon model (oshprim.analysis) and R from the kit's xhigh_po equations "
        "(oshprim.passives). Every figure in this document was made by one run of "
        f"`{command}`.",
        "",
        "## 1. Core current",
        "",
        "The table gives Q1's current, which each output copies, at every corner and temperature "
        "(1.8 V, outputs at 0.6 V). The B to A current ratio comes from the PMOS tables. The OTA's "
        "offset is left out, so S2 sits exactly at E1. "
        f"Run: `{command}`.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for temp in TEMPERATURES:
            bias = result.points[(corner, temp, VDD)]
            core = bias.core
            rows.append([corner, f"{temp:g}", f"{core.current * 1e6:.4f}", f"{core.ratio:.4f}",
                         f"{core.veb1:.4f}", f"{core.veb2:.4f}", f"{core.across * 1e3:.3f}",
                         f"{core.resistance / 1e3:.2f}"])
    lines += _table_lines(["corner", "temp (C)", "I (uA)", "B/A", "VEB1 (V)", "VEB2 (V)", "V(R) (mV)",
                           "R (kohm)"], rows)

    sizing = result.sizing
    lines += [
        "",
        f"R is sized by oshprim.analysis for {sizing.current * 1e6:g} uA out of Q1 at {sizing.corner}, "
        f"{sizing.temp:g} C. The sizing, from the same run, is given below.",
        "",
        *_table_lines(["figure", "value"], [
            ["VEB(Q1) - VEB(array)", f"{sizing.voltage * 1e3:.4f} mV"],
            ["R", f"{sizing.resistance / 1e3:.3f} kohm"],
            ["unit length, exact", f"{sizing.exact_length:.4f} um"],
            ["unit length, drawn", f"{sizing.drawn_length:.2f} um"],
            ["Q1 current at the drawn length", f"{sizing.drawn_current * 1e6:.4f} uA"],
        ]),
        "",
        "## 2. Operating point",
        "",
        "Node voltages are given at the typical point and at the two corners that bound the "
        "headroom at 1.62 V, cold and slow, hot and fast. CASCODE is the source of the core's "
        f"cascodes. Run: `{command}`.",
        "",
    ]
    keys = [("tt", 27.0, VDD), *((corner, temp, VDD_LOW) for corner, temp in HEADROOM_POINTS)]
    names = ["PG", "PC", "NB", "E1", "E2", "S2", "TAIL", "OUTA", "CASCODE"]
    rows = [[name, *(f"{result.points[key].nodes[name]:.4f}" for key in keys)] for name in names]
    rows.append(["VSD main", *(f"{result.points[key].vdd - result.points[key].nodes['CASCODE']:.4f}"
                               for key in keys)])
    rows.append(["VSD output cascode", *(f"{result.points[key].nodes['CASCODE'] - OUTPUT_VOLTS:.4f}"
                                         for key in keys)])
    lines += _table_lines(["node (V)", *(_where(key) for key in keys)], rows)

    lines += [
        "",
        "## 3. Headroom",
        "",
        "Each path must fit with every device saturated, using the model's VDS,sat. A negative margin "
        "fails the check. The paths are the core source stack above the highest core drain, M "
        "holding PG a VSG below VDD, the OTA input above its VGS and the tail's VDS,sat, the OTA "
        "output above the tail by the pair's VDS,sat, PC inside the window where both the main "
        "source and the cascode stay saturated, and the highest output voltage against the 0.6 V "
        f"of the benches. The table below holds every path at the two bounding corners. Run: `{command}`.",
        "",
    ]
    rows = []
    for corner, temp in HEADROOM_POINTS:
        for item in margins(result.points[(corner, temp, VDD_LOW)]):
            rows.append([_where((corner, temp, VDD_LOW)), item.path, f"{item.available:.4f}",
                         f"{item.needed:.4f}", f"{item.margin * 1e3:+.1f}"])
    lines += _table_lines(["point", "path", "available (V)", "needed (V)", "margin (mV)"], rows)
    lines += ["", "The least margin at every corner and temperature (1.62 V) is given below, with its "
                  f"path. Run: `{command}`.", ""]
    rows = []
    for corner in CORNERS:
        for temp in TEMPERATURES:
            worst = min(margins(result.points[(corner, temp, VDD_LOW)]), key=lambda item: item.margin)
            rows.append([corner, f"{temp:g}", worst.path, f"{worst.margin * 1e3:+.1f}"])
    lines += _table_lines(["corner", "temp (C)", "least path", "margin (mV)"], rows)

    lines += [
        "",
        "## 4. Loop",
        "",
        "The table holds the loop at 1.8 V, with the phase margin at 1.62 V beside it. "
        "The positive-feedback ratio is dVE1 / dVS2 for a change on PG. It is re1 / (m (R + re2)), "
        "with re the small-signal emitter resistance and m the B to A current ratio, and must stay "
        f"below {RATIO_LIMIT:g}. The amplifier loop is broken at the PMOS gates on PG. Its dominant "
        "pole is on PG (the gates of the seven PG units, the drains of M and of the pair B and the "
        "MIM tile), with the mirror pole at OUTA and the poles of E1, S2 and E2 beyond it. The "
        f"phase margin must be at least {PHASE_MARGIN_MIN:g} degrees. Run: `{command}`.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for temp in TEMPERATURES:
            bias, loop = result.points[(corner, temp, VDD)], result.loops[(corner, temp, VDD)]
            low = result.loops[(corner, temp, VDD_LOW)]
            rows.append([corner, f"{temp:g}", f"{bias.core.feedback:.4f}", f"{bias.caps['PG'] * 1e12:.3f}",
                         f"{bias.gm_side * 1e6:.3f}", f"{20 * math.log10(loop.dc_gain):.1f}",
                         f"{loop.frequency / 1e3:.1f}", f"{loop.phase_margin:.1f}", f"{low.phase_margin:.1f}"])
    lines += _table_lines(["corner", "temp (C)", "ratio", "C(PG) (pF)", "Gm (uS)", "DC gain (dB)",
                           "unity gain (kHz)", "phase margin (deg)", "at 1.62 V (deg)"], rows)

    lines += [
        "",
        "## 5. Start-up",
        "",
        f"VDD ramps from 0 V to its final value in {RAMP_TIME * 1e6:g} us, as on the startup bench. "
        "Every capacitance on PG returns to VDD, so PG rides the ramp with the sources off until S "
        "pulls it down. The kick tile holds DET, and so the gate of S, on the ramp while NB is low. "
        "The escape ends once PG lies a VSG (at 90 % of the current) below VDD. The outputs are "
        "ready once the ramp gives 0.6 V plus the VDS,sat of an output's source and cascode. The "
        f"start-up time is the later of the two, with a limit of {STARTUP_LIMIT * 1e6:g} us. The "
        f"table below holds the steps at the slow, cold, low-supply point and at the typical point. "
        f"Run: `{command}`.",
        "",
    ]
    starts = [result.startups[key] for key in STARTUP_POINTS]
    lines += _table_lines(["figure", *(_where(key) for key in STARTUP_POINTS)], [
        ["capacitance on PG (pF)", *(f"{item.c_pg * 1e12:.3f}" for item in starts)],
        ["VSG at 90 % of the current (V)", *(f"{item.vsg_on:.4f}" for item in starts)],
        ["S current, gate at the ready supply (uA)", *(f"{item.current * 1e6:.3f}" for item in starts)],
        ["supply at which the outputs are ready (V)", *(f"{item.vdd_ready:.4f}" for item in starts)],
        ["outputs ready (us)", *(f"{item.ready * 1e6:.3f}" for item in starts)],
        ["escape of PG (us)", *(f"{item.escape * 1e6:.3f}" for item in starts)],
        ["start-up time (us)", *(f"{item.time * 1e6:.3f}" for item in starts)],
    ])
    lines += ["", f"The start-up time at every corner and temperature is given below. Run: `{command}`.", ""]
    rows = [[corner, f"{vdd:g}", *(f"{result.startups[(corner, temp, vdd)].time * 1e6:.3f}"
                                   for temp in TEMPERATURES)]
            for vdd in (VDD_LOW, VDD) for corner in CORNERS]
    lines += _table_lines(["corner", "VDD (V)", *(f"{temp:g} C (us)" for temp in TEMPERATURES)], rows)
    lines += [
        "",
        "## 6. Supply current",
        "",
        "The budget below is at tt, 27 C and 1.8 V with every output at 0.6 V, the four outputs "
        f"included. The limit is {SUPPLY_LIMIT * 1e6:g} uA there. Run: `{command}`.",
        "",
    ]
    typical = result.points[("tt", 27.0, VDD)]
    rows = [[label, _microamps(typical.currents[key])] for key, label in BRANCHES]
    rows.append(["total", f"{sum(typical.currents.values()) * 1e6:.4f}"])
    lines += _table_lines(["branch", "current (uA)"], rows)
    lines += ["", f"The total at every corner and temperature (1.8 V) is given below. Run: `{command}`.", ""]
    rows = [[corner, *(f"{sum(result.points[(corner, temp, VDD)].currents.values()) * 1e6:.3f}"
                       for temp in TEMPERATURES)] for corner in CORNERS]
    lines += _table_lines(["corner", *(f"{temp:g} C (uA)" for temp in TEMPERATURES)], rows)

    lines += ["", "## 7. Checks", "",
              f"Each check takes the worst point of the analysis. Run: `{command}`.", ""]
    rows = [[item.name, item.where, f"{item.value * item.scale:.4g} {item.unit}".strip(),
             f"{item.sense} {item.limit * item.scale:g} {item.unit}".strip(), "pass" if item.passed else "FAIL"]
            for item in checks(result)]
    lines += _table_lines(["check", "worst point", "value", "limit", "result"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    try:
        result = run()
        text = report(result)
    except (CoreError, analysis.ModelError, mos.MosError, bench.BenchError) as error:
        print(f"core_analysis: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    failed = [item for item in checks(result) if not item.passed]
    for item in failed:
        print(f"core_analysis: {item.name} fails at {item.where}: {item.value * item.scale:.4g} {item.unit}",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
