"""Noise and random offset of the comparator's preamplifier chain from the predicted devices."""

import math

from ..kit import RPPD_HEAD_OHM_UM, RPPD_WIDTH_GAIN_UM
from ..spec import SpecError
from .common import positive

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
QUANTITIES = ("gm", "gds", "sid", "ids")

# The kit's delvto sigma of one hv NMOS is 7 mV over sqrt(W L), so the two sides of a pair
# differ by sqrt(2) of that.
DELVTO_MV_UM = 7.0

# rppd mismatch of the kit, on the body only. The sheet varies by 1.5 % um over sqrt(W L), and
# the width and the length by 0.01 um^1.5 over the square root of the other dimension.
RPPD_SHEET_SIGMA = 0.015
RPPD_EDGE_SIGMA_UM = 0.01


class ChainError(SpecError):
    pass


def number(value, where, least=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChainError(f"{where}: expected a number, got {value!r}")
    if not math.isfinite(value) or value < least:
        raise ChainError(f"{where}: expected a finite number of {least:g} or more, got {value!r}")
    return float(value)


def unit_sigma(item):
    """Resistance and relative sigma of one rppd unit."""
    where = f"load unit {item.get('name')}"
    ohms = number(item.get("r_ohm"), f"{where} r_ohm")
    width = number(item.get("w"), f"{where} w")
    length = number(item.get("l"), f"{where} l")
    if not (ohms > 0 and width > 0 and length > 0):
        raise ChainError(f"{where}: r_ohm, w and l must be above zero")
    body = 1 - 2 * RPPD_HEAD_OHM_UM / width / ohms
    if body <= 0:
        raise ChainError(f"{where}: {ohms:g} ohm is below its own heads")
    effective = width + RPPD_WIDTH_GAIN_UM
    sheet = RPPD_SHEET_SIGMA / math.sqrt(effective * length)
    across = RPPD_EDGE_SIGMA_UM / math.sqrt(length) / effective
    along = RPPD_EDGE_SIGMA_UM / math.sqrt(effective) / length
    return ohms, body * math.hypot(sheet, across, along)


def side(cell, index, letter):
    group = f"m{letter}{index}"
    devices = [item for item in cell["devices"] if item.get("group") == group]
    if not devices:
        raise ChainError(f"chain stage {index}: no {group} devices")
    drains = {item.get("d") for item in devices}
    if len(drains) != 1:
        raise ChainError(f"chain stage {index}: {group} drains on {sorted(map(str, drains))}")
    drain = drains.pop()

    totals = dict.fromkeys(QUANTITIES, 0.0)
    area = 0.0
    for item in devices:
        prediction = item.get("prediction")
        if not isinstance(prediction, dict):
            raise ChainError(f"chain stage {index}: {item['name']} has no prediction")
        if "outside" in prediction:
            raise ChainError(f"chain stage {index}: {item['name']} lies outside the table: "
                             f"{prediction['outside'].get('reason')}")
        for quantity in QUANTITIES:
            totals[quantity] += number(prediction.get(quantity), f"{item['name']} {quantity}")
        area += number(item.get("w"), f"{item['name']} w") * number(item.get("l"),
                                                                    f"{item['name']} l")
    if totals["gm"] <= 0:
        raise ChainError(f"chain stage {index}: {group} has a gm of 0, so the stage has no gain")
    if totals["ids"] <= 0 or area <= 0:
        raise ChainError(f"chain stage {index}: {group} carries no current or has no area")

    units = [unit_sigma(item) for item in cell["devices"]
             if item.get("kind") == "resistor" and item.get("group") == f"r{drain}"]
    if not units:
        raise ChainError(f"chain stage {index}: no load units on {drain}")
    load = sum(ohms for ohms, _ in units)
    spread = math.sqrt(sum((ohms * sigma) ** 2 for ohms, sigma in units)) / load
    return {**totals, "area_um2": area, "load_ohm": load, "load_sigma": spread,
            "output_ohm": 1 / (1 / load + totals["gds"])}


def stages(cell):
    """Both sides of every chain stage, and the stage's differential gain."""
    chain = (cell.get("design") or {}).get("chain")
    if not isinstance(chain, list) or not chain:
        raise ChainError("the sizing lists no chain stages under design.chain")
    result = []
    for index in range(1, len(chain) + 1):
        a, b = side(cell, index, "a"), side(cell, index, "b")
        gain = (a["gm"] * a["output_ohm"] + b["gm"] * b["output_ohm"]) / 2
        result.append((a, b, gain))
    return result


def noise(cell, corner, zcd_gain):
    """White input-referred noise density of the chain at the comparator and at the ZCD input.

    Left out: flicker noise, the tails, which are common mode, and everything behind the chain.
    Later stages are referred back through the gains at low frequency.
    """
    zcd_gain = positive("zcd_gain", zcd_gain)
    kelvin = number(corner.get("temp"), f"corner {corner.get('name')} temp", -ZERO_CELSIUS)
    kelvin += ZERO_CELSIUS
    thermal = 4 * BOLTZMANN * kelvin
    figures = {}
    total = 0.0
    ahead = 1.0
    for index, (a, b, gain) in enumerate(stages(cell), 1):
        output = sum(part["output_ohm"] ** 2 * (part["sid"] + thermal / part["load_ohm"])
                     for part in (a, b))
        density = output / (gain * ahead) ** 2
        figures[f"noise_nv_rthz_stage{index}"] = math.sqrt(density) * 1e9
        total += density
        ahead *= gain
    figures["chain_gain"] = ahead
    figures["noise_nv_rthz_comparator"] = math.sqrt(total) * 1e9
    figures["noise_nv_rthz_zcd"] = figures["noise_nv_rthz_comparator"] / zcd_gain
    return figures


def offset(cell, zcd_gain):
    """Random offset sigma of the chain at the comparator and at the ZCD input.

    Each stage adds its pair's threshold mismatch and its load mismatch times I/gm, divided by
    the gain ahead of it. Left out: the kit's 3 nm spread of each instance's length and width
    and its current-factor mismatch, the tails, and everything behind the chain.
    """
    zcd_gain = positive("zcd_gain", zcd_gain)
    figures = {}
    total = 0.0
    ahead = 1.0
    for index, (a, b, gain) in enumerate(stages(cell), 1):
        threshold = DELVTO_MV_UM ** 2 * (1 / a["area_um2"] + 1 / b["area_um2"])
        loads = sum((part["ids"] / part["gm"] * 1e3 * part["load_sigma"]) ** 2 for part in (a, b))
        variance = (threshold + loads) / ahead ** 2
        figures[f"offset_mv_stage{index}"] = math.sqrt(variance)
        total += variance
        ahead *= gain
    figures["offset_mv_comparator"] = math.sqrt(total)
    figures["offset_mv_zcd"] = figures["offset_mv_comparator"] / zcd_gain
    return figures
