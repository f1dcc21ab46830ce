"""cfd_attenuator: rppd divider of equal units from in to vref, tapped at att."""

from fractions import Fraction

from ..kit import rppd_length, rppd_resistance
from ..spec import SpecError
from .common import resistor

PORTS = ["in", "att", "vref", "vss"]
ROWS = ["units"]
GRID_UM = 0.01


def unit_counts(fraction, largest):
    """Units above and below the tap for the least count whose ratio is the fraction."""
    for count in range(2, int(largest) + 1):
        below = round(fraction * count)
        if 0 < below < count and abs(below / count - fraction) < 1e-9:
            return count - below, below
    raise SpecError(f"{fraction:g} is no ratio of whole units up to {int(largest)} "
                    f"(nearest {Fraction(fraction).limit_denominator(int(largest))})")


def order(upper, lower):
    """Units left to right: the upper ones spread evenly among the lower ones."""
    count = upper + lower
    places = {min(count - 1, round((index + 0.5) * count / upper - 0.5)) for index in range(upper)}
    if len(places) != upper:
        raise SpecError(f"{upper} upper units do not spread over {count} places")
    return ["a" if place in places else "b" for place in range(count)]


def chain(upper, lower):
    """Series nodes from in through att to vref."""
    top = ["in", *(f"a_{index}" for index in range(1, upper)), "att"]
    bottom = ["att", *(f"b_{index}" for index in range(1, lower)), "vref"]
    return list(zip(top, top[1:])), list(zip(bottom, bottom[1:]))


def size(spec, tables, corner, sheets, extremes=(), sized=None):
    cell = spec.cell("cfd_attenuator")
    fraction = spec.channel["fraction"]
    try:
        upper, lower = unit_counts(fraction, cell["max_units"])
    except SpecError as error:
        raise SpecError(f"{spec.path}: channel.fraction: {error}, "
                        f"with cells.cfd_attenuator.max_units {cell['max_units']:g}") from None
    count = upper + lower
    width = cell["resistor_width_um"]
    sheet = sheets[corner["res"]]
    target = cell["total_kohm"] * 1e3 / count
    try:
        length = round(rppd_length(target, width, sheet) / GRID_UM) * GRID_UM
    except ValueError as error:
        raise SpecError(f"{spec.path}: cells.cfd_attenuator: {error}") from None
    length = round(length, 3)
    if length < cell["least_length_um"]:
        raise SpecError(f"{spec.path}: cells.cfd_attenuator: a unit of {target:.0f} ohm is "
                        f"{length:g} um long, under {cell['least_length_um']:g} um")
    unit = rppd_resistance(width, length, sheet, corner["temp"])

    # units in place order, each taking the next link of its chain
    links = {"a": iter(chain(upper, lower)[0]), "b": iter(chain(upper, lower)[1])}
    devices = [resistor("rd1", "vss", "vss", width, length, "units", "attenuator", "dummy",
                        None, "dummy")]
    numbers = {"a": 0, "b": 0}
    for side in order(upper, lower):
        numbers[side] += 1
        top, bottom = next(links[side])
        devices.append(resistor(f"r{side}{numbers[side]}", top, bottom, width, length, "units",
                                "attenuator", f"r{side}", None, None, unit))
    devices.append(resistor("rd2", "vss", "vss", width, length, "units", "attenuator", "dummy",
                            None, "dummy"))

    total = count * unit
    design = {
        "corner": corner["name"], "fraction": round(lower / count, 6), "units_above": upper,
        "units_below": lower, "unit_ohm": round(unit, 2), "total_ohm": round(total, 1),
        "thevenin_ohm": round(lower * upper / count ** 2 * total, 2), "rppd_sheet_ohm": sheet,
        "unit": {"w": width, "l": length},
    }
    return {"ports": PORTS, "rows": ROWS, "devices": devices, "design": design,
            "differential": [], "switching": []}


def thevenin(cell, sheet, temp):
    """Fraction and Thevenin resistance (ohm) of a sized attenuator at a corner's sheet and
    temperature."""
    design = cell["design"]
    unit = rppd_resistance(design["unit"]["w"], design["unit"]["l"], sheet, temp)
    count = design["units_above"] + design["units_below"]
    fraction = design["units_below"] / count
    return fraction, fraction * (1 - fraction) * count * unit
