"""cfd_diffamp: NMOS pair with rppd loads and a wide tail, ahead of the comparator."""

import math

from ..kit import rppd_length, rppd_resistance
from ..spec import SpecError
from . import chain
from .common import copy_width, device, diode_vgs, dummy, resistor, width_for
from .comparator import pair_point

PORTS = ["inp", "inn", "outp", "outn", "ibias", "vdd", "vss"]
ROWS = ["nbias", "pair", "loads"]
SATURATION_MARGIN_V = 0.1   # VDS above vdss of the pair and the tail at rest
RANGE_MARGIN_V = 0.0        # and at the ends of the input range
MIN_VDS = 0.05
SETTLE = 6


def settings(spec):
    cell = spec.cell("cfd_diffamp")
    ratio = cell["tail_ratio"]
    if ratio != int(ratio) or ratio < 2 or ratio % 2:
        raise SpecError(f"{spec.path}: cells.cfd_diffamp.tail_ratio: must be an even whole "
                        f"number, so that the tail halves sit either side of the diode")
    units = cell["pair_units"]
    if units != int(units) or units < 2 or units % 2:
        raise SpecError(f"{spec.path}: cells.cfd_diffamp.pair_units: must be an even whole "
                        f"number, so that the pair goes a b b a")
    count = cell["resistor_units"]
    if count != int(count) or count < 2 or count % 2:
        raise SpecError(f"{spec.path}: cells.cfd_diffamp.resistor_units: must be an even whole "
                        f"number, so that both ends of a load reach the drains")
    low, span = cell["common_mode_low_v"], cell["peak_above_vref_v"]
    if not 0 < low < span:
        raise SpecError(f"{spec.path}: cells.cfd_diffamp: common_mode_low_v must lie between 0 "
                        f"and peak_above_vref_v")
    return cell


def load_units(out, side, count, width, length, resistance):
    """Series rppd units from vdd to out, both ends on bottom heads as in the comparator."""
    nodes = ["vdd", *(f"{out}_{unit}" for unit in range(1, count)), out]
    units = []
    for unit in range(1, count + 1):
        lower, upper = nodes[unit - 1], nodes[unit]
        top, bottom = (upper, lower) if unit % 2 else (lower, upper)
        units.append(resistor(f"r{out}{unit}", top, bottom, width, length, "loads", "loads",
                              f"r{out}", "loads", side, resistance / count))
    return units


def rest_common_mode(sized, corner):
    """Follower output at the corner's vref, where the ZCD sees the crossing."""
    follower = (sized or {}).get("cfd_follower")
    if not follower:
        raise SpecError("cfd_diffamp: the follower must be sized first, it sets the input "
                        "common mode")
    for item in follower["design"]["corners"]:
        if item["corner"] == corner["name"]:
            return item["out_v"]
    raise SpecError(f"cfd_diffamp: the follower gives no rest point at {corner['name']}")


def point(table, plan, corner, sheet, gate):
    """Pair and tail bias at one corner with both inputs at gate (V). The tail copies carry
    what their own VDS gives them, and the loads drop what the tail carries."""
    bias = plan["bias"]
    diode = diode_vgs(table, bias["current"], bias["w"], bias["l"], bias["ng"])
    load = plan["units"] * rppd_resistance(plan["resistor_w"], plan["resistor_l"], sheet,
                                           corner["temp"])
    pair, tail = plan["pair"], plan["tail"]
    side = plan["side"]
    for _ in range(SETTLE):
        out = corner["vdd"] - side * load
        vgs, vsb, vds = pair_point(table, side / plan["pair_units"], pair["w"], pair["ng"],
                                   pair["l"], gate, out)
        side = float(table.lookup("ids", tail["l"], diode, max(vsb, MIN_VDS), 0.0,
                                  width=tail["w"], fingers=tail["ng"]))
    return {"diode": diode, "out": out, "vgs": vgs, "vsb": vsb, "vds": vds,
            "load": load, "tail_current": 2 * side,
            "pair_vdss": table.lookup("vdss", pair["l"], vgs, max(vds, MIN_VDS), vsb,
                                      width=pair["w"] / pair["ng"]),
            "tail_vdss": table.lookup("vdss", tail["l"], diode, max(vsb, MIN_VDS), 0.0,
                                      width=tail["w"] / tail["ng"])}


def check(spec, plan, corner, table, sheet, rest):
    """Pair and tail saturated at rest with a margin, and still saturated with the inputs at the
    range's low end and at the pulse peak (vref + peak_above_vref_v)."""
    cell = spec.cell("cfd_diffamp")
    vref = corner["params"]["vref"]
    result = {"corner": corner["name"]}
    for name, gate in (("low", min(cell["common_mode_low_v"], rest)), ("rest", rest),
                       ("peak", vref + cell["peak_above_vref_v"])):
        bias = point(table, plan, corner, sheet, gate)
        for part, vds, need in (("pair", bias["vds"], bias["pair_vdss"]),
                                ("tail", bias["vsb"], bias["tail_vdss"])):
            margin = SATURATION_MARGIN_V if name == "rest" else RANGE_MARGIN_V
            if vds < need + margin:
                raise SpecError(f"{spec.path}: cells.cfd_diffamp: the {part} leaves saturation "
                                f"at {corner['name']} with the inputs at {gate:.3f} V: VDS "
                                f"{vds:.3f} V against vdss {need:.3f} V + {margin} V")
        result[f"{name}_v"] = round(gate, 4)
        result[f"{name}_pair_margin_v"] = round(bias["vds"] - bias["pair_vdss"], 4)
        result[f"{name}_tail_margin_v"] = round(bias["vsb"] - bias["tail_vdss"], 4)
        if name == "rest":
            result["out_v"] = round(bias["out"], 4)
            result["tail_ua"] = round(bias["tail_current"] * 1e6, 2)
            result["load_ohm"] = round(bias["load"], 1)
    return result


def size(spec, tables, corner, sheets, extremes=(), sized=None):
    cell = settings(spec)
    comparator = spec.cell("cfd_comparator")
    nmos = tables["nmos"]
    vdd = corner["vdd"]
    sheet = sheets[corner["res"]]
    bias = cell["bias_ua"] * 1e-6
    ratio = int(cell["tail_ratio"])
    side = bias * ratio / 2
    units = int(cell["pair_units"])
    count = int(cell["resistor_units"])
    length = cell["length_um"]
    finger = cell["finger_um"]
    rest = rest_common_mode(sized, corner)

    # loads set the output common mode where the comparator bench puts its inputs
    drop = comparator["input_drop_v"]
    load = drop / side
    resistor_width = cell["resistor_width_um"]
    unit_length = round(rppd_length(load / count, resistor_width, sheet), 2)
    load = count * rppd_resistance(resistor_width, unit_length, sheet, corner["temp"])
    out = vdd - side * load

    # pair gm for the gain with the pair's own gds beside the load
    gds = 0.0
    vds, vsb = out - rest + 0.8, rest - 0.8
    for _ in range(SETTLE):
        gm = cell["gain"] * (1 / load + gds)
        unit_width, unit_fingers, vgs = width_for(nmos, side / units, gm / side, length, finger,
                                                  vds=vds, vsb=vsb)
        vsb = rest - vgs
        vds = out - vsb
        gds = units * nmos.lookup("gds", length, vgs, vds, vsb, width=unit_width,
                                  fingers=unit_fingers)
    gm_side = units * nmos.lookup("gm", length, vgs, vds, vsb, width=unit_width,
                                  fingers=unit_fingers)
    gain = gm_side / (1 / load + gds)

    # diode and the two tail halves, copies at the VDS the pair leaves them
    bias_length = cell["bias_length_um"]
    bias_width, bias_fingers, _ = width_for(nmos, bias, cell["bias_gm_id"], bias_length, finger)
    bias_vgs = diode_vgs(nmos, bias, bias_width, bias_length, bias_fingers)
    tail_width, tail_fingers = copy_width(nmos, side, bias_vgs, bias_length, finger, vds=vsb)

    plan = {"bias": {"current": bias, "w": bias_width, "l": bias_length, "ng": bias_fingers},
            "tail": {"w": tail_width, "l": bias_length, "ng": tail_fingers},
            "pair": {"w": unit_width, "l": length, "ng": unit_fingers},
            "pair_units": units, "side": side, "units": count,
            "resistor_w": resistor_width, "resistor_l": unit_length}
    corners = []
    for other, other_tables in [(corner, tables), *extremes]:
        corners.append(check(spec, plan, other, other_tables["nmos"], sheets[other["res"]],
                             rest_common_mode(sized, other)))

    bias_finger = round(bias_width / bias_fingers, 3)
    devices = [
        dummy("md1", "nmos", bias_finger, bias_length, "nbias", "bias", "bias"),
        device("mta", "nmos", "tail", "ibias", "vss", "vss", tail_width, bias_length,
               tail_fingers, "nbias", "bias", group="mt", current=side, match="bias", side="a"),
        device("mb", "nmos", "ibias", "ibias", "vss", "vss", bias_width, bias_length,
               bias_fingers, "nbias", "bias", current=bias, match="bias", side="centre"),
        device("mtb", "nmos", "tail", "ibias", "vss", "vss", tail_width, bias_length,
               tail_fingers, "nbias", "bias", group="mt", current=side, match="bias", side="b"),
        dummy("md2", "nmos", bias_finger, bias_length, "nbias", "bias", "bias"),
    ]

    # pair: m1 takes inp and drives outn, so outp - outn follows inp - inn
    unit_finger = round(unit_width / unit_fingers, 3)
    devices.append(dummy("md3", "nmos", unit_finger, length, "pair", "pair", "input"))
    for letter, group, gate, drain in (("a", "m1", "inp", "outn"), ("b", "m2", "inn", "outp")):
        for index in range(units):
            devices.append(device(f"{group}{'abcdefgh'[index]}", "nmos", drain, gate, "tail",
                                  "vss", unit_width, length, unit_fingers, "pair", "pair",
                                  group=group, current=side / units, match="input",
                                  side=letter))
    devices.append(dummy("md4", "nmos", unit_finger, length, "pair", "pair", "input"))

    devices.append(dummy("rd1", "resistor", resistor_width, unit_length, "loads", "loads",
                         "loads"))
    devices += load_units("outn", "a", count, resistor_width, unit_length, load)
    devices += load_units("outp", "b", count, resistor_width, unit_length, load)
    devices.append(dummy("rd2", "resistor", resistor_width, unit_length, "loads", "loads",
                         "loads"))

    links = [[f"outn_{unit}", f"outp_{unit}"] for unit in range(1, count)]
    design = {
        "corner": corner["name"], "vdd": vdd, "bias_ua": cell["bias_ua"],
        "tail_ua": round(2 * side * 1e6, 3), "input_common_mode_v": rest,
        "output_common_mode_v": round(out, 4), "load_ohm": round(load, 1),
        "gm_ms": round(gm_side * 1e3, 4), "gm_id": round(gm_side / side, 3),
        "gds_us": round(gds * 1e6, 3), "gain": round(gain, 4), "vgs_v": round(vgs, 4),
        "gate_area_um2": round(units * unit_width * length, 2), "corners": corners,
    }
    ports = {"vdd": {"v": vdd}, "vss": {"v": 0.0}, "inp": {"v": rest}, "inn": {"v": rest},
             "ibias": {"ua": cell["bias_ua"]}}
    return {"ports": PORTS, "rows": ROWS, "devices": devices, "design": design,
            "differential": [["inp", "inn"], ["outn", "outp"], *links],
            "links": [name for pair in links for name in pair], "switching": [],
            "operating_point": {"corner": corner["name"], "ports": ports}}


def offset(cell):
    """Random offset sigma (mV) of the pair and its loads at the inputs, from the devices as
    predicted at the operating point. The tail is common mode and is left out."""
    figures = {}
    parts = {}
    for letter, group, drain in (("a", "m1", "outn"), ("b", "m2", "outp")):
        units = [item for item in cell["devices"] if item.get("group") == group]
        if not units:
            raise SpecError(f"cfd_diffamp: no {group} devices")
        gm = ids = area = 0.0
        for item in units:
            prediction = item.get("prediction") or {}
            if "outside" in prediction or "gm" not in prediction:
                raise SpecError(f"cfd_diffamp: {item['name']} has no prediction inside the "
                                f"tables")
            gm += prediction["gm"]
            ids += prediction["ids"]
            area += item["w"] * item["l"]
        loads = [chain.unit_sigma(item) for item in cell["devices"]
                 if item.get("kind") == "resistor" and item.get("group") == f"r{drain}"]
        total = sum(ohms for ohms, _ in loads)
        spread = math.sqrt(sum((ohms * sigma) ** 2 for ohms, sigma in loads)) / total
        parts[letter] = (gm, ids, area, spread)
    threshold = sum(chain.DELVTO_MV_UM ** 2 / area for _, _, area, _ in parts.values())
    loads = sum((ids / gm * 1e3 * spread) ** 2 for gm, ids, _, spread in parts.values())
    figures["offset_mv_pair"] = math.sqrt(threshold)
    figures["offset_mv_loads"] = math.sqrt(loads)
    figures["offset_mv"] = math.sqrt(threshold + loads)
    return figures


def after_operating_point(spec, cell):
    cell["design"]["offset"] = {name: round(value, 4) for name, value in offset(cell).items()}


def plan_of(cell):
    """The sizes that point() needs, from a sized cell."""
    devices = {item["name"]: item for item in cell["devices"]}
    pairs = [item for item in cell["devices"] if item.get("group") == "m1"]
    loads = [item for item in cell["devices"] if item.get("group") == "routp"]
    bias, tail, unit = devices["mb"], devices["mta"], pairs[0]
    return {"bias": {"current": cell["design"]["bias_ua"] * 1e-6, "w": bias["w"], "l": bias["l"],
                     "ng": bias["ng"]},
            "tail": {"w": tail["w"], "l": tail["l"], "ng": tail["ng"]},
            "pair": {"w": unit["w"], "l": unit["l"], "ng": unit["ng"]},
            "pair_units": len(pairs), "side": cell["design"]["tail_ua"] * 0.5e-6,
            "units": len(loads), "resistor_w": loads[0]["w"], "resistor_l": loads[0]["l"]}
