"""cfd_follower: PMOS source follower in its own n-well, with its PMOS current source."""

from ..spec import SpecError
from .common import device, width_for

PORTS = ["in", "out", "ibias", "vdd", "vss"]
ROWS = ["source", "follower"]
SATURATION_MARGIN_V = 0.1   # VSD above vdss at rest
PEAK_MARGIN_V = 0.02        # VSD above vdss of the current source at the pulse peak
SETTLE = 20
SETTLED_V = 1e-6


def settings(spec):
    cell = spec.cell("cfd_follower")
    ratio = cell["current_ua"] / cell["bias_ua"]
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 2 or round(ratio) % 2:
        raise SpecError(f"{spec.path}: cells.cfd_follower: current_ua over bias_ua must be an "
                        f"even whole number, so that the copies pair up around the diode, "
                        f"got {ratio:g}")
    return cell, int(round(ratio))


def operating(table, plan, vdd, vref, swing=0.0):
    """Rest point (or the point at vref + swing on the input) of a sized follower.

    The diode takes the bias current, the copies carry their current at their own VSD, and the
    follower's VSG follows from that current with its body on its source.
    """
    source, follower = plan["source"], plan["follower"]
    bias = plan["bias_ua"] * 1e-6
    vsg_diode = _diode(table, bias, source)
    vsg = 0.8
    for _ in range(SETTLE):
        out = vref + swing + vsg
        vsd_source = vdd - out
        unit = float(table.lookup("ids", source["l"], vsg_diode, max(vsd_source, 0.05), 0.0,
                                  width=source["w"], fingers=source["ng"]))
        current = plan["ratio"] * unit
        last, vsg = vsg, table.vgs_for_current(current, follower["w"], follower["l"], out, 0.0,
                                               fingers=follower["ng"])
        if abs(vsg - last) < SETTLED_V:
            break
    else:
        raise SpecError(f"the follower's VSG does not settle in {SETTLE} steps")
    out = vref + swing + vsg
    vsd_source = vdd - out

    def value(quantity, item, vgs, vds):
        return float(table.lookup(quantity, item["l"], vgs, max(vds, 0.05), 0.0,
                                  width=item["w"], fingers=item["ng"]))

    gm = value("gm", follower, vsg, out)
    gds = value("gds", follower, vsg, out)
    gds_source = plan["ratio"] * value("gds", source, vsg_diode, vsd_source)
    gain = gm / (gm + gds + gds_source)
    cgg = value("cgg", follower, vsg, out)
    overlap = value("cgdol", follower, vsg, out)
    return {
        "vsg_diode": vsg_diode, "vsg": vsg, "out": out, "current": current, "unit": unit,
        "vsd_source": vsd_source, "vdss_source": value("vdss", source, vsg_diode, vsd_source),
        "vdss": value("vdss", follower, vsg, out), "gm": gm, "gain": gain,
        # the intrinsic gate charge follows the source and body, so only (1 - gain) of cgg
        # loads the input; the drain overlap to vss loads it whole
        "input_capacitance": overlap + cgg * (1 - gain),
    }


def _diode(table, current, item):
    vsg = 1.0
    for _ in range(SETTLE):
        last, vsg = vsg, table.vgs_for_current(current, item["w"], item["l"], vsg, 0.0,
                                               fingers=item["ng"])
        if abs(vsg - last) < SETTLED_V:
            return vsg
    raise SpecError(f"the current source diode's VSG does not settle in {SETTLE} steps")


def check(spec, plan, corner, table, swing):
    """Both devices in saturation at rest, and the current source still in saturation with
    the input at vref + swing, at one corner and its vref."""
    vref = corner["params"]["vref"]
    rest = operating(table, plan, corner["vdd"], vref)
    peak = operating(table, plan, corner["vdd"], vref, swing)
    for name, vsd, need, margin in (
            ("current source at rest", rest["vsd_source"], rest["vdss_source"], SATURATION_MARGIN_V),
            ("follower at rest", rest["out"], rest["vdss"], SATURATION_MARGIN_V),
            (f"current source at vref + {swing:g} V", peak["vsd_source"], peak["vdss_source"],
             PEAK_MARGIN_V)):
        if vsd < need + margin:
            raise SpecError(f"{spec.path}: cells.cfd_follower: the {name} leaves saturation at "
                            f"{corner['name']}: VSD {vsd:.3f} V against vdss {need:.3f} V "
                            f"+ {margin} V")
    return {"corner": corner["name"], "vref_v": vref, "out_v": round(rest["out"], 4),
            "current_ua": round(rest["current"] * 1e6, 2), "gm_ms": round(rest["gm"] * 1e3, 4),
            "gain": round(rest["gain"], 4),
            "input_capacitance_ff": round(rest["input_capacitance"] * 1e15, 2),
            "source_headroom_v": round(rest["vsd_source"] - rest["vdss_source"], 4),
            "peak_headroom_v": round(peak["vsd_source"] - peak["vdss_source"], 4)}


def size(spec, tables, corner, sheets, extremes=(), sized=None):
    cell, ratio = settings(spec)
    pmos = tables["pmos"]
    vdd = corner["vdd"]
    vref = corner["params"]["vref"]
    bias = cell["bias_ua"] * 1e-6
    swing = max(spec.channel["amplitude_v"])

    # current source: a diode unit at the bias current, copies of the same unit
    unit_w, unit_n, _ = width_for(pmos, bias, cell["source_gm_id"], cell["source_length_um"],
                                  cell["finger_um"])
    source = {"w": unit_w, "l": cell["source_length_um"], "ng": unit_n}

    # follower at the copies' current, which moves with their VSD
    plan = {"bias_ua": cell["bias_ua"], "ratio": ratio, "source": source}
    vsg_diode = _diode(pmos, bias, source)
    out = vref + 0.8
    for _ in range(SETTLE):
        vsd = vdd - out
        current = ratio * float(pmos.lookup("ids", source["l"], vsg_diode, vsd, 0.0,
                                            width=unit_w, fingers=unit_n))
        width, count, vsg = width_for(pmos, current, cell["gm_id"], cell["length_um"],
                                      cell["finger_um"], vds=out)
        last, out = out, vref + vsg
        if abs(out - last) < SETTLED_V:
            break
    plan["follower"] = {"w": width, "l": cell["length_um"], "ng": count}
    rest = operating(pmos, plan, vdd, vref)

    corners = [check(spec, plan, other, other_tables["pmos"], swing)
               for other, other_tables in [(corner, tables), *extremes]]

    # rows: copies nest in pairs around the diode, dummies at the ends
    unit_finger = unit_w / unit_n
    finger = width / count
    devices = [device("md1", "pmos", "vdd", "vdd", "vdd", "vdd", unit_finger, source["l"], 1,
                      "source", "source", group="dummy", match="source", side="dummy")]
    for index in range(1, ratio + 1):
        devices.append(device(f"ms{index}", "pmos", "out", "ibias", "vdd", "vdd", unit_w,
                              source["l"], unit_n, "source", "source", current=rest["unit"],
                              match="source", side="a" if index % 2 else "b"))
    devices += [
        device("mb", "pmos", "ibias", "ibias", "vdd", "vdd", unit_w, source["l"], unit_n,
               "source", "source", current=bias, match="source", side="centre"),
        device("md2", "pmos", "vdd", "vdd", "vdd", "vdd", unit_finger, source["l"], 1,
               "source", "source", group="dummy", match="source", side="dummy"),
        device("md3", "pmos", "out", "out", "out", "out", finger, cell["length_um"], 1,
               "follower", "follower", group="dummy", match="follower", side="dummy"),
        device("mf", "pmos", "vss", "in", "out", "out", width, cell["length_um"], count,
               "follower", "follower", current=rest["current"], match="follower",
               side="centre"),
        device("md4", "pmos", "out", "out", "out", "out", finger, cell["length_um"], 1,
               "follower", "follower", group="dummy", match="follower", side="dummy"),
    ]

    design = {
        "corner": corner["name"], "vdd": vdd, "vref_v": vref, "bias_ua": cell["bias_ua"],
        "ratio": ratio, "current_ua": round(rest["current"] * 1e6, 3),
        "gm_ms": round(rest["gm"] * 1e3, 4), "gm_id": round(rest["gm"] / rest["current"], 3),
        "vsg_v": round(rest["vsg"], 4), "out_v": round(rest["out"], 4),
        "gain": round(rest["gain"], 4), "gate_area_um2": round(width * cell["length_um"], 2),
        "input_capacitance_ff": round(rest["input_capacitance"] * 1e15, 2),
        "source": source, "follower": plan["follower"], "corners": corners,
    }
    ports = {"vdd": {"v": vdd}, "vss": {"v": 0.0}, "in": {"v": vref},
             "ibias": {"ua": -cell["bias_ua"]}}
    return {"ports": PORTS, "rows": ROWS, "devices": devices, "design": design,
            "differential": [], "switching": [],
            "operating_point": {"corner": corner["name"], "ports": ports}}


def plan_of(cell):
    """The sizes that operating() needs, from a sized cell's design."""
    design = cell["design"]
    return {"bias_ua": design["bias_ua"], "ratio": design["ratio"], "source": design["source"],
            "follower": design["follower"]}
