"""The sizing input of the layout planner, and its checks."""

import json
import math
from pathlib import Path

from ..kit import BY_MODEL
from ..spec import MIN_LENGTH_UM, SpecError
from .drawing import GROUND, MAX_PLATE, MIN_BODY, MIN_FINGER, MIN_PLATE

DEVICE_KEYS = ("name", "model", "d", "g", "s", "b", "w", "l", "ng", "row", "group")
RESISTOR_KEYS = ("name", "model", "p", "n", "b", "w", "l", "row", "group")
CAPACITOR_KEYS = ("name", "model", "p", "n", "w", "l", "row", "group")
MOS_TERMINALS = ("d", "g", "s", "ng")
SIDES = ("a", "b", "centre", "dummy")
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"
KIND_NAMES = {"nmos": "NMOS", "pmos": "PMOS", "resistor": "rppd units",
              "capacitor": "cap_cmim units"}


class LayoutError(SpecError):
    pass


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
        _check_keys(label, device)
        if device["name"] in names:
            raise LayoutError(f"{label}: listed twice")
        names.add(device["name"])
        kind = _kind(label, device)
        _check_row(label, device, kind, rows, polarity, bulks)
        _check_drawn(label, device, kind)
    _check_row_kinds(name, rows, polarity)
    _check_gates_up(name, cell, polarity)
    _check_nets(name, cell, bulks)


def _check_keys(label, device):
    keys = DEVICE_KEYS
    if device.get("model") == RESISTOR:
        keys = RESISTOR_KEYS
    elif device.get("model") == CAPACITOR:
        keys = CAPACITOR_KEYS
    for key in keys:
        if key not in device:
            raise LayoutError(f"{label}: missing '{key}'")


def _kind(label, device):
    """nmos, pmos, resistor or capacitor, with only the terminals of that kind."""
    if device["model"] == RESISTOR:
        extra = [key for key in MOS_TERMINALS if key in device]
        if extra:
            raise LayoutError(f"{label}: an rppd unit has p and n, not {', '.join(extra)}")
        return "resistor"
    if device["model"] == CAPACITOR:
        extra = [key for key in (*MOS_TERMINALS, "b") if key in device]
        if extra:
            raise LayoutError(f"{label}: a cap_cmim unit has p and n, not {', '.join(extra)}")
        return "capacitor"
    mos = BY_MODEL.get(device["model"])
    if mos is None:
        raise LayoutError(f"{label}: unknown model {device['model']!r}, "
                          f"expected one of {', '.join([*BY_MODEL, RESISTOR, CAPACITOR])}")
    return mos.kind


def _check_row(label, device, kind, rows, polarity, bulks):
    """One kind of device in a row, on the substrate or, for PMOS, in one n-well."""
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


def _check_drawn(label, device, kind):
    """Sizes that the kit's generators draw, and the side of a unit in a matched group."""
    if kind == "resistor":
        resistor_size(device, label)
        if device.get("side") == "dummy" and (device["p"], device["n"]) != (GROUND, GROUND):
            raise LayoutError(f"{label}: a dummy unit must have p and n on {GROUND}")
    elif kind == "capacitor":
        plate_size(device, label)
    else:
        finger_width(device, label)
        length(device, label)
    if device.get("match") is not None and device.get("side") not in SIDES:
        raise LayoutError(f"{label}: side {device.get('side')!r} of a matched group must be "
                          f"one of {', '.join(SIDES)}")


def _check_row_kinds(name, rows, polarity):
    """Every row holds a device, and the PMOS rows lie on top, over NMOS."""
    for row in rows:
        if row not in polarity:
            raise LayoutError(f"{name}: row {row!r} has no device")
    kinds = [polarity[row] for row in rows]
    if "pmos" not in kinds:
        return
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


def _check_gates_up(name, cell, polarity):
    gates_up = cell.get("gates_up", [])
    if not isinstance(gates_up, list):
        raise LayoutError(f"{name}: gates_up must be a list of row names")
    for row in gates_up:
        if row not in polarity:
            raise LayoutError(f"{name}: gates_up names {row!r}, which is not in rows")
        if polarity[row] != "nmos":
            raise LayoutError(f"{name}: gates_up names {row!r}, a row of "
                              f"{KIND_NAMES[polarity[row]]}, but only NMOS rows turn their gates up")


def _check_nets(name, cell, bulks):
    """Differential pairs of two nets, and no bulk or port left without a device."""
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
    return _unit_size(device, label, "rppd", MIN_BODY)


def plate_size(device, label=""):
    """MIM width and length of a cap_cmim unit in nm, on the 10 nm grid and within what the
    kit's generator draws."""
    return _unit_size(device, label, "cap_cmim", MIN_PLATE, MAX_PLATE)


def _unit_size(device, label, kind, least, most=None):
    size = []
    for key in "wl":
        try:
            value = float(device[key])
        except (TypeError, ValueError):
            raise LayoutError(f"{label}: {key} must be a number") from None
        if not math.isfinite(value):
            raise LayoutError(f"{label}: {key} must be a number")
        if value < least / 1000 - 1e-9:
            raise LayoutError(f"{label}: {kind} {key} = {value:g} um is under {least / 1000:g} um")
        if most is not None and value > most / 1000 + 1e-9:
            raise LayoutError(f"{label}: {kind} {key} = {value:g} um is over "
                              f"{most / 1000:g} um, the most the kit's generator draws")
        drawn = int(round(value * 100)) * 10
        if abs(drawn - value * 1000) > 1e-6:
            raise LayoutError(f"{label}: {kind} {key} = {value:g} um is off the 10 nm grid")
        size.append(drawn)
    return tuple(size)
