"""Placement and routing of the sized cells, written as Magic Tcl scripts."""

import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from . import templates
from .kit import BY_MODEL
from .spec import MIN_LENGTH_UM, SpecError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "layout" / "epitas.tcl"

GROUND = "vss"
SUPPLY = "vdd"
DEVICE_KEYS = ("name", "model", "d", "g", "s", "b", "w", "l", "ng", "row", "group")
RESISTOR_KEYS = ("name", "model", "p", "n", "b", "w", "l", "row", "group")
CAPACITOR_KEYS = ("name", "model", "p", "n", "w", "l", "row", "group")
MOS_TERMINALS = ("d", "g", "s", "ng")
SIDES = ("a", "b", "centre", "dummy")
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"
KIND_NAMES = {"nmos": "NMOS", "pmos": "PMOS", "resistor": "rppd units",
              "capacitor": "cap_cmim units"}

# Device drawing of the kit generator, in nm
COLUMN_EXTRA = 380          # contact column pitch is L plus this
DIFFUSION_ENDS = 300        # diffusion past the outer column centres, both ends
GATE_CONTACT = 220          # diffusion edge to the bottom gate contact centre
POLY_BELOW = 370            # diffusion edge to the bottom of the gate contact poly
POLY_ABOVE = 180            # gate extension above the diffusion
COLUMN_TOP = 30             # metal2 of a contact column stops this far inside the diffusion
WELL_SURROUND = 620         # n-well that the generator paints around a PMOS
MIN_FINGER = 300

# Resistor drawing of the kit generator (straight rppd), in nm
HEAD = 430                  # poly of each head past the end of the body
HEAD_PAD = 240              # body end to the centre of the metal2 pad on a head
MIN_BODY = 500              # least w and l the generator draws
HEAD_METAL1 = 40            # the metal1 of a head is this much narrower than the unit

# MIM drawing of the kit generator (cap_cmim), in nm
PLATE_SURROUND = 600        # Metal5 bottom plate past the MIM (MIM.c)
TOP_INSET = 200             # TopMetal1 top plate inside the MIM
MIN_PLATE = 2000            # least w and l the generator draws
MAX_PLATE = 30000           # and the most

# Our own drawing rules, in nm
DEVICE_GAP = 600
RESISTOR_GAP = 840          # SalBlock of neighbouring units (0.2 um past each body) 0.44 um apart, over Sal.b
WIRE = 200                  # metal2 stubs
TRACK = 300                 # metal3 tracks
PITCH = 600
VIA_REACH = 150             # metal past a via centre at a wire end
MIN_TRACK = 1000            # metal3 minimum area (M3.d) with a 0.3 um track
GATE_CLEARANCE = 400        # gate contact row edge to its nearest track
DRAIN_CLEARANCE = 400       # row top to its lowest drain track
CHANNEL_GAP = 900           # drain tracks of one row to gate tracks of the next
RING = 600                  # tap ring diffusion and metal1 width
RING_CLEARANCE = 600        # tap ring to the nearest track
WELL_TO_TAP = 620           # n-well past its n+ ring, and p+ ring past the n-well (NW.e1, NW.f1)
WELL_MARGIN = 800
DEVICE_TO_RING = 1000
WELL_TO_NMOS = 1000         # n-well to an NMOS row's top (NW.d1 asks 0.62 um)
WELL_SPACE = 1800           # n-wells on different nets (NW.b1)
TIE_REACH = 19500           # diffusion to its nearest tap, under the 20 um of LU.a and LU.b
RISER = 300                 # metal4 risers between channels
STUB_CLEAR = 420            # metal2 stubs from opposite rows closer than this (0.2 um wires, 0.21 um apart) must not overlap
VIA_PITCH = 420             # via2 cuts of 0.2 um, 0.22 um apart (V2.b)
END_GAP = 600               # two tracks end to end on one level
CAP_GAP = 600               # bottom plates of neighbouring units, over 10 um wide (M5.f)
CAP_CLEARANCE = 1000        # bottom plate to the nearest track, whose lead pads on Metal5 keep 0.6 um from it
LEAD = 1640                 # TopMetal1 lead of a top plate (TM1.a)
UPPER = "^"                 # suffix of the upper part of a split net

# Wide leads and tracks of cells with cap_cmim units, in nm
WIDE_LEAD = 2940            # plate leads: three TopVia1 columns inside TopMetal1 (TV1.d)
WIDE_TRACK = 1500           # metal3 tracks of the plate nets: two TopVia1 rows over them (TV1.c)
WIDE_STUB = 200             # an rppd head's metal2 to a wide track is this much narrower than it
CUT = 190                   # via2 to via4 cut (Vn.a)
CUT_PITCH = 410             # cuts 0.22 um apart (Vn.b)
CUT_END = 50                # metal past an array of cuts on every side (Vn.c1)
MAX_ROWS = 3                # an array of more than three rows and columns asks 0.29 um (Vn.b1)
TOP_CUT = 420               # TopVia1 (TV1.a), 0.42 um apart (TV1.b)
TOP_PITCH = 840
TOP_METAL5 = 100            # Metal5 past a TopVia1 (TV1.c)
TOP_METAL6 = 420            # TopMetal1 past a TopVia1 (TV1.d)


class LayoutError(SpecError):
    pass


def _nm(value):
    return int(round(value * 1000))


def _um(value):
    return f"{value / 1000:.3f}"


# Sizing input

def load_cells(path):
    path = Path(path)
    if not path.exists():
        raise LayoutError(f"{path}: no sizing yet, run 'epitas size' first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LayoutError(f"{path}: unreadable sizing ({error})") from None
    if isinstance(data, dict) and "cells" in data:
        data = data["cells"]
    if not isinstance(data, dict) or not data:
        raise LayoutError(f"{path}: expected a mapping of cells")
    for name, cell in data.items():
        if "instances" not in cell:
            check_cell(name, cell)
    return data


def check_cell(name, cell):
    if not isinstance(cell, dict):
        raise LayoutError(f"{name}: not a mapping")
    for key in ("ports", "rows", "devices"):
        if key not in cell:
            raise LayoutError(f"{name}: missing '{key}'")
    rows = cell["rows"]
    if not rows or len(set(rows)) != len(rows):
        raise LayoutError(f"{name}: rows must be a list of distinct names")
    names = set()
    polarity = {}
    bulks = {}
    for device in cell["devices"]:
        label = f"{name}: device {device.get('name', '?')}"
        resistor = device.get("model") == RESISTOR
        capacitor = device.get("model") == CAPACITOR
        keys = RESISTOR_KEYS if resistor else CAPACITOR_KEYS if capacitor else DEVICE_KEYS
        for key in keys:
            if key not in device:
                raise LayoutError(f"{label}: missing '{key}'")
        if device["name"] in names:
            raise LayoutError(f"{label}: listed twice")
        names.add(device["name"])
        if resistor:
            kind = "resistor"
            extra = [key for key in MOS_TERMINALS if key in device]
            if extra:
                raise LayoutError(f"{label}: an rppd unit has p and n, not {', '.join(extra)}")
        elif capacitor:
            kind = "capacitor"
            extra = [key for key in (*MOS_TERMINALS, "b") if key in device]
            if extra:
                raise LayoutError(f"{label}: a cap_cmim unit has p and n, not {', '.join(extra)}")
        else:
            mos = BY_MODEL.get(device["model"])
            if mos is None:
                raise LayoutError(f"{label}: unknown model {device['model']!r}, "
                                  f"expected one of {', '.join([*BY_MODEL, RESISTOR, CAPACITOR])}")
            kind = mos.kind
        if device["row"] not in rows:
            raise LayoutError(f"{label}: row {device['row']!r} is not in rows")
        if polarity.setdefault(device["row"], kind) != kind:
            raise LayoutError(f"{label}: row {device['row']!r} mixes "
                              f"{KIND_NAMES[polarity[device['row']]]} and {KIND_NAMES[kind]}")
        if kind not in ("pmos", "capacitor") and device["b"] != GROUND:
            raise LayoutError(f"{label}: bulk {device['b']} must be {GROUND}, "
                              f"the cell has one substrate")
        if kind == "pmos":
            if device["b"] == GROUND:
                raise LayoutError(f"{label}: bulk {GROUND} would put its n-well on the substrate")
            if bulks.setdefault(device["row"], device["b"]) != device["b"]:
                raise LayoutError(f"{label}: row {device['row']!r} mixes bulk nets "
                                  f"{bulks[device['row']]} and {device['b']}, "
                                  f"but a row of PMOS sits in one n-well")
        if resistor:
            resistor_size(device, label)
            if device.get("side") == "dummy" and (device["p"], device["n"]) != (GROUND, GROUND):
                raise LayoutError(f"{label}: a dummy unit must have p and n on {GROUND}")
        elif capacitor:
            plate_size(device, label)
        else:
            finger_width(device, label)
            length(device, label)
        if device.get("match") is not None and device.get("side") not in SIDES:
            raise LayoutError(f"{label}: side {device.get('side')!r} of a matched group must be "
                              f"one of {', '.join(SIDES)}")
    for row in rows:
        if row not in polarity:
            raise LayoutError(f"{name}: row {row!r} has no device")
    kinds = [polarity[row] for row in rows]
    if "pmos" in kinds:
        first = kinds.index("pmos")
        if "nmos" in kinds[first:]:
            raise LayoutError(f"{name}: PMOS rows must be above every NMOS row")
        if "resistor" in kinds[first:]:
            raise LayoutError(f"{name}: rows of rppd units must lie below the PMOS rows, "
                              f"outside the n-well")
        if "capacitor" in kinds[first:]:
            raise LayoutError(f"{name}: rows of cap_cmim units must lie below the PMOS rows, "
                              f"outside the n-well")
        if first > 0 and kinds[first - 1] in ("resistor", "capacitor"):
            raise LayoutError(f"{name}: row {rows[first - 1]!r} under the PMOS must hold NMOS, "
                              f"whose gates meet the PMOS in one channel")
    gates_up = cell.get("gates_up", [])
    if not isinstance(gates_up, list):
        raise LayoutError(f"{name}: gates_up must be a list of row names")
    for row in gates_up:
        if row not in polarity:
            raise LayoutError(f"{name}: gates_up names {row!r}, which is not in rows")
        if polarity[row] != "nmos":
            raise LayoutError(f"{name}: gates_up names {row!r}, a row of "
                              f"{KIND_NAMES[polarity[row]]}, but only NMOS rows turn their gates up")
    for pair in cell.get("differential", []):
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise LayoutError(f"{name}: differential pair {pair!r} must name two nets")
    nets = {device[key] for device in cell["devices"] for key in "dgspn" if key in device}
    for row, bulk in bulks.items():
        if bulk not in nets and bulk not in cell["ports"]:
            raise LayoutError(f"{name}: bulk {bulk} of row {row!r} is neither a port "
                              f"nor a net of a device")
    for port in cell["ports"]:
        if port not in nets and port not in bulks.values():
            raise LayoutError(f"{name}: port {port} reaches no device")


def finger_width(device, label=""):
    """Width of one finger in nm, on the 10 nm grid."""
    try:
        total = float(device["w"])
        fingers = int(device["ng"])
    except (TypeError, ValueError):
        raise LayoutError(f"{label}: w and ng must be numbers") from None
    if fingers < 1 or fingers != device["ng"]:
        raise LayoutError(f"{label}: ng must be a whole number of at least 1")
    width = int(round(total * 100 / fingers)) * 10
    if width < MIN_FINGER:
        raise LayoutError(f"{label}: finger width {width / 1000:g} um is under 0.3 um")
    # LVS compares sizes within 1 %, so the rounding keeps well inside that
    if abs(width * fingers - total * 1000) > 0.002 * total * 1000:
        raise LayoutError(f"{label}: w = {total:g} um does not split into {fingers} "
                          f"fingers on the 10 nm grid")
    return width


def length(device, label=""):
    try:
        value = float(device["l"])
    except (TypeError, ValueError):
        raise LayoutError(f"{label}: l must be a number") from None
    if value < MIN_LENGTH_UM - 1e-9:
        raise LayoutError(f"{label}: L = {value:g} um is under {MIN_LENGTH_UM} um")
    drawn = int(round(value * 100)) * 10
    if abs(drawn - value * 1000) > 1e-6:
        raise LayoutError(f"{label}: L = {value:g} um is off the 10 nm grid")
    return drawn


def resistor_size(device, label=""):
    """Body width and length of an rppd unit in nm, on the 10 nm grid."""
    size = []
    for key in "wl":
        try:
            value = float(device[key])
        except (TypeError, ValueError):
            raise LayoutError(f"{label}: {key} must be a number") from None
        if not math.isfinite(value):
            raise LayoutError(f"{label}: {key} must be a number")
        if value < MIN_BODY / 1000 - 1e-9:
            raise LayoutError(f"{label}: rppd {key} = {value:g} um is under "
                              f"{MIN_BODY / 1000:g} um")
        drawn = int(round(value * 100)) * 10
        if abs(drawn - value * 1000) > 1e-6:
            raise LayoutError(f"{label}: rppd {key} = {value:g} um is off the 10 nm grid")
        size.append(drawn)
    return tuple(size)


def plate_size(device, label=""):
    """MIM width and length of a cap_cmim unit in nm, on the 10 nm grid and within what the
    kit's generator draws."""
    size = []
    for key in "wl":
        try:
            value = float(device[key])
        except (TypeError, ValueError):
            raise LayoutError(f"{label}: {key} must be a number") from None
        if not math.isfinite(value):
            raise LayoutError(f"{label}: {key} must be a number")
        if value < MIN_PLATE / 1000 - 1e-9:
            raise LayoutError(f"{label}: cap_cmim {key} = {value:g} um is under "
                              f"{MIN_PLATE / 1000:g} um")
        if value > MAX_PLATE / 1000 + 1e-9:
            raise LayoutError(f"{label}: cap_cmim {key} = {value:g} um is over "
                              f"{MAX_PLATE / 1000:g} um, the most the kit's generator draws")
        drawn = int(round(value * 100)) * 10
        if abs(drawn - value * 1000) > 1e-6:
            raise LayoutError(f"{label}: cap_cmim {key} = {value:g} um is off the 10 nm grid")
        size.append(drawn)
    return tuple(size)


# Device geometry

@dataclass
class Device:
    name: str
    model: str
    nets: dict
    finger: int
    length: int
    fingers: int
    row: str
    group: str
    match: str = None
    side: str = None
    x: int = 0                  # diffusion centre
    y: int = 0
    orient: str = "N"
    gate_up: bool = False       # gate contact above the diffusion, stub upwards
    columns_down: bool = False  # source and drain stubs leave downwards

    resistor = False
    capacitor = False
    gap = DEVICE_GAP

    @property
    def pmos(self):
        return BY_MODEL[self.model].kind == "pmos"

    @property
    def pitch(self):
        return self.length + COLUMN_EXTRA

    @property
    def core_width(self):
        return self.fingers * self.pitch + DIFFUSION_ENDS

    @property
    def below(self):
        return self.finger // 2 + (POLY_ABOVE if self.gate_up else POLY_BELOW)

    @property
    def above(self):
        return self.finger // 2 + (POLY_BELOW if self.gate_up else POLY_ABOVE)

    @property
    def core_height(self):
        return self.below + self.above

    def instance_box(self):
        """Bounding box of the generated cell, as Magic reports it."""
        half = self.core_width // 2
        if self.pmos:
            half += WELL_SURROUND
            low = self.finger // 2 + WELL_SURROUND
            return (self.x - half, self.y - low, self.x + half, self.y + low)
        return (self.x - half, self.y - self.below, self.x + half, self.y + self.above)

    def diffusion(self):
        half = self.core_width // 2
        return (self.x - half, self.y - self.finger // 2, self.x + half, self.y + self.finger // 2)

    def columns(self):
        """Contact columns as (net, x): drains at even columns in orientation N."""
        sign = -1 if self.orient == "FN" else 1
        result = []
        for index in range(self.fingers + 1):
            offset = (2 * index - self.fingers) * self.pitch // 2
            net = self.nets["d"] if index % 2 == 0 else self.nets["s"]
            result.append((net, self.x + sign * offset))
        return result

    def column_end(self):
        """Where the metal2 of every contact column ends on the side its stubs leave."""
        if self.columns_down:
            return self.y - self.finger // 2 + COLUMN_TOP
        return self.y + self.finger // 2 - COLUMN_TOP

    def gate(self):
        """Gate via position: the middle finger's gate contact, below or above the diffusion."""
        index = self.fingers // 2
        offset = (2 * index + 1 - self.fingers) * self.pitch // 2
        sign = -1 if self.orient == "FN" else 1
        if self.gate_up:
            return self.x + sign * offset, self.y + self.finger // 2 + GATE_CONTACT
        return self.x + sign * offset, self.y - self.finger // 2 - GATE_CONTACT

    def terminals(self, up):
        """(net, x) of the stubs that leave upwards, or downwards."""
        result = []
        if self.gate_up == up:
            result.append((self.nets["g"], self.gate()[0]))
        if self.columns_down != up:
            result += self.columns()
        return result


class Resistor(Device):
    """A straight rppd unit with its body vertical and centred on (x, y), p at the top head and n
    at the bottom one, or the other way round when turned. finger holds the body's width. It has
    no diffusion, gate or columns."""

    resistor = True
    gap = RESISTOR_GAP
    turned = False

    @property
    def pmos(self):
        return False

    @property
    def width(self):
        return self.finger

    @property
    def core_width(self):
        return self.finger

    @property
    def below(self):
        return self.length // 2 + HEAD

    @property
    def above(self):
        return self.length // 2 + HEAD

    def instance_box(self):
        half = self.finger // 2
        return (self.x - half, self.y - self.below, self.x + half, self.y + self.above)

    def head(self, up):
        """y of the metal2 pad's centre on the top head, or on the bottom one."""
        offset = self.length // 2 + HEAD_PAD
        return self.y + offset if up else self.y - offset

    def terminals(self, up):
        return [(self.nets["p" if up != self.turned else "n"], self.x)]


class Capacitor(Device):
    """A cap_cmim unit centred on (x, y). finger and length hold the MIM's w and l. The top
    plate (p) sends its lead up and the bottom plate (n) down, or the other way round when
    turned. toward is the side of the cell's axis, where the top plate's lead leaves."""

    capacitor = True
    gap = CAP_GAP
    turned = False
    toward = 0

    @property
    def pmos(self):
        return False

    @property
    def width(self):
        return self.finger

    @property
    def core_width(self):
        return self.finger + 2 * PLATE_SURROUND

    @property
    def below(self):
        return self.length // 2 + PLATE_SURROUND

    @property
    def above(self):
        return self.length // 2 + PLATE_SURROUND

    def instance_box(self):
        half = self.core_width // 2
        return (self.x - half, self.y - self.below, self.x + half, self.y + self.above)

    def plate(self, up):
        return "top" if up != self.turned else "bottom"

    def lead_width(self, plate):
        """Width of a plate's lead: WIDE_LEAD, narrowed to a small top plate but never under
        TM1.a."""
        if plate == "bottom":
            return WIDE_LEAD
        return max(LEAD, min(WIDE_LEAD, self.finger - 2 * TOP_INSET))

    def terminals(self, up):
        plate = self.plate(up)
        width = self.lead_width(plate)
        if plate == "bottom":
            reach = max(0, self.core_width // 2 - width // 2)
            return [(self.nets["n"], self.x + self.toward * reach)]
        reach = max(0, self.finger // 2 - TOP_INSET - width // 2)
        return [(self.nets["p"], self.x + self.toward * reach)]


@dataclass
class Lead:
    """Lead of a MIM plate from its track (centre y, height the track's width) to the plate's
    centre height (to). cuts are the columns and rows of via4 and via3, top_cuts those of
    TopVia1 on a top plate's lead."""
    plate: str
    x: int
    y: int
    to: int
    width: int
    height: int
    top_cuts: tuple
    cuts: tuple


def cut_array(width, height, label=""):
    """Columns and rows of via2, via3 or via4 cuts in a pad of width by height, in nm. The
    rows stop at MAX_ROWS, so the cuts keep 0.22 um apart both ways."""
    columns = (width - 2 * CUT_END - CUT) // CUT_PITCH + 1
    rows = min(MAX_ROWS, (height - 2 * CUT_END - CUT) // CUT_PITCH + 1)
    if columns < 1 or rows < 1:
        raise LayoutError(f"{label}: no via cut fits in {width / 1000:g} x "
                          f"{height / 1000:g} um")
    return columns, rows


def top_cut_array(width, height, label=""):
    """Columns and rows of TopVia1 cuts in a TopMetal1 lead of width over a Metal5 pad of
    height, in nm."""
    columns = (width - 2 * TOP_METAL6 - TOP_CUT) // TOP_PITCH + 1
    rows = (height - 2 * TOP_METAL5 - TOP_CUT) // TOP_PITCH + 1
    if columns < 1 or rows < 1:
        raise LayoutError(f"{label}: no TopVia1 fits in {width / 1000:g} x "
                          f"{height / 1000:g} um")
    return columns, rows


def plate_lead(device, up, x, track):
    plate = device.plate(up)
    width = device.lead_width(plate)
    label = f"{device.name}: {plate} plate lead"
    top_cuts = top_cut_array(width, track.width, label) if plate == "top" else (0, 0)
    return Lead(plate=plate, x=x, y=track.y, to=device.y, width=width, height=track.width,
                top_cuts=top_cuts, cuts=cut_array(width, track.width, label))


def _side_reach(members, left, right):
    """Farthest any device of a row lies from the nearer of two vertical tap sides."""
    return max(min(device.diffusion()[0] - left, right - device.diffusion()[2])
               for device in members)


def devices_of(cell):
    result = []
    for item in cell["devices"]:
        if item["model"] == RESISTOR:
            width, body = resistor_size(item, item["name"])
            result.append(Resistor(
                name=item["name"], model=item["model"],
                nets={key: item[key] for key in "pnb"},
                finger=width, length=body, fingers=1, row=item["row"], group=item["group"],
                match=item.get("match"), side=item.get("side")))
            continue
        if item["model"] == CAPACITOR:
            width, plate = plate_size(item, item["name"])
            result.append(Capacitor(
                name=item["name"], model=item["model"], nets={key: item[key] for key in "pn"},
                finger=width, length=plate, fingers=1, row=item["row"], group=item["group"],
                match=item.get("match"), side=item.get("side")))
            continue
        result.append(Device(
            name=item["name"], model=item["model"],
            nets={key: item[key] for key in "dgsb"},
            finger=finger_width(item, item["name"]), length=length(item, item["name"]),
            fingers=int(item["ng"]), row=item["row"], group=item["group"],
            match=item.get("match"), side=item.get("side")))
    return result


# Placement and routing

@dataclass
class Track:
    net: str
    y: int
    points: list = field(default_factory=list)
    left: int = 0
    right: int = 0
    channel: int = 0
    level: int = 0
    upper: bool = False         # the part of a split net that the row above reaches
    width: int = TRACK

    @property
    def wide(self):
        return self.width != TRACK

    @property
    def top(self):
        """Centre height of a plain track whose top edge is this track's."""
        return self.y + (self.width - TRACK) // 2


@dataclass
class Plan:
    name: str
    ports: list
    devices: list
    rows: list
    axis: int = 0
    tracks: list = field(default_factory=list)
    stubs: list = field(default_factory=list)       # (x, y1, y2)
    gate_vias: list = field(default_factory=list)   # (x, y, direction)
    track_vias: list = field(default_factory=list)  # (x, y)
    bars: list = field(default_factory=list)        # metal2 across two stubs at a track (x1, x2, y)
    riser_vias: list = field(default_factory=list)  # (x, y)
    risers: list = field(default_factory=list)      # (net, x, y1, y2)
    stacks: list = field(default_factory=list)      # (x, y)
    leads: list = field(default_factory=list)       # Lead of every MIM plate
    wide_stubs: list = field(default_factory=list)  # rppd heads to wide tracks (x, y1, y2, width)
    via_arrays: list = field(default_factory=list)  # (cut, x, y, columns, rows)
    head_rows: list = field(default_factory=list)   # second via1 rows (x, head y, row y, columns)
    strips: list = field(default_factory=list)      # tap strips (kind, x1, y1, x2, y2)
    rings: list = field(default_factory=list)       # (kind, x1, y1, x2, y2)
    wells: list = field(default_factory=list)       # (x1, y1, x2, y2, net), as the n+ rings
    labels: list = field(default_factory=list)      # (net, index, layer, box)
    box: tuple = (0, 0, 0, 0)

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


def _row_order(cell, devices):
    by_row = {row: [] for row in cell["rows"]}
    for device in devices:
        by_row[device.row].append(device)
    return [(row, by_row[row]) for row in cell["rows"]]


def group_order(name, members):
    """Left-to-right order of a matched group.

    Pairs nest from the centre outwards in the order their a side is listed, and the b side
    mirrors the a side. A pair of one unit a side sits a | b around what lies inside it, and a
    pair of an even number of units goes a b b a on each side, so that every pair shares the
    group's centroid. The two dummies close the ends.

    rppd units of a pair are one series chain a side, listed in chain order, and only the ends
    of a chain reach the stage. They go a b a b, the b chain the mirror image of the a chain
    (a1 b2 | a2 b1), so that the two loads and their links are wired as mirror images. Their
    centroids then lie one unit apart.
    """
    label = f"{name}: matched group {members[0].match}"
    dummies = [device for device in members if device.side == "dummy"]
    if len(dummies) != 2:
        raise LayoutError(f"{label}: needs exactly two dummies, one for each end")
    units = {"a": {}, "b": {}}
    for device in members:
        if device.side in units:
            units[device.side].setdefault(device.group, []).append(device)
    if len(units["a"]) != len(units["b"]):
        raise LayoutError(f"{label}: {len(units['a'])} groups on side a and "
                          f"{len(units['b'])} on side b")
    sequence = [device for device in members if device.side == "centre"]
    for first, second in zip(units["a"].values(), units["b"].values()):
        count = len(first)
        if len(second) != count:
            raise LayoutError(f"{label}: {first[0].group} has {count} units and "
                              f"{second[0].group} has {len(second)}")
        if any(_size(one) != _size(first[0]) for one in first + second):
            raise LayoutError(f"{label}: {first[0].group} and {second[0].group} differ in size")
        if count == 1:
            sequence = [first[0]] + sequence + [second[0]]
        elif count % 2 == 0 and first[0].resistor:
            half = count // 2
            left = [unit for pair in zip(first[:half], reversed(second[half:])) for unit in pair]
            right = [unit for pair in zip(first[half:], reversed(second[:half])) for unit in pair]
            sequence = left + sequence + right
        elif count % 2 == 0:
            pattern = []
            for index in range(count // 2):
                pattern += ["a", "b"] if index % 2 == 0 else ["b", "a"]
            pools = {"a": iter(first), "b": iter(second)}
            left = [next(pools[side]) for side in pattern]
            right = [next(pools[side]) for side in reversed(pattern)]
            sequence = left + sequence + right
        else:
            raise LayoutError(f"{label}: {first[0].group} has {count} units a side, "
                              f"expected one or an even number")
    if _size(dummies[0]) != _size(dummies[1]):
        raise LayoutError(f"{label}: the two dummies differ in size")
    return [dummies[0]] + sequence + [dummies[1]]


def _size(device):
    return device.model, device.finger, device.length, device.fingers


def _row_blocks(name, members):
    """The row as blocks in listed order: a single device, or a whole matched group."""
    blocks, groups = [], {}
    for device in members:
        if device.match is None:
            blocks.append([device])
        elif device.match in groups:
            groups[device.match].append(device)
        else:
            groups[device.match] = [device]
            blocks.append(groups[device.match])
    return [group_order(name, block) if block[0].match is not None else block
            for block in blocks]


def _place_row(name, members):
    """x offsets of a row from its anchor: the centre of its first matched group, or its middle."""
    blocks = _row_blocks(name, members)
    gap = members[0].gap
    x = 0
    anchor = None
    for block in blocks:
        start = x
        for device in block:
            device.x = x + device.core_width // 2
            x += device.core_width + gap
        if block[0].match is not None:
            middle = (start + x - gap) // 2
            for device in block:
                if device.x > middle:
                    device.orient = "FN"
            if anchor is None:
                anchor = middle
    end = x - gap
    if anchor is None:
        anchor = end // 2
    for device in members:
        device.x -= anchor
    return anchor, end - anchor


def _stack(lower, upper):
    """Single devices right of the matched groups in the two facing rows go column for column,
    the k-th of the lower row under the k-th of the upper one, as in a standard cell, so that
    the stubs of a gate's NMOS and PMOS meet on the same nets."""
    lower = sorted((device for device in lower if device.match is None and device.x > 0),
                   key=lambda device: device.x)
    upper = sorted((device for device in upper if device.match is None and device.x > 0),
                   key=lambda device: device.x)
    if not lower or not upper:
        return
    x = max(row[0].x - row[0].core_width // 2 for row in (lower, upper))
    for index in range(max(len(lower), len(upper))):
        column = [row[index] for row in (lower, upper) if index < len(row)]
        width = max(device.core_width for device in column)
        for device in column:
            device.x = x + width // 2
        x += width + DEVICE_GAP


def _terminals(row, below):
    """(net, x, from_below) of every stub that a row sends into the channel above or below it."""
    return [(net, x, below) for device in row for net, x in device.terminals(up=below)]


def _mirror(axis, span):
    return (2 * axis - span[1], 2 * axis - span[0])


class _Crossing(Exception):
    def __init__(self, nets):
        super().__init__(", ".join(nets))
        self.nets = nets


def _cycle(after, waiting):
    """Nets of one cycle among the waiting nets, following 'must lie above'."""
    net = min(waiting)
    seen = []
    while net not in seen:
        seen.append(net)
        net = min(after[net] & waiting)
    return seen[seen.index(net):]


def _assign(name, index, spans, terminals, pairs, switching, top_net=None, bottom_net=None):
    """Levels of the tracks in one channel, lowest first.

    A stub from the row below and a stub from the row above that come closer than STUB_CLEAR
    in x order their nets, because the lower stub ends on its own track before the upper one
    starts. Two halves of a differential pair share a level or sit on neighbouring ones, and no
    other net runs next to either half where their spans overlap, except a quiet net beside
    both halves of a pair on one level.
    """
    nets = list(spans)
    below = {net: [] for net in nets}
    for net, x, from_below in terminals:
        if from_below:
            below[net].append(x)
    after = {net: set() for net in nets}
    for net, x, from_below in terminals:
        if from_below:
            continue
        for other in nets:
            if other != net and any(abs(x - low) < STUB_CLEAR for low in below[other]):
                after[net].add(other)
    partner = {}
    for first, second in pairs:
        if first in spans and second in spans:
            partner[first], partner[second] = second, first
    if top_net in after:
        after[top_net] |= set(nets) - {top_net}
    if bottom_net in after:
        for net in set(nets) - {bottom_net}:
            after[net].add(bottom_net)

    def kind(net):
        return 0 if net in partner else 2 if net in switching else 1

    def overlaps(one, other):
        return one[0] < other[1] + END_GAP and other[0] < one[1] + END_GAP

    def covers(one, other):
        return spans[one][0] <= spans[other][0] and spans[other][1] <= spans[one][1]

    def apart(one, other):
        """Only its own partner may run beside a half of a differential pair, or a quiet net
        that runs beside both halves alike, because they share a level and it covers both."""
        if kind(one) != 0 and kind(other) != 0 or partner.get(one) == other:
            return False
        for half, plain in ((one, other), (other, one)):
            if kind(half) == 0 and kind(plain) == 1:
                mate = partner[half]
                level = levels.get(half, levels.get(mate))
                if levels.get(mate, level) == level and covers(plain, half) and covers(plain, mate):
                    return False
        return True

    def beside(net, level):
        for neighbour in (level - 1, level + 1):
            for other in occupied.get(neighbour, []):
                if apart(net, other) and spans[net][0] < spans[other][1] \
                        and spans[other][0] < spans[net][1]:
                    return True
        return False

    levels = {}
    occupied = {}

    def free(net, level):
        if any(level <= levels[other] for other in after[net] if other in levels):
            return False
        if any(levels[net_] <= level for net_ in levels if net in after[net_]):
            return False
        if any(overlaps(spans[net], spans[other]) for other in occupied.get(level, [])):
            return False
        return not beside(net, level)

    def put(net, level):
        levels[net] = level
        occupied.setdefault(level, []).append(net)

    waiting = set(nets)
    while waiting:
        ready = [net for net in waiting if not (after[net] & waiting)
                 or (partner.get(net) in waiting and not (after[net] & waiting) - {partner[net]})]
        ready = [net for net in ready if partner.get(net) not in waiting
                 or not (after[partner[net]] & waiting) - {net}]
        if not ready:
            raise _Crossing(_cycle(after, waiting))
        net = min(ready, key=lambda item: (kind(item), spans[item][0], item))
        mate = partner.get(net) if partner.get(net) in waiting else None
        if mate is None:
            level = max((levels[other] + 1 for other in after[net]), default=0)
            while not free(net, level):
                level += 1
            put(net, level)
            waiting.discard(net)
            continue

        # both halves of a pair at once: one level, else neighbouring levels
        if net in after[mate] and mate in after[net]:
            raise _Crossing([net, mate])
        level = max((levels[other] + 1 for other in (after[net] | after[mate]) - {net, mate}
                     if other in levels), default=0)
        while True:
            placed = False
            for first, second, step in ((net, mate, 0), (net, mate, 1), (mate, net, 1)):
                if not free(first, level):
                    continue
                put(first, level)
                if free(second, level + step):
                    put(second, level + step)
                    if not beside(first, level):
                        placed = True
                        break
                    levels.pop(second)
                    occupied[level + step].remove(second)
                levels.pop(first)
                occupied[level].remove(first)
            if placed:
                break
            level += 1
        waiting -= {net, mate}

    # empty levels go unless they part a differential pair from other nets
    for level in sorted(set(range(max(levels.values(), default=0))) - set(levels.values()),
                        reverse=True):
        lower = occupied.get(level - 1, [])
        upper = occupied.get(level + 1, [])
        if any(apart(one, other) and spans[one][0] < spans[other][1]
               and spans[other][0] < spans[one][1] for one in lower for other in upper):
            continue
        for net in levels:
            if levels[net] > level:
                levels[net] -= 1
        occupied = {}
        for net, value in levels.items():
            occupied.setdefault(value, []).append(net)
    return levels


@dataclass
class _Well:
    """An n-well over a run of PMOS rows on one bulk net, with its n+ ring, in nm. Channels
    first to last + 1 lie inside the ring."""
    net: str
    first: int
    last: int
    bottom: int = None
    ring_bottom: int = None
    ring_top: int = None
    top: int = None


@dataclass
class _Frame:
    """Edges of the p+ ring, the n-wells and the n+ ring inside each, in nm. Every well spans
    the same x. The bottom and top edges follow once the rows are stacked."""
    has_pmos: bool
    boundary: int               # first PMOS row, where the first n-well starts
    axis: int
    ring_right: int
    well_left: int
    well_right: int
    nring_left: int
    nring_right: int
    ring_left: int = 0
    ring_top: int = None
    wells: list = field(default_factory=list)

    @property
    def ring_x(self):
        return (RING // 2, self.ring_right - RING // 2)

    @property
    def nring_x(self):
        return (self.nring_left + RING // 2, self.nring_right - RING // 2)


@dataclass
class _Routing:
    """Stubs of every channel, channel k lying below row k, and what the channels share."""
    terms: list                 # (net, x, from_below) of each channel
    ring_of: list               # {net: well} of the n+ rings each channel can tie to
    pairs: list
    switching: set
    partner: dict
    channels_of: dict
    risers: dict = field(default_factory=dict)     # net: x
    taken: list = field(default_factory=list)      # (x, lowest, highest channel) of each riser
    ties: dict = field(default_factory=dict)       # (channel, net): x of the ring side
    jogs: dict = field(default_factory=dict)       # channel: {net: x}
    wide: set = field(default_factory=set)         # nets on WIDE_TRACK
    pads: list = field(default_factory=list)       # (left, right, channel) of lead pads on metal4

    def width(self, net):
        return WIDE_TRACK if net.rstrip(UPPER) in self.wide else TRACK

    def reach(self, net):
        return WIDE_LEAD // 2 if net.rstrip(UPPER) in self.wide else VIA_REACH

    def clear_of_pads(self, x, low, high):
        """A metal4 riser at x, through channels low to high, keeps a riser's width from
        every plate lead's pad."""
        return all(x + RISER // 2 + RISER <= left or right <= x - RISER // 2 - RISER
                   or not low <= channel <= high for left, right, channel in self.pads)


def plan(name, cell):
    check_cell(name, cell)
    devices = devices_of(cell)
    rows = _row_order(cell, devices)
    has_pmos = any(device.pmos for device in devices)
    pairs = [tuple(pair) for pair in cell.get("differential", [])]
    switching = set(cell.get("switching", []))
    result = Plan(name=name, ports=list(cell["ports"]), devices=devices, rows=rows)

    boundary = _face_rows(cell, rows)
    frame = _columns(name, rows, boundary, pairs, has_pmos)
    frame.wells = _wells(rows)
    result.axis = frame.axis
    _face_capacitors(rows, frame.axis)
    routing = _routing(rows, frame, pairs, switching)
    _risers(name, routing, frame)
    tracks, top_edge, edge = _rows_and_channels(name, rows, frame, routing, result.strips)
    _rings(result, frame, rows, top_edge, edge)

    track_of = {(track.channel, track.net, track.upper): track for track in tracks}
    _stubs(result, rows, track_of)
    _track_vias_and_ties(name, result, tracks, routing, frame)
    _metal4(result, tracks, track_of, routing)
    result.tracks = tracks
    _labels(result, tracks, frame)
    return result


def _face_rows(cell, rows):
    """Index of the first PMOS row, or None.

    The top NMOS row and the PMOS row above it face each other, so that the nets between them
    meet in one channel. In a cell of PMOS only the first PMOS row is row 0 and has no row to
    face, which is why the check below is on a true index rather than on None.
    """
    boundary = next((index for index, (_, members) in enumerate(rows) if members[0].pmos), None)
    if boundary:
        for device in rows[boundary - 1][1]:
            device.gate_up = True
        for device in rows[boundary][1]:
            device.columns_down = True
    for row, members in rows:
        if row in cell.get("gates_up", []):
            for device in members:
                device.gate_up = True
    return boundary


def _face_capacitors(rows, axis):
    """A row of cap_cmim units next to a row of rppd units turns its top plates towards it, and
    a unit there with one end on a top-plate net turns that end towards the caps, so that the
    two meet in the channel between the rows. Both leads of a unit leave from its side nearest
    the axis, which keeps the nets short."""
    for index, (_, members) in enumerate(rows):
        if not members[0].capacitor:
            continue
        for device in members:
            device.toward = (device.x < axis) - (device.x > axis)
        plates = {device.nets["p"] for device in members}
        below = rows[index - 1][1] if index > 0 else []
        above = rows[index + 1][1] if index + 1 < len(rows) else []
        if below and below[0].resistor:
            for device in members:
                device.turned = True
            for unit in below:
                unit.turned = unit.nets["n"] in plates and unit.nets["p"] not in plates
        elif above and above[0].resistor:
            for unit in above:
                unit.turned = unit.nets["p"] in plates and unit.nets["n"] not in plates


def _columns(name, rows, boundary, pairs, has_pmos):
    """Every row hangs on one axis. Returns the x edges of the rings and the well."""
    extents = [_place_row(name, members) for _, members in rows]
    if boundary:
        _stack(rows[boundary - 1][1], rows[boundary][1])
        for index in (boundary - 1, boundary):
            members = rows[index][1]
            extents[index] = (extents[index][0],
                              max(device.x + device.core_width // 2 for device in members))
    differential = {net for pair in pairs for net in pair}
    fixed = [any(set(device.nets.values()) & differential for device in members)
             for _, members in rows]
    if not any(fixed):
        fixed = [True] * len(rows)
    left = max(extent[0] for extent, keep in zip(extents, fixed) if keep)
    right = max(extent[1] for extent, keep in zip(extents, fixed) if keep)

    # rows clear of the differential nets slide to the middle of the others
    shifts = []
    for (row_left, row_right), keep in zip(extents, fixed):
        shift = 0
        if not keep:
            shift = _snap(max(0, (left + right - row_left - row_right) / 2) - left + row_left)
            right = max(right, row_right + shift)
        shifts.append(shift)

    well_left = RING + WELL_TO_TAP + WELL_MARGIN
    nring_left = well_left + WELL_TO_TAP
    axis = nring_left + RING + DEVICE_TO_RING + left
    for (_, members), shift in zip(rows, shifts):
        for device in members:
            device.x += axis + shift
    x_end = axis + right
    nring_right = x_end + DEVICE_TO_RING + RING
    well_right = nring_right + WELL_TO_TAP
    ring_right = well_right + WELL_MARGIN + RING if has_pmos else x_end + DEVICE_TO_RING + RING
    return _Frame(has_pmos=has_pmos, boundary=boundary, axis=axis, ring_right=ring_right,
                  well_left=well_left, well_right=well_right,
                  nring_left=nring_left, nring_right=nring_right)


def _wells(rows):
    """One n-well for each run of PMOS rows on one bulk net, bottom to top."""
    wells = []
    for index, (_, members) in enumerate(rows):
        if not members[0].pmos:
            continue
        net = members[0].nets["b"]
        if wells and wells[-1].net == net and wells[-1].last == index - 1:
            wells[-1].last = index
        else:
            wells.append(_Well(net=net, first=index, last=index))
    return wells


def _routing(rows, frame, pairs, switching):
    """Stubs into each channel, and the channels that each net reaches."""
    count = len(rows)
    terms = []
    for index in range(count + 1):
        channel = []
        if index > 0:
            channel += _terminals(rows[index - 1][1], below=True)
        if index < count:
            channel += _terminals(rows[index][1], below=False)
        terms.append(channel)
    channels_of = {}
    for index, channel in enumerate(terms):
        for net, _, _ in channel:
            channels_of.setdefault(net, set()).add(index)
    partner = {}
    for first, second in pairs:
        partner[first], partner[second] = second, first
    ring_of = [{} for _ in range(count + 1)]
    for well in frame.wells:
        for index in range(well.first, well.last + 2):
            ring_of[index][well.net] = well
    routing = _Routing(terms=terms, ring_of=ring_of, pairs=pairs, switching=switching,
                       partner=partner, channels_of=channels_of)

    # plate leads hold their metal4 pads, which risers and jogs must clear
    for index, (_, members) in enumerate(rows):
        for device in members:
            if device.capacitor:
                for up, channel in ((True, index + 1), (False, index)):
                    half = device.lead_width(device.plate(up)) // 2
                    routing.pads += [(x - half, x + half, channel)
                                     for _, x in device.terminals(up)]
    routing.wide = _wide_nets([device for _, members in rows for device in members])
    return routing


def _wide_nets(devices):
    """Nets of the MIM plates, and the far ends of rppd units on them, run on WIDE_TRACK."""
    plates = {device.nets[key] for device in devices if device.capacitor for key in "pn"}
    wide = set(plates)
    for device in devices:
        if device.resistor and {device.nets["p"], device.nets["n"]} & plates:
            wide |= {device.nets["p"], device.nets["n"]} - {GROUND, SUPPLY}
    return wide


def _risers(name, routing, frame):
    """Metal4 risers join the tracks of a net in several channels. The halves of a differential
    pair get mirrored risers."""
    channels_of, ring_of, partner = routing.channels_of, routing.ring_of, routing.partner
    axis = frame.axis

    def riser_free(x, low, high):
        return all(abs(x - other) >= 2 * RISER or high < other_low or other_high < low
                   for other, other_low, other_high in routing.taken) and \
            routing.clear_of_pads(x, low, high)

    def points(net):
        return sorted(x for terms in routing.terms for other, x, _ in terms if other == net)

    # vdd tracks that all tie to one n+ ring need no riser, but a signal on a well's net gets
    # its own, rather than running through the ring
    def one_ring(net, found):
        rings = [ring_of[index].get(net) for index in found]
        return rings[0] is not None and all(ring is rings[0] for ring in rings)

    riser_nets = [net for net, found in channels_of.items()
                  if len(found) > 1 and net != GROUND
                  and not (net == SUPPLY and one_ring(net, found))]
    for net in riser_nets:
        if net in routing.risers:
            continue
        found = channels_of[net]
        low, high = min(found), max(found)
        xs = points(net)
        start = _snap(xs[len(xs) // 2])
        mate = partner.get(net) if partner.get(net) in riser_nets else None
        if mate is not None:
            mate_found = channels_of[mate]
            low, high = min(low, min(mate_found)), max(high, max(mate_found))
            if abs(start - axis) < RISER:
                start = axis - RISER if start <= axis else axis + RISER
        chosen = _metal4_slot(start, axis, mate is not None, lambda x: riser_free(x, low, high))
        if chosen:
            for one, x in zip((net, mate), chosen):
                routing.risers[one] = x
                routing.taken.append((x, low, high))
        else:
            raise LayoutError(f"{name}: no room for the riser of {net}")
    for well in frame.wells:
        if well.net in channels_of and not any(ring_of[index].get(well.net) is well
                                               for index in channels_of[well.net]):
            raise LayoutError(f"{name}: {well.net} reaches no channel inside its n-well ring")


def _rows_and_channels(name, rows, frame, routing, strips):
    """Tracks of each channel and the row above it, bottom to top, with tap strips where a row
    would lie out of reach of the ring. Returns the tracks, the top of the last channel and the
    top of the last row.

    Where one n-well ends and the next starts, the channel between them holds the top of the
    lower n+ ring, a p+ strip and the bottom of the upper n+ ring, under its tracks. The lower
    ring's net takes the lowest track and the upper ring's net the highest, to reach them.
    """
    last_tap = RING
    sides = (RING, frame.ring_right - RING)
    strip_ends = (frame.ring_left, frame.ring_right)
    edge, clear = RING, RING_CLEARANCE
    tracks = []
    for index in range(len(rows) + 1):
        members = rows[index][1] if index < len(rows) else []
        well = next((well for well in frame.wells if well.first == index), None)
        if well:
            lower = next((other for other in frame.wells if other.last == index - 1), None)
            if lower:
                _close_well(lower, rows[index - 1][1], edge)
                strip = lower.top + WELL_TO_TAP
                strips.append(("p", frame.ring_left, strip, frame.ring_right, strip + RING))
                well.bottom = max(strip + RING + WELL_TO_TAP, lower.top + WELL_SPACE)
            else:
                well.bottom = edge + WELL_TO_NMOS
            well.ring_bottom = well.bottom + WELL_TO_TAP
            last_tap = well.ring_bottom + RING
            sides = (frame.nring_left + RING, frame.nring_right - RING)
            strip_ends = (frame.nring_left, frame.nring_right)
        base = edge + clear
        if _needs_strip(members, routing.terms[index], sides, base, last_tap):
            if well:
                raise LayoutError(f"{name}: row {rows[index][0]} needs a tap strip below it, "
                                  f"where the n-well starts")
            kind = "n" if members[0].pmos else "p"
            strips.append((kind, strip_ends[0], base, strip_ends[1], base + RING))
            last_tap = base + RING
            base = last_tap + RING_CLEARANCE
        channel = _channel_tracks(name, index, base, routing, frame)
        tracks += channel
        last = max((track.top for track in channel), default=base - PITCH)
        if not members:
            top_edge = last + RING_CLEARANCE if channel else edge + clear
            return tracks, top_edge, edge
        inner = well.ring_bottom + RING if well else None
        edge, clear = _stack_row(members, last, edge, bool(channel), inner)


def _close_well(well, members, edge, top_edge=0):
    """Top of a well's n+ ring and n-well over its last row, whose top is at edge, and over
    the tracks up to top_edge."""
    diffusion_top = max(device.y + device.finger // 2 for device in members)
    well.ring_top = max(top_edge, diffusion_top + DEVICE_TO_RING, edge + RING_CLEARANCE) + RING
    well.top = well.ring_top + WELL_TO_TAP


def _needs_strip(members, terms, sides, base, last_tap):
    """A row needs a tap strip below it when one of its devices lies beyond TIE_REACH of the
    ring's sides and the channel below would part it from the last tap by as much."""
    diffused = [device for device in members if not (device.resistor or device.capacitor)]
    if not diffused or _side_reach(diffused, *sides) <= TIE_REACH:
        return False
    nets = {net for net, _, _ in terms}
    return base + (len(nets) + 1) * PITCH - last_tap > TIE_REACH


def _stack_row(members, last, edge, tracked, inner=None):
    """y of a row above its channel, whose highest track lies at last. Returns the row's top
    and the clearance its stubs need above it. inner is the top of the n+ ring under a row
    that starts the n-well."""
    facing_down = not members[0].gate_up or members[0].columns_down
    bottom = last + (GATE_CLEARANCE if facing_down else DRAIN_CLEARANCE)
    if members[0].capacitor:
        bottom = last + CAP_CLEARANCE
    if inner is not None:
        for device in members:
            bottom = max(bottom, inner + DEVICE_TO_RING - (device.below - device.finger // 2),
                         inner + RING_CLEARANCE)
    if not tracked:
        bottom = max(edge + CHANNEL_GAP, bottom)
    for device in members:
        device.y = bottom + device.below
    edge = bottom + max(device.core_height for device in members)
    clear = GATE_CLEARANCE if members[0].gate_up else DRAIN_CLEARANCE
    if members[0].columns_down and not members[0].gate_up:
        clear = RING_CLEARANCE
    if members[0].capacitor:
        clear = CAP_CLEARANCE
    return edge, clear


def _channel_tracks(name, index, base, routing, frame):
    """Tracks of one channel, from base up.

    Where the stubs of two nets from the rows below and above cross, one net is split into a
    lower track for the stubs from below and an upper track for those from above, joined by a
    jog on metal4.
    """
    starting = next((well for well in frame.wells if well.first == index), None)
    ending = next((well for well in frame.wells if well.last + 1 == index), None)
    split = set()
    while True:
        terms, spans, jogs = _spans(name, index, split, routing, frame)
        top_net = starting.net if starting and starting.net in spans else None
        bottom_net = ending.net if starting and ending and ending.net in spans else None
        try:
            levels = _assign(name, index, spans, terms, _channel_pairs(routing.pairs, split),
                             routing.switching | {net + UPPER for net in routing.switching},
                             top_net, bottom_net)
            break
        except _Crossing as crossing:
            both = [net for net in crossing.nets if net in spans and net + UPPER not in spans
                    and any(not below for other, _, below in terms if other == net)
                    and any(below for other, _, below in terms if other == net)]
            if not both:
                raise LayoutError(f"{name}: channel {index}: the stubs of "
                                  f"{', '.join(crossing.nets)} cross and none can be split")
            split.add(both[0])
            if both[0] in routing.partner:
                split.add(routing.partner[both[0]])
    routing.jogs[index] = jogs

    # a wide track pushes the levels above it up by its extra width
    widths = {}
    for net, level in levels.items():
        widths[level] = max(widths.get(level, TRACK), routing.width(net))
    level_y = {level: base + level * PITCH + (widths[level] - TRACK) // 2
               + sum(widths[lower] - TRACK for lower in widths if lower < level)
               for level in sorted(widths)}
    if top_net is not None:
        level = levels[top_net]
        if list(levels.values()).count(level) == 1:
            level_y[level] = max(level_y[level], starting.ring_bottom + RING // 2)
    return [Track(net.rstrip(UPPER), level_y[level], left=spans[net][0], right=spans[net][1],
                  channel=index, level=level, upper=net.endswith(UPPER),
                  width=routing.width(net))
            for net, level in levels.items()]


def _spans(name, index, split, routing, frame):
    """Terminals, track spans and jogs of one channel, with the nets in split cut in two."""
    terms = [(net + UPPER if net in split and not from_below else net, x, from_below)
             for net, x, from_below in routing.terms[index]]
    found = {}
    for net, x, _ in terms:
        found.setdefault(net, []).append(x)
    jogs = _jogs(name, index, split, found, routing, frame.axis)
    for net, x in jogs.items():
        found[net].append(x)
        found[net + UPPER].append(x)
    for net in list(found):
        real = net.rstrip(UPPER)
        xs = found[net]
        if real in routing.risers and \
                (net != real) == _lands_upper(routing.channels_of, real, index, real in split):
            xs.append(routing.risers[real])
        sides = frame.ring_x if real == GROUND else \
            frame.nring_x if real in routing.ring_of[index] else None
        if sides and (index, real) not in routing.ties:
            middle = sum(xs) / len(xs)
            routing.ties[(index, real)] = min(sides, key=lambda side: abs(side - middle))
        if sides and net == real:
            xs.append(routing.ties[(index, real)])
    spans = {net: (min(xs) - routing.reach(net),
                   max(max(xs) + routing.reach(net), min(xs) - routing.reach(net) + MIN_TRACK))
             for net, xs in found.items()}
    for first, second in _channel_pairs(routing.pairs, split):
        if first in spans and second in spans:
            left = min(spans[first][0], _mirror(frame.axis, spans[second])[0])
            right = max(spans[first][1], _mirror(frame.axis, spans[second])[1])
            spans[first] = (left, right)
            spans[second] = _mirror(frame.axis, (left, right))
    return terms, spans, jogs


def _jogs(name, index, split, found, routing, axis):
    """x of the metal4 jog of every split net, clear of the risers that pass the channel. The
    halves of a differential pair get mirrored jogs."""
    jogs = {}
    busy = [(x, low, high) for x, low, high in routing.taken if low <= index <= high]
    for net in sorted(split, key=lambda item: (item not in routing.partner, item)):
        if net in jogs:
            continue
        low_xs, high_xs = found[net], found[net + UPPER]
        start = _snap((max(min(low_xs), min(high_xs)) + min(max(low_xs), max(high_xs))) / 2)
        mate = routing.partner.get(net) if routing.partner.get(net) in split else None
        chosen = _metal4_slot(start, axis, mate is not None,
                              lambda x: all(abs(x - other) >= 2 * RISER for other, _, _ in busy)
                              and routing.clear_of_pads(x, index, index))
        if not chosen:
            raise LayoutError(f"{name}: channel {index}: no room for the jog of {net}")
        jogs[net] = chosen[0]
        busy.append((chosen[0], index, index))
        if mate is not None:
            jogs[mate] = chosen[1]
            busy.append((chosen[1], index, index))
    return jogs


def _channel_pairs(pairs, split):
    return pairs + [(first + UPPER, second + UPPER) for first, second in pairs
                    if first in split and second in split]


def _lands_upper(channels_of, net, index, split):
    """A riser lands on the upper part of a split net when it comes only from above."""
    return split and not min(channels_of[net]) < index


def _rings(result, frame, rows, top_edge, edge):
    if frame.has_pmos:
        top = frame.wells[-1]
        _close_well(top, rows[-1][1], edge, top_edge)
        frame.ring_top = top.top + WELL_MARGIN + RING
    else:
        frame.ring_top = max(top_edge, edge + RING_CLEARANCE) + RING

    result.rings.append(("p", frame.ring_left, 0, frame.ring_right, frame.ring_top))
    result.box = (frame.ring_left, 0, frame.ring_right, frame.ring_top)
    for well in frame.wells:
        result.wells.append((frame.well_left, well.bottom, frame.well_right, well.top, well.net))
        result.rings.append(("n", frame.nring_left, well.ring_bottom,
                             frame.nring_right, well.ring_top))


def _stubs(result, rows, track_of):
    """Metal2 stubs from the devices to the tracks, and the leads of MIM plates."""
    def landing(channel, net, from_below):
        return track_of.get((channel, net, not from_below)) or track_of[(channel, net, False)]

    for index, (_, members) in enumerate(rows):
        for device in members:
            if device.capacitor:
                for up in (True, False):
                    for net, x in device.terminals(up):
                        track = landing(index + 1 if up else index, net, up)
                        result.leads.append(plate_lead(device, up, x, track))
                continue
            if device.resistor:
                for up in (True, False):
                    for net, x in device.terminals(up):
                        track = landing(index + 1 if up else index, net, up)
                        y = device.head(up)
                        if track.wide:
                            _wide_stub(result, device, x, y, track, up)
                            continue
                        if up:
                            result.stubs.append((x, y, track.y + VIA_REACH))
                        else:
                            result.stubs.append((x, track.y - VIA_REACH, y))
                        track.points.append(x)
                continue
            x, y = device.gate()
            channel = index + 1 if device.gate_up else index
            track = landing(channel, device.nets["g"], device.gate_up)
            result.gate_vias.append((x, y, "up" if device.gate_up else "down"))
            if device.gate_up:
                result.stubs.append((x, y - 80, track.y + VIA_REACH))
            else:
                result.stubs.append((x, track.y - VIA_REACH, y + 80))
            track.points.append(x)
            channel = index if device.columns_down else index + 1
            end = device.column_end()
            for net, x in device.columns():
                track = landing(channel, net, not device.columns_down)
                if device.columns_down:
                    result.stubs.append((x, track.y - VIA_REACH, end + WIRE))
                else:
                    result.stubs.append((x, end - WIRE, track.y + VIA_REACH))
                track.points.append(x)


def _wide_stub(result, device, x, y, track, up):
    """An rppd head on a wide track: a second row of via1 beyond the generator's, metal2 nearly
    as wide as the unit across the whole track, and an array of via2 cuts."""
    label = f"{device.name}: head"
    columns, _ = cut_array(device.finger - HEAD_METAL1, CUT + 2 * CUT_END, label)
    result.head_rows.append((x, y, y + CUT_PITCH if up else y - CUT_PITCH, columns))
    width = device.finger - WIDE_STUB
    edge = track.y + track.width // 2 if up else track.y - track.width // 2
    result.wide_stubs.append((x, min(y, edge), max(y, edge), width))
    columns, rows = cut_array(width, track.width, label)
    result.via_arrays.append(("via2", x, track.y, columns, rows))


def _track_vias_and_ties(name, result, tracks, routing, frame):
    for track in tracks:
        vias, bars = _track_vias(track.points)
        result.track_vias.extend((x, track.y) for x in vias)
        result.bars.extend((left, right, track.y) for left, right in bars)
        tie = routing.ties.get((track.channel, track.net))
        if tie is None or track.upper:
            continue
        well = routing.ring_of[track.channel].get(track.net)
        if well and not well.ring_bottom + RING // 2 <= track.y <= well.ring_top - RING // 2:
            raise LayoutError(f"{name}: {track.net} track at {track.y / 1000:g} um misses "
                              f"its n-well ring")
        result.stacks.append((tie, track.y))


def _metal4(result, tracks, track_of, routing):
    """Risers and jogs, with a via at every track they join."""
    for net, x in routing.risers.items():
        levels = [track.y for track in tracks if track.net == net and track.upper ==
                  _lands_upper(routing.channels_of, net, track.channel,
                               (track.channel, net, True) in track_of)]
        result.riser_vias.extend((x, y) for y in levels)
        result.risers.append((net, x, min(levels) - VIA_REACH, max(levels) + VIA_REACH))
    for index, jogs in routing.jogs.items():
        for net, x in jogs.items():
            levels = [track_of[(index, net, False)].y, track_of[(index, net, True)].y]
            result.riser_vias.extend((x, y) for y in levels)
            result.risers.append((net, x, min(levels) - VIA_REACH, max(levels) + VIA_REACH))


def _labels(result, tracks, frame):
    """Port labels on metal. vdd, and a well's net that runs on no track, go on their n+ ring."""
    rings = {}
    for well in frame.wells:
        rings.setdefault(well.net, well)
    for index, port in enumerate(result.ports, start=1):
        if port == GROUND:
            box = (RING + 2 * PITCH, 0, RING + 4 * PITCH, RING)
            result.labels.append((port, index, "m1", box))
        elif port in rings and (port == SUPPLY or all(track.net != port for track in tracks)):
            well = rings[port]
            box = (frame.nring_left + RING + PITCH, well.ring_bottom,
                   frame.nring_left + RING + 3 * PITCH, well.ring_bottom + RING)
            result.labels.append((port, index, "m1", box))
        else:
            track = next(track for track in tracks if track.net == port)
            box = (track.left, track.y - TRACK // 2, track.left + TRACK, track.y + TRACK // 2)
            result.labels.append((port, index, "m3", box))


def _track_vias(points):
    """Via positions along a track, and metal2 bars as (left, right).

    A stub that reaches the track less than a via pitch from one that has a via gets no via of
    its own, which happens where one net comes from both sides. A bar joins it to every such
    neighbour, so no notch is left between them.
    """
    vias, bars = [], []
    for x in points:
        near = [other for other in vias if other != x and abs(other - x) < VIA_PITCH]
        if near:
            bars.append((min(near + [x]) - WIRE // 2, max(near + [x]) + WIRE // 2))
        else:
            vias.append(x)
    return vias, bars


def _metal4_slot(start, axis, mirrored, clear):
    """x nearest to start, stepping out a metal4 pitch at a time, where clear(x) holds (and
    clear(2 axis - x) too for a mirrored pair, whose two columns must not touch)."""
    for step in range(200):
        x = start + (step + 1) // 2 * RISER * 2 * (1 if step % 2 else -1)
        if not mirrored:
            if clear(x):
                return [x]
        elif abs(2 * axis - 2 * x) >= 2 * RISER and clear(x) and clear(2 * axis - x):
            return [x, 2 * axis - x]
    return None


def _snap(value, grid=10):
    return int(round(value / grid)) * grid


def placement(cell, name=None):
    """Device positions of a cell: diffusion centres in um, row and orientation."""
    name = name or "cell"
    layout = plan(name, cell)
    return {device.name: {"x": device.x / 1000, "y": device.y / 1000, "row": device.row,
                          "group": device.group, "match": device.match, "side": device.side,
                          "orient": device.orient,
                          "width": device.core_width / 1000, "height": device.core_height / 1000}
            for device in layout.devices}


def area(cell, name=None):
    """Width and height of the cell in um, to the outer edge of the p+ ring."""
    layout = plan(name or "cell", cell)
    return layout.width / 1000, layout.height / 1000


# Script

def _relative(path):
    path = Path(path)
    try:
        return os.path.relpath(path.resolve())
    except ValueError:
        return str(path.resolve())


def render(name, cell, gds, source="build/sizing/cfd.json"):
    layout = plan(name, cell)
    template_name = f"{name}.tcl.j2" if templates.exists(f"{name}.tcl.j2") else "cell.tcl.j2"
    return templates.environment().get_template(template_name).render(
        plan=layout, um=_um, source=source, library=_relative(LIBRARY), gds=_relative(gds))


def main(args):
    from . import compose

    build = Path(args.build)
    source = build / "sizing" / "cfd.json"
    cells = load_cells(source)
    out = Path(args.out) if args.out else build / "layout"
    out.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        script = out / f"{name}.tcl"
        gds = build / "gds" / f"{name}.gds"
        if "instances" in cell:
            script.write_text(compose.render(name, cell, cells, gds, source=str(source)))
            width, height = compose.area(name, cell, cells)
        else:
            script.write_text(render(name, cell, gds, source=str(source)))
            width, height = area(cell, name)
        print(f"layout: {script} ({width:.2f} x {height:.2f} um)")
