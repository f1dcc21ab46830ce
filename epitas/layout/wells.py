"""n-wells, their n+ rings and the p+ ring round the cell."""

from dataclasses import dataclass, field

from .drawing import (DEVICE_TO_RING, PITCH, RING, RING_CLEARANCE, TIE_REACH, WELL_MARGIN,
                      WELL_SPACE, WELL_TO_NMOS, WELL_TO_TAP)


@dataclass
class Well:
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
class Frame:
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


def frame_around(has_pmos, boundary, left, right):
    """Ring and well edges around rows that reach left of their axis by left, and right of it
    by right."""
    well_left = RING + WELL_TO_TAP + WELL_MARGIN
    nring_left = well_left + WELL_TO_TAP
    axis = nring_left + RING + DEVICE_TO_RING + left
    x_end = axis + right
    nring_right = x_end + DEVICE_TO_RING + RING
    well_right = nring_right + WELL_TO_TAP
    ring_right = well_right + WELL_MARGIN + RING if has_pmos else x_end + DEVICE_TO_RING + RING
    return Frame(has_pmos=has_pmos, boundary=boundary, axis=axis, ring_right=ring_right,
                 well_left=well_left, well_right=well_right,
                 nring_left=nring_left, nring_right=nring_right)


def find_wells(rows):
    """One n-well for each run of PMOS rows on one bulk net, bottom to top."""
    wells = []
    for index, (_, members) in enumerate(rows):
        if not members[0].pmos:
            continue
        net = members[0].nets["b"]
        if wells and wells[-1].net == net and wells[-1].last == index - 1:
            wells[-1].last = index
        else:
            wells.append(Well(net=net, first=index, last=index))
    return wells


def open_well(well, frame, rows, edge, strips):
    """Bottom of a well and of its n+ ring, over the row whose top is at edge. Where the well
    below ends there, that one is closed and a p+ strip crosses the cell between the two."""
    lower = next((other for other in frame.wells if other.last == well.first - 1), None)
    if lower:
        close_well(lower, rows[well.first - 1][1], edge)
        strip = lower.top + WELL_TO_TAP
        strips.append(("p", frame.ring_left, strip, frame.ring_right, strip + RING))
        well.bottom = max(strip + RING + WELL_TO_TAP, lower.top + WELL_SPACE)
    else:
        well.bottom = edge + WELL_TO_NMOS
    well.ring_bottom = well.bottom + WELL_TO_TAP


def close_well(well, members, edge, top_edge=0):
    """Top of a well's n+ ring and n-well over its last row, whose top is at edge, and over
    the tracks up to top_edge."""
    diffusion_top = max(device.y + device.finger // 2 for device in members)
    well.ring_top = max(top_edge, diffusion_top + DEVICE_TO_RING, edge + RING_CLEARANCE) + RING
    well.top = well.ring_top + WELL_TO_TAP


def needs_strip(members, terms, sides, base, last_tap):
    """A row needs a tap strip below it when one of its devices lies beyond TIE_REACH of the
    ring's sides and the channel below would part it from the last tap by as much."""
    diffused = [device for device in members if not (device.resistor or device.capacitor)]
    if not diffused or _side_reach(diffused, *sides) <= TIE_REACH:
        return False
    nets = {net for net, _, _ in terms}
    return base + (len(nets) + 1) * PITCH - last_tap > TIE_REACH


def _side_reach(members, left, right):
    """Farthest any device of a row lies from the nearer of two vertical tap sides."""
    return max(min(device.diffusion()[0] - left, right - device.diffusion()[2])
               for device in members)


def add_rings(result, frame, rows, top_edge, edge):
    """The p+ ring round the cell, and every n-well with its n+ ring."""
    if frame.has_pmos:
        top = frame.wells[-1]
        close_well(top, rows[-1][1], edge, top_edge)
        frame.ring_top = top.top + WELL_MARGIN + RING
    else:
        frame.ring_top = max(top_edge, edge + RING_CLEARANCE) + RING

    result.rings.append(("p", frame.ring_left, 0, frame.ring_right, frame.ring_top))
    result.box = (frame.ring_left, 0, frame.ring_right, frame.ring_top)
    for well in frame.wells:
        result.wells.append((frame.well_left, well.bottom, frame.well_right, well.top, well.net))
        result.rings.append(("n", frame.nring_left, well.ring_bottom,
                             frame.nring_right, well.ring_top))
