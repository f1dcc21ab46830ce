"""Channels between the rows: metal3 tracks, metal2 stubs, and metal4 risers and jogs."""

from dataclasses import dataclass, field

from .checks import LayoutError
from .devices import cut_array, plate_lead
from .drawing import (CUT, CUT_END, CUT_PITCH, END_GAP, GROUND, HEAD_METAL1, MIN_TRACK, PITCH,
                      RING, RISER, STUB_CLEAR, SUPPLY, TRACK, UPPER, VIA_PITCH, VIA_REACH,
                      WIDE_LEAD, WIDE_STUB, WIDE_TRACK, WIRE, snap)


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
class Routing:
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


def routing_of(rows, frame, pairs, switching):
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
    routing = Routing(terms=terms, ring_of=ring_of, pairs=pairs, switching=switching,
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


def _terminals(row, below):
    """(net, x, from_below) of every stub that a row sends into the channel above or below it."""
    return [(net, x, below) for device in row for net, x in device.terminals(up=below)]


def _wide_nets(devices):
    """Nets of the MIM plates, and the far ends of rppd units on them, run on WIDE_TRACK. A unit
    whose end sits on a rail is not widened by a plate on that rail."""
    plates = {device.nets[key] for device in devices if device.capacitor for key in "pn"}
    wide = set(plates)
    for device in devices:
        if device.resistor and {device.nets["p"], device.nets["n"]} & (plates - {GROUND, SUPPLY}):
            wide |= {device.nets["p"], device.nets["n"]} - {GROUND, SUPPLY}
    return wide


def place_risers(name, routing, frame):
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
        start = snap(xs[len(xs) // 2])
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


def _lands_upper(channels_of, net, index, split):
    """A riser lands on the upper part of a split net when it comes only from above."""
    return split and not min(channels_of[net]) < index


# Tracks of a channel

def channel_tracks(name, index, base, routing, frame):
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
        start = snap((max(min(low_xs), min(high_xs)) + min(max(low_xs), max(high_xs))) / 2)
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
    partner = {}
    for first, second in pairs:
        if first in spans and second in spans:
            partner[first], partner[second] = second, first
    channel = _Levels(spans, _lies_above(spans, terminals, top_net, bottom_net), partner,
                      switching)
    waiting = set(spans)
    while waiting:
        net = channel.next_net(waiting)
        mate = partner.get(net) if partner.get(net) in waiting else None
        if mate is None:
            channel.place(net)
        else:
            channel.place_pair(net, mate)
        waiting -= {net, mate}
    channel.close_gaps()
    return channel.levels


def _lies_above(spans, terminals, top_net=None, bottom_net=None):
    """The nets that each net must lie above. The net of an n+ ring that starts in the channel
    goes above every other, and the net of one that ends there below them."""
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
    if top_net in after:
        after[top_net] |= set(nets) - {top_net}
    if bottom_net in after:
        for net in set(nets) - {bottom_net}:
            after[net].add(bottom_net)
    return after


class _Levels:
    """Levels of the nets of one channel as they are given out. after[net] holds the nets
    that net must lie above."""

    def __init__(self, spans, after, partner, switching):
        self.spans = spans
        self.after = after
        self.partner = partner
        self.switching = switching
        self.levels = {}
        self.occupied = {}

    def kind(self, net):
        return 0 if net in self.partner else 2 if net in self.switching else 1

    def next_net(self, waiting):
        """The waiting net to place next: lowest kind, then leftmost. A half of a pair is
        ready once nothing but its partner must lie below either half."""
        after, partner = self.after, self.partner
        ready = [net for net in waiting if not (after[net] & waiting)
                 or (partner.get(net) in waiting and not (after[net] & waiting) - {partner[net]})]
        ready = [net for net in ready if partner.get(net) not in waiting
                 or not (after[partner[net]] & waiting) - {net}]
        if not ready:
            raise _Crossing(_cycle(after, waiting))
        return min(ready, key=lambda item: (self.kind(item), self.spans[item][0], item))

    def place(self, net):
        level = max((self.levels[other] + 1 for other in self.after[net]), default=0)
        while not self.free(net, level):
            level += 1
        self.put(net, level)

    def place_pair(self, net, mate):
        """Both halves of a pair at once: on one level, else on neighbouring levels."""
        if net in self.after[mate] and mate in self.after[net]:
            raise _Crossing([net, mate])
        level = max((self.levels[other] + 1
                     for other in (self.after[net] | self.after[mate]) - {net, mate}
                     if other in self.levels), default=0)
        while not self._pair_fits(net, mate, level):
            level += 1

    def _pair_fits(self, net, mate, level):
        for first, second, step in ((net, mate, 0), (net, mate, 1), (mate, net, 1)):
            if not self.free(first, level):
                continue
            self.put(first, level)
            if self.free(second, level + step):
                self.put(second, level + step)
                if not self.beside(first, level):
                    return True
                self.take(second, level + step)
            self.take(first, level)
        return False

    def close_gaps(self):
        """Empty levels go unless they part a differential pair from other nets."""
        levels = self.levels
        for level in sorted(set(range(max(levels.values(), default=0))) - set(levels.values()),
                            reverse=True):
            lower = self.occupied.get(level - 1, [])
            upper = self.occupied.get(level + 1, [])
            if any(self.apart(one, other) and self.side_by_side(one, other)
                   for one in lower for other in upper):
                continue
            for net in levels:
                if levels[net] > level:
                    levels[net] -= 1
            self.occupied = {}
            for net, value in levels.items():
                self.occupied.setdefault(value, []).append(net)

    def put(self, net, level):
        self.levels[net] = level
        self.occupied.setdefault(level, []).append(net)

    def take(self, net, level):
        self.levels.pop(net)
        self.occupied[level].remove(net)

    def free(self, net, level):
        levels = self.levels
        if any(level <= levels[other] for other in self.after[net] if other in levels):
            return False
        if any(levels[other] <= level for other in levels if net in self.after[other]):
            return False
        if any(_overlaps(self.spans[net], self.spans[other])
               for other in self.occupied.get(level, [])):
            return False
        return not self.beside(net, level)

    def beside(self, net, level):
        for neighbour in (level - 1, level + 1):
            for other in self.occupied.get(neighbour, []):
                if self.apart(net, other) and self.side_by_side(net, other):
                    return True
        return False

    def side_by_side(self, one, other):
        spans = self.spans
        return spans[one][0] < spans[other][1] and spans[other][0] < spans[one][1]

    def covers(self, one, other):
        spans = self.spans
        return spans[one][0] <= spans[other][0] and spans[other][1] <= spans[one][1]

    def apart(self, one, other):
        """Only its own partner may run beside a half of a differential pair, or a quiet net
        that runs beside both halves alike, because they share a level and it covers both."""
        if self.kind(one) != 0 and self.kind(other) != 0 or self.partner.get(one) == other:
            return False
        for half, plain in ((one, other), (other, one)):
            if self.kind(half) == 0 and self.kind(plain) == 1:
                mate = self.partner[half]
                level = self.levels.get(half, self.levels.get(mate))
                if self.levels.get(mate, level) == level and self.covers(plain, half) \
                        and self.covers(plain, mate):
                    return False
        return True


def _overlaps(one, other):
    """Two spans on one level closer than END_GAP end to end."""
    return one[0] < other[1] + END_GAP and other[0] < one[1] + END_GAP


# Stubs, vias and metal4

def add_stubs(result, rows, track_of):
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


def add_vias_and_ties(name, result, tracks, routing, frame):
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


def add_metal4(result, tracks, track_of, routing):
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
