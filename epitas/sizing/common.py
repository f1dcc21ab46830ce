"""Device sizing steps shared by the cells."""

import math

import numpy as np

from ..kit import MOS, RPPD
from ..spec import SpecError

GRID_UM = 0.5
MIN_FINGER_UM = 2.0
VGS_STEP = 0.005
SETTLE_STEPS = 20
SETTLED_V = 1e-7


def positive(name, value):
    """value as a float, or a SpecError when it is not a finite number above zero."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpecError(f"{name} must be a positive number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise SpecError(f"{name} must be a positive number, got {value!r}")
    return number


def vgs_for_gm_id(table, gm_id, length, finger_width, vds=None, vsb=0.0):
    """VGS at which gm/ID falls to gm_id above the device's peak; vds None means a diode.

    finger_width (um) selects the table's finger. The search starts at 0.2 V, because deep
    in subthreshold the PMOS gm is a difference of leakage terms and its ratio to ids is noise.
    """
    gm_id = positive("gm/ID", gm_id)
    length = positive("length", length)
    finger_width = positive("finger width", finger_width)
    axis = table.axes["vgs"]
    grid = np.round(np.arange(max(0.2, axis[0]), axis[-1] + VGS_STEP / 2, VGS_STEP), 4)
    grid = grid[grid <= axis[-1]]
    drain = grid if vds is None else vds
    ids = table.lookup("ids", length, grid, drain, vsb, width=finger_width)
    gm = table.lookup("gm", length, grid, drain, vsb, width=finger_width)
    ratios = gm / ids

    # Walk down from the greatest gm/ID to the first point at or below the target
    peak = int(np.argmax(ratios))
    if gm_id > ratios[peak]:
        raise SpecError(f"gm/ID of {gm_id:g} is above the device's {ratios[peak]:.2f} "
                        f"at L = {length:g} um")
    below = np.nonzero(ratios[peak:] <= gm_id)[0]
    if len(below) == 0:
        raise SpecError(f"gm/ID of {gm_id:g} is not reached below VGS = {grid[-1]:g} V "
                        f"at L = {length:g} um")
    index = peak + int(below[0])
    if index == peak:
        return float(grid[peak])

    # linear step between the two grid points that bracket the target
    high, low = ratios[index - 1], ratios[index]
    fraction = (high - gm_id) / (high - low)
    return float(grid[index - 1] + fraction * (grid[index] - grid[index - 1]))


def width_for(table, current, gm_id, length, finger_um, vds=None, vsb=0.0):
    """Width (um), finger count and VGS of a device that carries current (A) at gm/ID."""
    current = positive("current", current)

    def point(finger):
        vgs = vgs_for_gm_id(table, gm_id, length, finger, vds, vsb)
        drain = vgs if vds is None else vds
        return vgs, table.lookup("ids", length, vgs, drain, vsb, width=finger) / finger

    return settled(current, length, finger_um, point, max)


def copy_width(table, current, vgs, length, finger_um, vds, vsb=0.0):
    """Width (um) and finger count of a mirror copy that carries current (A) at its diode's VGS
    and at its own VDS."""
    current = positive("current", current)
    vgs = positive("VGS", vgs)
    vds = positive("VDS", vds)

    def point(finger):
        return vgs, table.lookup("ids", length, vgs, vds, vsb, width=finger) / finger

    def closest(candidates):
        return min(candidates, key=lambda candidate: abs(table.lookup(
            "ids", length, vgs, vds, vsb, width=candidate[0], fingers=candidate[1]) / current - 1))

    return settled(current, length, finger_um, point, closest)[:2]


def diode_vgs(table, current, width, length, count):
    """VGS of a diode-connected device carrying current (A), where VDS = VGS."""
    vgs = 1.0
    for _ in range(SETTLE_STEPS):
        last, vgs = vgs, table.vgs_for_current(current, width, length, vgs, fingers=count)
        if abs(vgs - last) < SETTLED_V:
            return vgs
    raise SpecError(f"the VGS of a diode of {width:g} um at {current * 1e6:g} uA does not "
                    f"settle in {SETTLE_STEPS} steps")


def settled(current, length, finger_um, point, pick):
    """Width, finger count and VGS, where point(finger) gives VGS and the current per um.

    The current per um depends on the finger width, so the width is sized again at the finger
    that the last sizing gave until the finger stays put. Near a rounding step the finger can
    flip between widths, and then pick chooses among them. A gm/ID sizing takes the widest,
    which holds gm/ID at or below the target, and a mirror copy the one whose current comes
    closest to its own.
    """
    finger = check_finger(finger_um)
    results = []
    for _ in range(SETTLE_STEPS):
        vgs, per_um = point(finger)
        result = fingers(current / per_um, finger_um)
        if result[0] / result[1] == finger:
            return (*result, vgs)
        if result in results:
            width, count = pick(results[results.index(result):])
            return width, count, point(width / count)[0]
        results.append(result)
        finger = result[0] / result[1]
    raise SpecError(f"the finger width does not settle in {SETTLE_STEPS} steps "
                    f"at L = {length:g} um")


def check_finger(finger_um):
    finger_um = positive("finger width", finger_um)
    if finger_um < MIN_FINGER_UM or not math.isclose(finger_um / GRID_UM,
                                                     round(finger_um / GRID_UM)):
        raise SpecError(f"widest finger of {finger_um:g} um must be at least "
                        f"{MIN_FINGER_UM:g} um and on the {GRID_UM:g} um grid")
    return finger_um


def fingers(width, finger_um):
    """Round a width to the layout grid and split it into equal fingers no wider than finger_um.

    A finger rounds to the nearest grid point, halves upwards.
    """
    width = positive("width", width)
    finger_um = check_finger(finger_um)
    count = max(1, math.ceil(width / finger_um - 1e-9))
    finger = max(MIN_FINGER_UM, math.floor(width / count / GRID_UM + 0.5) * GRID_UM)
    return round(finger * count, 3), count


def device(name, kind, drain, gate, source, body, width, length, count, row, block,
           group=None, current=None, match=None, side=None):
    if kind not in MOS:
        raise SpecError(f"{name}: unknown device kind {kind}")
    return {
        "name": name, "model": MOS[kind].model, "kind": kind,
        "d": drain, "g": gate, "s": source, "b": body,
        "w": width, "l": length, "ng": count,
        "row": row, "block": block, "group": group or name,
        "current_ua": None if current is None else round(current * 1e6, 3),
        "match": match, "side": side,
    }


def resistor(name, top, bottom, width, length, row, block, group, match, side, resistance=None):
    """One straight rppd unit: top and bottom are the nets at its two heads as drawn."""
    return {
        "name": name, "model": RPPD, "kind": "resistor", "p": top, "n": bottom, "b": "vss",
        "w": round(width, 3), "l": round(length, 3), "row": row, "block": block, "group": group,
        "current_ua": None, "match": match, "side": side,
        "r_ohm": None if resistance is None else round(resistance, 1),
    }


def dummy(name, kind, finger, length, row, block, match):
    """One finger (or rppd unit) at a matched group's row end, every terminal on its rail."""
    rail = "vss" if kind in ("nmos", "resistor") else "vdd"
    if kind == "resistor":
        return resistor(name, rail, rail, finger, length, row, block, "dummy", match, "dummy")
    return device(name, kind, rail, rail, rail, rail, finger, length, 1, row, block,
                  group="dummy", match=match, side="dummy")
