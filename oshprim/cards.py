# ============================================================================
# cards.py    SPICE card and expression reader for kit model files
# ============================================================================

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# ----------------------------------------------------------------------------
# Kit library
# ----------------------------------------------------------------------------
# ngspice applies no temperature coefficient to the xhigh_po body, so the
# hand figures of that resistor and the bench that restores its R(T) read
# tc1 and tc2 from the kit's model file with this reader. The PNP hand
# analysis takes its parameters from ngspice instead and does not use it.
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


class ModelError(Exception):
    """A model file, card, expression or printed model that the analysis cannot use."""


def default_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY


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

