# ============================================================================
# mirror.py    rows of matched MOS units with dummies
# ============================================================================

import re
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from oshprim import mos, numbers, rules, spice
from oshprim.layout import guard_ring, magic
from oshprim.layout.magic import Rect, paint, label

# ----------------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------------
DEVICES  = mos.DEVICES
RING_NET = {"p": "VDD", "n": "VSS"}
RING     = {"p": "n", "n": "p"}
DUMMY    = "D"

# four outputs and the diode-connected input I, all cascoded
PMOS_NETS = {
    "A": {"gate": "PG", "drain": "OUT0", "source": "VDD", "cascode": "PC"},
    "B": {"gate": "PG", "drain": "OUT1", "source": "VDD", "cascode": "PC"},
    "C": {"gate": "PG", "drain": "OUT2", "source": "VDD", "cascode": "PC"},
    "E": {"gate": "PG", "drain": "OUT3", "source": "VDD", "cascode": "PC"},
    "I": {"gate": "PG", "drain": "PG",   "source": "VDD", "cascode": "PC"},
}

# amplifier pair, tail with its diode, start-up detector and start-up device
NMOS_NETS = {
    "A": {"gate": "INA", "drain": "OUTA", "source": "TAIL"},
    "B": {"gate": "INB", "drain": "OUTB", "source": "TAIL"},
    "T": {"gate": "NB",  "drain": "TAIL", "source": "VSS"},
    "N": {"gate": "NB",  "drain": "NB",   "source": "VSS"},
    "K": {"gate": "NB",  "drain": "DET",  "source": "VSS"},
    "S": {"gate": "DET", "drain": "PG",   "source": "VSS"},
}

DEFAULTS = {
    "kind":     "p",
    "width":    7.5,         # um, one finger
    "length":   20.0,
    "fingers":  1,
    "stack":    1,           # devices in series in each unit
    "cascode":  1.0,         # cascode length in um, or None for no cascode row
    "pattern":  "DABICED",   # left to right, D for a dummy
    "widths":   {},          # finger width of single letters
    "nets":     PMOS_NETS,
    "centroid": [],          # groups of letters that must share one centroid
    "unmatched": [],         # PMOS letters whose source may leave the well net
}

# banks of ptat_bias: the core sources, the tail copy and the outputs; the
# OTA load with the cascode-bias diode and the detector pull-up; the OTA pair
# with its tail, the detector, the start-up devices and the cascode-bias sink
CORE_PMOS_NETS = {
    "A": {"gate": "PG", "drain": "E1",    "source": "VDD", "cascode": "PC"},
    "B": {"gate": "PG", "drain": "S2",    "source": "VDD", "cascode": "PC"},
    "T": {"gate": "PG", "drain": "NB",    "source": "VDD", "cascode": "PC"},
    "C": {"gate": "PG", "drain": "IOUT0", "source": "VDD", "cascode": "PC"},
    "E": {"gate": "PG", "drain": "IOUT1", "source": "VDD", "cascode": "PC"},
    "F": {"gate": "PG", "drain": "IOUT2", "source": "VDD", "cascode": "PC"},
    "G": {"gate": "PG", "drain": "IOUT3", "source": "VDD", "cascode": "PC"},
}

CORE_LOAD_NETS = {
    "L": {"gate": "OUTA", "drain": "OUTA", "source": "VDD"},
    "M": {"gate": "OUTA", "drain": "PG",   "source": "VDD"},
    "P": {"gate": "PC",   "drain": "PC",   "source": "VDD"},
    "U": {"gate": "NB",   "drain": "DET",  "source": "PC"},
}

CORE_NMOS_NETS = {
    "A": {"gate": "S2",  "drain": "OUTA", "source": "TAIL"},
    "B": {"gate": "E1",  "drain": "PG",   "source": "TAIL"},
    "T": {"gate": "NB",  "drain": "TAIL", "source": "VSS"},
    "N": {"gate": "NB",  "drain": "NB",   "source": "VSS"},
    "K": {"gate": "NB",  "drain": "DET",  "source": "VSS"},
    "S": {"gate": "DET", "drain": "PG",   "source": "VSS"},
    "R": {"gate": "DET", "drain": "PC",   "source": "VSS"},
    "P": {"gate": "NB",  "drain": "PC",   "source": "VSS"},
}

CELLS = {
    "mirror": {},
    "mirror_nmos": {
        "kind":     "n",
        "width":    5.0,
        "length":   5.0,
        "cascode":  None,
        "pattern":  "DKNABTBANSD",
        "widths":   {"K": 2.5, "S": 1.0},
        "nets":     NMOS_NETS,
        "centroid": ["AB", "NT"],
    },
    "ptat_bias_pmos": {
        "pattern":  "DCAETFBGD",
        "widths":   {"B": 7.68},
        "nets":     CORE_PMOS_NETS,
    },
    "ptat_bias_load": {
        "width":     2.0,
        "cascode":   None,
        "pattern":   "DLPUMD",
        "widths":    {"P": 0.5, "U": 0.42},
        "nets":      CORE_LOAD_NETS,
        "unmatched": ["U"],
    },
    "ptat_bias_nmos": {
        "kind":     "n",
        "width":    5.0,
        "length":   5.0,
        "cascode":  None,
        "pattern":  "DPKNABABTBABANSRD",
        "widths":   {"S": 1.0, "R": 1.0, "P": 2.5},
        "nets":     CORE_NMOS_NETS,
        "centroid": ["AB", "NT"],
    },
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
# Nothing outside the kit's models is drawn. The widest finger is the
# generator's own limit.
MIN_WIDTH   = mos.WIDTH_RANGE[0]
MAX_WIDTH   = 100.0
MIN_LENGTH  = {kind: mos.LENGTH_MIN[device] for kind, device in DEVICES.items()}
MAX_LENGTH  = mos.LENGTH_MAX
GRID        = 0.01       # the kit's generator centres each device
MAX_UNITS   = 40
MAX_FINGERS = 9
MAX_STACK   = 2

# two risers side by side on the source and drain strips
NARROW = 0.86

_NET    = re.compile(r"[A-Z][A-Z0-9_]*")
_KEYS   = ("gate", "drain", "source")

# ----------------------------------------------------------------------------
# Kit cell, um from the lower-left corner after a quarter turn clockwise
# ----------------------------------------------------------------------------
# Magic's generator draws the gate vertical with its contact on top; turned,
# the channel length runs up the row, the finger width across it, and the
# gate contact sits on the right. Magic places a cell by its own outline,
# which is the n-well of a PMOS and the diffusion and poly of an NMOS.
@dataclass(frozen=True)
class KitCell:
    diff_x:  float     # diffusion from the left edge
    extra_x: float     # cell width beyond the finger width
    end:     float     # cell edge to the first gate
    strip:   float     # cell edge to the first source or drain metal1 strip
    gate_x:  float     # gate contact metal1 from the diffusion's far edge, plus the width
    diff_y:  float     # cell edge to the diffusion


KIT = {
    "p": KitCell(0.31, 0.81, 0.47, 0.21, 0.515, 0.18),
    "n": KitCell(0.13, 0.57, 0.29, 0.03, 0.29, 0.0),
}
FINGER_STEP = 0.29     # contact row between two fingers
DIFF_SPACE  = 0.27     # diffusion of one device to the next one up the unit
STRIP       = 0.23     # metal1 over the source and drain contacts
GATE_M1     = 0.23
GATE_M1_MIN = 0.29     # the poly contact head of a short gate
GATE_M1_TRIM = 0.04    # gate contact metal1 short of the gate length

# The implants of an NMOS reach this far past Magic's outline along the
# channel, and the guard-ring check measures its tap spacing from them.
IMPLANT_Y   = {"p": 0.0, "n": 0.125}

# ----------------------------------------------------------------------------
# Wiring, um
# ----------------------------------------------------------------------------
VIA1        = 0.26     # Magic's via1 box, also the riser width
VIA2        = 0.28     # Magic's via2 box
RISER_END   = 0.05     # metal2 past a via, for the wider end enclosure
VIA1_M1     = 0.03     # metal1 past a via1 on one axis, beyond the 0.23 um strips
RISER_INSET = 0.10     # riser from the edge of the diffusion
TRACK       = 0.40     # metal3 track, 0.06 um round the via2 box
TRACK_PITCH = 0.80
TRACK_GAP   = 0.40     # device edge to the first track
COLUMN_GAP  = 0.30
JOIN_PITCH  = 0.70     # end columns that join a net's lower and upper tracks
RING_GAP    = 0.45     # the implants reach 0.13 um past Magic's outline of an NMOS


# ----------------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------------
def _on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-9


def _check_size(what, value, low, high):
    if not numbers.is_number(value):
        raise ValueError(f"mirror: {what} must be a number of um, not {value!r}")
    if value < low - 1e-9:
        raise ValueError(f"mirror: {what} {value} um is below the kit's model limit of {low} um")
    if value > high + 1e-9:
        raise ValueError(f"mirror: {what} {value} um is above the limit of {high} um")
    if not _on_grid(value):
        raise ValueError(f"mirror: {what} {value} um is off the {GRID} um grid")


def _check_nets(merged):
    nets, kind = merged["nets"], merged["kind"]
    if not isinstance(nets, dict):
        raise ValueError(f"mirror: nets must be a table of letters, not {nets!r}")
    keys = _KEYS + (("cascode",) if merged["cascode"] is not None else ())
    for letter, entry in nets.items():
        if not isinstance(letter, str) or not re.fullmatch(r"[A-Z]", letter) or letter == DUMMY:
            raise ValueError(f"mirror: nets name device {letter!r}, but devices are the letters A to Z "
                             f"other than the dummy {DUMMY}")
        if not isinstance(entry, dict) or set(entry) != set(keys):
            raise ValueError(f"mirror: nets of device {letter} must give exactly {', '.join(keys)}")
        for key, net in entry.items():
            if not isinstance(net, str) or not _NET.fullmatch(net) or re.fullmatch(r"[A-Z]\d+_[CS]\d*", net):
                raise ValueError(f"mirror: {key} net {net!r} of device {letter} is not a plain upper-case name")
        if kind == "p" and entry["source"] != RING_NET["p"] and letter not in merged["unmatched"]:
            raise ValueError(f"mirror: the source of PMOS device {letter} must be {RING_NET['p']}, "
                             "the well, to avoid a body effect that the units do not share")


def check(params=None):
    merged = {**DEFAULTS, **(params or {})}
    unknown = set(merged) - set(DEFAULTS)
    if unknown:
        raise ValueError(f"mirror: unknown parameters {sorted(unknown)}")

    kind = merged["kind"]
    if kind not in DEVICES:
        raise ValueError(f"mirror: kind must be 'p' ({DEVICES['p']}) or 'n' ({DEVICES['n']}), not {kind!r}")

    _check_size("width", merged["width"], MIN_WIDTH, MAX_WIDTH)
    _check_size("length", merged["length"], MIN_LENGTH[kind], MAX_LENGTH)
    if merged["cascode"] is not None:
        _check_size("cascode length", merged["cascode"], MIN_LENGTH[kind], MAX_LENGTH)

    fingers = merged["fingers"]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or not 1 <= fingers <= MAX_FINGERS \
            or fingers % 2 == 0:
        raise ValueError(f"mirror: fingers must be an odd whole number from 1 to {MAX_FINGERS}, so that the "
                         f"drain ends at the top of each device, not {fingers!r}")
    stack = merged["stack"]
    if not isinstance(stack, int) or isinstance(stack, bool) or not 1 <= stack <= MAX_STACK:
        raise ValueError(f"mirror: stack must be 1 or {MAX_STACK} devices in series, not {stack!r}")

    pattern = merged["pattern"]
    if not isinstance(pattern, str):
        raise ValueError(f"mirror: pattern must be a string, not {pattern!r}")
    if not re.fullmatch(r"[A-Z]+", pattern):
        raise ValueError(f"mirror: pattern {pattern!r} holds characters other than the letters A to Z")
    if pattern[0] != DUMMY or pattern[-1] != DUMMY:
        raise ValueError(f"mirror: pattern {pattern!r} needs a dummy ({DUMMY}) at each end")
    inner = pattern.strip(DUMMY)
    if not inner:
        raise ValueError(f"mirror: pattern {pattern!r} holds no device")
    if DUMMY in inner:
        raise ValueError(f"mirror: pattern {pattern!r} has a dummy inside the row, "
                         "but dummies stand only at the ends")
    if len(pattern) > MAX_UNITS:
        raise ValueError(f"mirror: pattern {pattern!r} has {len(pattern)} units, "
                         f"more than the {MAX_UNITS} that one row holds")

    unmatched = merged["unmatched"]
    if not isinstance(unmatched, list) or not all(isinstance(letter, str) for letter in unmatched):
        raise ValueError(f"mirror: unmatched must be a list of letters, not {unmatched!r}")
    _check_nets(merged)
    letters = set(inner)
    if stray := sorted(set(unmatched) - letters):
        raise ValueError(f"mirror: unmatched names device {stray[0]!r}, which has no unit in pattern {pattern!r}")
    if paired := [group for group in merged["centroid"] if isinstance(group, str) and set(group) & set(unmatched)]:
        raise ValueError(f"mirror: centroid group {paired[0]!r} holds a device listed as unmatched")
    missing = sorted(letters - set(merged["nets"]))
    if missing:
        raise ValueError(f"mirror: pattern {pattern!r} places device {missing[0]}, which has no nets")
    unused = sorted(set(merged["nets"]) - letters)
    if unused:
        raise ValueError(f"mirror: device {unused[0]} has nets but no unit in pattern {pattern!r}")

    widths = merged["widths"]
    if not isinstance(widths, dict):
        raise ValueError(f"mirror: widths must be a table of letters, not {widths!r}")
    for letter, width in widths.items():
        if letter not in letters:
            raise ValueError(f"mirror: widths name device {letter!r}, which has no unit in pattern {pattern!r}")
        _check_size(f"width of device {letter}", width, MIN_WIDTH, MAX_WIDTH)
    if fingers > 1:
        narrow = [letter for letter in sorted(letters) if width_of(merged, letter) < NARROW]
        if narrow:
            raise ValueError(f"mirror: device {narrow[0]} is under {NARROW} um wide, too narrow for the "
                             "source and drain risers that more than one finger needs")

    centroid = merged["centroid"]
    if not isinstance(centroid, list) or not all(isinstance(group, str) for group in centroid):
        raise ValueError(f"mirror: centroid must be a list of letter groups, not {centroid!r}")
    for group in centroid:
        if len(group) < 2 or set(group) - letters:
            raise ValueError(f"mirror: centroid group {group!r} must name two or more devices of the pattern")
        places = {letter: [column for column, found in enumerate(pattern) if found == letter] for letter in group}
        centres = {letter: sum(Fraction(column) for column in columns) / len(columns)
                   for letter, columns in places.items()}
        if len(set(centres.values())) > 1:
            where = ", ".join(f"{letter} at {float(centre):g}" for letter, centre in centres.items())
            raise ValueError(f"mirror: pattern {pattern!r} does not give {group} one centroid ({where})")
    return merged


def width_of(params, letter):
    return params["widths"].get(letter, params["width"])


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name:    str
    kind:    str
    width:   float
    length:  float
    fingers: int
    x:       float
    y:       float
    drain:   str
    gate:    str
    source:  str
    level:   str       # "main" or "cascode"

    @property
    def kit(self):
        return KIT[self.kind]

    @property
    def model(self):
        return DEVICES[self.kind]

    @property
    def bulk(self):
        return RING_NET[self.kind]

    @property
    def step(self):
        return self.length + FINGER_STEP

    @property
    def box(self):
        height = self.fingers * self.length + (self.fingers - 1) * FINGER_STEP + 2 * self.kit.end
        return Rect(self.x, self.y, self.x + self.width + self.kit.extra_x, self.y + height)

    @property
    def diff(self):
        box = self.box
        return Rect(self.x + self.kit.diff_x, box.y1 + self.kit.diff_y,
                    self.x + self.kit.diff_x + self.width, box.y2 - self.kit.diff_y)

    def strip(self, index):
        """Source or drain metal1, counted from the bottom; even ones face the source."""
        y = self.y + self.kit.strip + index * self.step
        return Rect(self.x + self.kit.diff_x, y, self.x + self.kit.diff_x + self.width, y + STRIP)

    def gate_contact(self, finger):
        centre = self.y + self.kit.end + finger * self.step + self.length / 2
        half = max(self.length - GATE_M1_TRIM, GATE_M1_MIN) / 2
        x = self.x + self.width + self.kit.gate_x
        return Rect(x, centre - half, x + GATE_M1, centre + half)


@dataclass(frozen=True)
class Unit:
    name:    str
    letter:  str
    column:  int
    devices: tuple     # bottom to top

    @property
    def dummy(self):
        return self.letter == DUMMY


def _nets(params, letter):
    if letter == DUMMY:
        ring = RING_NET[params["kind"]]
        return {"gate": ring, "drain": ring, "source": ring, "cascode": ring}
    return params["nets"][letter]


def pitch(params):
    params = check(params)
    letters = set(params["pattern"]) - {DUMMY}
    widest = max([params["width"]] + [width_of(params, letter) for letter in letters])
    return widest + KIT[params["kind"]].extra_x + COLUMN_GAP


def units(params):
    params = check(params)
    kind, step = params["kind"], pitch(params)
    seen = {}
    found = []
    for column, letter in enumerate(params["pattern"]):
        index = seen.get(letter, 0)
        seen[letter] = index + 1
        name = f"{letter}{index}"
        nets = _nets(params, letter)
        width = width_of(params, letter) if letter != DUMMY else params["width"]
        x, y = column * step, 0.0

        # series devices, then the cascode
        levels = [(params["length"], "main")] * params["stack"]
        if params["cascode"] is not None:
            levels.append((params["cascode"], "cascode"))
        inner = [f"{name}_C" if levels[number + 1][1] == "cascode" else f"{name}_S{number + 1}"
                 for number in range(len(levels) - 1)]
        devices = []
        for number, (length, level) in enumerate(levels):
            if number > 0 and levels[number - 1][1] == level == "main":
                y += 2 * (IMPLANT_Y[kind] + rules.TAP_SPACING) + rules.TAP_WIDTH
            elif number > 0:
                y += max(DIFF_SPACE - 2 * KIT[kind].diff_y, 0.0)
            below = nets["source"] if number == 0 else inner[number - 1]
            above = nets["drain"] if number == len(levels) - 1 else inner[number]
            gate = nets["cascode"] if level == "cascode" else nets["gate"]
            suffix = "C" if level == "cascode" else str(number)
            device = Device(f"{name}_{suffix}", kind, width, length, params["fingers"], x, y,
                            above, gate, below, level)
            devices.append(device)
            y = device.box.y2
        found.append(Unit(name, letter, column, tuple(devices)))
    return found


def tap_rows(params):
    """Spans in y of the well or substrate taps between series devices, so that
    no diffusion of a long stack lies 15 um or more from a tap (LU.2, LU.3)."""
    params = check(params)
    devices = units(params)[0].devices
    kind = params["kind"]
    rows = []
    for below, above in zip(devices, devices[1:]):
        if below.level == above.level == "main":
            y = below.box.y2 + IMPLANT_Y[kind] + rules.TAP_SPACING
            rows.append((y, y + rules.TAP_WIDTH))
    return rows


def ports(params):
    """The ring net, then every other net of the devices in alphabetical order."""
    params = check(params)
    ring = RING_NET[params["kind"]]
    nets = {net for entry in params["nets"].values() for net in entry.values()} - {ring}
    return [ring] + sorted(nets)


# ----------------------------------------------------------------------------
# Risers and tracks
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Riser:
    net:    str
    x:      float      # left edge
    low:    float      # lowest via1 box bottom
    high:   float      # highest via1 box top
    vias:   tuple      # via1 boxes on the devices
    end:    str        # "lower", "upper" or "" for a riser that stays inside the unit

    def rect(self, y1, y2):
        return Rect(self.x, y1, self.x + VIA1, y2)


def _via_on(rect, x):
    """A via1 box at x, centred on a horizontal strip."""
    middle = (rect.y1 + rect.y2) / 2
    return Rect(x, middle - VIA1 / 2, x + VIA1, middle + VIA1 / 2)


def _via_on_gate(rect):
    middle = (rect.y1 + rect.y2) / 2
    centre = (rect.x1 + rect.x2) / 2
    return Rect(centre - VIA1 / 2, middle - VIA1 / 2, centre + VIA1 / 2, middle + VIA1 / 2)


def _riser(net, vias, end):
    return Riser(net, vias[0].x1, min(via.y1 for via in vias), max(via.y2 for via in vias), tuple(vias), end)


def risers(unit):
    """Every riser of one unit: sources and gates of the main devices go down, the rest up."""
    devices = unit.devices
    first = devices[0]
    if first.width < NARROW:
        low_x = high_x = first.x + first.kit.diff_x + first.width / 2 - VIA1 / 2
    else:
        low_x = first.x + first.kit.diff_x + RISER_INSET
        high_x = first.x + first.kit.diff_x + first.width - RISER_INSET - VIA1
    found = []
    fingers = first.fingers
    for number, device in enumerate(devices):
        lower = [_via_on(device.strip(index), low_x) for index in range(0, fingers + 1, 2)]
        upper = [_via_on(device.strip(index), high_x) for index in range(1, fingers + 1, 2)]
        if number == 0:
            found.append(_riser(device.source, lower, "lower"))
        elif fingers > 1:
            found.append(_riser(device.source, lower, ""))
        if number == len(devices) - 1:
            found.append(_riser(device.drain, upper, "upper"))
        elif fingers > 1:
            found.append(_riser(device.drain, upper, ""))

    # gates: the main devices share one riser down, the cascode one up
    main = [device for device in devices if device.level == "main"]
    vias = [_via_on_gate(device.gate_contact(finger)) for device in main for finger in range(fingers)]
    found.append(_riser(main[0].gate, vias, "lower"))
    cascode = [device for device in devices if device.level == "cascode"]
    if cascode:
        vias = [_via_on_gate(cascode[0].gate_contact(finger)) for finger in range(fingers)]
        found.append(_riser(cascode[0].gate, vias, "upper"))
    return found


@dataclass(frozen=True)
class Layout:
    units:   list
    risers:  list      # (unit, riser)
    lower:   dict      # net: track rect
    upper:   dict
    joins:   dict      # net: x of the column that joins its two tracks
    ring:    guard_ring.Ring
    ports:   list


def layout(params=None):
    params = check(params)
    row = units(params)
    ring_net = RING_NET[params["kind"]]
    order = ports(params)
    placed = [(unit, riser) for unit in row for riser in risers(unit)]

    # nets on each side, in port order
    def side(end):
        nets = {riser.net for _, riser in placed if riser.end == end and riser.net != ring_net}
        return [net for net in order if net in nets]

    lower_nets, upper_nets = side("lower"), side("upper")
    bottom = min(unit.devices[0].box.y1 for unit in row)
    top = max(unit.devices[-1].box.y2 for unit in row)
    right = max(unit.devices[0].box.x2 for unit in row)
    shared = [net for net in lower_nets if net in upper_nets]
    joins = {net: right + COLUMN_GAP + number * JOIN_PITCH for number, net in enumerate(shared)}
    span_right = max([right] + [x + VIA2 for x in joins.values()]) + COLUMN_GAP

    lower = {net: Rect(0.0, bottom - TRACK_GAP - TRACK - number * TRACK_PITCH,
                       span_right, bottom - TRACK_GAP - number * TRACK_PITCH)
             for number, net in enumerate(lower_nets)}
    upper = {net: Rect(0.0, top + TRACK_GAP + number * TRACK_PITCH,
                       span_right, top + TRACK_GAP + TRACK + number * TRACK_PITCH)
             for number, net in enumerate(upper_nets)}

    low_edge = min([bottom] + [track.y1 for track in lower.values()])
    high_edge = max([top] + [track.y2 for track in upper.values()])
    content = Rect(0.0, low_edge, span_right, high_edge)
    shape = guard_ring.ring({"kind": RING[params["kind"]], "box": content, "gap": RING_GAP})
    return Layout(row, placed, lower, upper, joins, shape, order)


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
def render(params=None, cell="mirror"):
    params = check(params)
    devices = [device for unit in units(params) for device in unit.devices]
    return spice.render("mirror", name=cell, ports=ports(params), devices=devices, pattern=params["pattern"],
                        fingers=params["fingers"], number=_number)


def _number(value):
    return f"{value:g}"


# ----------------------------------------------------------------------------
# Magic Tcl
# ----------------------------------------------------------------------------
def _via2(x_centre, track):
    middle = (track.y1 + track.y2) / 2
    return Rect(x_centre - VIA2 / 2, middle - VIA2 / 2, x_centre + VIA2 / 2, middle + VIA2 / 2)


def _landing(riser, plan, ring_net):
    """Where a riser ends: a via1 on the ring's side, or a via2 on its track."""
    if riser.net == ring_net:
        side = plan.ring.sides()[0 if riser.end == "lower" else 1]
        middle = (side.y1 + side.y2) / 2
        pad = Rect(riser.x, middle - VIA1 / 2, riser.x + VIA1, middle + VIA1 / 2)
        return pad, paint(pad, "via1")
    track = (plan.lower if riser.end == "lower" else plan.upper)[riser.net]
    via = _via2(riser.x + VIA1 / 2, track)
    return via, paint(via, "via2") + paint(via.grown(RISER_END), "metal2")


def tcl(params=None):
    params = check(params)
    plan = layout(params)
    shape = plan.ring
    ring_net = RING_NET[params["kind"]]
    lines = []

    # devices through the kit's generator, each turned a quarter clockwise
    for unit in plan.units:
        for device in unit.devices:
            lines += [f"box position {device.x:.3f}um {device.y:.3f}um",
                      f"magic::gencell sky130::{device.model} {device.name} w {device.width:g} "
                      f"l {device.length:g} nf {device.fingers} guard 0 topc 1 botc 0",
                      f"select cell {device.name}",
                      "rotate 90",
                      "select clear"]

    # drain of each device onto the source of the one above, named so that
    # a testbench can read the inner nodes of the extracted netlist
    for unit in plan.units:
        for below, above in zip(unit.devices, unit.devices[1:]):
            bridge = Rect(below.diff.x1, below.strip(below.fingers).y1, below.diff.x2, above.strip(0).y2)
            lines += paint(bridge, "metal1")
            if not unit.dummy:
                lines += label(bridge, below.drain, "metal1")

    # risers down or up to their tracks, or to the ring; the source and
    # drain strips run across, the gate contacts along the riser
    for unit, riser in plan.risers:
        for via in riser.vias:
            gate = any(device.gate_contact(0).x1 < via.x2 and via.x1 < device.gate_contact(0).x2
                       for device in unit.devices)
            if gate:
                lines += paint(Rect(via.x1, via.y1 - VIA1_M1, via.x2, via.y2 + VIA1_M1), "metal1")
            else:
                lines += paint(Rect(via.x1 - VIA1_M1, via.y1, via.x2 + VIA1_M1, via.y2), "metal1")
            lines += paint(via, "via1")
        y1, y2 = riser.low - RISER_END, riser.high + RISER_END
        if riser.end:
            landing, drawn = _landing(riser, plan, ring_net)
            lines += drawn
            if riser.end == "lower":
                y1 = landing.y1 - RISER_END
            else:
                y2 = landing.y2 + RISER_END
        lines += paint(riser.rect(y1, y2), "metal2")

    # taps across the row between series devices, merged into the ring
    tap, contact, _ = guard_ring.LAYERS[shape.kind]
    inset = (rules.TAP_WIDTH - rules.CONTACT) / 2
    for y1, y2 in tap_rows(params):
        lines += paint(Rect(shape.outer.x1, y1, shape.outer.x2, y2), tap, "locali")
        lines += paint(Rect(shape.inner.x1 + inset, y1 + inset, shape.inner.x2 - inset, y2 - inset), contact)

    # tracks, and the end columns that join a net's two tracks
    for track in list(plan.lower.values()) + list(plan.upper.values()):
        lines += paint(track, "metal3")
    for net, x in plan.joins.items():
        low, high = _via2(x + VIA2 / 2, plan.lower[net]), _via2(x + VIA2 / 2, plan.upper[net])
        lines += paint(low, "via2") + paint(high, "via2")
        lines += paint(Rect(x, low.y1 - RISER_END, x + VIA2, high.y2 + RISER_END), "metal2")

    # guard ring, then the ports on the left end of each track
    number = 1
    for net in plan.ports:
        if net == ring_net:
            continue
        track = plan.lower.get(net) or plan.upper[net]
        number += 1
        lines += label(Rect(track.x1, track.y1, track.x1 + TRACK, track.y2), net, "metal3", number)
    lines += guard_ring.tcl(shape, port=1)
    return lines


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def build(out_dir="build", params=None, cell="mirror"):
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
        raise ValueError(f"mirror: cell name {cell!r} is not a plain identifier")
    gds = magic.build(out_dir, cell, render(params, cell), tcl(params))
    check_placement(gds, cell, params)
    return gds


def check_placement(gds, cell, params=None):
    """The wiring assumes where the generator put each diffusion; a kit change must stop the build."""
    layout_db = db.Layout()
    layout_db.read(str(gds))
    top = layout_db.cell(cell)
    index = layout_db.find_layer(65, 20)
    found = sorted((round(box.left * layout_db.dbu, 3), round(box.bottom * layout_db.dbu, 3),
                    round(box.right * layout_db.dbu, 3), round(box.top * layout_db.dbu, 3))
                   for box in (polygon.bbox() for polygon in
                               db.Region(db.RecursiveShapeIterator(layout_db, top, index)).merged().each()))
    wanted = sorted((round(device.diff.x1, 3), round(device.diff.y1, 3), round(device.diff.x2, 3),
                     round(device.diff.y2, 3))
                    for unit in units(params) for device in unit.devices)
    if found != wanted:
        raise magic.MagicError(f"mirror: the kit's devices in {gds} are not where the wiring expects them "
                               f"(first found {found[:1]}, first expected {wanted[:1]})")
