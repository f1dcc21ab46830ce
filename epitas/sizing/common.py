"""Device sizing steps shared by the cells."""

import math

import numpy as np

from ..kit import MOS
from ..spec import SpecError

GRID_UM = 0.5
MIN_FINGER_UM = 2.0


def vgs_for_gm_id(table, gm_id, length, vds=None, vsb=0.0):
    """VGS at which gm/ID falls to gm_id; vds None means a diode (VDS = VGS)."""
    grid = np.round(np.arange(0.2, 3.25, 0.005), 4)
    ratios = []
    for vgs in grid:
        drain = vgs if vds is None else vds
        ids = table.lookup("ids", length, vgs, drain, vsb)
        gm = table.lookup("gm", length, vgs, drain, vsb)
        ratios.append(gm / ids)
    ratios = np.array(ratios)
    peak = int(np.argmax(ratios))
    if gm_id > ratios[peak]:
        raise SpecError(f"gm/ID of {gm_id} is above the device's {ratios[peak]:.1f} at L = {length} um")
    below = np.nonzero(ratios[peak:] <= gm_id)[0]
    if len(below) == 0:
        raise SpecError(f"gm/ID of {gm_id} is not reached below VGS = 3.25 V")
    index = peak + int(below[0])
    # linear step between the two grid points that bracket the target
    high, low = ratios[index - 1], ratios[index]
    fraction = 0.0 if high == low else (high - gm_id) / (high - low)
    return float(grid[index - 1] + fraction * (grid[index] - grid[index - 1]))


def width_for(table, current, gm_id, length, vds=None, vsb=0.0):
    """Total width in um that carries current (A) at the given gm/ID."""
    vgs = vgs_for_gm_id(table, gm_id, length, vds, vsb)
    drain = vgs if vds is None else vds
    per_um = table.lookup("ids", length, vgs, drain, vsb)
    return current / per_um, vgs


def fingers(width, finger_um):
    """Round a width to the layout grid and split it into equal fingers."""
    count = max(1, math.ceil(width / finger_um - 1e-9))
    finger = max(MIN_FINGER_UM, round(width / count / GRID_UM) * GRID_UM)
    return round(finger * count, 3), count


def device(name, kind, drain, gate, source, body, width, length, count, row, block,
           group=None, current=None):
    if kind not in MOS:
        raise SpecError(f"{name}: unknown device kind {kind}")
    return {
        "name": name, "model": MOS[kind].model, "kind": kind,
        "d": drain, "g": gate, "s": source, "b": body,
        "w": width, "l": length, "ng": count,
        "row": row, "block": block, "group": group or name,
        "current_ua": None if current is None else round(current * 1e6, 3),
    }
