"""cfd_filter: rppd and cap_cmim low pass from in to flt, the capacitor returned to vref."""

import math

from ..kit import (CMIM, CMIM_PERIMETER_F_UM, CMIM_SIDE_UM, cmim_area, cmim_capacitance,
                   rppd_length, rppd_resistance)
from ..spec import SpecError
from .. import spice
from . import attenuator, follower
from .common import resistor

PORTS = ["in", "flt", "vref", "vss"]
ROWS = ["units", "caps"]
GRID_UM = 0.01


def areas(spec):
    """cap_cmim area capacitance (F/um^2) of each corner's cap setting."""
    library = spice.model_dir() / "cornerCAP.lib"
    try:
        return {corner["cap"]: cmim_area(corner["cap"], library) for corner in spec.corners}
    except (OSError, ValueError) as error:
        raise SpecError(f"cap_cmim area capacitance: {error}") from None


def capacitor(name, top, bottom, side, block):
    """One square cap_cmim unit: top is the net of its top plate, its first terminal."""
    return {"name": name, "model": CMIM, "kind": "capacitor", "p": top, "n": bottom,
            "w": side, "l": side, "row": "caps", "block": block, "group": "cf",
            "current_ua": None, "match": None, "side": None}


def unit_side(capacitance, units, area):
    """Side (um) of a square unit so that units of them give the capacitance (F)."""
    each = capacitance / units
    # area s^2 + 4 CJSW s = C
    perimeter = 4 * CMIM_PERIMETER_F_UM
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * each)) / (2 * area)
    return round(round(side / GRID_UM) * GRID_UM, 3)


def network(cells, sheet, area, temp, table, vdd, vref):
    """Fraction, attenuator and filter time constants (s) of the sized network at one corner."""
    fraction, thevenin = attenuator.thevenin(cells["cfd_attenuator"], sheet, temp)
    load = follower.operating(table, follower.plan_of(cells["cfd_follower"]), vdd,
                              vref)["input_capacitance"]
    design = cells["cfd_filter"]["design"]
    resistance = design["resistor_units"] * rppd_resistance(design["unit"]["w"],
                                                           design["unit"]["l"], sheet, temp)
    capacitance = design["capacitor_units"] * cmim_capacitance(design["side_um"],
                                                                design["side_um"], area, temp)
    tau_a = thevenin * load
    tau_f = resistance * (capacitance + load)
    return {"fraction": fraction, "tau_a": tau_a, "tau_f": tau_f,
            "tau": tau_f - fraction * tau_a}


def size(spec, tables, corner, sheets, extremes=(), sized=None):
    if not sized or "cfd_attenuator" not in sized or "cfd_follower" not in sized:
        raise SpecError("cfd_filter is sized after cfd_attenuator and cfd_follower")
    cell = spec.cell("cfd_filter")
    tau = spec.channel["tau_ns"] * 1e-9
    sheet = sheets[corner["res"]]
    area = areas(spec)[corner["cap"]]
    vref = corner["params"]["vref"]
    units = int(cell["capacitor_units"])
    count = int(cell["resistor_units"])
    width = cell["resistor_width_um"]

    # capacitor from the noise budget, in square units the generator can draw
    side = unit_side(cell["capacitor_pf"] * 1e-12, units, area)
    if not CMIM_SIDE_UM[0] <= side <= CMIM_SIDE_UM[1]:
        raise SpecError(f"{spec.path}: cells.cfd_filter: {units} cap_cmim units of "
                        f"{cell['capacitor_pf']:g} pF need a side of {side:g} um, outside "
                        f"{CMIM_SIDE_UM[0]:g} to {CMIM_SIDE_UM[1]:g} um")
    capacitance = units * cmim_capacitance(side, side, area, corner["temp"])

    # tau_f = tau + f tau_a, so that the follower load on the attenuator cancels
    fraction, thevenin = attenuator.thevenin(sized["cfd_attenuator"], sheet, corner["temp"])
    load = follower.operating(tables["pmos"], follower.plan_of(sized["cfd_follower"]),
                              corner["vdd"], vref)["input_capacitance"]
    tau_a = thevenin * load
    tau_f = tau + fraction * tau_a
    target = tau_f / (capacitance + load) / count
    try:
        length = round(round(rppd_length(target, width, sheet) / GRID_UM) * GRID_UM, 3)
    except ValueError:
        length = 0.0
    least, longest = cell["least_length_um"], cell["longest_length_um"]
    if not least <= length <= longest:
        reach = [count * rppd_resistance(width, value, sheet) * (capacitance + load)
                 - fraction * tau_a for value in (least, longest)]
        raise SpecError(f"{spec.path}: channel.tau_ns: {tau * 1e9:g} ns is out of reach of "
                        f"{count} rppd unit(s) {width:g} um wide and {least:g} to {longest:g} um "
                        f"long with {capacitance * 1e12:.3f} pF, which give "
                        f"{reach[0] * 1e9:.3f} to {reach[1] * 1e9:.3f} ns")
    unit = rppd_resistance(width, length, sheet, corner["temp"])

    nodes = ["in", *(f"f_{index}" for index in range(1, count)), "flt"]
    devices = [resistor("rd1", "vss", "vss", width, length, "units", "filter", "dummy", None,
                        "dummy")]
    devices += [resistor(f"rf{index}", top, bottom, width, length, "units", "filter", "rf", None,
                         None, unit)
                for index, (top, bottom) in enumerate(zip(nodes, nodes[1:]), 1)]
    devices.append(resistor("rd2", "vss", "vss", width, length, "units", "filter", "dummy", None,
                            "dummy"))
    devices += [capacitor(f"cf{index}", "flt", "vref", side, "filter")
                for index in range(1, units + 1)]

    design = {
        "corner": corner["name"], "tau_ns": spec.channel["tau_ns"],
        "tau_a_ns": round(tau_a * 1e9, 5), "tau_f_ns": round(tau_f * 1e9, 5),
        "resistor_ohm": round(count * unit, 2), "resistor_units": count,
        "unit": {"w": width, "l": length}, "capacitor_units": units, "side_um": side,
        "capacitor_pf": round(capacitance * 1e12, 5),
        "load_ff": round(load * 1e15, 2), "rppd_sheet_ohm": sheet,
        "cmim_area_ff_um2": round(area * 1e15, 6),
    }
    return {"ports": PORTS, "rows": ROWS, "devices": devices, "design": design,
            "differential": [], "switching": []}
