"""Sizing of the difference amplifier against a hand calculation and an AC run, and its refusals."""

import copy
import json
from pathlib import Path

import pytest

from epitas import spec as specification
from epitas import spice
from epitas.gmid import Table
from epitas.kit import rppd_resistance, rppd_sheet
from epitas.sizing import diffamp, size_all
from epitas.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "cfd.json"


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "spec" / "cfd.yaml")


@pytest.fixture(scope="module")
def cells(spec):
    return size_all(spec, ROOT / "build")


def changed(spec, **values):
    other = copy.deepcopy(spec)
    other.cells["cfd_diffamp"].update(values)
    return other


def by_name(cell):
    return {item["name"]: item for item in cell["devices"]}


# Hand calculation at tt

def test_tail_is_the_bias_times_the_ratio(spec, cells):
    cell = spec.cell("cfd_diffamp")
    design = cells["cfd_diffamp"]["design"]
    assert design["tail_ua"] == pytest.approx(cell["bias_ua"] * cell["tail_ratio"])
    devices = by_name(cells["cfd_diffamp"])
    assert devices["mta"]["current_ua"] == devices["mtb"]["current_ua"] == pytest.approx(200)


def test_loads_drop_the_comparator_input_drop(spec, cells):
    # 0.5 V over 200 uA is 2.5 kohm, two 1.25 kohm units of 2 um at 260 ohm/sq
    design = cells["cfd_diffamp"]["design"]
    assert design["load_ohm"] == pytest.approx(2500, rel=0.005)
    assert design["vdd"] - design["output_common_mode_v"] == pytest.approx(0.5, abs=0.003)
    unit = by_name(cells["cfd_diffamp"])["routp1"]
    assert rppd_resistance(unit["w"], unit["l"], 260.0) == pytest.approx(1250, rel=0.005)


def test_gain_is_gm_over_the_load_and_gds(cells):
    design = cells["cfd_diffamp"]["design"]
    load = design["load_ohm"]
    gm = design["gm_ms"] * 1e-3
    gds = design["gds_us"] * 1e-6
    assert design["gain"] == pytest.approx(gm / (1 / load + gds), rel=1e-3)
    assert design["gain"] == pytest.approx(5, rel=0.05)
    assert design["gm_ms"] == pytest.approx(2, rel=0.1)


def test_pair_units_go_a_b_b_a_with_equal_sizes(cells):
    pair = [item for item in cells["cfd_diffamp"]["devices"] if item["row"] == "pair"]
    units = [item for item in pair if item["side"] in ("a", "b")]
    assert [item["side"] for item in pair][0] == [item["side"] for item in pair][-1] == "dummy"
    assert {(item["w"], item["l"], item["ng"]) for item in units} == {
        (units[0]["w"], units[0]["l"], units[0]["ng"])}
    assert sum(item["g"] == "inp" for item in units) == sum(item["g"] == "inn" for item in units)
    assert all(item["d"] == ("outn" if item["g"] == "inp" else "outp") for item in units)


def test_range_ends_at_every_corner(spec, cells):
    cell = spec.cell("cfd_diffamp")
    corners = cells["cfd_diffamp"]["design"]["corners"]
    assert [item["corner"] for item in corners] == ["tt", "ss_hot", "ff_cold"]
    for item, corner in zip(corners, spec.corners):
        assert item["low_v"] <= cell["common_mode_low_v"]
        assert item["peak_v"] == pytest.approx(corner["params"]["vref"] + cell["peak_above_vref_v"])
        for name in ("low", "rest", "peak"):
            assert item[f"{name}_pair_margin_v"] >= 0 and item[f"{name}_tail_margin_v"] >= 0
        assert item["rest_tail_margin_v"] >= diffamp.SATURATION_MARGIN_V


# The low end of the input range, either side of where the tail leaves saturation at ss_hot

def test_low_end_just_past_the_tail_fails(spec, cells):
    corner = spec.corners[1]
    assert corner["name"] == "ss_hot"
    table = Table.load(ROOT / "build", "nmos", "ss_hot")
    plan = diffamp.plan_of(cells["cfd_diffamp"])
    sheet = rppd_sheet(corner["res"], spice.model_dir() / "cornerRES.lib")

    def margin(gate):
        bias = diffamp.point(table, plan, corner, sheet, gate)
        return bias["vsb"] - bias["tail_vdss"]

    low, high = 0.8, spec.cell("cfd_diffamp")["common_mode_low_v"]
    assert margin(low) < 0 < margin(high)
    for _ in range(30):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) < 0 else (low, middle)
    size_all(changed(spec, common_mode_low_v=round(high + 0.005, 4)), ROOT / "build")
    with pytest.raises(SpecError, match="tail leaves saturation at ss_hot"):
        size_all(changed(spec, common_mode_low_v=round(high - 0.005, 4)), ROOT / "build")


@pytest.mark.parametrize("values, message", [
    ({"tail_ratio": 15}, "tail_ratio"),
    ({"pair_units": 3}, "pair_units"),
    ({"resistor_units": 1}, "resistor_units"),
    ({"common_mode_low_v": 2.2}, "common_mode_low_v"),
])
def test_bad_settings_fail(spec, values, message):
    with pytest.raises(SpecError, match=message):
        size_all(changed(spec, **values), ROOT / "build")


def test_follower_must_come_first(spec):
    corner = spec.corners[0]
    with pytest.raises(SpecError, match="follower must be sized first"):
        diffamp.rest_common_mode({}, corner)
    with pytest.raises(SpecError, match="no rest point at nokit"):
        diffamp.rest_common_mode({"cfd_follower": {"design": {"corners": []}}},
                                 {**corner, "name": "nokit"})


# Offset prediction from the op predictions

def test_offset_takes_both_sides(cells):
    cell = copy.deepcopy(json.loads(SIZING.read_text())["cells"]["cfd_diffamp"])
    figures = diffamp.offset(cell)
    assert figures["offset_mv"] == pytest.approx(
        (figures["offset_mv_pair"] ** 2 + figures["offset_mv_loads"] ** 2) ** 0.5)
    # 7 mV um over the 140 um^2 of each side, twice over
    area = sum(item["w"] * item["l"] for item in cell["devices"] if item["group"] == "m1")
    assert figures["offset_mv_pair"] == pytest.approx(7 * (2 / area) ** 0.5, rel=1e-6)

    del next(item for item in cell["devices"] if item["name"] == "m2a")["prediction"]["gm"]
    with pytest.raises(SpecError, match="m2a has no prediction"):
        diffamp.offset(cell)


# Gain against an AC run of the committed netlist

def test_gain_within_three_percent_of_ac(tmp_path, cells):
    design = cells["cfd_diffamp"]["design"]
    text = "\n".join([
        "* difference amplifier gain",
        spice.corner_libs("tt", "typ", "typ"),
        ".temp 27",
        f".include {ROOT / 'cells' / 'cfd_diffamp.spice'}",
        "vdd vdd 0 3.3",
        f"vcm cm 0 {design['input_common_mode_v']}",
        "vd dif 0 0 ac 1",
        "ep inp 0 vol='v(cm) + v(dif)/2'",
        "en inn 0 vol='v(cm) - v(dif)/2'",
        f"ib vdd ibias {design['bias_ua']}u",
        "xdut inp inn outp outn ibias vdd 0 cfd_diffamp",
        ".control",
        "ac lin 1 1meg 1meg",
        "let gain = vm(outp, outn)",
        "print gain",
        ".endc",
        ".end",
        "",
    ])
    measured = spice.run(text, tmp_path, name="gain", figures=("gain",)).figures["gain"]
    assert measured == pytest.approx(design["gain"], rel=0.03)
