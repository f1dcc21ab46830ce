"""cfd_bias: constant-gm reference with a start-up latch and a mirror copy for each bias pin."""

import math
from pathlib import Path

from .. import operating_point
from ..kit import rppd_length, rppd_resistance
from ..spec import SpecError
from .common import copy_width, device, diode_vgs, dummy, positive, resistor, width_for
from .filter import capacitor as _capacitor
from .filter import unit_side
from . import filter as lowpass

# bias pin of the channel -> the cell it feeds; the cell's own ibias port says how much and which way
CONSUMERS = {
    "ibias_cmp": "cfd_comparator",
    "ibias_amp": "cfd_diffamp",
    "ibias_att": "cfd_follower",
    "ibias_flt": "cfd_follower",
}
PORTS = [*CONSUMERS, "vdd", "vss"]
ROWS = ["caps", "resistor", "sinks", "core", "start", "pmos", "pstart"]
MAIN_OUTPUT = "ibias_cmp"
SATURATION_MARGIN_V = 0.2   # VDS of an output copy above its vdss at the consumer's pin
SOLVE_STEPS = 80
TRIM_STEPS = 6
TRIM_TOLERANCE = 0.002      # simulated branch current against the design, after the trim
SOLVED = 1e-6               # relative, on the core current


def settings(spec):
    cell = spec.cell("cfd_bias")
    for key in ("unit_ua", "core_units", "ratio", "gm_id", "source_gm_id", "length_um",
                "source_length_um", "finger_um", "resistor_width_um", "resistor_units",
                "decoupling_pf", "latch_cap_ff", "logic_width_um", "logic_length_um",
                "start_length_um", "hold_length_um"):
        if key not in cell:
            raise SpecError(f"{spec.path}: cells.cfd_bias.{key}: missing")
    for key in ("core_units", "ratio", "resistor_units"):
        value = cell[key]
        if value != int(value) or value < 1:
            raise SpecError(f"{spec.path}: cells.cfd_bias.{key}: must be a whole number of at "
                            f"least 1, got {value:g}")
        cell[key] = int(value)
    if cell["ratio"] < 2:
        raise SpecError(f"{spec.path}: cells.cfd_bias.ratio: M2 must be at least twice M1, "
                        f"got {cell['ratio']}")
    return cell


def consumers(spec, sized):
    """Each bias pin with its consumer's current (A), sense and diode device.

    A consumer that takes current into its ibias pin has an NMOS diode there and is fed by a PMOS
    copy ("source"); one that draws current out has a PMOS diode and is fed by an NMOS copy
    ("sink").
    """
    unit = positive(f"{spec.path}: cells.cfd_bias.unit_ua", spec.cell("cfd_bias")["unit_ua"])
    result = {}
    for pin, name in CONSUMERS.items():
        cell = (sized or {}).get(name)
        if not cell:
            raise SpecError(f"cfd_bias: {name} must be sized first, it takes {pin}")
        try:
            microamps = cell["operating_point"]["ports"]["ibias"]["ua"]
        except (KeyError, TypeError):
            raise SpecError(f"cfd_bias: {name} gives no current for its ibias port") from None
        diodes = [item for item in cell["devices"]
                  if item.get("d") == "ibias" and item.get("g") == "ibias"]
        if len(diodes) != 1:
            raise SpecError(f"cfd_bias: {name} has {len(diodes)} diodes on ibias, expected one")
        diode = diodes[0]
        sense = "source" if microamps > 0 else "sink"
        if (sense == "source") != (diode["kind"] == "nmos"):
            raise SpecError(f"cfd_bias: {name} takes {microamps:g} uA into ibias through a "
                            f"{diode['kind']} diode")
        units = abs(microamps) / unit
        if abs(units - round(units)) > 1e-9 or round(units) < 1:
            raise SpecError(f"{spec.path}: cells.cfd_bias.unit_ua: {name} takes "
                            f"{abs(microamps):g} uA, not a whole number of {unit:g} uA units")
        result[pin] = {"cell": name, "current": abs(microamps) * 1e-6, "units": int(round(units)),
                       "sense": sense, "diode": diode}
    return result


def pin_voltage(table, consumer, current, vdd):
    """Voltage of a consumer's ibias pin, its diode carrying current (A)."""
    diode = consumer["diode"]
    vgs = diode_vgs(table, current, diode["w"], diode["l"], diode["ng"])
    return vgs if consumer["sense"] == "source" else vdd - vgs


def diodes(tables, plan, current):
    """VGS of M1 (vn) and VSG of M3 at a branch current (A)."""
    unit, pair = plan["unit"], plan["pmos_unit"]
    each = current / plan["core_units"]
    return (diode_vgs(tables["nmos"], each, unit["w"], unit["l"], unit["ng"]),
            diode_vgs(tables["pmos"], each, pair["w"], pair["l"], pair["ng"]))


def core_point(tables, plan, current, vdd, resistance):
    """Node voltages of the core at a branch current (A) through a resistance (ohm).

    Returns vn, vp, the source node of M2 and the mismatch of the loop: VGS1 - VGS2 - I R.
    """
    nmos, unit, units = tables["nmos"], plan["unit"], plan["core_units"]
    vn, vsg = diodes(tables, plan, current)
    vp = vdd - vsg
    source = current * resistance
    if source >= vn:
        return vn, vp, source, -math.inf
    per_unit = current / (units * plan["ratio"])
    vgs2 = nmos.vgs_for_current(per_unit, unit["w"], unit["l"], vp - source, source,
                                fingers=unit["ng"])
    return vn, vp, source, vn - vgs2 - source


def solve_current(tables, plan, vdd, resistance):
    """Branch current (A) at which the loop closes, by bisection on its logarithm."""
    low, high = plan["branch"] / 20, plan["branch"] * 20
    if core_point(tables, plan, low, vdd, resistance)[3] <= 0:
        raise SpecError("cfd_bias: the core has no working point above a twentieth of its design "
                        "current")
    if core_point(tables, plan, high, vdd, resistance)[3] >= 0:
        raise SpecError("cfd_bias: the core has no working point below twenty times its design "
                        "current")
    for _ in range(SOLVE_STEPS):
        middle = math.sqrt(low * high)
        if core_point(tables, plan, middle, vdd, resistance)[3] > 0:
            low = middle
        else:
            high = middle
        if high / low - 1 < SOLVED:
            break
    return math.sqrt(low * high)


def source_resistance(tables, plan, vdd):
    """Resistance (ohm) that closes the loop at the design current, with M2's VDS and body."""
    current = plan["branch"]
    nmos, unit = tables["nmos"], plan["unit"]
    vn, vsg = diodes(tables, plan, current)
    vp = vdd - vsg
    per_unit = current / (plan["core_units"] * plan["ratio"])
    source = 0.0
    for _ in range(SOLVE_STEPS):
        vgs2 = nmos.vgs_for_current(per_unit, unit["w"], unit["l"], vp - source, source,
                                    fingers=unit["ng"])
        last, source = source, vn - vgs2
        if source <= 0:
            raise SpecError(f"cfd_bias: M2 at {plan['ratio']} times M1 needs more VGS than M1 "
                            f"at {current * 1e6:g} uA")
        if abs(source - last) < 1e-9:
            return source / current, vn, vp, source
    raise SpecError("cfd_bias: the source node of M2 does not settle")


def output_copies(tables, plan, outputs, corner, current):
    """Current (A) and headroom (V) of every output at one corner and branch current."""
    nmos, pmos = tables["nmos"], tables["pmos"]
    vdd = corner["vdd"]
    vn, vsg = diodes(tables, plan, current)
    result = {}
    for pin, consumer in outputs.items():
        copy = plan["copies"][pin]
        source = consumer["sense"] == "source"
        table, vgs, load = (pmos, vsg, nmos) if source else (nmos, vn, pmos)
        each = table.lookup("ids", copy["l"], vgs, 1.0, 0.0, width=copy["w"], fingers=copy["ng"])
        for _ in range(SOLVE_STEPS):
            pin_v = pin_voltage(load, consumer, consumer["units"] * each, vdd)
            vds = vdd - pin_v if source else pin_v
            last, each = each, table.lookup("ids", copy["l"], vgs, vds, 0.0, width=copy["w"],
                                            fingers=copy["ng"])
            if abs(each / last - 1) < SOLVED:
                break
        vdss = table.lookup("vdss", copy["l"], vgs, vds, 0.0, width=copy["w"], fingers=copy["ng"])
        result[pin] = {"current": consumer["units"] * each, "pin_v": pin_v, "vds": vds,
                       "vdss": vdss}
    return result


def check_headroom(spec, corner, copies):
    for pin, copy in copies.items():
        if copy["vds"] < copy["vdss"] + SATURATION_MARGIN_V:
            raise SpecError(f"{spec.path}: cells.cfd_bias: the copy on {pin} leaves saturation at "
                            f"{corner['name']}: VDS {copy['vds']:.3f} V against vdss "
                            f"{copy['vdss']:.3f} V + {SATURATION_MARGIN_V} V")


def size(spec, tables, corner, sheets, extremes=(), sized=None):
    cell = settings(spec)
    outputs = consumers(spec, sized)
    nmos, pmos = tables["nmos"], tables["pmos"]
    vdd = corner["vdd"]
    unit_current = positive("cells.cfd_bias.unit_ua", cell["unit_ua"]) * 1e-6
    finger = cell["finger_um"]
    units, ratio = cell["core_units"], cell["ratio"]

    # unit devices: NMOS at the mirror's gm/ID, PMOS at the source copies' gm/ID, both diodes
    width, count, _ = width_for(nmos, unit_current, cell["gm_id"], cell["length_um"], finger)
    unit = {"w": width, "l": cell["length_um"], "ng": count}
    width, count, _ = width_for(pmos, unit_current, cell["source_gm_id"],
                                cell["source_length_um"], finger)
    pair = {"w": width, "l": cell["source_length_um"], "ng": count}
    plan = {"unit": unit, "pmos_unit": pair, "core_units": units, "ratio": ratio,
            "branch": units * unit_current}

    # resistor that closes the loop at the design current
    resistance, vn, vp, source = source_resistance(tables, plan, vdd)
    sheet = sheets[corner["res"]]
    count_r = cell["resistor_units"]
    width_r = cell["resistor_width_um"]
    try:
        length_r = round(rppd_length(resistance / count_r, width_r, sheet), 2)
    except ValueError as error:
        raise SpecError(f"{spec.path}: cells.cfd_bias: {error}") from None
    drawn = count_r * rppd_resistance(width_r, length_r, sheet, corner["temp"])
    plan["resistance"] = drawn

    # M4 carries the branch current at VSD = vdd - vn, each copy its consumer's at the pin
    m4_w, m4_n = copy_width(pmos, unit_current, vdd - vp, pair["l"], finger, vdd - vn)
    plan["m4"] = {"w": m4_w, "l": pair["l"], "ng": m4_n}
    plan["copies"] = {}
    for pin, consumer in outputs.items():
        sense = consumer["sense"]
        table, gate, reference = ((pmos, vdd - vp, pair) if sense == "source"
                                  else (nmos, vn, unit))
        pin_v = pin_voltage(nmos if sense == "source" else pmos, consumer, consumer["current"],
                            vdd)
        vds = vdd - pin_v if sense == "source" else pin_v
        w, n = copy_width(table, unit_current, gate, reference["l"], finger, vds)
        plan["copies"][pin] = {"w": w, "l": reference["l"], "ng": n, "pin_v": pin_v}

    # every corner: the loop's current with the drawn resistor, and each copy's headroom
    corners = []
    for other, other_tables in [(corner, tables), *extremes]:
        other_r = count_r * rppd_resistance(width_r, length_r, sheets[other["res"]], other["temp"])
        current = solve_current(other_tables, plan, other["vdd"], other_r)
        copies = output_copies(other_tables, plan, outputs, other, current)
        check_headroom(spec, other, copies)
        corners.append({
            "corner": other["name"], "branch_ua": round(current * 1e6, 3),
            "resistor_ohm": round(other_r, 1),
            "outputs_ua": {pin: round(copy["current"] * 1e6, 3) for pin, copy in copies.items()},
            "headroom_v": {pin: round(copy["vds"] - copy["vdss"], 3)
                           for pin, copy in copies.items()},
        })

    devices = _devices(cell, plan, outputs, unit_current, length_r, resistance / count_r)
    devices += _capacitors(spec, cell)
    design = {
        "corner": corner["name"], "vdd": vdd, "unit_ua": cell["unit_ua"],
        "branch_ua": round(plan["branch"] * 1e6, 3), "ratio": ratio,
        "vn_v": round(vn, 4), "vp_v": round(vp, 4), "source_v": round(source, 4),
        "resistor_ohm": round(drawn, 1), "rppd_sheet_ohm": sheet,
        "unit": unit, "pmos_unit": pair, "m4": plan["m4"], "copies": plan["copies"],
        "outputs": {pin: {"cell": item["cell"], "ua": round(item["current"] * 1e6, 3),
                          "sense": item["sense"], "units": item["units"]}
                    for pin, item in outputs.items()},
        "main_output": MAIN_OUTPUT, "corners": corners,
    }
    ports = {"vdd": {"v": vdd}, "vss": {"v": 0.0},
             **{pin: {"v": round(copy["pin_v"], 4)} for pin, copy in plan["copies"].items()}}
    return {"ports": PORTS, "rows": ROWS, "devices": devices, "design": design,
            "differential": [], "switching": ["x", "y"],
            "operating_point": {"corner": corner["name"], "ports": ports}}


def _interleave(groups):
    """Units of several groups spread along a row: at each step the group furthest behind its
    share goes next, so every group's units lie about the row's centre."""
    total = sum(len(items) for items in groups)
    taken = [0] * len(groups)
    order = []
    for step in range(total):
        behind = [(taken[index] + 0.5) / len(items) - (step + 0.5) / total
                  if taken[index] < len(items) else math.inf
                  for index, items in enumerate(groups)]
        index = min(range(len(groups)), key=lambda position: behind[position])
        order.append(groups[index][taken[index]])
        taken[index] += 1
    return order


def _symmetric(centre, outer):
    """Centre units, with the outer units split evenly on both sides in mirrored order."""
    left = outer[0::2]
    right = outer[1::2]
    return [*reversed(left), *centre, *right]


def _devices(cell, plan, outputs, unit_current, length_r, unit_ohm):
    unit, pair, m4 = plan["unit"], plan["pmos_unit"], plan["m4"]
    units, ratio = plan["core_units"], plan["ratio"]
    per_m2 = unit_current / ratio
    n_finger = unit["w"] / unit["ng"]
    p_finger = pair["w"] / pair["ng"]

    def nmos(name, drain, source, current, size, row, block, match, side):
        return device(name, "nmos", drain, "vn", source, "vss", size["w"], size["l"], size["ng"],
                      row, block, current=current, match=match, side=side)

    def pmos(name, drain, current, size, row, block, match, side):
        return device(name, "pmos", drain, "vp", "vdd", "vdd", size["w"], size["l"], size["ng"],
                      row, block, current=current, match=match, side=side)

    # Every unit is listed in its drawn order (side "centre"), with a dummy at each row end.
    # core row: M1 units spread among the M2 units about the row's centre
    m1 = [nmos(f"m1{_letter(index)}", "vn", "vss", unit_current, unit, "core", "core", "core",
               "centre") for index in range(units)]
    m2 = [nmos(f"m2{_letter(index)}", "vp", "s", per_m2, unit, "core", "core", "core", "centre")
          for index in range(units * ratio)]
    core = [dummy("mdc1", "nmos", n_finger, unit["l"], "core", "core", "core"),
            *_interleave([m2, m1]),
            dummy("mdc2", "nmos", n_finger, unit["l"], "core", "core", "core")]

    # NMOS copies for the consumers that draw current out of their pin
    sinks = [[nmos(f"m{pin[6:]}{_letter(index)}", pin, "vss", unit_current, plan["copies"][pin],
                   "sinks", "outputs", "sinks", "centre")
              for index in range(item["units"])]
             for pin, item in outputs.items() if item["sense"] == "sink"]
    sink_row = []
    if sinks:
        sink_row = [dummy("mds1", "nmos", n_finger, unit["l"], "sinks", "outputs", "sinks"),
                    *_interleave(sinks),
                    dummy("mds2", "nmos", n_finger, unit["l"], "sinks", "outputs", "sinks")]

    # PMOS row: M3 and M4 at the centre, the source copies around them
    m3 = [pmos(f"m3{_letter(index)}", "vp", unit_current, pair, "pmos", "core", "mirror", "centre")
          for index in range(units)]
    m4s = [pmos(f"m4{_letter(index)}", "vn", unit_current, m4, "pmos", "core", "mirror", "centre")
           for index in range(units)]
    centre = _interleave([m3, m4s])
    sources = [[pmos(f"m{pin[6:]}{_letter(index)}", pin, unit_current, plan["copies"][pin],
                     "pmos", "outputs", "mirror", "centre")
                for index in range(item["units"])]
               for pin, item in outputs.items() if item["sense"] == "source"]
    pmos_row = [dummy("mdp1", "pmos", p_finger, pair["l"], "pmos", "core", "mirror"),
                *_symmetric(centre, _interleave(sources)),
                dummy("mdp2", "pmos", p_finger, pair["l"], "pmos", "core", "mirror")]

    # resistor units in series from the source of M2 to vss, a dummy at each end
    nodes = ["s", *(f"s{index}" for index in range(1, cell["resistor_units"])), "vss"]
    width_r = cell["resistor_width_um"]
    resistors = [resistor("rd1", "vss", "vss", width_r, length_r, "resistor", "core", "dummy",
                          None, "dummy")]
    resistors += [resistor(f"r{index}", top, bottom, width_r, length_r, "resistor", "core", "r",
                           None, None, unit_ohm)
                  for index, (top, bottom) in enumerate(zip(nodes, nodes[1:]), 1)]
    resistors.append(resistor("rd2", "vss", "vss", width_r, length_r, "resistor", "core",
                              "dummy", None, "dummy"))

    # start-up latch: while x is high, ms pulls vp down; mc flips the latch once the PMOS
    # mirror conducts, and then every device of it rests with no current
    logic, logic_l = cell["logic_width_um"], cell["logic_length_um"]
    start = [
        _idle(device("ms", "nmos", "vp", "x", "vss", "vss", logic, cell["start_length_um"], 1,
                     "start", "startup")),
        _idle(device("md", "nmos", "x", "y", "vss", "vss", logic, logic_l, 1, "start",
                     "startup")),
        _idle(device("mk", "nmos", "y", "x", "vss", "vss", logic, cell["hold_length_um"], 1,
                     "start", "startup")),
    ]
    pstart = [
        _idle(device("mc", "pmos", "y", "vp", "vdd", "vdd", pair["w"], pair["l"], pair["ng"],
                     "pstart", "startup")),
        _idle(device("mu", "pmos", "x", "y", "vdd", "vdd", logic, logic_l, 1, "pstart",
                     "startup")),
    ]
    return [*resistors, *sink_row, *core, *start, *pmos_row, *pstart]


def _capacitors(spec, cell):
    """Decoupling of each bias line to its rail, and the latch's hold capacitors."""
    area = lowpass.areas(spec)[spec.corners[0]["cap"]]
    line = unit_side(cell["decoupling_pf"] * 1e-12, 1, area)
    latch = unit_side(cell["latch_cap_ff"] * 1e-15, 1, area)
    return [
        _cap("cp", "vp", "vdd", line), _cap("cn", "vn", "vss", line),
        _cap("cx", "x", "vdd", latch), _cap("cy", "y", "vss", latch),
    ]


def _cap(name, top, bottom, side):
    item = _capacitor(name, top, bottom, None, "decoupling")
    item.update({"group": name, "w": side, "l": side})
    return item


def _idle(item):
    """A device that carries no current once the core runs."""
    item["idle"] = True
    return item


def _letter(index):
    return chr(ord("a") + index) if index < 26 else f"{index}"


def before_operating_point(spec, cell, build):
    """Trim the resistor length with ngspice op at the sizing corner.

    The loop sets the current from VGS1 - VGS2, about 90 mV, and a few mV of table error in
    that difference moves the current by several percent, so the tables place the resistor and
    op finds its length. Each step scales the length along the slope of log current over log
    length that the last two runs give.
    """
    corner = operating_point.corner_of(spec, "cfd_bias", cell)
    design = cell["design"]
    target = design["branch_ua"] * 1e-6
    folder = Path(build) / "sizing" / "trim_cfd_bias"
    units = [item for item in cell["devices"] if item.get("group") == "r"]
    m1 = [item["name"] for item in cell["devices"] if item["name"].startswith("m1")]
    history = []
    for step in range(TRIM_STEPS):
        _, devices = operating_point.simulate("cfd_bias", cell, corner, folder / str(step))
        current = sum(devices[name]["ids"] for name in m1)
        length = units[0]["l"]
        history.append((length, current))
        if abs(current / target - 1) <= TRIM_TOLERANCE:
            design["trim"] = {"steps": step, "length_um": length,
                              "branch_ua": round(current * 1e6, 4)}
            return
        slope = -1.5
        if len(history) > 1:
            (l0, i0), (l1, i1) = history[-2:]
            if l0 != l1 and i0 > 0 and i1 > 0:
                slope = math.log(i1 / i0) / math.log(l1 / l0)
        length = round(length * (target / current) ** (1 / slope), 2)
        sheet = design["rppd_sheet_ohm"]
        for item in cell["devices"]:
            if item.get("kind") == "resistor":
                item["l"] = length
                if item.get("r_ohm") is not None:
                    item["r_ohm"] = round(rppd_resistance(item["w"], length, sheet,
                                                          corner["temp"]), 1)
        design["resistor_ohm"] = round(sum(item["r_ohm"] for item in units), 1)
    raise SpecError(f"cfd_bias: the resistor trim leaves the branch current at "
                    f"{current * 1e6:.3f} uA against {target * 1e6:g} uA after {TRIM_STEPS} runs")
