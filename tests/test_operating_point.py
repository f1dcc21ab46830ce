"""Predicted gm, gds and sid of every comparator device against ngspice op at tt."""

import json
from pathlib import Path

import pytest

from epitas import spec as specification
from epitas.checks import prediction_misses
from epitas.sizing import comparator

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "cfd.json"
TOLERANCE = 0.15
QUANTITIES = ("gm", "gds", "sid")

# Logic devices at rest are off or fully on at a VDS below the table's first point, so their
# small-signal values are not what the tables predict. Listed under epitas:test:operating_point.
LISTED_MISSES = {name: "logic device at rest" for name in
                 ("m16", "m17", "m18", "m19", "m20", "m21", "m22", "m23", "m24")}


def sized_cell():
    if not SIZING.exists():
        pytest.fail(f"{SIZING} is missing: run make size first")
    return json.loads(SIZING.read_text())["cells"]["cfd_comparator"]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    cell = sized_cell()
    corner = specification.load(ROOT / "spec" / "cfd.yaml").corners[0]
    _, devices = comparator.run_op(cell, corner, tmp_path_factory.mktemp("op"))
    return devices


def device_cases():
    cell = sized_cell() if SIZING.exists() else {"devices": []}
    cases = []
    for item in cell["devices"]:
        if item["group"] == "dummy":
            continue
        marks = []
        if item["name"] in LISTED_MISSES:
            marks.append(pytest.mark.xfail(reason=LISTED_MISSES[item["name"]], strict=False))
        cases.append(pytest.param(item, id=item["name"], marks=marks))
    return cases or [pytest.param(None, id="no-sizing")]


@pytest.mark.parametrize("item", device_cases())
def test_prediction_within_tolerance(item, simulated):
    assert item is not None, f"{SIZING} holds no devices"
    misses = prediction_misses(item["prediction"], simulated[item["name"]], QUANTITIES, TOLERANCE)
    assert not misses, f"{item['name']}: " + ", ".join(
        f"{quantity} off by {error:.0%}" for quantity, error in misses.items())
