"""Devices as the kit's generators draw them, and their rows."""

from dataclasses import dataclass

from ..kit import BY_MODEL
from .checks import (CAPACITOR, RESISTOR, LayoutError, finger_width, length, plate_size,
                     resistor_size)
from .drawing import (CAP_GAP, COLUMN_EXTRA, COLUMN_TOP, CUT, CUT_END, CUT_PITCH, DEVICE_GAP,
                      DIFFUSION_ENDS, GATE_CONTACT, HEAD, HEAD_PAD, LEAD, MAX_ROWS, PLATE_SURROUND,
                      POLY_ABOVE, POLY_BELOW, RESISTOR_GAP, TOP_CUT, TOP_INSET, TOP_METAL5,
                      TOP_METAL6, TOP_PITCH, WELL_SURROUND, WIDE_LEAD, snap)
from .wells import frame_around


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


class Passive(Device):
    """An rppd or cap_cmim unit: reach is how far its drawing runs past each end of the body,
    flank past each long edge."""

    turned = False
    reach = 0
    flank = 0

    @property
    def pmos(self):
        return False

    @property
    def width(self):
        return self.finger

    @property
    def core_width(self):
        return self.finger + 2 * self.flank

    @property
    def below(self):
        return self.length // 2 + self.reach

    @property
    def above(self):
        return self.length // 2 + self.reach

    def instance_box(self):
        half = self.core_width // 2
        return (self.x - half, self.y - self.below, self.x + half, self.y + self.above)


class Resistor(Passive):
    """A straight rppd unit with its body vertical and centred on (x, y), p at the top head and n
    at the bottom one, or the other way round when turned. finger holds the body's width. It has
    no diffusion, gate or columns."""

    resistor = True
    gap = RESISTOR_GAP
    reach = HEAD

    def head(self, up):
        """y of the metal2 pad's centre on the top head, or on the bottom one."""
        offset = self.length // 2 + HEAD_PAD
        return self.y + offset if up else self.y - offset

    def terminals(self, up):
        return [(self.nets["p" if up != self.turned else "n"], self.x)]


class Capacitor(Passive):
    """A cap_cmim unit centred on (x, y). finger and length hold the MIM's w and l. The top
    plate (p) sends its lead up and the bottom plate (n) down, or the other way round when
    turned. toward is the side of the cell's axis, where the top plate's lead leaves."""

    capacitor = True
    gap = CAP_GAP
    reach = PLATE_SURROUND
    flank = PLATE_SURROUND
    toward = 0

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


# Rows

def row_order(cell, devices):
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


def face_rows(cell, rows):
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


def face_capacitors(rows, axis):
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


def place_rows(name, rows, boundary, pairs, has_pmos):
    """Every row hangs on one axis. Returns the frame of rings and wells around them."""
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
            shift = snap(max(0, (left + right - row_left - row_right) / 2) - left + row_left)
            right = max(right, row_right + shift)
        shifts.append(shift)

    frame = frame_around(has_pmos, boundary, left, right)
    for (_, members), shift in zip(rows, shifts):
        for device in members:
            device.x += frame.axis + shift
    return frame
