"""cfd_comparator: preamplifier, decision stage, output buffer, inverter and reset latch."""

from pathlib import Path

from .. import spice
from ..netlist import render
from ..spec import SpecError
from .common import device, fingers, vgs_for_gm_id, width_for

PORTS = ["inp", "inn", "rst", "ibias", "out", "vdd", "vss"]
ROWS = ["pair", "nbias", "nlatch", "nlogic", "pmos"]


def pair_order(units):
    """Common-centroid row of unit devices: A B B A repeated, a dummy at each end."""
    pattern = []
    for index in range(units):
        pattern += ["a", "b"] if index % 2 == 0 else ["b", "a"]
    return pattern


def size(spec, tables, corner):
    cell = spec.cell("cfd_comparator")
    nmos, pmos = tables["nmos"], tables["pmos"]
    length = cell["length_um"]
    finger = cell["finger_um"]
    vdd = corner["vdd"]
    common_mode = vdd - cell["input_drop_v"]
    bias = cell["bias_ua"] * 1e-6
    tail = bias * cell["tail_ratio"]
    side = tail / 2
    devices = []

    # bias diode and preamplifier tail
    bias_width, bias_fingers, bias_vgs = width_for(nmos, bias, cell["bias_gm_id"],
                                                   cell["bias_length_um"], finger)
    ratio = int(cell["tail_ratio"])
    if ratio != cell["tail_ratio"] or ratio < 1:
        raise SpecError(f"{spec.path}: cells.cfd_comparator.tail_ratio: must be a whole number")
    devices.append(device("mb", "nmos", "ibias", "ibias", "vss", "vss", bias_width,
                          cell["bias_length_um"], bias_fingers, "nbias", "bias", current=bias))
    devices.append(device("m0", "nmos", "tail", "ibias", "vss", "vss", bias_width * ratio,
                          cell["bias_length_um"], bias_fingers * ratio, "nbias", "preamplifier",
                          current=tail))

    # input pair, the source follows the input common mode
    units = int(cell["pair_units"])
    unit_current = side / units
    load_vsg = vgs_for_gm_id(pmos, cell["load_gm_id"], length, finger)
    vsb = 1.5
    for _ in range(3):
        pair_vgs = vgs_for_gm_id(nmos, cell["pair_gm_id"], length, finger * 2, vds=0.5, vsb=vsb)
        vsb = common_mode - pair_vgs
    pair_vds = max(0.1, (vdd - load_vsg) - vsb)
    unit_width, _, pair_vgs = width_for(nmos, unit_current, cell["pair_gm_id"], length,
                                        finger * 2, vds=pair_vds, vsb=vsb)
    devices.append(device("md1", "nmos", "vss", "vss", "vss", "vss", unit_width, length, 1,
                          "pair", "preamplifier", group="dummy"))
    counts = {"a": 0, "b": 0}
    for side_name in pair_order(units):
        counts[side_name] += 1
        if side_name == "a":
            name, drain, gate, group = f"m1{'abcdefgh'[counts['a'] - 1]}", "pa", "inp", "m1"
        else:
            name, drain, gate, group = f"m2{'abcdefgh'[counts['b'] - 1]}", "pb", "inn", "m2"
        devices.append(device(name, "nmos", drain, gate, "tail", "vss", unit_width, length, 1,
                              "pair", "preamplifier", group=group, current=unit_current))
    devices.append(device("md2", "nmos", "vss", "vss", "vss", "vss", unit_width, length, 1,
                          "pair", "preamplifier", group="dummy"))

    # diode loads and their copies into the decision stage
    load_width, load_fingers, _ = width_for(pmos, side, cell["load_gm_id"], length, finger)
    for name, drain, gate in (("m3", "pa", "pa"), ("m4", "pb", "pb"), ("m5", "xa", "pa"), ("m6", "xb", "pb")):
        devices.append(device(name, "pmos", drain, gate, "vdd", "vdd", load_width, length,
                              load_fingers, "pmos", "preamplifier" if name in ("m3", "m4") else "decision",
                              current=side))

    # decision stage: diodes and a weaker cross-coupled pair
    decision = cell["decision_ratio"]
    if not 0 < decision < 1:
        raise SpecError(f"{spec.path}: cells.cfd_comparator.decision_ratio: must lie between 0 and 1")
    diode_current = side / (1 + decision)
    diode_width, diode_fingers, _ = width_for(nmos, diode_current, cell["decision_gm_id"],
                                              length, finger)
    cross_width, cross_fingers = fingers(diode_width * decision, finger)
    devices += [
        device("m7", "nmos", "xa", "xa", "vss", "vss", diode_width, length, diode_fingers, "nlatch", "decision", current=diode_current),
        device("m8", "nmos", "xb", "xb", "vss", "vss", diode_width, length, diode_fingers, "nlatch", "decision", current=diode_current),
        device("m9", "nmos", "xa", "xb", "vss", "vss", cross_width, length, cross_fingers, "nlatch", "decision", current=side - diode_current),
        device("m10", "nmos", "xb", "xa", "vss", "vss", cross_width, length, cross_fingers, "nlatch", "decision", current=side - diode_current),
    ]

    # output buffer, biased by copies of the decision diodes
    buffer_width, buffer_fingers = fingers(diode_width * cell["buffer_ratio"], finger)
    buffer_current = diode_current * buffer_width / diode_width
    mirror_width, mirror_fingers, _ = width_for(pmos, buffer_current, cell["load_gm_id"],
                                                length, finger)
    devices += [
        device("m11", "nmos", "m", "xb", "vss", "vss", buffer_width, length, buffer_fingers, "nlatch", "buffer", current=buffer_current),
        device("m12", "nmos", "ob", "xa", "vss", "vss", buffer_width, length, buffer_fingers, "nlatch", "buffer", current=buffer_current),
        device("m13", "pmos", "m", "m", "vdd", "vdd", mirror_width, length, mirror_fingers, "pmos", "buffer", current=buffer_current),
        device("m14", "pmos", "ob", "m", "vdd", "vdd", mirror_width, length, mirror_fingers, "pmos", "buffer", current=buffer_current),
    ]

    # inverter and reset latch: out = nor(rst, qb), qb = nor(s, out)
    logic = cell["logic_width_um"]
    logic_p = logic * cell["logic_pmos_ratio"]
    inverter_p = logic * cell["inverter_pmos_ratio"]
    devices += [
        device("m15", "pmos", "s", "ob", "vdd", "vdd", inverter_p, length, 1, "pmos", "inverter"),
        device("m16", "nmos", "s", "ob", "vss", "vss", logic, length, 1, "nlogic", "inverter"),
        device("m17", "pmos", "n1", "rst", "vdd", "vdd", logic_p, length, 1, "pmos", "latch"),
        device("m18", "pmos", "out", "qb", "n1", "vdd", logic_p, length, 1, "pmos", "latch"),
        device("m19", "nmos", "out", "rst", "vss", "vss", logic, length, 1, "nlogic", "latch"),
        device("m20", "nmos", "out", "qb", "vss", "vss", logic, length, 1, "nlogic", "latch"),
        device("m21", "pmos", "n2", "s", "vdd", "vdd", logic_p, length, 1, "pmos", "latch"),
        device("m22", "pmos", "qb", "out", "n2", "vdd", logic_p, length, 1, "pmos", "latch"),
        device("m23", "nmos", "qb", "s", "vss", "vss", logic, length, 1, "nlogic", "latch"),
        device("m24", "nmos", "qb", "out", "vss", "vss", logic, length, 1, "nlogic", "latch"),
    ]

    design = {
        "corner": corner["name"], "vdd": vdd, "input_common_mode_v": round(common_mode, 4),
        "bias_ua": cell["bias_ua"], "tail_ua": round(tail * 1e6, 3),
        "pair_vgs_v": round(pair_vgs, 4), "load_vsg_v": round(load_vsg, 4),
        "decision_ratio": round(cross_width / diode_width, 4),
        "buffer_ua": round(buffer_current * 1e6, 3),
    }
    return {"ports": PORTS, "rows": ROWS, "devices": devices, "design": design}


QUANTITIES = ("gm", "gds", "sid", "ids")


def op_deck(cell, corner, common_mode):
    return "\n".join([
        "* cfd_comparator operating point for the sizing predictions",
        spice.corner_libs(corner["process"], corner["res"], corner["cap"]),
        render("cfd_comparator", cell),
        f"vdd vdd 0 {corner['vdd']}",
        f"ib vdd ibias {cell['design']['bias_ua']}u",
        f"vrst rst 0 {corner['vdd']}",
        f"vp inp 0 {common_mode}",
        f"vn inn 0 {common_mode}",
        "xdut inp inn rst ibias out vdd 0 cfd_comparator",
        ".control",
        f".options temp={corner['temp']}",
        "op",
        *[f"print v(xdut.{net})" if net not in ("vdd", "vss", *cell["ports"]) else f"print v({net})"
          for net in nets(cell) if net not in ("vss",)],
        *[f"print @n.xdut.x{item['name']}.n{item['model']}[{quantity}]"
          for item in cell["devices"] for quantity in QUANTITIES],
        ".endc",
        ".end",
        "",
    ])


def nets(cell):
    found = []
    for item in cell["devices"]:
        for terminal in "dgsb":
            if item[terminal] not in found:
                found.append(item[terminal])
    return found


def read_op(text, cell):
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            key = parts[0].strip()
            try:
                values[key] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                continue
    voltages = {"vss": 0.0}
    for net in nets(cell):
        if net == "vss":
            continue
        key = f"v(xdut.{net})" if net not in cell["ports"] else f"v({net})"
        if key not in values:
            raise SpecError(f"operating point: no value for {key}")
        voltages[net] = values[key]
    devices = {}
    for item in cell["devices"]:
        record = {}
        for quantity in QUANTITIES:
            key = f"@n.xdut.x{item['name']}.n{item['model']}[{quantity}]"
            if key not in values:
                raise SpecError(f"operating point: no value for {key}")
            record[quantity] = values[key]
        devices[item["name"]] = record
    return voltages, devices


def terminal_voltages(item, voltages):
    """VGS, VDS and VSB as magnitudes (VSG, VSD and VBS for PMOS)."""
    sign = 1.0 if item["kind"] == "nmos" else -1.0
    gate, drain, source, body = (voltages[item[terminal]] for terminal in "gdsb")
    return sign * (gate - source), sign * (drain - source), sign * (source - body)


def run_op(cell, corner, folder):
    common_mode = cell["design"]["input_common_mode_v"]
    result = spice.run(op_deck(cell, corner, common_mode), folder, name="op")
    return read_op(result.stdout, cell)


def expected_currents(cell, tables, voltages):
    """Drain currents from the bias current through each mirror at its simulated VDS.

    A mirror output carries the table current at its diode's VGS and its own VDS, so the
    channel-length modulation of every copy is in the prediction.
    """
    devices = {item["name"]: item for item in cell["devices"]}
    bias = cell["design"]["bias_ua"] * 1e-6
    gates = {}

    def bias_point(name):
        item = devices[name]
        return (tables[item["kind"]], item, *terminal_voltages(item, voltages))

    def gate_for(name, current):
        table, item, _, vds, vsb = bias_point(name)
        vgs = table.vgs_for_current(current, item["w"], item["l"], vds, vsb, fingers=item["ng"])
        gates[name] = vgs
        return vgs

    def copy(name, vgs):
        table, item, _, vds, vsb = bias_point(name)
        return float(table.lookup("ids", item["l"], vgs, vds, vsb, width=item["w"],
                                  fingers=item["ng"]))

    currents = {"mb": bias}
    tail = copy("m0", gate_for("mb", bias))
    currents["m0"] = tail
    pair = [item for item in cell["devices"] if item["group"] in ("m1", "m2")]
    for item in pair:
        currents[item["name"]] = tail / len(pair)
    for load, mirror in (("m3", "m5"), ("m4", "m6")):
        currents[load] = tail / 2
        currents[mirror] = copy(mirror, gate_for(load, tail / 2))
    for mirror, diode, cross in (("m5", "m7", "m9"), ("m6", "m8", "m10")):
        share = devices[diode]["w"] / (devices[diode]["w"] + devices[cross]["w"])
        currents[diode] = currents[mirror] * share
        currents[cross] = currents[mirror] - currents[diode]
    for diode, copy_name, load in (("m8", "m11", "m13"), ("m7", "m12", "m14")):
        currents[copy_name] = copy(copy_name, gate_for(diode, currents[diode]))
    currents["m13"] = currents["m11"]
    currents["m14"] = copy("m14", gate_for("m13", currents["m13"]))
    return currents


def predict(cell, spec, build):
    """Table predictions of gm, gds and sid at each device's simulated VDS and VSB.

    The analog devices take VGS from their expected current, the logic devices from the
    simulated operating point, where rst holds the latch in its idle state.
    """
    from ..gmid import Table

    corner = spec.corners[0]
    tables = {kind: Table.load(build, kind, corner["name"]) for kind in ("nmos", "pmos")}
    voltages, _ = run_op(cell, corner, Path(build) / "sizing" / "op_cfd_comparator")
    currents = expected_currents(cell, tables, voltages)
    for item in cell["devices"]:
        if item["group"] == "dummy":
            item["prediction"] = None
            continue
        table = tables[item["kind"]]
        vgs, vds, vsb = terminal_voltages(item, voltages)
        vds = max(vds, float(table.axes["vds"][0]))
        if item["name"] in currents:
            vgs = table.vgs_for_current(currents[item["name"]], item["w"], item["l"], vds, vsb,
                                        fingers=item["ng"])
        vgs = max(vgs, float(table.axes["vgs"][0]))
        item["prediction"] = {
            "vgs": round(vgs, 4), "vds": round(vds, 4), "vsb": round(vsb, 4),
            **{quantity: float(table.lookup(quantity, item["l"], vgs, vds, vsb, width=item["w"],
                                            fingers=item["ng"]))
               for quantity in QUANTITIES},
        }
