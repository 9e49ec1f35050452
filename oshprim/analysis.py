# ============================================================================
# analysis.py    hand analysis of the PTAT reference
# ============================================================================

import math
import re
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from oshprim import mos, numbers, spice
from oshprim.cards import ModelError

# ----------------------------------------------------------------------------
# Kit, array and limits
# ----------------------------------------------------------------------------
PNP_UNIT            = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
CORNERS             = ("tt", "ss", "ff")
TEMPERATURES        = (-40.0, 27.0, 125.0)
ARRAY_UNITS         = 8
FAULT_UNITS         = 7
EMITTER_CURRENT     = 1e-6
DVBE_LIMIT_PCT      = 2.0      # pnp_array_dvbe, equal emitter currents
CORE_DVBE_LIMIT_PCT = 5.0      # dvbe_error of ptat_bias
FAULT_MARGIN_PCT    = 1.0

# ----------------------------------------------------------------------------
# Core of ptat_bias
# ----------------------------------------------------------------------------
# The Q2-side PMOS source is 7.68 um wide against 7.5 um on the Q1 side. In
# the schematic op of benches/dvbe.sp at tt, 27 C the eight Q2 emitters
# carry 1.02419 times the current of Q1.
MIRROR_RATIO        = 1.0242
OUTPUT_CURRENT      = 1e-6     # Q1 side, A, the target of the R sizing
SIZING_CORNER       = "tt"
SIZING_TEMP         = 27.0
RESISTOR_CELL       = "resistor_array"

# ----------------------------------------------------------------------------
# Physical constants and simulator settings
# ----------------------------------------------------------------------------
# The constants are ngspice's own (CODATA 2014), so that thermal voltages match
# the simulator's. The SI 2019 values would move kT/q by 3e-7.
BOLTZMANN = 1.38064852e-23
CHARGE    = 1.6021766208e-19
ZERO_C    = 273.15
GMIN      = 1e-12    # ngspice default, across each junction

# numdgt widens only print. showmod keeps six digits, which moves the dVBE
# error by less than 1e-7 points at the nine points.
PNP_INIT  = (*spice.SPICE_INIT, "set numdgt=10")
LOAD_TEMP = 27.0


def thermal_voltage(temp):
    return BOLTZMANN * (temp + ZERO_C) / CHARGE


def _finite(value, what):
    return numbers.finite(value, what, ModelError)


def _positive(value, what):
    if _finite(value, what) <= 0:
        raise ModelError(f"{what} must be above zero, not {value!r}")
    return float(value)


def _units(value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ModelError(f"units {value!r} is not a whole number of 1 or more")
    return value


# ============================================================================
# PNP parameters from ngspice
# ============================================================================
# ngspice resolves the kit's expressions, aliases and defaults itself, so the
# values read here are exactly those that the simulator uses.

# Parameters of the DC analysis, each of which ngspice must print.
DC_PARAMETERS = ("tnom", "is", "bf", "nf", "vaf", "ikf", "nkf", "ise", "ne", "br", "nr",
                 "var", "ikr", "isc", "nc", "rb", "irb", "rbm", "re", "rc", "xti", "xtb", "eg")

# Linear and square temperature coefficients
TEMPERATURE_COEFFICIENTS = {
    "bf":  ("tbf1", "tbf2"),   "br":  ("tbr1", "tbr2"),
    "vaf": ("tvaf1", "tvaf2"), "var": ("tvar1", "tvar2"),
    "ikf": ("tikf1", "tikf2"), "ikr": ("tikr1", "tikr2"),
    "nf":  ("tnf1", "tnf2"),   "nr":  ("tnr1", "tnr2"),
    "ne":  ("tne1", "tne2"),   "nc":  ("tnc1", "tnc2"),
    "rb":  ("trb1", "trb2"),   "rbm": ("trm1", "trm2"),
    "irb": ("tirb1", "tirb2"), "re":  ("tre1", "tre2"),
    "rc":  ("trc1", "trc2"),
}

# DC terms that the equations below leave out, each of which must hold this value
SWITCHED_OFF = {
    "ibe":      0.0,    # separate B-E and B-C saturation currents
    "ibc":      0.0,
    "iss":      0.0,    # substrate junction, tied to the collector here
    "tlev":     0.0,
    "quasimod": 0.0,    # quasi-saturation
    "rth0":     0.0,    # self-heating
}

# Parameters that leave the DC point alone: charge, noise and substrate
# terms, quasi-saturation and tlev 3 terms once switched off, and the
# safe-operating-area limits, which only warn.
NON_DC_PARAMETERS = {
    "cje", "vje", "mje", "tf", "xtf", "vtf", "itf", "ptf", "cjc", "vjc", "mjc", "xcjc", "tr",
    "cjs", "vjs", "mjs", "fc", "kf", "af", "ns", "tns1", "tns2", "tlevc", "cte", "ctc",
    "cts", "tvje", "tvjc", "tvjs", "titf1", "titf2", "ttf1", "ttf2", "ttr1", "ttr2", "tmje1",
    "tmje2", "tmjc1", "tmjc2", "tmjs1", "tmjs2",
    "rco", "vo", "gamma", "qco", "vg", "cn", "d",
    "tis1", "tis2", "tise1", "tise2", "tisc1", "tisc2", "tiss1", "tiss2",
    "vbe_max", "vbc_max", "vce_max", "pd_max", "ic_max", "ib_max", "te_max",
}

# instance values that the equations take as they are
INSTANCE_VALUES = {"area": 1.0, "areab": 1.0, "areac": 1.0, "m": 1.0, "dtemp": 0.0}

_MARKS    = ("oshprim instances", "oshprim models", "oshprim end")
_TITLE    = re.compile(r"^\s*(?P<kind>\w+)(?::\s.*| models \(.*\))\s*$")
_VEB_LINE = re.compile(r"^\s*v\(e\)\s*=\s*(\S+)\s*$", re.M)


@dataclass(frozen=True)
class PnpModel:
    corner:        str
    device:        str
    values:        dict
    simulated_veb: float    # V, one unit at EMITTER_CURRENT and LOAD_TEMP, from the same run

    def __getitem__(self, name):
        return self.values[name]


def pnp_deck(corner, device=PNP_UNIT, library_root=None):
    """One kit PNP under the signoff header, with its instance and model printed."""
    try:
        header = mos.header(corner, LOAD_TEMP, library_root)
    except mos.MosError as error:
        raise ModelError(str(error)) from None
    # showmod all prints the model of every device, so show all must find the
    # BJT alone beside the source before its model is taken.
    lines = [f"* PNP parameters of {device} at {corner}", header.rstrip("\n"),
             f"x1 0 0 e {device}", f"i1 0 e {EMITTER_CURRENT!r}",
             ".control", "op", "print v(e)",
             f"echo {_MARKS[0]}", "show all : area areab areac m dtemp",
             f"echo {_MARKS[1]}", "showmod all",
             f"echo {_MARKS[2]}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_pnp(corner, device=PNP_UNIT, library_root=None, folder=None):
    """What ngspice prints for pnp_deck."""
    deck = pnp_deck(corner, device, library_root)
    try:
        if folder is None:
            with tempfile.TemporaryDirectory(prefix="oshprim_pnp_") as scratch:
                return spice.ngspice(deck, Path(scratch), PNP_INIT)
        return spice.ngspice(deck, Path(folder), PNP_INIT)
    except spice.SimulationError as error:
        raise ModelError(str(error)) from None


def _tables(text, where):
    """Tables of show and showmod: (kind, {row: [one word per column]})."""
    tables = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if title := _TITLE.match(line):
            tables.append((title["kind"], {}))
            continue
        if not tables:
            raise ModelError(f"{where}: a line outside any table: {line.strip()}")
        kind, rows = tables[-1]
        name, *words = line.split()
        name = name.lower()
        if not words:
            raise ModelError(f"{where}: {kind} row {name} has no value")
        if rows and len(words) != len(next(iter(rows.values()))):
            raise ModelError(f"{where}: {kind} row {name} has {len(words)} columns, "
                             f"not {len(next(iter(rows.values())))}")
        if name in rows:
            raise ModelError(f"{where}: {kind} row {name} is printed twice")
        rows[name] = words
    return tables


def _number(word, name, where):
    try:
        value = float(word)
    except ValueError:
        raise ModelError(f"{where}: cannot read {name} = {word}") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {name} is {word}")
    return value


def _section(output, first, second, where):
    lines = output.splitlines()
    places = []
    for mark in (first, second):
        found = [index for index, line in enumerate(lines) if line.strip() == mark]
        if len(found) != 1:
            raise ModelError(f"{where}: ngspice printed '{mark}' {len(found)} times, not once")
        places.append(found[0])
    if places[0] > places[1]:
        raise ModelError(f"{where}: '{first}' comes after '{second}'")
    return "\n".join(lines[places[0] + 1:places[1]])


def _check_instance(tables, device, where):
    kinds = [kind for kind, _ in tables]
    if others := sorted(set(kinds) - {"BJT", "Isource"}):
        raise ModelError(f"{where}: {device} holds a {others[0]} device besides its transistor")
    bipolar = [rows for kind, rows in tables if kind == "BJT"]
    columns = len(bipolar[0].get("device", [])) if len(bipolar) == 1 else 0
    if columns != 1:
        raise ModelError(f"{where}: {device} holds {columns} BJTs, not one")
    for name, expected in INSTANCE_VALUES.items():
        if name not in bipolar[0]:
            raise ModelError(f"{where}: the BJT instance lacks {name}")
        if _number(bipolar[0][name][0], name, where) != expected:
            raise ModelError(f"{where}: the BJT instance sets {name} {bipolar[0][name][0]}, "
                             f"only {expected:g} is handled")


def _model_values(tables, where):
    bipolar = [rows for kind, rows in tables if kind == "BJT"]
    if len(bipolar) != 1 or len(bipolar[0].get("model", [])) != 1:
        raise ModelError(f"{where}: ngspice printed no single BJT model")
    rows = bipolar[0]
    if rows.get("type") != ["pnp"]:
        raise ModelError(f"{where}: the model is a {' '.join(rows.get('type', ['?']))}, not a pnp")
    return {name: _number(words[0], name, where) for name, words in rows.items() if name not in ("model", "type")}


def _check_values(values, where):
    known = set(DC_PARAMETERS) | NON_DC_PARAMETERS | set(SWITCHED_OFF)
    known |= {coefficient for pair in TEMPERATURE_COEFFICIENTS.values() for coefficient in pair}
    if unknown := sorted(set(values) - known):
        raise ModelError(f"{where}: parameters not handled: {', '.join(unknown)}")
    if missing := [name for name in DC_PARAMETERS if name not in values]:
        raise ModelError(f"{where}: the model lacks {', '.join(missing)}")
    for name, neutral in SWITCHED_OFF.items():
        if values.get(name, neutral) != neutral:
            raise ModelError(f"{where}: the model sets {name} {values[name]:g}, only {neutral:g} is handled")


def read_pnp(output, corner, device=PNP_UNIT):
    """The PnpModel in what ngspice printed for pnp_deck."""
    where = f"ngspice run of {device} at {corner}"
    veb = _VEB_LINE.findall(output)
    if len(veb) != 1:
        raise ModelError(f"{where}: ngspice printed v(e) {len(veb)} times, not once")
    instances = _tables(_section(output, _MARKS[0], _MARKS[1], where), where)
    _check_instance(instances, device, where)
    values = _model_values(_tables(_section(output, _MARKS[1], _MARKS[2], where), where), where)
    _check_values(values, where)
    return PnpModel(corner, device, values, _number(veb[0], "v(e)", where))


def load_pnp(corner, library_root=None, device=PNP_UNIT, folder=None):
    """The PNP unit's model at a corner, as ngspice holds it after reading the kit."""
    return read_pnp(run_pnp(corner, device, library_root, folder), corner, device)


# ============================================================================
# Gummel-Poon DC equations, as ngspice's BJT level 1 computes them
# ============================================================================

# Terms that error_split switches off one at a time.
TERMS = ("var", "ise", "ikf", "nf", "bf", "vaf", "re", "rb", "rc", "isc", "gmin")


@dataclass(frozen=True)
class Scaled:
    """Model values at the simulated temperature."""
    vt:      float
    is_:     float
    bf:      float
    br:      float
    ise:     float
    isc:     float
    nf:      float
    nr:      float
    ne:      float
    nc:      float
    nkf:     float
    inv_vaf: float
    inv_var: float
    inv_ikf: float
    inv_ikr: float
    rb:      float
    rbm:     float
    irb:     float
    re:      float
    rc:      float
    gmin:    float


def scaled(model, temp, without=()):
    """The model at temp (C), with the named TERMS switched off."""
    if unknown := set(without) - set(TERMS):
        raise ValueError(f"unknown terms: {', '.join(sorted(unknown))}")
    values = model.values
    kelvin, nominal = temp + ZERO_C, values["tnom"] + ZERO_C
    dt = kelvin - nominal
    vt = thermal_voltage(temp)

    def polynomial(name):
        first, second = TEMPERATURE_COEFFICIENTS[name]
        return values[name] * (1 + values.get(first, 0.0) * dt + values.get(second, 0.0) * dt * dt)

    def inverse(name):
        return 1 / polynomial(name) if values[name] != 0 else 0.0

    ratio = math.log(kelvin / nominal)
    factlog = (kelvin / nominal - 1) * values["eg"] / vt + values["xti"] * ratio
    bfactor = math.exp(ratio * values["xtb"])

    # ngspice drops the XTB law once tbf1 or tbf2 is given, even as zero. showmod
    # prints zero for a coefficient that is absent too, so a zero pair is read
    # as absent, which is how the kit's card leaves them.
    def beta(name):
        first, second = TEMPERATURE_COEFFICIENTS[name]
        given = values.get(first, 0.0) != 0 or values.get(second, 0.0) != 0
        return polynomial(name) if given else values[name] * bfactor

    found = Scaled(
        vt=vt,
        is_=values["is"] * math.exp(factlog),
        bf=beta("bf"),
        br=beta("br"),
        ise=values["ise"] * math.exp(factlog / values["ne"]) / bfactor,
        isc=values["isc"] * math.exp(factlog / values["nc"]) / bfactor,
        nf=polynomial("nf"),
        nr=polynomial("nr"),
        ne=polynomial("ne"),
        nc=polynomial("nc"),
        nkf=values["nkf"],
        inv_vaf=inverse("vaf"),
        inv_var=inverse("var"),
        inv_ikf=inverse("ikf"),
        inv_ikr=inverse("ikr"),
        rb=polynomial("rb"),
        rbm=polynomial("rbm"),
        irb=polynomial("irb"),
        re=polynomial("re"),
        rc=polynomial("rc"),
        gmin=GMIN,
    )
    switched = {
        "var":  {"inv_var": 0.0},
        "ise":  {"ise": 0.0},
        "ikf":  {"inv_ikf": 0.0},
        "nf":   {"nf": 1.0},
        "bf":   {"bf": math.inf},
        "vaf":  {"inv_vaf": 0.0},
        "re":   {"re": 0.0},
        "rb":   {"rb": 0.0, "rbm": 0.0},
        "rc":   {"rc": 0.0},
        "isc":  {"isc": 0.0},
        "gmin": {"gmin": 0.0},
    }
    for term in without:
        found = replace(found, **switched[term])
    return found


BISECTIONS = 60    # halvings of a bracket, 1e-18 of its width


def _bisect(excess, low, high):
    """The root of a rising excess between low and high."""
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _junction(saturation, voltage, thermal):
    if voltage >= -3 * thermal:
        return saturation * (math.exp(voltage / thermal) - 1)
    cube = (3 * thermal / (voltage * math.e)) ** 3
    return -saturation * (1 + cube)


def unit_currents(unit, vbe, vbc):
    """Collector and base currents and qb of one unit at its inner junction voltages."""
    cbe = _junction(unit.is_, vbe, unit.vt * unit.nf)
    cben = _junction(unit.ise, vbe, unit.vt * unit.ne) + unit.gmin * vbe
    cbc = _junction(unit.is_, vbc, unit.vt * unit.nr)
    cbcn = _junction(unit.isc, vbc, unit.vt * unit.nc) + unit.gmin * vbc
    q1 = 1 / (1 - unit.inv_vaf * vbc - unit.inv_var * vbe)
    if unit.inv_ikf == 0 and unit.inv_ikr == 0:
        qb = q1
    else:
        arg = max(0.0, 1 + 4 * (unit.inv_ikf * cbe + unit.inv_ikr * cbc))
        qb = q1 * (1 + (arg ** unit.nkf if arg != 0 else 1.0)) / 2
    collector = (cbe - cbc) / qb - cbc / unit.br - cbcn
    base = cbe / unit.bf + cben + cbc / unit.br + cbcn
    return collector, base, qb


def base_resistance(unit, base, qb):
    spread = unit.rb - unit.rbm
    if unit.irb == 0:
        return unit.rbm + spread / qb
    ratio = max(base / unit.irb, 1e-9)
    z = (-1 + math.sqrt(1 + 14.59025 * ratio)) / 2.4317 / math.sqrt(ratio)
    tangent = math.tan(z)
    return unit.rbm + 3 * spread * (tangent - z) / z / tangent / tangent


def _inner_vbe(unit, current, vbc):
    low, high = 0.0, 1.5
    if unit.inv_var:
        high = min(high, 0.99 / unit.inv_var)

    def excess(vbe):
        collector, base, _ = unit_currents(unit, vbe, vbc)
        return collector + base - current

    if not excess(low) < 0 < excess(high):
        raise ModelError(f"no emitter voltage between {low} and {high:.3g} V carries {current:g} A")
    return _bisect(excess, low, high)


def emitter_voltage(unit, current):
    """VEB of one unit, base and collector at 0 V, with current forced into the emitter."""
    vbc = 0.0
    for _ in range(100):
        vbe = _inner_vbe(unit, current, vbc)
        collector, base, qb = unit_currents(unit, vbe, vbc)
        rbb = base_resistance(unit, base, qb)

        # Inner base and collector sit below 0 V by their IR drops, in the NPN sense.
        following = collector * unit.rc - base * rbb
        if abs(following - vbc) < 1e-12:
            return vbe + base * rbb + current * unit.re
        vbc = following
    raise ModelError(f"the base-collector voltage did not settle at {current:g} A")




# ============================================================================
# dVBE error
# ============================================================================

@dataclass(frozen=True)
class DvbeError:
    corner:     str
    temp:       float
    units:      int
    veb_single: float
    veb_array:  float
    ideal:      float
    current:    float = EMITTER_CURRENT    # into Q1, A
    ratio:      float = 1.0                # current of the array over that of Q1

    @property
    def dvbe(self):
        return self.veb_single - self.veb_array

    @property
    def error_pct(self):
        return 100 * (self.dvbe - self.ideal) / self.ideal

    @property
    def abs_error_pct(self):
        return abs(self.error_pct)


def _dvbe(model, temp, units, current, ratio, without=()):
    units = _units(units)
    current = _positive(current, "current")
    ratio = _positive(ratio, "current ratio")
    unit = scaled(model, temp, without)
    return DvbeError(
        corner=model.corner,
        temp=temp,
        units=units,
        veb_single=emitter_voltage(unit, current),
        veb_array=emitter_voltage(unit, ratio * current / units),
        ideal=thermal_voltage(temp) * math.log(ARRAY_UNITS),
        current=current,
        ratio=ratio,
    )


def dvbe_error(model, temp, units=ARRAY_UNITS, current=EMITTER_CURRENT, without=()):
    """Error of VEB(1x) - VEB(units x) against (kT/q) ln 8, equal emitter currents."""
    return _dvbe(model, temp, units, current, 1.0, without)


def error_split(model, temp, current=EMITTER_CURRENT):
    """Points of error that each term adds, found by switching it off alone."""
    total = dvbe_error(model, temp, current=current).error_pct
    shares = {term: total - dvbe_error(model, temp, current=current, without=(term,)).error_pct
              for term in TERMS}
    shares["interaction"] = total - sum(shares.values())
    shares["total"] = total
    return shares


def corner_table(units=ARRAY_UNITS, corners=CORNERS, temps=TEMPERATURES, library_root=None, models=None):
    """DvbeError at every corner and temperature, equal emitter currents."""
    models = models or {corner: load_pnp(corner, library_root) for corner in corners}
    return [dvbe_error(models[corner], temp, units) for corner in corners for temp in temps]


# ----------------------------------------------------------------------------
# Pass and fail
# ----------------------------------------------------------------------------
def within_limit(error_pct, limit=CORE_DVBE_LIMIT_PCT):
    """True when the error, either sign, is at most limit."""
    return abs(_finite(error_pct, "reading")) <= _positive(limit, "limit")


def past_limit(error_pct, limit=CORE_DVBE_LIMIT_PCT, margin=FAULT_MARGIN_PCT):
    """True when the error, either sign, lies margin points or more beyond limit."""
    if _finite(margin, "margin") < 0:
        raise ModelError(f"margin {margin!r} is below zero")
    return abs(_finite(error_pct, "reading")) >= _positive(limit, "limit") + margin


# ============================================================================
# Core of ptat_bias
# ============================================================================

def q1_current(temp, corner="tt", library=None):
    """Emitter current of Q1 in A: the current of R at (kT/q) ln 8, over MIRROR_RATIO."""
    from oshprim import passives
    return passives.core_current(temp, corner, library) / MIRROR_RATIO


def core_dvbe_error(model, temp, units=ARRAY_UNITS, current=None, ratio=MIRROR_RATIO):
    """dVBE error of the core: Q1 at current, the array's units sharing ratio times it."""
    if current is None:
        current = q1_current(temp, model.corner)
    return _dvbe(model, temp, units, current, ratio)


def core_table(models, units=ARRAY_UNITS, temps=TEMPERATURES):
    """Centred DvbeError of the core at every corner in models and every temperature."""
    return [core_dvbe_error(model, temp, units) for model in models.values() for temp in temps]


# ----------------------------------------------------------------------------
# R sizing
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sizing:
    corner:           str
    temp:             float
    current:          float    # Q1, A
    voltage:          float    # VEB(Q1) - VEB(array), V
    resistance:       float    # ohm, at ratio x current
    exact_length:     float    # um
    length:           float    # um, on the grid
    length_current:   float    # Q1 at length, A
    drawn_length:     float    # um
    drawn_current:    float    # Q1 at drawn_length, A


def _resistor_cell():
    from oshprim.layout import resistor_array
    params = resistor_array.check(resistor_array.CELLS[RESISTOR_CELL])
    return params["width"], params["length"], params["pattern"].count("A")


def string_resistance(length, temp, current, corner="tt", library=None):
    """R of the core's string in ohm, with unit length in um and current in A through it."""
    from oshprim import passives
    width, _, count = _resistor_cell()
    units = passives.string(passives.kit(corner, library), width, _positive(length, "length"), count, temp,
                            _positive(current, "current"), passives.CORE_LOW_END)
    return passives.resistance(units)


def on_grid(length):
    from oshprim.layout import resistor_array
    grid = resistor_array.LENGTH_GRID
    return round(round(length / grid) * grid, 9)


def unit_length(resistance, temp, current, corner="tt", library=None):
    """Unit length in um at which the string reaches resistance, between the cell's limits."""
    from oshprim.layout import resistor_array
    resistance = _positive(resistance, "resistance")
    low, high = resistor_array.MIN_LENGTH, resistor_array.MAX_LENGTH

    def excess(length):
        return string_resistance(length, temp, current, corner, library) - resistance

    if not excess(low) <= 0 <= excess(high):
        raise ModelError(f"no unit length from {low:g} to {high:g} um gives {resistance:.6g} ohm")
    return _bisect(excess, low, high)


def loop_current(model, temp, length, ratio=MIRROR_RATIO, library=None):
    """Q1 current in A at which VEB(Q1) - VEB(array) drives ratio times it through R."""
    current = EMITTER_CURRENT
    for _ in range(50):
        voltage = core_dvbe_error(model, temp, current=current, ratio=ratio).dvbe
        resistance = string_resistance(length, temp, ratio * current, model.corner, library)
        following = _positive(voltage, "VEB(Q1) - VEB(array)") / (ratio * resistance)
        if abs(following - current) <= 1e-9 * current:
            return following
        current = following
    raise ModelError(f"the core current did not settle at {model.corner}, {temp:g} C")


def size_resistor(model, current=OUTPUT_CURRENT, temp=SIZING_TEMP, ratio=MIRROR_RATIO, library=None):
    """R and its unit length for a Q1 current, and what the drawn cell gives."""
    current = _positive(current, "current")
    voltage = _positive(core_dvbe_error(model, temp, current=current, ratio=ratio).dvbe, "VEB(Q1) - VEB(array)")
    resistance = voltage / (ratio * current)
    exact = unit_length(resistance, temp, ratio * current, model.corner, library)
    length = on_grid(exact)
    _, drawn, _ = _resistor_cell()
    return Sizing(
        corner=model.corner,
        temp=temp,
        current=current,
        voltage=voltage,
        resistance=resistance,
        exact_length=exact,
        length=length,
        length_current=loop_current(model, temp, length, ratio, library),
        drawn_length=drawn,
        drawn_current=loop_current(model, temp, drawn, ratio, library),
    )


# ============================================================================
# Report
# ============================================================================

def report(library_root=None):
    models = {corner: load_pnp(corner, library_root) for corner in CORNERS}

    lines = ["pnp_array, 1 uA into Q1 and into the array",
             f"{'corner':<7}{'temp C':>8}{'clean %':>10}{'1:7 %':>10}{'1:7 past limit':>16}"]
    clean = corner_table(ARRAY_UNITS, models=models)
    fault = corner_table(FAULT_UNITS, models=models)
    for good, bad in zip(clean, fault):
        lines.append(f"{good.corner:<7}{good.temp:>8g}{good.error_pct:>+10.3f}{bad.error_pct:>+10.3f}"
                     f"{bad.abs_error_pct - DVBE_LIMIT_PCT:>16.3f}")

    lines += ["", f"ptat_bias core, Q1 at I, the array at {MIRROR_RATIO} I, limit {CORE_DVBE_LIMIT_PCT:g} %",
              f"{'corner':<7}{'temp C':>8}{'I uA':>9}{'clean %':>10}{'1:7 %':>10}{'1:7 past limit':>16}"]
    for good, bad in zip(core_table(models), core_table(models, FAULT_UNITS)):
        lines.append(f"{good.corner:<7}{good.temp:>8g}{good.current * 1e6:>9.4f}{good.error_pct:>+10.3f}"
                     f"{bad.error_pct:>+10.3f}{bad.abs_error_pct - CORE_DVBE_LIMIT_PCT:>16.3f}")

    lines += ["", f"split at tt, 27 C, 1 uA into each ({PNP_UNIT}, parameters from ngspice)"]
    lines += [f"  {term:<12}{share:>+9.4f}" for term, share in error_split(models["tt"], 27.0).items()]

    sizing = size_resistor(models[SIZING_CORNER])
    lines += ["", f"R for {sizing.current * 1e6:g} uA out of Q1 at {sizing.corner}, {sizing.temp:g} C",
              f"  VEB(Q1) - VEB(array)     {sizing.voltage * 1e3:10.4f} mV",
              f"  R                        {sizing.resistance / 1e3:10.4f} kohm",
              f"  unit length, exact       {sizing.exact_length:10.4f} um",
              f"  unit length, on grid     {sizing.length:10.2f} um, {sizing.length_current * 1e6:.4f} uA",
              f"  unit length, drawn       {sizing.drawn_length:10.2f} um, {sizing.drawn_current * 1e6:.4f} uA"]
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
