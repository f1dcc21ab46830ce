"""Placement and routing of the sized cells, written as Magic Tcl scripts."""

import json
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

# Device drawing of the kit generator, in nm
COLUMN_EXTRA = 380          # contact column pitch is L plus this
DIFFUSION_ENDS = 300        # diffusion past the outer column centres, both ends
GATE_CONTACT = 220          # diffusion edge to the bottom gate contact centre
POLY_BELOW = 370            # diffusion edge to the bottom of the gate contact poly
POLY_ABOVE = 180            # gate extension above the diffusion
COLUMN_TOP = 30             # metal2 of a contact column stops this far inside the diffusion
WELL_SURROUND = 620         # n-well that the generator paints around a PMOS
MIN_FINGER = 300

# Our own drawing rules, in nm
DEVICE_GAP = 600
WIRE = 200                  # metal2 stubs
TRACK = 300                 # metal3 tracks and metal2 trunks
PITCH = 600
VIA_REACH = 150             # metal past a via centre at a wire end
MIN_TRACK = 1000            # metal3 minimum area (M3.d) with a 0.3 um track
GATE_CLEARANCE = 800        # row bottom to its highest gate track
DRAIN_CLEARANCE = 500       # row top to its lowest drain track
CHANNEL_GAP = 900           # drain tracks of one row to gate tracks of the next
RING = 600                  # tap ring diffusion and metal1 width
RING_CLEARANCE = 600        # tap ring to the nearest track
TRUNK_START = 700           # p+ ring to the first trunk
WELL_TO_TAP = 620           # n-well past its n+ ring, and p+ ring past the n-well (NW.e1, NW.f1)
WELL_MARGIN = 800
DEVICE_TO_RING = 1000
WELL_TO_NMOS = 1000         # n-well to an NMOS row's top (NW.d1 asks 0.62 um)
TIE_REACH = 19500           # diffusion to its nearest tap, under the 20 um of LU.a and LU.b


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
    for device in cell["devices"]:
        label = f"{name}: device {device.get('name', '?')}"
        for key in DEVICE_KEYS:
            if key not in device:
                raise LayoutError(f"{label}: missing '{key}'")
        if device["name"] in names:
            raise LayoutError(f"{label}: listed twice")
        names.add(device["name"])
        mos = BY_MODEL.get(device["model"])
        if mos is None:
            raise LayoutError(f"{label}: unknown model {device['model']!r}, "
                              f"expected one of {', '.join(BY_MODEL)}")
        kind = mos.kind
        if device["row"] not in rows:
            raise LayoutError(f"{label}: row {device['row']!r} is not in rows")
        if polarity.setdefault(device["row"], kind) != kind:
            raise LayoutError(f"{label}: row {device['row']!r} mixes NMOS and PMOS")
        bulk = GROUND if kind == "nmos" else SUPPLY
        if device["b"] != bulk:
            raise LayoutError(f"{label}: bulk {device['b']} must be {bulk}, "
                              f"the cell has one substrate and one n-well")
        finger_width(device, label)
        length(device, label)
    for row in rows:
        if row not in polarity:
            raise LayoutError(f"{name}: row {row!r} has no device")
    kinds = [polarity[row] for row in rows]
    if "pmos" in kinds and "nmos" in kinds[kinds.index("pmos"):]:
        raise LayoutError(f"{name}: PMOS rows must be above every NMOS row")
    nets = {device[key] for device in cell["devices"] for key in "dgs"}
    for port in cell["ports"]:
        if port not in nets and not (port == SUPPLY and "pmos" in kinds):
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
    x: int = 0                  # diffusion centre
    y: int = 0
    orient: str = "N"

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
        return self.finger // 2 + POLY_BELOW

    @property
    def above(self):
        return self.finger // 2 + POLY_ABOVE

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

    def gate(self):
        """Gate via position: the middle finger's bottom contact."""
        index = self.fingers // 2
        offset = (2 * index + 1 - self.fingers) * self.pitch // 2
        sign = -1 if self.orient == "FN" else 1
        return self.x + sign * offset, self.y - self.finger // 2 - GATE_CONTACT


def _side_reach(members, left, right):
    """Farthest any device of a row lies from the nearer of two vertical tap sides."""
    return max(min(device.diffusion()[0] - left, right - device.diffusion()[2])
               for device in members)


def devices_of(cell):
    result = []
    for item in cell["devices"]:
        result.append(Device(
            name=item["name"], model=item["model"],
            nets={key: item[key] for key in "dgsb"},
            finger=finger_width(item, item["name"]), length=length(item, item["name"]),
            fingers=int(item["ng"]), row=item["row"], group=item["group"]))
    return result


# Placement and routing

@dataclass
class Track:
    net: str
    y: int
    points: list = field(default_factory=list)
    left: int = 0
    right: int = 0


@dataclass
class Plan:
    name: str
    ports: list
    devices: list
    rows: list
    tracks: list = field(default_factory=list)
    stubs: list = field(default_factory=list)       # (x, y1, y2)
    gate_vias: list = field(default_factory=list)   # (x, y)
    track_vias: list = field(default_factory=list)  # (x, y)
    stacks: list = field(default_factory=list)      # (x, y)
    strips: list = field(default_factory=list)      # tap strips (kind, x1, y1, x2, y2)
    trunks: list = field(default_factory=list)      # (net, x, y1, y2)
    rings: list = field(default_factory=list)       # (kind, x1, y1, x2, y2)
    wells: list = field(default_factory=list)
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


def _matched(members):
    groups = [device.group for device in members if device.group != "dummy"]
    return any(groups.count(group) > 1 for group in groups)


def _channel_nets(members, keys):
    nets = []
    for device in members:
        for key in keys:
            net = device.nets[key]
            if net not in nets:
                nets.append(net)
    return nets


def plan(name, cell):
    check_cell(name, cell)
    devices = devices_of(cell)
    rows = _row_order(cell, devices)
    has_pmos = any(device.pmos for device in devices)

    # Trunks carry nets that have tracks in more than one channel
    gate_nets = [_channel_nets(members, "g") for _, members in rows]
    drain_nets = [_channel_nets(members, "ds") for _, members in rows]
    count = {}
    for nets in gate_nets + drain_nets:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    trunk_nets = [net for net in count if count[net] > 1 and net != GROUND]
    if has_pmos:
        # vdd reaches the n-well ring from the PMOS channels, and needs a
        # trunk only when an NMOS channel uses it too
        nmos_rows = [index for index, (_, members) in enumerate(rows) if not members[0].pmos]
        outside = any(SUPPLY in gate_nets[index] or SUPPLY in drain_nets[index]
                      for index in nmos_rows)
        first_pmos = len(nmos_rows)
        inside = any(SUPPLY in gate_nets[index] or SUPPLY in drain_nets[index]
                     for index in range(first_pmos, len(rows)))
        if not inside:
            raise LayoutError(f"{name}: no PMOS terminal on {SUPPLY} to tie the n-well ring to")
        if SUPPLY in trunk_nets and not outside:
            trunk_nets.remove(SUPPLY)

    # Columns
    ring_left = 0
    trunk_x = {net: RING + TRUNK_START + index * PITCH for index, net in enumerate(trunk_nets)}
    trunk_end = max(trunk_x.values(), default=RING) + TRACK // 2
    well_left = max(trunk_end + PITCH, RING + WELL_TO_TAP + WELL_MARGIN)
    nring_left = well_left + WELL_TO_TAP
    x_start = nring_left + RING + DEVICE_TO_RING

    # Devices in each row, left to right in the listed order
    row_width = 0
    for _, members in rows:
        x = x_start
        for device in members:
            device.x = x + device.core_width // 2
            x += device.core_width + DEVICE_GAP
        row_width = max(row_width, x - DEVICE_GAP - x_start)
        if _matched(members):
            middle = (members[0].x + members[-1].x) // 2
            for device in members:
                device.orient = "FN" if device.x > middle else "N"
    x_end = x_start + row_width
    nring_right = x_end + DEVICE_TO_RING + RING
    well_right = nring_right + WELL_TO_TAP
    ring_right = well_right + WELL_MARGIN + RING if has_pmos else x_end + DEVICE_TO_RING + RING

    # Rows and channels, bottom to top. A row that lies out of tap reach of the ring's left and
    # right sides gets a tap strip across the ring below it, once the last tap below is out of
    # reach too, so the latch-up rules hold by construction.
    result = Plan(name=name, ports=list(cell["ports"]), devices=devices, rows=rows)
    channels = []
    cursor = RING + RING_CLEARANCE
    last_tap = RING
    sides = (RING, ring_right - RING)
    strip_ends = (ring_left, ring_right)
    well_bottom = nring_bottom = None
    previous_top = None
    for index, (row, members) in enumerate(rows):
        if members[0].pmos and well_bottom is None:
            well_bottom = max(cursor - CHANNEL_GAP + PITCH, previous_top + WELL_TO_NMOS)
            nring_bottom = well_bottom + WELL_TO_TAP
            cursor = nring_bottom + RING + RING_CLEARANCE
            last_tap = nring_bottom + RING
            sides = (nring_left + RING, nring_right - RING)
            strip_ends = (nring_left, nring_right)
        if _side_reach(members, *sides) > TIE_REACH:
            lowest = cursor + (len(gate_nets[index]) - 1) * PITCH + GATE_CLEARANCE + POLY_BELOW
            if lowest - last_tap > TIE_REACH:
                kind = "n" if members[0].pmos else "p"
                result.strips.append((kind, strip_ends[0], cursor, strip_ends[1], cursor + RING))
                last_tap = cursor + RING
                cursor = last_tap + RING_CLEARANCE
        gate = [Track(net, cursor + offset * PITCH)
                for offset, net in enumerate(gate_nets[index])]
        baseline = gate[-1].y + GATE_CLEARANCE
        for device in members:
            device.y = baseline + device.below
        top = baseline + max(device.core_height for device in members)
        drain = [Track(net, top + DRAIN_CLEARANCE + offset * PITCH)
                 for offset, net in enumerate(drain_nets[index])]
        channels.append((gate, drain))
        cursor = drain[-1].y + CHANNEL_GAP
        previous_top = top
    last = cursor - CHANNEL_GAP
    if has_pmos:
        nring_top = last + RING_CLEARANCE + RING
        well_top = nring_top + WELL_TO_TAP
        ring_top = well_top + WELL_MARGIN + RING
    else:
        ring_top = last + RING_CLEARANCE + RING

    # Rings and well
    result.rings.append(("p", ring_left, 0, ring_right, ring_top))
    result.box = (ring_left, 0, ring_right, ring_top)
    if has_pmos:
        result.wells.append((well_left, well_bottom, well_right, well_top))
        result.rings.append(("n", nring_left, nring_bottom, nring_right, nring_top))
        nring_x = nring_left + RING // 2

    # Stubs from the devices to the tracks
    for (gate, drain), (_, members) in zip(channels, rows):
        gate_track = {track.net: track for track in gate}
        drain_track = {track.net: track for track in drain}
        for device in members:
            x, y = device.gate()
            track = gate_track[device.nets["g"]]
            result.gate_vias.append((x, y))
            result.stubs.append((x, track.y - VIA_REACH, y + 80))
            track.points.append(x)
            column_top = device.y + device.finger // 2 - COLUMN_TOP
            for net, x in device.columns():
                track = drain_track[net]
                result.stubs.append((x, column_top - WIRE, track.y + VIA_REACH))
                track.points.append(x)

    # Tracks, trunks and ring ties
    tracks = [track for gate, drain in channels for track in gate + drain]
    for track in tracks:
        result.track_vias.extend((x, track.y) for x in track.points)
        ends = list(track.points)
        if track.net == GROUND:
            ends.append(RING // 2)
            result.stacks.append((RING // 2, track.y))
        elif track.net == SUPPLY and has_pmos and nring_bottom < track.y < nring_top:
            ends.append(nring_x)
            result.stacks.append((nring_x, track.y))
        if track.net in trunk_x:
            ends.append(trunk_x[track.net])
            result.track_vias.append((trunk_x[track.net], track.y))
        track.left = min(ends) - VIA_REACH
        track.right = max(max(ends) + VIA_REACH, track.left + MIN_TRACK)
    result.tracks = tracks
    for net, x in trunk_x.items():
        levels = [track.y for track in tracks if track.net == net]
        result.trunks.append((net, x, min(levels) - VIA_REACH, max(levels) + VIA_REACH))

    # Port labels on metal
    for index, port in enumerate(result.ports, start=1):
        if port == GROUND:
            box = (RING + 2 * PITCH, 0, RING + 4 * PITCH, RING)
            result.labels.append((port, index, "m1", box))
        elif port == SUPPLY and has_pmos:
            box = (nring_left + RING + PITCH, nring_bottom,
                   nring_left + RING + 3 * PITCH, nring_bottom + RING)
            result.labels.append((port, index, "m1", box))
        else:
            track = next(track for track in tracks if track.net == port)
            box = (track.left, track.y - TRACK // 2, track.left + TRACK, track.y + TRACK // 2)
            result.labels.append((port, index, "m3", box))
    return result


def placement(cell, name=None):
    """Device positions of a cell: diffusion centres in um, row and orientation."""
    name = name or "cell"
    layout = plan(name, cell)
    return {device.name: {"x": device.x / 1000, "y": device.y / 1000, "row": device.row,
                          "group": device.group, "orient": device.orient,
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
    build = Path(args.build)
    source = build / "sizing" / "cfd.json"
    cells = load_cells(source)
    out = Path(args.out) if args.out else build / "layout"
    out.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        script = out / f"{name}.tcl"
        gds = build / "gds" / f"{name}.gds"
        script.write_text(render(name, cell, gds, source=str(source)))
        width, height = area(cell, name)
        print(f"layout: {script} ({width:.2f} x {height:.2f} um)")
