# ============================================================================
# analysis.py    hand analysis of the PTAT reference
# ============================================================================

import math
import os
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

# ----------------------------------------------------------------------------
# Kit, array and limits
# ----------------------------------------------------------------------------
PNP_UNIT         = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
LIBRARY          = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS          = ("tt", "ss", "ff")
TEMPERATURES     = (-40.0, 27.0, 125.0)
ARRAY_UNITS      = 8
FAULT_UNITS      = 7
EMITTER_CURRENT  = 1e-6
DVBE_LIMIT_PCT   = 2.0
FAULT_MARGIN_PCT = 1.0

# ----------------------------------------------------------------------------
# Physical constants and simulator settings
# ----------------------------------------------------------------------------
# The constants are ngspice's own (CODATA 2014), so that thermal voltages match
# the simulator's. The SI 2019 values would move kT/q by 3e-7.
BOLTZMANN = 1.38064852e-23
CHARGE    = 1.6021766208e-19
ZERO_C    = 273.15
GMIN      = 1e-12    # ngspice default, across each junction


class ModelError(Exception):
    """A model file, card or expression that the analysis cannot use."""


def default_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY


def thermal_voltage(temp):
    return BOLTZMANN * (temp + ZERO_C) / CHARGE


# ============================================================================
# SPICE cards
# ============================================================================

@dataclass(frozen=True)
class Card:
    path: Path
    line: int
    text: str

    @property
    def where(self):
        return f"{self.path}:{self.line}"


def _strip_comment(line):
    quote = None
    for index, char in enumerate(line):
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == ";":
            return line[:index]
        elif char == "$" and (index == 0 or line[index - 1].isspace()) and line[index + 1:index + 2].isspace():
            return line[:index]
    return line


def read_cards(path):
    """The cards of one SPICE file, with continuations joined and comments dropped."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = _strip_comment(stripped).strip()
        if stripped.startswith("+"):
            if not cards:
                raise ModelError(f"{path}:{number}: a continuation line opens the file")
            last = cards[-1]
            cards[-1] = Card(last.path, last.line, f"{last.text} {stripped[1:].strip()}".strip())
        elif stripped:
            cards.append(Card(path, number, stripped))
    return cards


def _mask(text, where):
    """The text with quoted and bracketed parts blanked, for finding assignments."""
    masked, depth, quote = [], [], None
    pairs = {"(": ")", "{": "}", "[": "]"}
    for char in text:
        if quote:
            quote = None if char == quote else quote
            masked.append("#")
        elif char in "'\"":
            quote = char
            masked.append("#")
        elif char in pairs:
            depth.append(pairs[char])
            masked.append("#")
        elif char in ")}]":
            if not depth or depth.pop() != char:
                raise ModelError(f"{where}: unbalanced '{char}' in: {text}")
            masked.append("#")
        else:
            masked.append("#" if depth else char)
    if depth or quote:
        raise ModelError(f"{where}: unclosed bracket or quote in: {text}")
    return "".join(masked)


_ASSIGNMENT = re.compile(r"(?<![\w=<>!#])([A-Za-z_]\w*)\s*=(?!=)")


def split_assignments(text, where):
    """(head, {name: expression}) of a card such as '.param a = 1 b = {a*2}'."""
    found = list(_ASSIGNMENT.finditer(_mask(text, where)))
    head = text[:found[0].start()] if found else text
    values = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        name, value = match[1].lower(), text[match.end():end].strip()
        if not value:
            raise ModelError(f"{where}: {name} has no value")
        if name in values:
            raise ModelError(f"{where}: {name} is given twice")
        values[name] = value
    return head.strip(), values


# ============================================================================
# Expressions
# ============================================================================

_SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
           ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))

_TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?P<suffix>[A-Za-z]*)"
                    r"|(?P<name>[A-Za-z_]\w*)|(?P<operator>\*\*|[-+*/^(){},]))")


def _nominal(mean, *spread):
    return mean


# A nominal run draws no random value, so every statistical function gives its mean.
_FUNCTIONS = {
    "sqrt":   (1, math.sqrt),
    "exp":    (1, math.exp),
    "ln":     (1, math.log),
    "log":    (1, math.log),
    "abs":    (1, abs),
    "pow":    (2, math.pow),
    "pwr":    (2, lambda base, power: math.copysign(abs(base) ** power, base)),
    "min":    (2, min),
    "max":    (2, max),
    "agauss": (3, _nominal),
    "gauss":  (3, _nominal),
    "aunif":  (2, _nominal),
    "unif":   (2, _nominal),
}


def _tokens(text, where):
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ModelError(f"{where}: cannot read '{text[position:]}' in: {text}")
        if match["number"]:
            value, suffix = float(match["number"]), match["suffix"].lower()
            value *= next((scale for prefix, scale in _SCALES if suffix.startswith(prefix)), 1.0)
            tokens.append(("number", value))
        elif match["name"]:
            tokens.append(("name", match["name"].lower()))
        else:
            tokens.append(("operator", match["operator"]))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text, lookup, where):
        self.text, self.lookup, self.where = text, lookup, where
        self.tokens = _tokens(text, where)
        self.position = 0

    def fail(self, words):
        raise ModelError(f"{self.where}: {words} in: {self.text}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", None)

    def take(self, operator):
        if self.peek() != ("operator", operator):
            self.fail(f"'{operator}' expected")
        self.position += 1

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        value = self.sum()
        if self.position != len(self.tokens):
            self.fail(f"unexpected '{self.peek()[1]}'")
        return value

    def sum(self):
        value = self.product()
        while self.peek() in (("operator", "+"), ("operator", "-")):
            operator = self.tokens[self.position][1]
            self.position += 1
            other = self.product()
            value = value + other if operator == "+" else value - other
        return value

    def product(self):
        value = self.unary()
        while self.peek() in (("operator", "*"), ("operator", "/")):
            operator = self.tokens[self.position][1]
            self.position += 1
            other = self.unary()
            if operator == "/" and other == 0:
                self.fail("division by zero")
            value = value * other if operator == "*" else value / other
        return value

    def unary(self):
        if self.peek() in (("operator", "+"), ("operator", "-")):
            operator = self.tokens[self.position][1]
            self.position += 1
            value = self.unary()
            return -value if operator == "-" else value
        return self.power()

    def power(self):
        base = self.atom()
        if self.peek() in (("operator", "**"), ("operator", "^")):
            self.position += 1
            exponent = self.unary()
            try:
                value = base ** exponent
            except (OverflowError, ZeroDivisionError):
                self.fail("power out of range")
            if isinstance(value, complex):
                self.fail("negative base to a fractional power")
            return value
        return base

    def atom(self):
        kind, value = self.peek()
        self.position += 1
        if kind == "number":
            return value
        if (kind, value) in (("operator", "("), ("operator", "{")):
            inner = self.sum()
            self.take(")" if value == "(" else "}")
            return inner
        if kind == "name":
            if self.peek() == ("operator", "("):
                return self.call(value)
            return self.lookup(value)
        self.fail("value expected" if kind == "end" else f"unexpected '{value}'")

    def call(self, name):
        if name not in _FUNCTIONS:
            self.fail(f"unknown function {name}")
        count, function = _FUNCTIONS[name]
        self.take("(")
        arguments = [self.sum()]
        while self.peek() == ("operator", ","):
            self.position += 1
            arguments.append(self.sum())
        self.take(")")
        if len(arguments) != count:
            self.fail(f"{name} takes {count} arguments")
        try:
            return float(function(*arguments))
        except (ValueError, OverflowError, ZeroDivisionError):
            self.fail(f"{name} out of range")


def evaluate(text, lookup, where):
    """The value of a SPICE expression; lookup gives a parameter's value by name."""
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "'\"":
        text = text[1:-1]
    return _Parser(text, lookup, where).parse()


class Scope:
    """Parameters evaluated on demand, each in the scope that defines it."""

    def __init__(self, definitions, parent=None, name="the library"):
        self.definitions = definitions
        self.parent, self.name = parent, name
        self.values, self.busy = {}, set()

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.definitions:
            if self.parent is None:
                raise ModelError(f"parameter {name} is not defined in {self.name}")
            return self.parent.value(name)
        choices = self.definitions[name]
        if len({text for text, _ in choices}) > 1:
            places = ", ".join(where for _, where in choices)
            raise ModelError(f"parameter {name} has different definitions at {places}")
        if name in self.busy:
            raise ModelError(f"parameter {name} depends on itself")
        self.busy.add(name)
        text, where = choices[-1]
        self.values[name] = evaluate(text, self.value, where)
        self.busy.discard(name)
        return self.values[name]


# ============================================================================
# Model library
# ============================================================================

@dataclass
class Library:
    params: dict = field(default_factory=dict)
    subckts: dict = field(default_factory=dict)


def _include_path(card, word):
    name = os.path.expandvars(word.strip("\"'"))
    if "$" in name:
        raise ModelError(f"{card.where}: cannot resolve {word}")
    return (card.path.parent / name).resolve()


def _section_cards(path, section):
    cards = read_cards(path)
    starts = [index for index, card in enumerate(cards)
              if re.fullmatch(rf"\.lib\s+{re.escape(section)}", card.text, re.I)]
    if len(starts) != 1:
        raise ModelError(f"{path}: {'no' if not starts else 'more than one'} section {section}")
    for index in range(starts[0] + 1, len(cards)):
        if re.match(r"\.endl\b", cards[index].text, re.I):
            return cards[starts[0] + 1:index]
    raise ModelError(f"{path}: section {section} has no .endl")


def _walk(library, cards, depth=0):
    if depth > 20:
        raise ModelError(f"{cards[0].where}: includes nested too deep")
    body = None
    for card in cards:
        words = card.text.split()
        keyword = words[0].lower()
        if body is not None:
            if keyword == ".subckt":
                raise ModelError(f"{card.where}: .subckt inside {body[0].text.split()[1]}")
            body.append(card)
            if keyword == ".ends":
                library.subckts.setdefault(body[0].text.split()[1].lower(), []).append(body)
                body = None
        elif keyword == ".subckt":
            if len(words) < 2:
                raise ModelError(f"{card.where}: .subckt without a name")
            body = [card]
        elif keyword == ".param":
            head, values = split_assignments(card.text[len(words[0]):], card.where)
            if head:
                raise ModelError(f"{card.where}: cannot read '{head}'")
            for name, text in values.items():
                library.params.setdefault(name, []).append((text, card.where))
        elif keyword in (".include", ".inc"):
            if len(words) != 2:
                raise ModelError(f"{card.where}: .include takes one file")
            _walk(library, read_cards(_include_path(card, words[1])), depth + 1)
        elif keyword == ".lib":
            if len(words) != 3:
                raise ModelError(f"{card.where}: .lib inside a section takes a file and a section")
            _walk(library, _section_cards(_include_path(card, words[1]), words[2]), depth + 1)
    if body is not None:
        raise ModelError(f"{body[0].where}: .subckt {body[0].text.split()[1]} has no .ends")


def read_library(corner, library=None):
    """Parameters and subcircuits of one section of the kit's model library."""
    found = Library()
    _walk(found, _section_cards(Path(library or default_library()), corner))
    return found


# ============================================================================
# PNP model card
# ============================================================================

# Parameters of the DC analysis, each of which the card must give.
DC_PARAMETERS = ("tnom", "is", "bf", "nf", "vaf", "ikf", "nkf", "ise", "ne", "br", "nr",
                 "var", "ikr", "isc", "nc", "rb", "irb", "rbm", "re", "rc", "xti", "xtb", "eg")

# Linear and square temperature coefficients, zero where the card omits them as in ngspice.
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

# Charge, noise and substrate parameters, which leave the DC point alone.
NON_DC_PARAMETERS = {
    "cje", "vje", "mje", "tf", "xtf", "vtf", "itf", "ptf", "cjc", "vjc", "mjc", "xcjc", "tr",
    "cjs", "vjs", "mjs", "fc", "kf", "af", "subs", "ns", "tns1", "tns2", "tlevc", "cte", "ctc",
    "cts", "tvje", "tvjc", "tvjs", "titf1", "titf2", "ttf1", "ttf2", "ttr1", "ttr2", "tmje1",
    "tmje2", "tmjc1", "tmjc2", "tmjs1", "tmjs2",
}

# Other names that ngspice takes for the same parameters
ALIASES = {
    "tref": "tnom", "va": "vaf", "ik": "ikf", "c2": "ise", "vb": "var", "c4": "isc",
    "nk": "nkf", "trb": "trb1", "trc": "trc1", "tre": "tre1", "pe": "vje", "me": "mje",
    "pc": "vjc", "mc": "mjc", "csub": "cjs", "ccs": "cjs", "ps": "vjs", "ms": "mjs",
}


@dataclass(frozen=True)
class PnpModel:
    corner: str
    device: str
    card_name: str
    where: str
    values: dict

    def __getitem__(self, name):
        return self.values[name]


def _instance_line(body, device):
    models = {}
    for card in body:
        words = card.text.split()
        if words[0].lower() == ".model":
            if len(words) < 3:
                raise ModelError(f"{card.where}: .model needs a name and a type")
            models[words[1].lower()] = card
    elements = [card for card in body[1:-1] if not card.text.startswith(".")]
    if others := [card for card in elements if card.text[0] not in "qQ"]:
        raise ModelError(f"{others[0].where}: {device} holds a device other than its transistor")
    transistors = [card for card in elements if card.text[0] in "qQ"]
    if len(transistors) != 1:
        raise ModelError(f"{body[0].where}: {device} holds {len(transistors)} transistors, not one")
    words = transistors[0].text.split()
    names = [index for index, word in enumerate(words) if word.lower() in models]
    if len(names) != 1:
        raise ModelError(f"{transistors[0].where}: no model of this subcircuit named on the line")
    if extra := words[names[0] + 1:]:
        raise ModelError(f"{transistors[0].where}: instance parameters not handled: {' '.join(extra)}")
    return models[words[names[0]].lower()]


def _card_values(card, scope):
    match = re.match(r"\.model\s+(\S+)\s+([A-Za-z]+)\s*(.*)$", card.text, re.I | re.S)
    if not match:
        raise ModelError(f"{card.where}: cannot read the .model card")
    if match[2].lower() != "pnp":
        raise ModelError(f"{card.where}: {match[1]} is a {match[2]}, not a pnp")
    rest = match[3].strip()
    if rest.startswith("(") and rest.endswith(")"):
        rest = rest[1:-1]
    head, texts = split_assignments(rest, card.where)
    if head:
        raise ModelError(f"{card.where}: cannot read '{head}'")
    values = {}
    for name, text in texts.items():
        canonical = ALIASES.get(name, name)
        if canonical in values:
            raise ModelError(f"{card.where}: {canonical} is given twice")
        values[canonical] = evaluate(text, scope.value, f"{card.where} ({name})")
    return match[1], values


def _check_card(name, values, where):
    known = set(DC_PARAMETERS) | NON_DC_PARAMETERS | {"level", "iss", "tlev"}
    known |= {coefficient for pair in TEMPERATURE_COEFFICIENTS.values() for coefficient in pair}
    if unknown := sorted(set(values) - known):
        raise ModelError(f"{where}: parameters of {name} not handled: {', '.join(unknown)}")
    if missing := [parameter for parameter in DC_PARAMETERS if parameter not in values]:
        raise ModelError(f"{where}: {name} lacks {', '.join(missing)}")
    if values.get("level") != 1:
        raise ModelError(f"{where}: {name} is not a level 1 (Gummel-Poon) model")
    if values.get("tlev", 0) != 0:
        raise ModelError(f"{where}: {name} sets tlev {values['tlev']:g}, only tlev 0 is handled")
    # The substrate terminal is tied to the collector, so only a zero ISS is handled.
    if values.get("iss", 0) != 0:
        raise ModelError(f"{where}: {name} has a substrate junction current, not handled")


def load_pnp(corner, library=None, device=PNP_UNIT):
    """The evaluated model card of the PNP unit at a corner section of the kit."""
    found = read_library(corner, library)
    bodies = found.subckts.get(device.lower())
    if not bodies:
        raise ModelError(f"no subcircuit {device} in section {corner} of {library or default_library()}")
    if len(bodies) > 1:
        raise ModelError(f"subcircuit {device} is defined at {', '.join(body[0].where for body in bodies)}")
    body = bodies[0]
    _, defaults = split_assignments(body[0].text, body[0].where)
    local = {name: [(text, body[0].where)] for name, text in defaults.items()}
    for card in body[1:-1]:
        words = card.text.split()
        if words[0].lower() == ".param":
            head, values = split_assignments(card.text[len(words[0]):], card.where)
            if head:
                raise ModelError(f"{card.where}: cannot read '{head}'")
            for name, text in values.items():
                local.setdefault(name, []).append((text, card.where))
    scope = Scope(local, Scope(found.params, name=f"section {corner}"), name=device)
    card = _instance_line(body, device)
    name, values = _card_values(card, scope)
    _check_card(name, values, card.where)
    return PnpModel(corner, device, name, card.where, values)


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

    def beta(name):
        first, second = TEMPERATURE_COEFFICIENTS[name]
        return polynomial(name) if first in values or second in values else values[name] * bfactor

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
    while high - low > 1e-13:
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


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
# dVBE error of the array
# ============================================================================

@dataclass(frozen=True)
class DvbeError:
    corner:     str
    temp:       float
    units:      int
    veb_single: float
    veb_array:  float
    ideal:      float

    @property
    def dvbe(self):
        return self.veb_single - self.veb_array

    @property
    def error_pct(self):
        return 100 * (self.dvbe - self.ideal) / self.ideal

    @property
    def abs_error_pct(self):
        return abs(self.error_pct)


def dvbe_error(model, temp, units=ARRAY_UNITS, current=EMITTER_CURRENT, without=()):
    """Error of VEB(1x) - VEB(units x) against (kT/q) ln 8, equal emitter currents."""
    unit = scaled(model, temp, without)
    return DvbeError(
        corner=model.corner,
        temp=temp,
        units=units,
        veb_single=emitter_voltage(unit, current),
        veb_array=emitter_voltage(unit, current / units),
        ideal=thermal_voltage(temp) * math.log(ARRAY_UNITS),
    )


def error_split(model, temp, current=EMITTER_CURRENT):
    """Points of error that each term adds, found by switching it off alone."""
    total = dvbe_error(model, temp, current=current).error_pct
    shares = {term: total - dvbe_error(model, temp, current=current, without=(term,)).error_pct
              for term in TERMS}
    shares["interaction"] = total - sum(shares.values())
    shares["total"] = total
    return shares


def corner_table(units=ARRAY_UNITS, corners=CORNERS, temps=TEMPERATURES, library=None):
    """DvbeError at every corner and temperature."""
    table = []
    for corner in corners:
        model = load_pnp(corner, library)
        table += [dvbe_error(model, temp, units) for temp in temps]
    return table


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report(library=None):
    lines = [f"{'corner':<7}{'temp C':>8}{'clean %':>10}{'1:7 %':>10}{'1:7 past limit':>16}"]
    clean = corner_table(ARRAY_UNITS, library=library)
    fault = corner_table(FAULT_UNITS, library=library)
    for good, bad in zip(clean, fault):
        lines.append(f"{good.corner:<7}{good.temp:>8g}{good.error_pct:>+10.3f}{bad.error_pct:>+10.3f}"
                     f"{bad.abs_error_pct - DVBE_LIMIT_PCT:>16.3f}")
    model = load_pnp("tt", library)
    lines += ["", f"split at tt, 27 C ({model.card_name}, {model.where})"]
    lines += [f"  {term:<12}{share:>+9.4f}" for term, share in error_split(model, 27.0).items()]
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
