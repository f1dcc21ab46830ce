"""Layout of cfd_bias: rppd heads next to a tap strip, and wide tracks beside plates on a rail."""

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from epitas.layout import drawing, planner, routing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sizing" / "cfd.json"
HEAD_ROW_METAL1 = 145     # metal1 of a head's second via1 row past the row's centre, as drawn
METAL1_SPACE = 180        # M1.b


@pytest.fixture(scope="module")
def cell():
    if not SIZING.exists():
        pytest.fail(f"{SIZING} is missing: run make size first")
    return json.loads(SIZING.read_text())["cells"]["cfd_bias"]


def unit(kind, p, n):
    return SimpleNamespace(resistor=kind == "r", capacitor=kind == "c", nets={"p": p, "n": n})


@pytest.mark.parametrize("rail", ["vss", "vdd"])
def test_plate_on_a_rail_widens_no_unit(rail):
    devices = [unit("c", "x", rail), unit("r", "s1", rail), unit("r", "s", "s1")]
    assert routing._wide_nets(devices) == {"x", rail}


@pytest.mark.parametrize("order", [1, -1])
def test_plate_on_a_signal_widens_its_units_far_end(order):
    devices = [unit("c", "flt", "vref"), unit("r", "in", "flt")][::order]
    assert routing._wide_nets(devices) == {"flt", "vref", "in"}


@pytest.mark.parametrize("wide", [None, {"vp", "vn", "x", "y", "vss", "s", "s1"}])
def test_strip_above_wide_heads_clears_their_metal1(cell, monkeypatch, wide):
    """The dummies' heads on the wide vss tracks, and in the second case every unit's, as a
    plate on vss once made them: the tap strip above the units must keep M1.b from each head's
    second via1 row."""
    if wide:
        monkeypatch.setattr(routing, "_wide_nets", lambda devices: wide)
    plan = planner.plan("cfd_bias", cell)
    tops = [row_y for _, head_y, row_y, _ in plan.head_rows if row_y > head_y]
    assert tops, "no head turned up a second via1 row"
    metal1 = max(tops) + HEAD_ROW_METAL1
    above = [strip for strip in plan.strips if strip[2] > metal1]
    assert above, "no tap strip above the units"
    assert min(strip[2] for strip in above) - metal1 >= METAL1_SPACE
    poly = max(device.y + device.above for device in plan.devices if device.resistor)
    assert min(strip[2] for strip in above) - poly >= drawing.HEAD_TO_STRIP
