"""cfd_pulse_shaper: odd inverter chain with long-L gate loads, NAND and output inverter."""

import math

import numpy as np

from ..spec import SpecError
from .common import device, fingers, positive

PORTS = ["in", "out", "vdd", "vss"]
ROWS = ["loads", "nmos", "pmos"]
KEYS = ("chain_stages", "width_target_ns", "margin_ns", "estimate_scale", "chain_width_um",
        "chain_pmos_ratio", "chain_length_um", "load_width_um", "logic_width_um",
        "logic_pmos_ratio", "output_width_um", "output_pmos_ratio", "logic_length_um",
        "finger_um")
WIDTH_ROW = "pulse_width"
LOAD_GRID_UM = 0.01
SOLVE_STEPS = 60
CHARGE_POINTS = 41


def settings(spec):
    cell = spec.cell("cfd_pulse_shaper")
    where = f"{spec.path}: cells.cfd_pulse_shaper"
    for key in KEYS:
        if key not in cell:
            raise SpecError(f"{where}.{key}: missing")
    count = cell["chain_stages"]
    if isinstance(count, bool) or not isinstance(count, (int, float)) or count != int(count):
        raise SpecError(f"{where}.chain_stages: expected a whole number, got {count!r}")
    cell["chain_stages"] = stages(where, int(count))
    for key in KEYS[1:]:
        cell[key] = positive(f"{where}.{key}", cell[key])
    return cell


def stages(where, count):
    # an even chain gives a delayed copy of in, not its inverse, and the pulse never ends
    if count < 1 or count % 2 == 0:
        raise SpecError(f"{where}.chain_stages: must be an odd number of 1 or more, got {count}")
    return count


def width_row(spec):
    """Least and greatest pulse width (ns) of the locked pulse_width row."""
    rows = [row for row in spec.limits.get("spec", []) if row.get("name") == WIDTH_ROW]
    if len(rows) != 1:
        raise SpecError(f"{spec.limits_path}: expected one [[spec]] row {WIDTH_ROW}, "
                        f"found {len(rows)}")
    row = rows[0]
    try:
        return positive(f"{WIDTH_ROW}.min", row["min"]), positive(f"{WIDTH_ROW}.max", row["max"])
    except KeyError as error:
        raise SpecError(f"{spec.limits_path}: row {WIDTH_ROW} has no {error.args[0]}") from None


def check_margins(where, widths, low, high, margin):
    """Each corner's predicted width (ns) at least margin inside [low, high]."""
    for corner, width in widths.items():
        if not (isinstance(width, (int, float)) and math.isfinite(width)):
            raise SpecError(f"{where}: no predicted width at {corner}: {width!r}")
        if width < low + margin or width > high - margin:
            raise SpecError(f"{where}: predicted width {width:.2f} ns at {corner} leaves less "
                            f"than {margin:g} ns to the {low:g} to {high:g} ns row")


# Width estimate from the tables

def _edge(table, quantity, item, vgs, vds):
    return table.lookup(quantity, item["l"], vgs, vds, 0.0, width=item["w"], fingers=item["ng"])


def drive(table, item, vdd):
    """Mean drain current (A) of a switching device between VDS = vdd and vdd/2 at VGS = vdd.

    Above the tables' top (3.3 V, short of ff_cold's 3.6 V) the current goes on along the
    edge's gm and gds.
    """
    top_gate = float(table.axes["vgs"][-1])
    top_drain = float(table.axes["vds"][-1])
    total = 0.0
    for vds in (vdd, vdd / 2):
        gate, drain = min(vdd, top_gate), min(vds, top_drain)
        current = _edge(table, "ids", item, gate, drain)
        current += _edge(table, "gm", item, gate, drain) * (vdd - gate)
        current += _edge(table, "gds", item, gate, drain) * (vds - drain)
        total += current
    return total / 2


def charge(table, item, low, high):
    """Gate charge (C) of a device as its VGS moves from low to high, from the tables' cgg at
    the least VDS. cgg is flat in strong inversion, so it is held at the tables' top above it."""
    top = float(table.axes["vgs"][-1])
    least = float(table.axes["vds"][0])
    points = np.linspace(low, high, CHARGE_POINTS)
    values = _edge(table, "cgg", item, np.clip(points, 0.0, top), least)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def node_charge(tables, gates, rising, vdd):
    """Charge to take a node from its rail to vdd/2 through the NMOS and PMOS gates on it."""
    half = vdd / 2
    low, high = (0.0, half) if rising else (half, vdd)
    total = 0.0
    for item in gates:
        if item["kind"] == "nmos":
            total += charge(tables["nmos"], item, low, high)
        else:
            total += charge(tables["pmos"], item, vdd - high, vdd - low)
    return total


def chain_delay(tables, plan, vdd):
    """Sum of the stage delays (s) for a rising edge at in: odd stages fall, even ones rise."""
    nmos = drive(tables["nmos"], plan["nmos"], vdd)
    pmos = drive(tables["pmos"], plan["pmos"], vdd)
    total = 0.0
    for stage in range(1, plan["stages"] + 1):
        rising = stage % 2 == 0
        gates = [plan["load"], *(plan["next"] if stage == plan["stages"] else plan["gates"])]
        total += node_charge(tables, gates, rising, vdd) / (pmos if rising else nmos)
    return total


def predict(tables, plan, vdd, scale):
    """Pulse width (ns): the table estimate of the chain's delay times the fitted scale."""
    return scale * chain_delay(tables, plan, vdd) * 1e9


def corner_widths(plan, corners, scale):
    """Predicted width (ns) at each of (corner, tables)."""
    return {corner["name"]: round(predict(tables, plan, corner["vdd"], scale), 3)
            for corner, tables in corners}


def solve_load(where, tables, plan, vdd, scale, target, least, longest):
    """Load length (um) that gives the target width (ns) at one corner, by bisection."""
    def width(length):
        return predict(tables, dict(plan, load=dict(plan["load"], l=length)), vdd, scale)

    if width(least) > target:
        raise SpecError(f"{where}: {width(least):.2f} ns with the shortest load, above the "
                        f"{target:g} ns target; fewer stages or wider inverters")
    if width(longest) < target:
        raise SpecError(f"{where}: {width(longest):.2f} ns with a {longest:g} um load, below "
                        f"the {target:g} ns target; more stages or a wider load")
    low, high = least, longest
    for _ in range(SOLVE_STEPS):
        middle = (low + high) / 2
        if width(middle) < target:
            low = middle
        else:
            high = middle
        if high - low < LOAD_GRID_UM / 4:
            break
    return round(round((low + high) / 2 / LOAD_GRID_UM) * LOAD_GRID_UM, 2)


# Devices

def chain_net(stage):
    return f"d{stage}"


def size(spec, tables, corner, sheets, extremes=(), sized=None):
    cell = settings(spec)
    where = f"{spec.path}: cells.cfd_pulse_shaper"
    count = cell["chain_stages"]
    finger = cell["finger_um"]
    length = cell["chain_length_um"]
    logic_length = cell["logic_length_um"]

    def mos(name, kind, drain, gate, source, width, channel, row, block):
        drawn, parts = fingers(width, finger)
        body = "vss" if kind == "nmos" else "vdd"
        return device(name, kind, drain, gate, source, body, drawn, channel, parts, row, block)

    # one device of each kind; the drawn ones are copies with their own names and nets
    chain_n = mos("mn", "nmos", "d", "in", "vss", cell["chain_width_um"], length, "nmos", "chain")
    chain_p = mos("mp", "pmos", "d", "in", "vdd",
                  cell["chain_width_um"] * cell["chain_pmos_ratio"], length, "pmos", "chain")
    logic_n = cell["logic_width_um"]
    logic_p = logic_n * cell["logic_pmos_ratio"]
    nand_n = mos("mna", "nmos", "nb", "in", "vss", logic_n, logic_length, "nmos", "nand")
    nand_p = mos("mpa", "pmos", "nb", "in", "vdd", logic_p, logic_length, "pmos", "nand")
    load = mos("ml", "nmos", "vss", "d", "vss", cell["load_width_um"], length, "loads", "chain")
    plan = {"stages": count, "nmos": chain_n, "pmos": chain_p, "load": load,
            "gates": [chain_n, chain_p], "next": [nand_n, nand_p]}

    # load length for the target at the sizing corner, then every corner inside the margins
    tables_of = {corner["name"]: (corner, tables), **{other["name"]: (other, other_tables)
                                                       for other, other_tables in extremes}}
    longest = float(tables["nmos"].axes["length"][-1])
    load_length = solve_load(where, tables, plan, corner["vdd"], cell["estimate_scale"],
                             cell["width_target_ns"], max(length, spec.devices["min_length_um"]),
                             longest)
    plan["load"] = dict(load, l=load_length)
    widths = corner_widths(plan, tables_of.values(), cell["estimate_scale"])
    low, high = width_row(spec)
    check_margins(where, widths, low, high, cell["margin_ns"])

    # chain, each node with its load gate
    devices = []
    source = "in"
    for stage in range(1, count + 1):
        node = chain_net(stage)
        devices += [
            dict(chain_n, name=f"mn{stage}", d=node, g=source, group=f"mn{stage}"),
            dict(chain_p, name=f"mp{stage}", d=node, g=source, group=f"mp{stage}"),
            dict(plan["load"], name=f"ml{stage}", g=node, group=f"ml{stage}"),
        ]
        source = node

    # NAND of in and the chain's end, then the output inverter; in sits next to nb, so the
    # leading edge goes through one device
    devices += [
        dict(nand_n, name="mna", d="nb", g="in", s="x", group="mna"),
        dict(nand_n, name="mnb", d="x", g=source, s="vss", group="mnb"),
        dict(nand_p, name="mpa", d="nb", g="in", group="mpa"),
        dict(nand_p, name="mpb", d="nb", g=source, group="mpb"),
        mos("mno", "nmos", "out", "nb", "vss", cell["output_width_um"], logic_length, "nmos",
            "output"),
        mos("mpo", "pmos", "out", "nb", "vdd", cell["output_width_um"] * cell["output_pmos_ratio"],
            logic_length, "pmos", "output"),
    ]
    devices = _rows(devices)

    design = {
        "corner": corner["name"], "vdd": corner["vdd"], "stages": count,
        "load_length_um": load_length, "estimate_scale": cell["estimate_scale"],
        "predicted_width_ns": widths,
        "window_ns": [round(low + cell["margin_ns"], 3), round(high - cell["margin_ns"], 3)],
    }
    ports = {"in": {"v": 0.0}, "vdd": {"v": corner["vdd"]}, "vss": {"v": 0.0}}
    return {"ports": PORTS, "rows": ROWS, "devices": devices, "design": design,
            "differential": [], "switching": [*(chain_net(stage) for stage in
                                                range(1, count + 1)), "in", "nb", "x", "out"],
            "operating_point": {"corner": corner["name"], "ports": ports}}


def _rows(devices):
    """Loads in a row of their own under the logic NMOS, and the NMOS and PMOS of each gate in
    the same order, so that each pair sits in one column."""
    order = {"loads": 0, "nmos": 1, "pmos": 2}
    return sorted(devices, key=lambda item: order[item["row"]])
