"""Operating point of a sized cell in ngspice, and what the gm/ID tables predict for it."""

import math
from pathlib import Path

import numpy as np

from . import spice
from .checks import relative_error
from .gmid import Table, TableError
from .kit import MOS
from .netlist import render
from .spec import SpecError

QUANTITIES = ("gm", "gds", "sid", "ids")
INSTANCE = "xdut"
CURRENT_TOLERANCE = 0.05    # simulated drain current against the designed one
IDLE_CURRENT_A = 1e-9       # most that a device marked idle may carry at rest

# Bias solve by Newton steps on the analog nets
DIFFERENCE_V = 1e-5
LARGEST_STEP_V = 0.1
SETTLED_V = 1e-9
ITERATIONS = 50


class OperatingPointError(SpecError):
    pass


# Bias data of a sizing module

def sources(name, cell):
    """Port -> ("v", volts) or ("ua", microamps into the port), checked against the cell."""
    setup = cell.get("operating_point")
    if not isinstance(setup, dict) or not isinstance(setup.get("ports"), dict):
        raise OperatingPointError(f"{name}: the sizing gives no operating_point ports")
    result = {}
    for port, source in setup["ports"].items():
        if port not in cell["ports"]:
            raise OperatingPointError(f"{name}: operating_point biases {port}, which is not a port")
        if not isinstance(source, dict) or len(source) != 1 or not set(source) <= {"v", "ua"}:
            raise OperatingPointError(f"{name}: operating_point.{port} must be {{v: volts}} "
                                      f"or {{ua: microamps}}, got {source!r}")
        (unit, value), = source.items()
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value)):
            raise OperatingPointError(f"{name}: operating_point.{port}.{unit} is not a number: "
                                      f"{value!r}")
        result[port] = (unit, float(value))
    return result


def corner_of(spec, name, cell):
    wanted = (cell.get("operating_point") or {}).get("corner")
    for corner in spec.corners:
        if corner["name"] == wanted:
            return corner
    raise OperatingPointError(f"{name}: operating_point.corner {wanted!r} is not a corner of "
                              f"{spec.limits_path} ({', '.join(c['name'] for c in spec.corners)})")


# Deck and reading

def mos(item):
    return item.get("kind") in MOS


def terminals(item):
    if mos(item):
        return "dgsb"
    return ("p", "n", "b") if "b" in item else ("p", "n")


def nets(cell):
    found = []
    for item in cell["devices"]:
        for terminal in terminals(item):
            if item[terminal] not in found:
                found.append(item[terminal])
    return found


def voltage_name(cell, net):
    return f"v({net})" if net in cell["ports"] else f"v({INSTANCE}.{net})"


def probe(item, quantity):
    return MOS[item["kind"]].probe(f"{INSTANCE}.x{item['name']}", quantity)


def deck(name, cell, corner):
    lines = [
        f"* {name} operating point at {corner['name']}",
        spice.corner_libs(corner["process"], corner["res"], corner["cap"]),
        f".temp {corner['temp']:g}",
        render(name, cell).rstrip("\n"),
    ]
    for port, (unit, value) in sources(name, cell).items():
        if unit == "v":
            lines.append(f"v{port} {port} 0 {value:.9g}")
        else:
            lines.append(f"i{port} 0 {port} {value:.9g}u")
    lines += [
        f"{INSTANCE} {' '.join(cell['ports'])} {name}",
        ".control",
        "set numdgt=10",
        "op",
        *[f"print {voltage_name(cell, net)}" for net in nets(cell)],
        *[f"print {probe(item, quantity)}" for item in cell["devices"] if mos(item)
          for quantity in QUANTITIES],
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read(text, cell, where):
    """Node voltages by net and gm, gds, sid and ids by device from ngspice op output."""
    voltages = {net: voltage_name(cell, net) for net in nets(cell)}
    probes = {(item["name"], quantity): probe(item, quantity)
              for item in cell["devices"] if mos(item) for quantity in QUANTITIES}
    figures = spice.require(spice.parse_figures(text), [*voltages.values(), *probes.values()],
                            text, where)
    devices = {item["name"]: {} for item in cell["devices"] if mos(item)}
    for (device, quantity), figure in probes.items():
        devices[device][quantity] = figures[figure]
    return {net: figures[figure] for net, figure in voltages.items()}, devices


def simulate(name, cell, corner, folder):
    result = spice.run(deck(name, cell, corner), folder, name="op")
    return read(result.stdout, cell, f"{name} op in {folder}")


def terminal_voltages(item, voltages):
    """VGS, VDS and VSB as magnitudes (VSG, VSD and VBS for PMOS)."""
    sign = MOS[item["kind"]].sign
    gate, drain, source, body = (voltages[item[terminal]] for terminal in "gdsb")
    return sign * (gate - source), sign * (drain - source), sign * (source - body)


# Table reach

def outside(table, item, vgs, vds, vsb):
    """The first axis on which a bias point leaves the table, or None."""
    for axis, value in (("length", item["l"]), ("vgs", vgs), ("vds", vds), ("vsb", vsb)):
        low, high = float(table.axes[axis][0]), float(table.axes[axis][-1])
        if table.outside(axis, value):
            unit = "um" if axis == "length" else "V"
            side = "below" if value < low else "above"
            return {"axis": axis, "value": float(f"{value:.6g}"), "low": low, "high": high,
                    "reason": f"{axis} = {value:.4g} {unit} is {side} the table "
                              f"({low:g} to {high:g} {unit})"}
    return None


def analog(item):
    return mos(item) and item.get("current_ua") is not None


def idle(item):
    """A device designed to carry no current at rest, such as a start-up latch."""
    value = item.get("idle", False)
    if not isinstance(value, bool):
        raise OperatingPointError(f"{item.get('name')}: idle must be true or false, got {value!r}")
    return mos(item) and value


def tied(item):
    return len({item[terminal] for terminal in terminals(item)}) == 1


def resistance(name, item):
    value = item.get("r_ohm")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise OperatingPointError(f"{name}: resistor {item['name']} has no resistance "
                                  f"(r_ohm {value!r})")
    return float(value)


def lookup(table, item, quantity, vgs, vds, vsb):
    return float(table.lookup(quantity, item["l"], vgs, vds, vsb,
                              width=item["w"], fingers=item["ng"]))


def predict_device(name, table, item, vgs, vds, vsb, current=None):
    """Table values at one bias point, where a current (A) sets VGS at the given VDS and VSB.

    Outside the table an analog device fails, and any other device is marked with no values.
    """
    mark = outside(table, item, vgs, vds, vsb)
    try:
        if not mark and current is not None:
            vgs = table.vgs_for_current(current, item["w"], item["l"], vds, vsb, fingers=item["ng"])
            mark = outside(table, item, vgs, vds, vsb)
        if mark and analog(item):
            raise OperatingPointError(f"{name}: {item['name']} (designed for "
                                      f"{item['current_ua']} uA) is outside the "
                                      f"{item['kind']} table: {mark['reason']}")
        if mark:
            return {"outside": mark}
        values = {quantity: lookup(table, item, quantity, vgs, vds, vsb) for quantity in QUANTITIES}
    except TableError as error:
        raise OperatingPointError(f"{name}: {item['name']}: {error}") from None
    return {"vgs": round(vgs, 4), "vds": round(vds, 4), "vsb": round(vsb, 4), **values}


# Bias of the analog devices

def solved_nets(name, cell, fixed):
    """Gate and source nets of the analog devices that no voltage source holds."""
    unknown = []
    for item in cell["devices"]:
        if analog(item):
            for net in (item["g"], item["s"]):
                if net not in fixed and net not in unknown:
                    unknown.append(net)
    for item in cell["devices"]:
        for terminal in "ds" if mos(item) else ():
            if (item[terminal] in unknown and not analog(item) and not tied(item)
                    and not idle(item)):
                raise OperatingPointError(f"{name}: {item['name']} has its {terminal} on the "
                                          f"analog net {item[terminal]} but no designed current")
    return unknown


def solve_bias(name, cell, tables, voltages):
    """Node voltages at which the table currents of the analog devices add up at every net that
    sets their VGS, the other nets held at their simulated voltages.

    The simulated op is only the starting point. A mirror copy thus carries the table current at
    its diode's VGS and its own VDS, a diode the sum of what feeds it and a pair its tail.
    """
    bias = sources(name, cell)
    fixed = {port for port, (unit, _) in bias.items() if unit == "v"}
    unknown = solved_nets(name, cell, fixed)
    if not unknown:
        return dict(voltages)
    injected = np.array([bias[net][1] * 1e-6 if net in bias else 0.0 for net in unknown])
    index = {net: position for position, net in enumerate(unknown)}
    members = [item for item in cell["devices"] if analog(item)
               and (item["d"] in index or item["s"] in index)]
    loads = [(item["p"], item["n"], resistance(name, item)) for item in cell["devices"]
             if item.get("kind") == "resistor" and not tied(item)
             and (item["p"] in index or item["n"] in index)]

    def residual(values):
        state = {**voltages, **dict(zip(unknown, values))}
        total = injected.copy()
        for item in members:
            vgs, vds, vsb = terminal_voltages(item, state)
            table = tables[item["kind"]]
            mark = outside(table, item, vgs, vds, vsb)
            if mark:
                raise OperatingPointError(f"{name}: {item['name']} (designed for "
                                          f"{item['current_ua']} uA) leaves the {item['kind']} "
                                          f"table in the bias solve: {mark['reason']}")
            # drain current, positive from drain to source
            current = MOS[item["kind"]].sign * lookup(table, item, "ids", vgs, vds, vsb)
            if item["d"] in index:
                total[index[item["d"]]] -= current
            if item["s"] in index:
                total[index[item["s"]]] += current
        for top, bottom, ohms in loads:
            current = (state[top] - state[bottom]) / ohms
            if top in index:
                total[index[top]] -= current
            if bottom in index:
                total[index[bottom]] += current
        return total

    values = np.array([voltages[net] for net in unknown], float)
    for _ in range(ITERATIONS):
        error = residual(values)
        jacobian = np.empty((len(unknown), len(unknown)))
        for column in range(len(unknown)):
            moved = values.copy()
            moved[column] += DIFFERENCE_V
            jacobian[:, column] = (residual(moved) - error) / DIFFERENCE_V
        try:
            step = -np.linalg.solve(jacobian, error)
        except np.linalg.LinAlgError:
            raise OperatingPointError(f"{name}: the bias solve is singular on "
                                      f"{', '.join(unknown)}") from None
        largest = float(np.max(np.abs(step)))
        if largest > LARGEST_STEP_V:
            step *= LARGEST_STEP_V / largest
        values = values + step
        if largest < SETTLED_V:
            return {**voltages, **dict(zip(unknown, values))}
    raise OperatingPointError(f"{name}: the bias solve did not settle in {ITERATIONS} steps")


def predict(name, cell, tables, voltages):
    """Each device's prediction at its simulated VDS and VSB.

    An analog device takes VGS from its current in the bias solve, which keeps most of the
    tables' error in current per um out of gm, gds and sid. Any other device takes its simulated VGS, and a
    device with every terminal on one net gets None.
    """
    solved = solve_bias(name, cell, tables, voltages)
    for item in cell["devices"]:
        if tied(item) or not mos(item):
            item["prediction"] = None
            continue
        table = tables[item["kind"]]
        current = None
        if analog(item):
            current = lookup(table, item, "ids", *terminal_voltages(item, solved))
        item["prediction"] = predict_device(name, table, item, *terminal_voltages(item, voltages),
                                            current=current)
    return cell


# Designed currents

def current_misses(name, cell, devices, tolerance=CURRENT_TOLERANCE):
    """Analog devices whose simulated ids lies more than tolerance from the designed current, as
    name -> relative error; a device missing from the simulation is a miss."""
    misses = {}
    for item in cell["devices"]:
        if not analog(item):
            continue
        designed = item["current_ua"]
        if (isinstance(designed, bool) or not isinstance(designed, (int, float))
                or not math.isfinite(designed) or designed <= 0):
            raise OperatingPointError(f"{name}: {item['name']} has a designed current of "
                                      f"{designed!r} uA")
        try:
            simulated = float(devices[item["name"]]["ids"])
        except (KeyError, TypeError, ValueError):
            misses[item["name"]] = math.inf
            continue
        error = relative_error(simulated * 1e6, designed)
        if not error <= tolerance:
            misses[item["name"]] = error
    return misses


def idle_misses(name, cell, devices, limit=IDLE_CURRENT_A):
    """Idle devices whose simulated |ids| exceeds limit (A), as name -> current; a device
    missing from the simulation is a miss."""
    misses = {}
    for item in cell["devices"]:
        if not idle(item):
            continue
        try:
            simulated = abs(float(devices[item["name"]]["ids"]))
        except (KeyError, TypeError, ValueError):
            misses[item["name"]] = math.inf
            continue
        if not simulated <= limit:
            misses[item["name"]] = simulated
    return misses


def check_currents(name, cell, devices):
    idle_found = idle_misses(name, cell, devices)
    if idle_found:
        raise OperatingPointError(f"{name}: idle devices carry current at rest, over "
                                  f"{IDLE_CURRENT_A * 1e9:g} nA: " + ", ".join(
                                      f"{device} {current * 1e9:.3g} nA"
                                      for device, current in idle_found.items()))
    misses = current_misses(name, cell, devices)
    if misses:
        raise OperatingPointError(f"{name}: op current off the designed one by more than "
                                  f"{CURRENT_TOLERANCE:.0%}: " + ", ".join(
                                      f"{device} {error:.1%}" for device, error in misses.items()))


def run(name, cell, spec, build):
    """Simulate one sized cell at its operating-point corner, hold every designed current to the
    simulated one and store the predictions in the cell."""
    corner = corner_of(spec, name, cell)
    tables = {kind: Table.load(build, kind, corner) for kind in MOS}
    voltages, devices = simulate(name, cell, corner, Path(build) / "sizing" / f"op_{name}")
    check_currents(name, cell, devices)
    return predict(name, cell, tables, voltages)
