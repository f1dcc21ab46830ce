"""cfd_comparator: preamplifier, decision stage, output buffer, inverter and reset latch."""

from ..spec import SpecError
from .common import device, fingers, vgs_for_gm_id, width_for

PORTS = ["inp", "inn", "rst", "ibias", "out", "vdd", "vss"]
ROWS = ["pair", "nbias", "nlatch", "nlogic", "pmos"]
DIFFERENTIAL = [["inp", "inn"], ["pa", "pb"], ["xa", "xb"]]
SWITCHING = ["out", "qb", "s", "ob", "m", "rst"]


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

    # op bias: rst high holds the latch at rest with out low
    ports = {
        "vdd": {"v": vdd}, "vss": {"v": 0.0}, "rst": {"v": vdd},
        "inp": {"v": round(common_mode, 4)}, "inn": {"v": round(common_mode, 4)},
        "ibias": {"ua": cell["bias_ua"]},
    }
    return {"ports": PORTS, "rows": ROWS, "devices": devices, "design": design,
            "differential": DIFFERENTIAL, "switching": SWITCHING,
            "operating_point": {"corner": corner["name"], "ports": ports}}
