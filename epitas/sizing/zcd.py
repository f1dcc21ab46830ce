"""cfd_zcd: the difference amplifier ahead of the comparator, one cell of two instances."""

import math

from ..spec import SpecError

PORTS = ["inp", "inn", "rst", "ibias_amp", "ibias_cmp", "out", "vdd", "vss"]
INSTANCES = [
    {"name": "xamp", "cell": "cfd_diffamp",
     "nets": ["inp", "inn", "dp", "dn", "ibias_amp", "vdd", "vss"]},
    {"name": "xcmp", "cell": "cfd_comparator",
     "nets": ["dp", "dn", "rst", "ibias_cmp", "out", "vdd", "vss"]},
]


def size(spec, tables, corner, sheets, extremes=(), sized=None):
    for instance in INSTANCES:
        cell = (sized or {}).get(instance["cell"])
        if not cell:
            raise SpecError(f"cfd_zcd: {instance['cell']} must be sized first")
        if len(cell["ports"]) != len(instance["nets"]):
            raise SpecError(f"cfd_zcd: {instance['name']} joins {len(instance['nets'])} nets to "
                            f"the {len(cell['ports'])} ports of {instance['cell']}")
    return {"ports": PORTS, "instances": [dict(item) for item in INSTANCES],
            "differential": [["dp", "dn"]], "design": {}}


def after_cells(spec, cell, cells):
    """Offset sigma at the ZCD input: the pair and loads, and the comparator's own offset
    referred back through the difference amplifier's gain."""
    diffamp = cells["cfd_diffamp"]["design"]
    comparator = cells["cfd_comparator"]["design"]
    try:
        own = diffamp["offset"]["offset_mv"]
        behind = comparator["offset"]["offset_mv_comparator"] / diffamp["gain"]
    except (KeyError, TypeError, ZeroDivisionError):
        raise SpecError("cfd_zcd: the offsets of the difference amplifier and the comparator "
                        "are not predicted yet") from None
    cell["design"] = {
        "gain": diffamp["gain"],
        "offset_mv_diffamp": round(own, 4),
        "offset_mv_comparator_referred": round(behind, 4),
        "offset_mv": round(math.hypot(own, behind), 4),
    }
