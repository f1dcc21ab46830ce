"""cfd_comparator: rppd-loaded preamplifier chain, PMOS-loaded pair, decision stage, output
buffer, inverter and reset latch."""

from ..kit import rppd_length, rppd_resistance
from ..spec import SpecError
from . import chain as preamplifier
from .common import (copy_width, device, diode_vgs, dummy, fingers, resistor, vgs_for_gm_id,
                     width_for)

PORTS = ["inp", "inn", "rst", "ibias", "out", "vdd", "vss"]
ROWS = ["nbias", "chain", "loads", "pair", "hold", "nlatch", "pmos"]
GATES_UP = ["chain"]
SWITCHING = ["out", "qb", "s", "ob", "m", "rst", "hn"]
CHAIN_KEYS = ("chain_tail_ratio", "chain_gm_id", "chain_gain", "chain_units")
SATURATION_MARGIN_V = 0.1   # VDS above vdss that every chain pair and tail keeps at rest
SETTLE = 4
MIN_VDS = 0.05              # the tables' first VDS point
RATIO_TOLERANCE = 0.05   # drawn decision ratio against the one asked
BLEED_NODE_V = (0.05, 0.6)  # where the node between the two bleed devices is sought
HOLD_MARGIN_V = 0.1         # VDS above vdss that the hold's copy keeps with the hold on


def chain_settings(spec, cell):
    """Per-stage settings of the preamplifier chain as one dict per stage."""
    count = cell.get("chain_stages")
    if count is None or count != int(count) or count < 1:
        raise SpecError(f"{spec.path}: cells.cfd_comparator.chain_stages: expected a whole "
                        f"number of 1 or more, got {count!r}")
    stages = []
    for key in CHAIN_KEYS:
        values = cell.get(key)
        if not isinstance(values, list) or len(values) != count:
            raise SpecError(f"{spec.path}: cells.cfd_comparator.{key}: expected a list of "
                            f"{int(count)} values, one a stage, got {values!r}")
    for index in range(int(count)):
        stage = {key[len("chain_"):]: cell[key][index] for key in CHAIN_KEYS}
        ratio, units = stage["tail_ratio"], stage["units"]
        if ratio != int(ratio) or ratio < 2 or ratio % 2:
            raise SpecError(f"{spec.path}: cells.cfd_comparator.chain_tail_ratio[{index}]: "
                            f"must be an even whole number, got {ratio!r}")
        if units != int(units) or not (units == 1 or units % 2 == 0):
            raise SpecError(f"{spec.path}: cells.cfd_comparator.chain_units[{index}]: must be 1 "
                            f"or an even whole number, got {units!r}")
        stages.append(stage)
    return stages


def stage_nets(index):
    return f"c{index}a", f"c{index}b"


def load_units(out, count, width, length, block, resistance):
    """Series rppd units from vdd to out. An even count brings both ends to the bottom heads,
    next to the stage's drains, and the links between units alternate top and bottom."""
    nodes = ["vdd", *(f"{out}_{unit}" for unit in range(1, count)), out]
    units = []
    for unit in range(1, count + 1):
        lower, upper = nodes[unit - 1], nodes[unit]
        top, bottom = (upper, lower) if unit % 2 else (lower, upper)
        units.append(resistor(f"r{out}{unit}", top, bottom, width, length, "loads", block,
                              f"r{out}", "loads", out[-1], resistance / count))
    return units


def output_common_mode(vdd, side_current, length, width, units, sheet, temp):
    return vdd - side_current * units * rppd_resistance(width, length, sheet, temp)


def pair_point(table, current, width, count, length, gate, drain):
    """VGS, VSB and VDS of a pair device carrying current at gate and drain voltages."""
    vsb = max(0.0, gate - 1.0)
    for _ in range(SETTLE):
        vgs = table.vgs_for_current(current, width, length, max(0.05, drain - vsb), vsb,
                                    fingers=count)
        vsb = gate - vgs
    return vgs, vsb, drain - vsb


def saturated(spec, corner, name, vds, need):
    if vds < need + SATURATION_MARGIN_V:
        raise SpecError(f"{spec.path}: cells.cfd_comparator: the {name} leaves saturation at "
                        f"{corner['name']}: VDS {vds:.3f} V against vdss {need:.3f} V "
                        f"+ {SATURATION_MARGIN_V} V")


def check_saturation(spec, cell, plan, corner, tables, sheet):
    """Every chain pair and tail, and the PMOS-loaded pair, stay in saturation at rest at one
    corner, with the loads at the corner's sheet resistance and temperature."""
    nmos, pmos = tables["nmos"], tables["pmos"]
    length = plan["length"]
    vdd = corner["vdd"]
    bias = plan["bias"]
    tail_vgs = diode_vgs(nmos, bias["current"], bias["width"], bias["length"], bias["fingers"])
    gate = vdd - cell["input_drop_v"]
    for index, stage in enumerate(plan["stages"], 1):
        drain = output_common_mode(vdd, stage["side"], stage["unit_length"],
                                   plan["resistor_width"], plan["resistor_units"], sheet,
                                   corner["temp"])
        vgs, vsb, vds = pair_point(nmos, stage["side"] / stage["units"], stage["unit_width"],
                                   stage["unit_fingers"], length, gate, drain)
        need = nmos.lookup("vdss", length, vgs, max(vds, 0.05), vsb, width=stage["unit_width"],
                           fingers=stage["unit_fingers"])
        saturated(spec, corner, f"stage {index} pair", vds, need)
        need = nmos.lookup("vdss", bias["length"], tail_vgs, max(vsb, 0.05), 0.0,
                           width=bias["width"], fingers=bias["fingers"])
        saturated(spec, corner, f"stage {index} tail", vsb, need)
        gate = drain

    core = plan["core"]
    load_vsg = diode_vgs(pmos, core["side"], core["load_width"], length, core["load_fingers"])
    vgs, vsb, vds = pair_point(nmos, core["side"] / core["units"], core["unit_width"], 1,
                               length, gate, vdd - load_vsg)
    need = nmos.lookup("vdss", length, vgs, max(vds, 0.05), vsb, width=core["unit_width"])
    saturated(spec, corner, "PMOS-loaded pair", vds, need)


def bleed_point(table, gate, drain, width, length):
    """Current (A) and middle node of two equal NMOS in series from drain to vss, both gates
    at gate, by bisection on the middle node."""
    def excess(middle):
        lower = table.lookup("ids", length, gate, middle, 0.0, width=width)
        upper = table.lookup("ids", length, gate - middle, drain - middle, middle, width=width)
        return lower - upper

    low, high = BLEED_NODE_V
    if not excess(low) < 0 < excess(high):
        raise SpecError(f"the bleed's lower device has its VDS outside {low:g} to {high:g} V")
    for _ in range(40):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return float(table.lookup("ids", length, gate, middle, 0.0, width=width)), middle


def check_hold(spec, cell, plan, corner, tables):
    """With the hold on and the whole tail at pb, the hold's copy stays in saturation behind its
    switch, and m6 in saturation into the decision stage's diode. Returns the margins (V)."""
    nmos, pmos = tables["nmos"], tables["pmos"]
    vdd = corner["vdd"]
    length = plan["length"]
    bias, hold, load = plan["bias"], plan["hold"], plan["core"]
    bias_vgs = diode_vgs(nmos, bias["current"], bias["width"], bias["length"], bias["fingers"])
    held = hold["current"] + 2 * load["side"]
    pb = vdd - diode_vgs(pmos, held, load["load_width"], length, load["load_fingers"])

    # the switch in triode from pb down to hn
    switch = hold["switch"]
    low, high = max(0.05, pb - 1.0), pb - 0.05
    for _ in range(40):
        hn = (low + high) / 2
        current = nmos.lookup("ids", length, vdd - hn, pb - hn, hn, width=switch["width"],
                              fingers=switch["fingers"])
        if current > hold["current"]:
            low = hn
        else:
            high = hn
    need = nmos.lookup("vdss", bias["length"], bias_vgs, max(hn, 0.05), 0.0,
                       width=hold["width"], fingers=hold["fingers"])
    if hn < need + HOLD_MARGIN_V:
        raise SpecError(f"{spec.path}: cells.cfd_comparator: the hold's copy leaves saturation "
                        f"at {corner['name']}: VDS {hn:.3f} V against vdss {need:.3f} V "
                        f"+ {HOLD_MARGIN_V} V (pb {pb:.3f} V with {held * 1e6:.1f} uA)")

    # m6 copies what m4 carries into m8
    copy = plan["copy"]
    copied = held * copy["ratio"]
    xb = diode_vgs(nmos, copied, plan["decision"]["width"], length, plan["decision"]["fingers"])
    vsg = vdd - pb
    copy_need = pmos.lookup("vdss", length, vsg, vdd - xb, width=copy["width"], fingers=copy["fingers"])
    if vdd - xb < copy_need:
        raise SpecError(f"{spec.path}: cells.cfd_comparator: m6 leaves saturation with the hold "
                        f"on at {corner['name']}: VSD {vdd - xb:.3f} V against vdss "
                        f"{copy_need:.3f} V")
    return {"pb_v": round(pb, 4), "hn_v": round(hn, 4),
            "copy_margin_v": round(hn - need, 4), "m6_margin_v": round(vdd - xb - copy_need, 4)}


def size(spec, tables, corner, sheets, extremes=(), sized=None):
    """sheets maps a corner's res setting to rppd ohm/sq; extremes are (corner, tables) to check."""
    cell = spec.cell("cfd_comparator")
    nmos, pmos = tables["nmos"], tables["pmos"]
    length = cell["length_um"]
    finger = cell["finger_um"]
    vdd = corner["vdd"]
    common_mode = vdd - cell["input_drop_v"]
    bias = cell["bias_ua"] * 1e-6
    tail = bias * cell["tail_ratio"]
    side = tail / 2
    stages = chain_settings(spec, cell)
    sheet = sheets[corner["res"]]
    resistor_width = cell["resistor_width_um"]
    resistor_count = int(cell["resistor_units"])
    if resistor_count != cell["resistor_units"] or resistor_count < 2 or resistor_count % 2:
        raise SpecError(f"{spec.path}: cells.cfd_comparator.resistor_units: must be an even "
                        f"whole number, so that both ends of a load reach the drains")
    devices = []

    # bias diode; its copies, the tails, are drawn once the chain gives their VDS
    bias_length = cell["bias_length_um"]
    bias_width, bias_fingers, _ = width_for(nmos, bias, cell["bias_gm_id"], bias_length,
                                            finger * 2)
    bias_vgs = diode_vgs(nmos, bias, bias_width, bias_length, bias_fingers)
    ratio = int(cell["tail_ratio"])
    if ratio != cell["tail_ratio"] or ratio < 2 or ratio % 2:
        raise SpecError(f"{spec.path}: cells.cfd_comparator.tail_ratio: must be an even whole number")
    tails = [("m0", "tail", ratio, "preamplifier")]
    tails += [(f"mt{index}", f"t{index}", int(stage["tail_ratio"]), f"stage{index}")
              for index, stage in enumerate(stages, 1)]
    tail_vds = {}

    # chain: stage k's a device takes the a net before it and drives its own a net, so the
    # signal inverts at every stage
    chain = []
    gate_nets = ("inp", "inn")
    drain_cm = common_mode
    units_row = []
    loads_row = []
    differential = [["inp", "inn"]]
    links = []
    plan = {"stages": chain, "length": length, "resistor_width": resistor_width,
            "resistor_units": resistor_count,
            "bias": {"current": bias, "width": bias_width, "length": bias_length,
                     "fingers": bias_fingers}}
    for index, stage in enumerate(stages, 1):
        side_current = bias * stage["tail_ratio"] / 2
        units = int(stage["units"])
        unit_current = side_current / units
        gate_cm = drain_cm
        vds, vsb = 1.0, max(0.0, gate_cm - 1.0)
        for _ in range(SETTLE):
            unit_width, unit_fingers, vgs = width_for(nmos, unit_current, stage["gm_id"], length,
                                                      finger * 2, vds=vds, vsb=vsb)
            gds = units * nmos.lookup("gds", length, vgs, vds, vsb, width=unit_width,
                                      fingers=unit_fingers)
            gm = stage["gm_id"] * side_current
            if gm <= stage["gain"] * gds:
                raise SpecError(f"{spec.path}: cells.cfd_comparator: stage {index} cannot reach "
                                f"a gain of {stage['gain']:g}: gm/gds is {gm / gds:.1f}")
            load = 1 / (gm / stage["gain"] - gds)
            unit_length = round(rppd_length(load / resistor_count, resistor_width, sheet), 2)
            drain_cm = output_common_mode(vdd, side_current, unit_length, resistor_width,
                                          resistor_count, sheet, corner["temp"])
            vsb = gate_cm - vgs
            vds = drain_cm - vsb
            need = nmos.lookup("vdss", length, vgs, max(vds, MIN_VDS), vsb, width=unit_width,
                               fingers=unit_fingers)
            saturated(spec, corner, f"stage {index} pair with a load of {load:.0f} ohm", vds, need)
        tail_vds[f"mt{index}"] = vsb
        load = resistor_count * rppd_resistance(resistor_width, unit_length, sheet, corner["temp"])
        chain.append({"side": side_current, "units": units, "unit_width": unit_width,
                      "unit_fingers": unit_fingers, "unit_length": unit_length})
        outputs = stage_nets(index)
        block = f"stage{index}"
        for letter, gate, drain in zip("ab", gate_nets, outputs):
            for unit in range(units):
                name = f"m{letter}{index}{'' if units == 1 else 'abcdefgh'[unit]}"
                units_row.append(device(name, "nmos", drain, gate, f"t{index}", "vss",
                                        unit_width, length, unit_fingers, "chain", block,
                                        group=f"m{letter}{index}", current=unit_current,
                                        match="chain", side=letter))
            loads_row += load_units(drain, resistor_count, resistor_width, unit_length, block,
                                    load)
        differential.append(list(outputs))
        linked = [[f"{outputs[0]}_{unit}", f"{outputs[1]}_{unit}"]
                  for unit in range(1, resistor_count)]
        differential += linked
        links += [name for pair in linked for name in pair]
        chain[-1].update({"load_ohm": round(load, 1), "gain": stage["gain"],
                          "gm_ms": round(gm * 1e3, 4), "vgs_v": round(vgs, 4),
                          "output_common_mode_v": round(drain_cm, 4)})
        gate_nets = outputs

    # PMOS-loaded pair behind the chain; an odd chain leaves its positive net on b
    positive, negative = (gate_nets[1], gate_nets[0]) if len(stages) % 2 else gate_nets
    units = int(cell["pair_units"])
    unit_current = side / units
    load_vsg = vgs_for_gm_id(pmos, cell["load_gm_id"], length, finger)
    vsb = max(0.0, drain_cm - 1.0)
    for _ in range(SETTLE):
        pair_vgs = vgs_for_gm_id(nmos, cell["pair_gm_id"], length, finger * 2, vds=0.5, vsb=vsb)
        vsb = drain_cm - pair_vgs
    pair_vds = max(0.1, (vdd - load_vsg) - vsb)
    pair_width, _, pair_vgs = width_for(nmos, unit_current, cell["pair_gm_id"], length,
                                        finger * 2, vds=pair_vds, vsb=vsb)
    tail_vds["m0"] = drain_cm - pair_vgs

    # bias diode in the middle, the tails of the PMOS-loaded pair and the chain nested around it
    bias_finger = round(bias_width / bias_fingers, 3)
    devices.append(dummy("md3", "nmos", bias_finger, bias_length, "nbias", "bias", "bias"))
    devices.append(device("mb", "nmos", "ibias", "ibias", "vss", "vss", bias_width, bias_length,
                          bias_fingers, "nbias", "bias", current=bias, match="bias",
                          side="centre"))
    for name, net, count, block in tails:
        half = count // 2
        tail_width, tail_fingers = copy_width(nmos, bias * half, bias_vgs, bias_length,
                                              finger * 2, vds=tail_vds[name])
        for letter in "ab":
            devices.append(device(f"{name}{letter}", "nmos", net, "ibias", "vss", "vss",
                                  tail_width, bias_length, tail_fingers, "nbias", block,
                                  group=name, current=bias * half, match="bias", side=letter))

    # idle hold: a copy of hold_ratio times the pair's tail, steered into pb while rst is high
    # and into a PMOS diode once released, so the copy never turns off. The switches are an NMOS
    # and a PMOS on rst, so no inverse of rst is needed.
    hold_ratio = cell["hold_ratio"]
    if not isinstance(hold_ratio, (int, float)) or not hold_ratio > 1:
        raise SpecError(f"{spec.path}: cells.cfd_comparator.hold_ratio: must exceed 1, so that "
                        f"the hold outweighs the whole tail, got {hold_ratio!r}")
    hold_current = tail * hold_ratio
    switch_width, switch_fingers = fingers(cell["switch_width_um"], finger)
    return_width, return_fingers, _ = width_for(pmos, hold_current, cell["load_gm_id"], length,
                                                finger)
    released = vdd - diode_vgs(pmos, hold_current, return_width, length, return_fingers)
    hold_width, hold_fingers = copy_width(nmos, hold_current / 2, bias_vgs, bias_length,
                                          finger * 2, vds=released)
    for letter in "ab":
        devices.append(device(f"mh{letter}", "nmos", "hn", "ibias", "vss", "vss", hold_width,
                              bias_length, hold_fingers, "nbias", "hold", group="mh",
                              current=hold_current / 2, match="bias", side=letter))
    devices.append(dummy("md4", "nmos", bias_finger, bias_length, "nbias", "bias", "bias"))

    # chain pairs and their loads
    finger_of = units_row[0]["w"] / units_row[0]["ng"]
    devices.append(dummy("md13", "nmos", round(finger_of, 3), length, "chain", "stage1", "chain"))
    devices += units_row
    devices.append(dummy("md14", "nmos", round(finger_of, 3), length, "chain", "stage1", "chain"))
    unit_length = chain[0]["unit_length"]
    devices.append(dummy("rd1", "resistor", resistor_width, unit_length, "loads", "stage1", "loads"))
    devices += loads_row
    devices.append(dummy("rd2", "resistor", resistor_width, unit_length, "loads", "stage1", "loads"))

    # PMOS-loaded pair
    devices.append(dummy("md1", "nmos", pair_width, length, "pair", "preamplifier", "input"))
    for index in range(units):
        letter = "abcdefgh"[index]
        devices.append(device(f"m1{letter}", "nmos", "pa", positive, "tail", "vss", pair_width,
                              length, 1, "pair", "preamplifier", group="m1",
                              current=unit_current, match="input", side="a"))
        devices.append(device(f"m2{letter}", "nmos", "pb", negative, "tail", "vss", pair_width,
                              length, 1, "pair", "preamplifier", group="m2",
                              current=unit_current, match="input", side="b"))
    devices.append(dummy("md2", "nmos", pair_width, length, "pair", "preamplifier", "input"))

    # decision stage: diodes and a cross-coupled pair at decision_ratio of their width, the
    # buffer outside them
    decision = cell["decision_ratio"]
    if not 0 < decision < 1:
        raise SpecError(f"{spec.path}: cells.cfd_comparator.decision_ratio: must lie between 0 and 1")
    diode_current = side / (1 + decision)
    diode_width, diode_fingers, _ = width_for(nmos, diode_current, cell["decision_gm_id"],
                                              length, finger)
    cross_width, cross_fingers = fingers(diode_width * decision, finger)
    if abs(cross_width / diode_width - decision) > RATIO_TOLERANCE * decision:
        raise SpecError(f"{spec.path}: cells.cfd_comparator.decision_ratio: {decision:g} is drawn "
                        f"as {cross_width:g} over {diode_width:g} um, "
                        f"{cross_width / diode_width:.3f}; widen the diodes (decision_gm_id)")

    # copies of the diode loads into the decision stage at the VDS that its diodes leave them.
    # The grid leaves a copy a few percent off side, so the decision stage and the buffer are
    # designed for what the drawn copy carries.
    load_width, load_fingers, _ = width_for(pmos, side, cell["load_gm_id"], length, finger)
    load_finger = round(load_width / load_fingers, 3)
    load_vsg_drawn = diode_vgs(pmos, side, load_width, length, load_fingers)
    decision_vgs = diode_vgs(nmos, diode_current, diode_width, length, diode_fingers)
    copied_width, copied_fingers = copy_width(pmos, side, load_vsg_drawn, length, finger,
                                              vds=vdd - decision_vgs)
    for _ in range(SETTLE):
        copied = pmos.lookup("ids", length, load_vsg_drawn, vdd - decision_vgs,
                             width=copied_width, fingers=copied_fingers)
        cross_current = copied * cross_width / (diode_width + cross_width)
        diode_current = copied - cross_current
        decision_vgs = diode_vgs(nmos, diode_current, diode_width, length, diode_fingers)

    # buffer pair at the VDS that the mirror's VSG leaves it, and the mirror sized for what the
    # drawn pair carries
    def mirror_for(current):
        width, count, _ = width_for(pmos, current, cell["load_gm_id"], length, finger)
        return width, count, diode_vgs(pmos, current, width, length, count)

    buffer_current = diode_current * cell["buffer_ratio"]
    mirror_width, mirror_fingers, mirror_vsg = mirror_for(buffer_current)
    buffer_width, buffer_fingers = copy_width(nmos, buffer_current, decision_vgs, length, finger,
                                              vds=vdd - mirror_vsg)
    for _ in range(SETTLE):
        buffer_current = nmos.lookup("ids", length, decision_vgs, vdd - mirror_vsg,
                                     width=buffer_width, fingers=buffer_fingers)
        mirror_width, mirror_fingers, mirror_vsg = mirror_for(buffer_current)

    decision_finger = round(buffer_width / buffer_fingers, 3)
    devices += [
        dummy("md5", "nmos", decision_finger, length, "nlatch", "decision", "decision"),
        device("m9", "nmos", "xa", "xb", "vss", "vss", cross_width, length, cross_fingers, "nlatch", "decision", current=cross_current, match="decision", side="a"),
        device("m10", "nmos", "xb", "xa", "vss", "vss", cross_width, length, cross_fingers, "nlatch", "decision", current=cross_current, match="decision", side="b"),
        device("m7", "nmos", "xa", "xa", "vss", "vss", diode_width, length, diode_fingers, "nlatch", "decision", current=diode_current, match="decision", side="a"),
        device("m8", "nmos", "xb", "xb", "vss", "vss", diode_width, length, diode_fingers, "nlatch", "decision", current=diode_current, match="decision", side="b"),
        dummy("md6", "nmos", decision_finger, length, "nlatch", "decision", "decision"),
        dummy("md11", "nmos", decision_finger, length, "nlatch", "buffer", "buffer"),
        device("m11", "nmos", "m", "xb", "vss", "vss", buffer_width, length, buffer_fingers, "nlatch", "buffer", current=buffer_current, match="buffer", side="a"),
        device("m12", "nmos", "ob", "xa", "vss", "vss", buffer_width, length, buffer_fingers, "nlatch", "buffer", current=buffer_current, match="buffer", side="b"),
        dummy("md12", "nmos", decision_finger, length, "nlatch", "buffer", "buffer"),
    ]

    # the hold's return while released, left of the loads: a PMOS switch into a diode like m4,
    # so that hn moves little at the release and the hold's copy kicks ibias, the gate of every
    # tail, little
    devices += [
        device("mhr", "pmos", "hn", "rst", "hr", "vdd", switch_width * cell["logic_pmos_ratio"],
               length, switch_fingers, "pmos", "hold"),
        device("mhd", "pmos", "hr", "hr", "vdd", "vdd", return_width, length, return_fingers,
               "pmos", "hold"),
    ]

    # diode loads and their copies into the decision stage, then the buffer mirror in a group
    # of its own, so that no switching drain sits beside one half of the loads
    devices.append(dummy("md7", "pmos", load_finger, length, "pmos", "preamplifier", "loads"))
    for name, drain, gate, block, side_name, width, count, current in (
            ("m3", "pa", "pa", "preamplifier", "a", load_width, load_fingers, side),
            ("m4", "pb", "pb", "preamplifier", "b", load_width, load_fingers, side),
            ("m5", "xa", "pa", "decision", "a", copied_width, copied_fingers, copied),
            ("m6", "xb", "pb", "decision", "b", copied_width, copied_fingers, copied)):
        devices.append(device(name, "pmos", drain, gate, "vdd", "vdd", width, length, count,
                              "pmos", block, current=current, match="loads", side=side_name))
    devices.append(dummy("md8", "pmos", load_finger, length, "pmos", "decision", "loads"))
    mirror_finger = round(mirror_width / mirror_fingers, 3)
    devices += [
        dummy("md9", "pmos", mirror_finger, length, "pmos", "buffer", "mirror"),
        device("m13", "pmos", "m", "m", "vdd", "vdd", mirror_width, length, mirror_fingers, "pmos", "buffer", current=buffer_current, match="mirror", side="a"),
        device("m14", "pmos", "ob", "m", "vdd", "vdd", mirror_width, length, mirror_fingers, "pmos", "buffer", current=buffer_current, match="mirror", side="b"),
        dummy("md10", "pmos", mirror_finger, length, "pmos", "buffer", "mirror"),
    ]

    # the hold's switch to pb, and the bleeds that keep pa and pb off leakage when the pair
    # sends its whole tail to one side
    bleed_width, bleed_length = cell["bleed_width_um"], cell["bleed_length_um"]
    bleed_current, _ = bleed_point(nmos, bias_vgs, vdd - load_vsg_drawn, bleed_width,
                                   bleed_length)
    switch = device("mhs", "nmos", "pb", "rst", "hn", "vss", switch_width, length,
                    switch_fingers, "hold", "hold")
    # off in the released operating point, where the hold goes to its return diode
    switch["idle"] = True
    devices += [
        device("mbla2", "nmos", "bla", "ibias", "vss", "vss", bleed_width, bleed_length, 1, "hold", "bleed", current=bleed_current),
        device("mbla1", "nmos", "pa", "ibias", "bla", "vss", bleed_width, bleed_length, 1, "hold", "bleed", current=bleed_current),
        switch,
        device("mblb1", "nmos", "pb", "ibias", "blb", "vss", bleed_width, bleed_length, 1, "hold", "bleed", current=bleed_current),
        device("mblb2", "nmos", "blb", "ibias", "vss", "vss", bleed_width, bleed_length, 1, "hold", "bleed", current=bleed_current),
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

    # rest points at the extreme corners
    plan["core"] = {"side": side, "units": units, "unit_width": pair_width,
                    "load_width": load_width, "load_fingers": load_fingers}
    plan["hold"] = {"current": hold_current, "width": hold_width, "fingers": hold_fingers,
                    "switch": {"width": switch_width, "fingers": switch_fingers}}
    plan["decision"] = {"width": diode_width, "fingers": diode_fingers}
    plan["copy"] = {"ratio": copied / side, "width": copied_width, "fingers": copied_fingers}
    held = {}
    for other, other_tables in [(corner, tables), *extremes]:
        check_saturation(spec, cell, plan, other, other_tables, sheets[other["res"]])
        held[other["name"]] = check_hold(spec, cell, plan, other, other_tables)

    design = {
        "corner": corner["name"], "vdd": vdd, "input_common_mode_v": round(common_mode, 4),
        "bias_ua": cell["bias_ua"], "tail_ua": round(tail * 1e6, 3),
        "chain": chain, "rppd_sheet_ohm": sheet,
        "pair_vgs_v": round(pair_vgs, 4), "load_vsg_v": round(load_vsg, 4),
        "decision_ratio": round(cross_width / diode_width, 4),
        "buffer_ua": round(buffer_current * 1e6, 3),
        "hold_ua": round(hold_current * 1e6, 3), "held": held,
        "bleed_na": round(bleed_current * 1e9, 2),
    }
    differential += [["pa", "pb"], ["xa", "xb"]]

    # op bias: released, so that the pair and the decision stage sit balanced and the hold
    # goes to its return diode; the latch rests set
    ports = {
        "vdd": {"v": vdd}, "vss": {"v": 0.0}, "rst": {"v": 0.0},
        "inp": {"v": round(common_mode, 4)}, "inn": {"v": round(common_mode, 4)},
        "ibias": {"ua": cell["bias_ua"]},
    }
    return {"ports": PORTS, "rows": ROWS, "gates_up": GATES_UP, "devices": devices,
            "design": design, "differential": differential, "links": links,
            "switching": SWITCHING,
            "operating_point": {"corner": corner["name"], "ports": ports}}


def after_operating_point(spec, cell):
    """Noise density and random offset of the chain, from the devices as predicted at the op."""
    corner = next(item for item in spec.corners if item["name"] == cell["operating_point"]["corner"])
    gain = spec.budgets["zcd_gain"]
    for key, figures in (("noise", preamplifier.noise(cell, corner, gain)),
                         ("offset", preamplifier.offset(cell, gain))):
        cell["design"][key] = {name: round(value, 4) for name, value in figures.items()}
