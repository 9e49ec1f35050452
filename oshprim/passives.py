# ============================================================================
# passives.py    hand figures of the xhigh_po resistor and MIM tile
# ============================================================================

import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from oshprim.cards import ModelError, Scope, default_library, evaluate, read_cards, read_library, split_assignments

XHIGH_PO = "sky130_fd_pr__res_xhigh_po"

# ----------------------------------------------------------------------------
# Constants of the kit's xhigh_po equations
# ----------------------------------------------------------------------------
# From the subcircuit sky130_fd_pr__res_xhigh_po in the kit's
# continuous/models_resistors.spice; lengths in um.
LENGTH_BIAS     = 0.0592     # leff = l - 0.0592
WIDTH_BIAS      = 0.056      # weff = w - 0.056 + 2 polycd
HEAD_NUMERATOR  = 188.2      # rhead0 = 188.2 / (weff' + 1.41)
HEAD_WIDTH      = 1.41
CROWDING_SLOPE  = 0.0672     # weff' = weff - 0.0672 max(0.69 - w, 0)
CROWDING_WIDTH  = 0.69
VOLTCO          = {"bp2": -0.1228, "bq2": 1.304, "bp22": -0.2874, "bp23": 0.5252}
SUBSTRATE       = {"sub1": 1.2, "sub2": 41.26e-3, "sub3": 8.697e-3, "sub4": 24.0, "sub5": 39.86}


# ============================================================================
# Kit values
# ============================================================================

@dataclass(frozen=True)
class Coefficients:
    tc1:  str      # expressions, as the kit writes them
    tc2:  str
    tnom: str

    def factor(self, temp, names=None):
        """1 + tc1 (T - tnom) + tc2 (T - tnom)^2."""
        values = {key.lower(): value for key, value in (names or {}).items()}

        def lookup(name):
            if name not in values:
                raise ModelError(f"{name} is not known in a temperature coefficient")
            return values[name]

        tc1, tc2, tnom = (evaluate(text, lookup, "temperature coefficient")
                          for text in (self.tc1, self.tc2, self.tnom))
        step = temp - tnom
        return 1 + tc1 * step + tc2 * step * step


@dataclass(frozen=True)
class XhighPoModels:
    body:        Coefficients
    head:        Coefficients
    length_bias: float


def _strip(text):
    return text.strip().strip("{}'\"").strip()


def xhigh_po_models(cards):
    """The body and head coefficients and the length bias of the xhigh_po subcircuit."""
    start = next((index for index, card in enumerate(cards)
                  if re.match(rf"\.subckt\s+{XHIGH_PO}\s", card.text, re.I)), None)
    if start is None:
        raise ModelError(f"no subcircuit {XHIGH_PO} in {cards[0].path if cards else 'an empty file'}")
    body = []
    for card in cards[start + 1:]:
        if card.text.lower().startswith(".ends"):
            break
        body.append(card)
    else:
        raise ModelError(f"{cards[start].where}: {XHIGH_PO} has no .ends")

    found = {}
    for name in ("resbody", "reshead"):
        models = [card for card in body if re.match(rf"\.model\s+{name}\s+r\b", card.text, re.I)]
        if len(models) != 1:
            raise ModelError(f"{cards[start].where}: {XHIGH_PO} has {len(models)} {name} models, not one")
        text = re.sub(rf"^\.model\s+{name}\s+r", "", models[0].text, flags=re.I)
        _, values = split_assignments(text, models[0].where)
        if missing := {"tc1", "tc2", "tnom"} - set(values):
            raise ModelError(f"{models[0].where}: {name} lacks {', '.join(sorted(missing))}")
        found[name] = Coefficients(_strip(values["tc1"]), _strip(values["tc2"]), _strip(values["tnom"]))

    bias = None
    for card in body:
        if card.text.lower().startswith(".param"):
            _, params = split_assignments(card.text[len(".param"):], card.where)
            if "leff" in params:
                match = re.fullmatch(r"l\s*-\s*(\d*\.?\d+)", _strip(params["leff"]))
                if not match:
                    raise ModelError(f"{card.where}: leff is not l minus a constant: {params['leff']}")
                bias = float(match[1])
    if bias is None:
        raise ModelError(f"{cards[start].where}: {XHIGH_PO} defines no leff")
    return XhighPoModels(found["resbody"], found["reshead"], bias)


@dataclass(frozen=True)
class Kit:
    corner:          str
    sheet:           float    # ohm per square
    polycd:          float
    head_factor:     float
    body_mismatch:   float
    head_mismatch:   float
    mismatch_factor: float
    cap_area:        float    # F/um2
    cap_bias:        float    # um added to w and l
    models:          XhighPoModels


# resistor and capacitor corners, as signoff names them in SIGNOFF_RES and
# SIGNOFF_CAP, with the kit's parameter file of each
PASSIVE_LEVELS  = {"typ": "nom", "high": "high", "low": "low"}
PASSIVE_FILE    = "continuous/parameters_{kind}_{level}.spice"


def passive_params(kind, level, library=None):
    """The .param definitions of the kit's resistor or capacitor corner file."""
    if level not in PASSIVE_LEVELS:
        raise ModelError(f"{kind} corner {level!r} is not one of {', '.join(PASSIVE_LEVELS)}")
    path = Path(library or default_library()).parent / PASSIVE_FILE.format(kind=kind, level=PASSIVE_LEVELS[level])
    params = {}
    for card in read_cards(path):
        if card.text.lower().startswith(".param"):
            _, values = split_assignments(card.text[len(".param"):], card.where)
            params.update({name: [(text, card.where)] for name, text in values.items()})
    if not params:
        raise ModelError(f"{path} defines no parameter")
    return params


@functools.lru_cache(maxsize=None)
def kit(corner, library=None, res="typ", cap="typ"):
    """Kit values of a MOS section, with the resistor and capacitor parameters
    of another corner in place of the section's nominal ones."""
    found = read_library(corner, library)
    for kind, level in (("res", res), ("cap", cap)):
        if level != "typ":
            found.params.update(passive_params(kind, level, library))
    scope = Scope(found.params, name=f"section {corner}, res {res}, cap {cap}")
    bodies = found.subckts.get(XHIGH_PO)
    if not bodies or len(bodies) != 1:
        raise ModelError(f"section {corner} defines {XHIGH_PO} {len(bodies or [])} times, not once")
    return Kit(corner,
               sheet=scope.value("sw_sky130_fd_pr__res_xhigh_po_rs"),
               polycd=scope.value("sw_polycd"),
               head_factor=scope.value("sw_poly_head_res"),
               body_mismatch=scope.value("sw_mm_sky130_fd_pr__res_xhigh_po"),
               head_mismatch=scope.value("sw_mm_sky130_fd_pr__res_generic_po_head"),
               mismatch_factor=scope.value("mismatch_factor"),
               cap_area=scope.value("sw_cap_mim_ca"),
               cap_bias=scope.value("sw_cap_mim_dw") * 1e6,
               models=xhigh_po_models(bodies[0]))


# the top of Q2, where the low end of R sits in the core
CORE_LOW_END = 0.7


# ============================================================================
# xhigh_po unit
# ============================================================================

@dataclass(frozen=True)
class Unit:
    head:  float    # each of the two heads, ohm
    body:  float
    width: float
    length: float   # the l that the kit device sees

    @property
    def total(self):
        return 2 * self.head + self.body


def unit(kit_values, width, length, temp, restored=True, volts=0.0, substrate=0.0):
    """One xhigh_po unit at temp; volts across it, substrate the voltage of sub over r1."""
    models = kit_values.models
    factor = models.body.factor(temp, {"sw_sky130_fd_pr__res_xhigh_po_rs": kit_values.sheet})
    length_seen = LENGTH_BIAS + (length - LENGTH_BIAS) * factor if restored else length
    leff = length_seen - LENGTH_BIAS

    weff = width - WIDTH_BIAS + 2 * kit_values.polycd - CROWDING_SLOPE * max(CROWDING_WIDTH - width, 0)
    head = HEAD_NUMERATOR / (weff + HEAD_WIDTH) * kit_values.head_factor * models.head.factor(temp)
    body = kit_values.sheet * leff / weff

    stretch = 1 / leff * (1 + VOLTCO["bp22"] / width
                          + VOLTCO["bp23"] * min(0.2, leff - 0.5) * math.log(leff / width))
    body *= 1 - VOLTCO["bp2"] + VOLTCO["bp2"] * math.sqrt(1 + (VOLTCO["bq2"] * abs(volts) * stretch) ** 2)
    tilt = lambda volts_sub: SUBSTRATE["sub1"] + SUBSTRATE["sub2"] * math.tanh(
        SUBSTRATE["sub3"] * (min(volts_sub, SUBSTRATE["sub4"]) + SUBSTRATE["sub5"]))
    body *= tilt(2 * substrate) / tilt(0.0)
    return Unit(head, body, width, length_seen)


def string(kit_values, width, length, count, temp, current, low_end, restored=True):
    """Units of a series string, from the driven end, with current flowing to low_end."""
    units, node = [], low_end
    for _ in range(count):
        guess = unit(kit_values, width, length, temp, restored, 0.0, -node)
        drop = current * guess.total
        units.append(unit(kit_values, width, length, temp, restored, current * guess.body, -node))
        node += drop
    return list(reversed(units))


def resistance(units):
    return sum(item.total for item in units)


def relative_sigma(kit_values, units):
    """Sigma of a string's resistance over its value, from the kit's mismatch terms."""
    variance = 0.0
    for item in units:
        body = kit_values.body_mismatch * kit_values.mismatch_factor / math.sqrt(item.width * item.length)
        head = kit_values.head_mismatch * kit_values.mismatch_factor / math.sqrt(item.width)
        variance += (body * item.body) ** 2 + 2 * (head * item.head) ** 2
    return math.sqrt(variance) / resistance(units)


# ============================================================================
# MIM capacitor
# ============================================================================

def mim_capacitance(kit_values, width, length):
    """Capacitance in F: area and perimeter terms of the kit's (w + dw)(l + dw) form."""
    area = width * length
    perimeter = 2 * (width + length)
    bias = kit_values.cap_bias
    return kit_values.cap_area * (area + bias * perimeter / 2 + bias * bias)


# ============================================================================
# Core current
# ============================================================================

def core_current(temp, corner="tt", library=None):
    """(kT/q) ln 8 over R of the resistor_array cell at temp, with the kit's R(T), in A."""
    from oshprim.analysis import ARRAY_UNITS, thermal_voltage
    from oshprim.layout import resistor_array
    params = resistor_array.check(resistor_array.CELLS["resistor_array"])
    count = params["pattern"].count("A")
    drop = thermal_voltage(temp) * math.log(ARRAY_UNITS)
    guess = 1e-6
    for _ in range(3):
        units = string(kit(corner, library), params["width"], params["length"], count, temp, guess, CORE_LOW_END)
        guess = drop / resistance(units)
    return guess


# ============================================================================
# Bench comparisons
# ============================================================================

def _corner():
    """Kit values and temperature of the run that signoff set up."""
    names = ("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP")
    process, res, cap, temp = (os.environ.get(name, "") for name in names)
    if not all((process, res, cap, temp)):
        raise ModelError(f"{', '.join(names)} must be set")
    return kit(process, res=res, cap=cap), float(temp)


def _needed(figures, *names):
    if missing := [name for name in names if name not in figures]:
        raise ModelError(f"the deck did not print {', '.join(missing)}")
    return [figures[name] for name in names]


def compare_resistors(cell, figures):
    from oshprim.layout import resistor_array
    values, temp = _corner()
    params = resistor_array.check(resistor_array.CELLS[cell])
    current, low_end = _needed(figures, "force_ua", "low_end_v")

    found = {}
    letters = sorted(set(params["pattern"]) - {"D"})
    for letter in letters:
        name, count = letter.lower(), params["pattern"].count(letter)
        simulated, flat = _needed(figures, f"resistance_{name}_kohm", f"resistance_{name}_kohm_flat")
        hand = resistance(string(values, params["width"], params["length"], count, temp,
                                 current * 1e-6, low_end)) / 1e3
        hand_flat = resistance(string(values, params["width"], params["length"], count, temp,
                                      current * 1e-6, low_end, restored=False)) / 1e3
        found[f"hand_{name}_kohm"] = hand
        found[f"resistance_{name}_error_pct"] = 100 * abs(simulated / hand - 1)
        found[f"flat_{name}_error_pct"] = 100 * (flat / hand - 1)
        found[f"flat_{name}_against_hand_flat_pct"] = 100 * (flat / hand_flat - 1)
    return found


def compare_capacitance(cell, figures):
    from oshprim.layout import mim_tile
    values, _ = _corner()
    params = mim_tile.check(mim_tile.CELLS[cell])
    tiles = params["columns"] * params["rows"]
    (simulated,) = _needed(figures, "capacitance_ff")
    hand = tiles * mim_capacitance(values, params["width"], params["length"]) * 1e15
    return {"hand_ff": hand, "capacitance_error_pct": 100 * abs(simulated / hand - 1)}


COMPARISONS = {
    "resistor_array": functools.partial(compare_resistors, "resistor_array"),
    "resistor_pair":  functools.partial(compare_resistors, "resistor_pair"),
    "mim_tile":       functools.partial(compare_capacitance, "mim_tile"),
    "mim_tile_2x2":   functools.partial(compare_capacitance, "mim_tile_2x2"),
}
