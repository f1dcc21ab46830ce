"""The plan of a cell: devices in rows, channels of tracks between them, wells and rings."""

from dataclasses import dataclass, field

from .checks import LayoutError, check_cell
from .devices import devices_of, face_capacitors, face_rows, place_rows, row_order
from .drawing import (CAP_CLEARANCE, CHANNEL_GAP, DEVICE_TO_RING, DRAIN_CLEARANCE, GATE_CLEARANCE,
                      GROUND, HEAD_TO_STRIP, PITCH, RING, RING_CLEARANCE, SUPPLY, TRACK, Boxed)
from .routing import (add_metal4, add_stubs, add_vias_and_ties, channel_tracks, place_risers,
                      routing_of)
from .wells import add_rings, find_wells, needs_strip, open_well


@dataclass
class Plan(Boxed):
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


def plan(name, cell):
    check_cell(name, cell)
    devices = devices_of(cell)
    rows = row_order(cell, devices)
    has_pmos = any(device.pmos for device in devices)
    pairs = [tuple(pair) for pair in cell.get("differential", [])]
    switching = set(cell.get("switching", []))
    result = Plan(name=name, ports=list(cell["ports"]), devices=devices, rows=rows)

    boundary = face_rows(cell, rows)
    frame = place_rows(name, rows, boundary, pairs, has_pmos)
    frame.wells = find_wells(rows)
    result.axis = frame.axis
    face_capacitors(rows, frame.axis)
    routing = routing_of(rows, frame, pairs, switching)
    place_risers(name, routing, frame)
    tracks, top_edge, edge = _rows_and_channels(name, rows, frame, routing, result.strips)
    add_rings(result, frame, rows, top_edge, edge)

    track_of = {(track.channel, track.net, track.upper): track for track in tracks}
    add_stubs(result, rows, track_of)
    add_vias_and_ties(name, result, tracks, routing, frame)
    add_metal4(result, tracks, track_of, routing)
    result.tracks = tracks
    _labels(result, tracks, frame)
    return result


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
            open_well(well, frame, rows, edge, strips)
            last_tap = well.ring_bottom + RING
            sides = (frame.nring_left + RING, frame.nring_right - RING)
            strip_ends = (frame.nring_left, frame.nring_right)
        base = edge + clear
        if needs_strip(members, routing.terms[index], sides, base, last_tap):
            if well:
                raise LayoutError(f"{name}: row {rows[index][0]} needs a tap strip below it, "
                                  f"where the n-well starts")
            if index and any(device.resistor and {device.nets["p"], device.nets["n"]} & routing.wide
                             for device in rows[index - 1][1]):
                base = max(base, edge + HEAD_TO_STRIP)
            kind = "n" if members[0].pmos else "p"
            strips.append((kind, strip_ends[0], base, strip_ends[1], base + RING))
            last_tap = base + RING
            base = last_tap + RING_CLEARANCE
        channel = channel_tracks(name, index, base, routing, frame)
        tracks += channel
        last = max((track.top for track in channel), default=base - PITCH)
        if not members:
            top_edge = last + RING_CLEARANCE if channel else edge + clear
            return tracks, top_edge, edge
        inner = well.ring_bottom + RING if well else None
        edge, clear = _stack_row(members, last, edge, bool(channel), inner)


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
