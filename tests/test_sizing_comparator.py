"""Sizing of the comparator's preamplifier chain on the built gm/ID tables."""

import copy
from pathlib import Path

import pytest

from epitas import spec as specification
from epitas.sizing import comparator, size_all
from epitas.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "spec" / "cfd.yaml")


def changed(spec, **values):
    other = copy.deepcopy(spec)
    other.cells["cfd_comparator"].update(values)
    return other


@pytest.fixture(scope="module")
def sized(spec):
    return size_all(spec, ROOT / "build")["cfd_comparator"]


def test_chain_settings_one_dict_a_stage(spec):
    stages = comparator.chain_settings(spec, spec.cell("cfd_comparator"))
    assert len(stages) == spec.cell("cfd_comparator")["chain_stages"]
    assert set(stages[0]) == {"tail_ratio", "gm_id", "gain", "units"}


@pytest.mark.parametrize("values, message", [
    ({"chain_stages": 0}, "chain_stages: expected a whole number"),
    ({"chain_stages": 2.5}, "chain_stages: expected a whole number"),
    ({"chain_gain": [5, 4]}, "chain_gain: expected a list of 3 values"),
    ({"chain_units": 4}, "chain_units: expected a list of 3 values"),
    ({"chain_tail_ratio": [4, 5, 6]}, r"chain_tail_ratio\[1\]: must be an even whole number"),
    ({"chain_units": [4, 3, 1]}, r"chain_units\[1\]: must be 1 or an even whole number"),
])
def test_bad_chain_settings_fail(spec, values, message):
    other = changed(spec, **values)
    with pytest.raises(SpecError, match=message):
        comparator.chain_settings(other, other.cell("cfd_comparator"))


def test_saturation_margin_just_inside_and_just_past(spec):
    corner = {"name": "ss_hot"}
    comparator.saturated(spec, corner, "stage 1 pair", 0.4 + comparator.SATURATION_MARGIN_V + 1e-6, 0.4)
    with pytest.raises(SpecError, match="stage 1 pair leaves saturation at ss_hot"):
        comparator.saturated(spec, corner, "stage 1 pair",
                             0.4 + comparator.SATURATION_MARGIN_V - 1e-6, 0.4)


@pytest.mark.parametrize("gain, where", [(6.6, "pair leaves saturation at ss_hot"),
                                         (8, "pair with a load of .* leaves saturation at tt")])
def test_heavy_load_leaves_a_pair_out_of_saturation(spec, gain, where):
    # 6.4 still sizes; 6.6 fits tt but not the slow corner's wcs rppd at 3.0 V
    size_all(changed(spec, chain_gain=[5, 6.4, 4]), ROOT / "build")
    with pytest.raises(SpecError, match=f"stage 2 {where}"):
        size_all(changed(spec, chain_gain=[5, gain, 4]), ROOT / "build")


def test_unreachable_gain_fails(spec):
    other = changed(spec, chain_gain=[5, 400, 4])
    with pytest.raises(SpecError, match="stage 2 cannot reach a gain of 400"):
        size_all(other, ROOT / "build")


def test_decision_ratio_off_the_grid_fails(spec):
    other = changed(spec, decision_gm_id=6)
    with pytest.raises(SpecError, match="decision_ratio: 0.5 is drawn as"):
        size_all(other, ROOT / "build")


def test_loads_end_at_the_bottom_and_link_at_the_top():
    units = comparator.load_units("c1a", 2, 0.5, 9.9, "stage1", 10e3)
    assert [(unit["p"], unit["n"]) for unit in units] == [("c1a_1", "vdd"), ("c1a_1", "c1a")]
    assert all(unit["r_ohm"] == 5e3 and unit["side"] == "a" for unit in units)
    four = comparator.load_units("c2b", 4, 0.5, 5.0, "stage2", 8e3)
    assert [(unit["p"], unit["n"]) for unit in four] == [
        ("c2b_1", "vdd"), ("c2b_1", "c2b_2"), ("c2b_3", "c2b_2"), ("c2b_3", "c2b")]


def test_chain_inverts_at_every_stage(sized):
    gates = {item["name"]: item["g"] for item in sized["devices"] if item.get("g")}
    assert (gates["ma1a"], gates["ma2"], gates["ma3"]) == ("inp", "c1a", "c2a")
    # three inversions leave the positive signal on c3b, which drives the a side of the pair
    assert gates["m1a"] == "c3b" and gates["m2a"] == "c3a"


def test_every_load_drawn_from_the_sheet_at_its_corner(sized):
    design = sized["design"]
    loads = [item for item in sized["devices"] if item.get("kind") == "resistor"
             and item["side"] != "dummy"]
    assert len(loads) == 4 * len(design["chain"])
    for index, stage in enumerate(design["chain"], 1):
        on_stage = [item for item in loads if item["block"] == f"stage{index}"]
        assert sum(item["r_ohm"] for item in on_stage) == pytest.approx(2 * stage["load_ohm"], rel=1e-3)
