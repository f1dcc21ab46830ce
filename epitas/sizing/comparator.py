"""cfd_comparator: preamplifier, decision stage, output buffer, inverter and reset latch."""

from ..spec import SpecError
from .common import device, dummy, fingers, vgs_for_gm_id, width_for

PORTS = ["inp", "inn", "rst", "ibias", "out", "vdd", "vss"]
ROWS = ["nbias", "pair", "nlatch", "pmos"]
DIFFERENTIAL = [["inp", "inn"], ["pa", "pb"], ["xa", "xb"]]
SWITCHING = ["out", "qb", "s", "ob", "m", "rst"]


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

    # bias diode and preamplifier tail: the tail in two halves either side of the diode
    bias_width, bias_fingers, bias_vgs = width_for(nmos, bias, cell["bias_gm_id"],
                                                   cell["bias_length_um"], finger)
    bias_length = cell["bias_length_um"]
    bias_finger = round(bias_width / bias_fingers, 3)
    ratio = int(cell["tail_ratio"])
    if ratio != cell["tail_ratio"] or ratio < 2 or ratio % 2:
        raise SpecError(f"{spec.path}: cells.cfd_comparator.tail_ratio: must be an even whole number")
    half = ratio // 2
    devices += [
        dummy("md3", "nmos", bias_finger, bias_length, "nbias", "bias", "bias"),
        device("mb", "nmos", "ibias", "ibias", "vss", "vss", bias_width, bias_length,
               bias_fingers, "nbias", "bias", current=bias, match="bias", side="centre"),
        device("m0a", "nmos", "tail", "ibias", "vss", "vss", round(bias_width * half, 3),
               bias_length, bias_fingers * half, "nbias", "preamplifier", group="m0",
               current=tail / 2, match="bias", side="a"),
        device("m0b", "nmos", "tail", "ibias", "vss", "vss", round(bias_width * half, 3),
               bias_length, bias_fingers * half, "nbias", "preamplifier", group="m0",
               current=tail / 2, match="bias", side="b"),
        dummy("md4", "nmos", bias_finger, bias_length, "nbias", "bias", "bias"),
    ]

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
    devices.append(dummy("md1", "nmos", unit_width, length, "pair", "preamplifier", "input"))
    for index in range(units):
        letter = "abcdefgh"[index]
        devices.append(device(f"m1{letter}", "nmos", "pa", "inp", "tail", "vss", unit_width,
                              length, 1, "pair", "preamplifier", group="m1",
                              current=unit_current, match="input", side="a"))
        devices.append(device(f"m2{letter}", "nmos", "pb", "inn", "tail", "vss", unit_width,
                              length, 1, "pair", "preamplifier", group="m2",
                              current=unit_current, match="input", side="b"))
    devices.append(dummy("md2", "nmos", unit_width, length, "pair", "preamplifier", "input"))

    # decision stage: diodes and a weaker cross-coupled pair, the buffer outside them
    decision = cell["decision_ratio"]
    if not 0 < decision < 1:
        raise SpecError(f"{spec.path}: cells.cfd_comparator.decision_ratio: must lie between 0 and 1")
    diode_current = side / (1 + decision)
    diode_width, diode_fingers, _ = width_for(nmos, diode_current, cell["decision_gm_id"],
                                              length, finger)
    cross_width, cross_fingers = fingers(diode_width * decision, finger)
    buffer_width, buffer_fingers = fingers(diode_width * cell["buffer_ratio"], finger)
    buffer_current = diode_current * buffer_width / diode_width
    decision_finger = round(buffer_width / buffer_fingers, 3)
    devices += [
        dummy("md5", "nmos", decision_finger, length, "nlatch", "decision", "decision"),
        device("m9", "nmos", "xa", "xb", "vss", "vss", cross_width, length, cross_fingers, "nlatch", "decision", current=side - diode_current, match="decision", side="a"),
        device("m10", "nmos", "xb", "xa", "vss", "vss", cross_width, length, cross_fingers, "nlatch", "decision", current=side - diode_current, match="decision", side="b"),
        device("m7", "nmos", "xa", "xa", "vss", "vss", diode_width, length, diode_fingers, "nlatch", "decision", current=diode_current, match="decision", side="a"),
        device("m8", "nmos", "xb", "xb", "vss", "vss", diode_width, length, diode_fingers, "nlatch", "decision", current=diode_current, match="decision", side="b"),
        dummy("md6", "nmos", decision_finger, length, "nlatch", "decision", "decision"),
        dummy("md11", "nmos", decision_finger, length, "nlatch", "buffer", "buffer"),
        device("m11", "nmos", "m", "xb", "vss", "vss", buffer_width, length, buffer_fingers, "nlatch", "buffer", current=buffer_current, match="buffer", side="a"),
        device("m12", "nmos", "ob", "xa", "vss", "vss", buffer_width, length, buffer_fingers, "nlatch", "buffer", current=buffer_current, match="buffer", side="b"),
        dummy("md12", "nmos", decision_finger, length, "nlatch", "buffer", "buffer"),
    ]

    # diode loads and their copies into the decision stage, then the buffer mirror in a group
    # of its own, so that no switching drain sits beside one half of the loads
    load_width, load_fingers, _ = width_for(pmos, side, cell["load_gm_id"], length, finger)
    load_finger = round(load_width / load_fingers, 3)
    devices.append(dummy("md7", "pmos", load_finger, length, "pmos", "preamplifier", "loads"))
    for name, drain, gate, block, side_name in (
            ("m3", "pa", "pa", "preamplifier", "a"), ("m4", "pb", "pb", "preamplifier", "b"),
            ("m5", "xa", "pa", "decision", "a"), ("m6", "xb", "pb", "decision", "b")):
        devices.append(device(name, "pmos", drain, gate, "vdd", "vdd", load_width, length,
                              load_fingers, "pmos", block, current=side, match="loads",
                              side=side_name))
    devices.append(dummy("md8", "pmos", load_finger, length, "pmos", "decision", "loads"))
    mirror_width, mirror_fingers, _ = width_for(pmos, buffer_current, cell["load_gm_id"],
                                                length, finger)
    mirror_finger = round(mirror_width / mirror_fingers, 3)
    devices += [
        dummy("md9", "pmos", mirror_finger, length, "pmos", "buffer", "mirror"),
        device("m13", "pmos", "m", "m", "vdd", "vdd", mirror_width, length, mirror_fingers, "pmos", "buffer", current=buffer_current, match="mirror", side="a"),
        device("m14", "pmos", "ob", "m", "vdd", "vdd", mirror_width, length, mirror_fingers, "pmos", "buffer", current=buffer_current, match="mirror", side="b"),
        dummy("md10", "pmos", mirror_finger, length, "pmos", "buffer", "mirror"),
    ]

    # inverter and reset latch: out = nor(rst, qb), qb = nor(s, out)
    logic = cell["logic_width_um"]
    logic_p = logic * cell["logic_pmos_ratio"]
    inverter_p = logic * cell["inverter_pmos_ratio"]
    devices += [
        device("m16", "nmos", "s", "ob", "vss", "vss", logic, length, 1, "nlatch", "inverter"),
        device("m19", "nmos", "out", "rst", "vss", "vss", logic, length, 1, "nlatch", "latch"),
        device("m20", "nmos", "out", "qb", "vss", "vss", logic, length, 1, "nlatch", "latch"),
        device("m24", "nmos", "qb", "out", "vss", "vss", logic, length, 1, "nlatch", "latch"),
        device("m23", "nmos", "qb", "s", "vss", "vss", logic, length, 1, "nlatch", "latch"),
        device("m15", "pmos", "s", "ob", "vdd", "vdd", inverter_p, length, 1, "pmos", "inverter"),
        device("m17", "pmos", "n1", "rst", "vdd", "vdd", logic_p, length, 1, "pmos", "latch"),
        device("m18", "pmos", "out", "qb", "n1", "vdd", logic_p, length, 1, "pmos", "latch"),
        device("m22", "pmos", "qb", "out", "n2", "vdd", logic_p, length, 1, "pmos", "latch"),
        device("m21", "pmos", "n2", "s", "vdd", "vdd", logic_p, length, 1, "pmos", "latch"),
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
