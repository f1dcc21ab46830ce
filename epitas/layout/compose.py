"""Layout of a cell made of other cells: the cells stacked with their p+ rings abutting, and a
routing channel on their left that joins the nets they share and brings out the ports."""

from dataclasses import dataclass, field

from . import planner
from .checks import LayoutError
from .drawing import GROUND, PITCH, TRACK, UPPER, Boxed

SPACE = 300                 # metal3 or metal4 edge to edge in the channel
FIRST_RISER = 900           # cell edge to the first riser
LABEL = 300                 # label pad on the end of a port jumper


@dataclass
class Jumper:
    net: str
    y: int
    left: int
    right: int


@dataclass
class Composition(Boxed):
    name: str
    ports: list
    instances: list = field(default_factory=list)   # (cell, x, y)
    jumpers: list = field(default_factory=list)
    risers: list = field(default_factory=list)      # (net, x, y1, y2)
    vias: list = field(default_factory=list)        # (x, y)
    pads: list = field(default_factory=list)        # (layer, box)
    labels: list = field(default_factory=list)      # (net, index, layer, box)
    box: tuple = (0, 0, 0, 0)


def check_instances(name, cell, cells):
    ports = cell.get("ports")
    instances = cell.get("instances")
    if not isinstance(ports, list) or not isinstance(instances, list) or not instances:
        raise LayoutError(f"{name}: a cell of cells needs ports and instances")
    for instance in instances:
        inner = cells.get(instance.get("cell"))
        if inner is None:
            raise LayoutError(f"{name}: {instance.get('name')} is a "
                              f"{instance.get('cell')!r}, which is not sized")
        if "instances" in inner:
            raise LayoutError(f"{name}: {instance['name']} is itself a cell of cells")
        if len(instance.get("nets", [])) != len(inner["ports"]):
            raise LayoutError(f"{name}: {instance['name']} joins "
                              f"{len(instance.get('nets', []))} nets to the "
                              f"{len(inner['ports'])} ports of {instance['cell']}")
    reached = {net for instance in instances for net in instance["nets"]}
    for port in ports:
        if port not in reached:
            raise LayoutError(f"{name}: port {port} reaches no instance")


def entry(plan, port):
    """The metal3 track that takes a port out of a cell: its labelled track, or for a port
    labelled on a ring, its leftmost track."""
    label = next((item for item in plan.labels if item[0] == port), None)
    if label is None:
        raise LayoutError(f"{plan.name}: port {port} has no label")
    tracks = [track for track in plan.tracks if track.net.rstrip(UPPER) == port]
    if label[2] == "m3":
        box = label[3]
        middle = (box[1] + box[3]) // 2
        found = [track for track in tracks if track.left == box[0] and track.y == middle]
    else:
        found = sorted(tracks, key=lambda track: track.left)[:1]
    if not found:
        raise LayoutError(f"{plan.name}: port {port} has no metal3 track to leave by")
    return found[0]


def blocked(plan, track, side):
    """The other-net metal3 track that a jumper from track's end out of the cell on side
    (left or right) would meet, or None."""
    for other in plan.tracks:
        if other.net == track.net:
            continue
        if side == "left" and other.left >= track.left:
            continue
        if side == "right" and other.right <= track.right:
            continue
        if abs(other.y - track.y) - (other.width + TRACK) // 2 < SPACE:
            return other
    return None


def compose(name, cell, cells):
    check_instances(name, cell, cells)
    plans = [(instance, planner.plan(instance["cell"], cells[instance["cell"]]))
             for instance in cell["instances"]]
    result = Composition(name=name, ports=list(cell["ports"]))
    entries, height = _stack(result, plans)
    width = max(plan.width for _, plan in plans)

    # Shared nets rise in the channel on the left, nearest first in the order they are listed.
    # A port of one cell leaves on the left, or on the right where a track of its cell blocks
    # the left.
    shared = [net for net in entries if len(entries[net]) > 1]
    riser_x = {net: -(FIRST_RISER + index * PITCH) for index, net in enumerate(shared)}
    outer = -(FIRST_RISER + len(shared) * PITCH + LABEL)

    # The two nets of a differential pair reach out to the farther of their two risers, so that
    # both are wired alike and each passes under the other's riser once.
    reach_of = dict(riser_x)
    for pair in cell.get("differential", []):
        if all(net in riser_x for net in pair):
            for net in pair:
                reach_of[net] = min(riser_x[other] for other in pair)
    right = width + FIRST_RISER
    for net, places in entries.items():
        _join(name, result, net, places, riser_x.get(net), reach_of.get(net, outer), outer, right)
    _check_spacing(name, result.jumpers)

    # the ground port on the lowest cell's ring
    if GROUND in result.ports:
        first = plans[0][1]
        box = next(item[3] for item in first.labels if item[0] == GROUND)
        result.pads.append(("m1", box))
        result.labels.append((GROUND, result.ports.index(GROUND) + 1, "m1", box))
    missing = [port for port in result.ports if port not in {label[0] for label in result.labels}]
    if missing:
        raise LayoutError(f"{name}: no way out for {', '.join(missing)}")
    result.labels.sort(key=lambda item: item[1])
    result.box = (outer, 0, max(width, right + LABEL), height)
    return result


def _stack(result, plans):
    """Cells stacked bottom to top, left edges aligned, each ring on the one below. Returns
    where each net leaves each cell, and the height of the stack."""
    y = 0
    entries = {}
    for instance, plan in plans:
        x = -plan.box[0]
        result.instances.append((instance["cell"], x, y - plan.box[1]))
        for port, net in zip(plan.ports, instance["nets"]):
            if net == GROUND:
                continue
            track = entry(plan, port)
            entries.setdefault(net, []).append((plan, track, x, y - plan.box[1]))
        y += plan.height
    return entries, y


def _join(name, result, net, places, riser, reach, outer, right):
    """Jumpers of one net, one from its track in each cell, out to reach on the left or past
    the cells on the right. A port is labelled on its first jumper."""
    port = net in result.ports
    levels = []
    for plan, track, x, base in places:
        level = base + track.y
        side = "left"
        other = blocked(plan, track, "left")
        if other is not None and riser is None:
            side, other = "right", blocked(plan, track, "right")
        if other is not None:
            raise LayoutError(f"{name}: the jumper of {net} at y "
                              f"{level / 1000:.2f} um would meet the {other.net} "
                              f"track of {plan.name}")
        if side == "right":
            start = x + track.right - TRACK // 2
            result.jumpers.append(Jumper(net, level, start, right + LABEL))
            box = (right, level - TRACK // 2, right + LABEL, level + TRACK // 2)
        else:
            left = outer if port and not levels else reach
            result.jumpers.append(Jumper(net, level, left, x + track.left + TRACK // 2))
            box = (outer, level - TRACK // 2, outer + LABEL, level + TRACK // 2)
            if riser is not None:
                result.vias.append((riser, level))
        if port and not levels:
            result.labels.append((net, result.ports.index(net) + 1, "m3", box))
        levels.append(level)
    if riser is not None:
        result.risers.append((net, riser, min(levels), max(levels)))


def _check_spacing(name, jumpers):
    for one in jumpers:
        for other in jumpers:
            if one.net < other.net and one.left < other.right and other.left < one.right \
                    and abs(one.y - other.y) < TRACK + SPACE:
                raise LayoutError(f"{name}: the jumpers of {one.net} and {other.net} at "
                                  f"y {one.y / 1000:.2f} and {other.y / 1000:.2f} um "
                                  f"are too close")


def area(name, cell, cells):
    composition = compose(name, cell, cells)
    return composition.width / 1000, composition.height / 1000
