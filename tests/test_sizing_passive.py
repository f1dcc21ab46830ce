"""Sizing of the attenuator, the filter and the followers, and the size command's refusals."""

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from epitas import spec as specification
from epitas import spice
from epitas.gmid import Table
from epitas.kit import cmim_area, cmim_capacitance, rppd_resistance
from epitas.sizing import attenuator, follower, size_all
from epitas.sizing import filter as lowpass
from epitas.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cfd.limits.toml"


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "spec" / "cfd.yaml")


@pytest.fixture(scope="module")
def cells(spec):
    return size_all(spec, ROOT / "build")


def changed(spec, cell, **values):
    other = copy.deepcopy(spec)
    other.cells[cell].update(values)
    return other


# Attenuator units

@pytest.mark.parametrize("fraction, counts", [(0.75, (1, 3)), (0.65, (7, 13)), (0.85, (3, 17)),
                                              (0.9, (1, 9)), (0.7, (3, 7))])
def test_unit_counts_give_the_fraction_exactly(fraction, counts):
    upper, lower = attenuator.unit_counts(fraction, 20)
    assert (upper, lower) == counts
    assert lower / (upper + lower) == pytest.approx(fraction, abs=1e-12)


def test_unit_count_just_past_the_largest_fails():
    assert attenuator.unit_counts(0.65, 20) == (7, 13)
    with pytest.raises(SpecError, match="0.65 is no ratio of whole units up to 19"):
        attenuator.unit_counts(0.65, 19)


def test_fraction_of_no_unit_ratio_fails():
    with pytest.raises(SpecError, match="no ratio of whole units"):
        attenuator.unit_counts(0.7321, 20)


@pytest.mark.parametrize("upper, lower, expected", [(1, 3, "bbab"), (3, 1, "abaa"),
                                                   (1, 9, "bbbbabbbbb")])
def test_upper_units_spread_among_the_lower(upper, lower, expected):
    assert "".join(attenuator.order(upper, lower)) == expected


@pytest.mark.parametrize("upper, lower", [(7, 13), (3, 17), (3, 7)])
def test_upper_units_never_side_by_side(upper, lower):
    places = "".join(attenuator.order(upper, lower))
    assert places.count("a") == upper and places.count("b") == lower
    assert "aa" not in places


def test_chain_runs_from_in_through_att_to_vref():
    top, bottom = attenuator.chain(1, 3)
    assert top == [("in", "att")]
    assert bottom == [("att", "b_1"), ("b_1", "b_2"), ("b_2", "vref")]


def test_attenuator_against_a_hand_calculation(cells):
    design = cells["cfd_attenuator"]["design"]
    # 1250 ohm at w = 2 um and 260 ohm/sq: (1250 - 2 x 35 / 2) x 2.011 / 260 = 9.398 um
    assert design["unit"] == {"w": 2, "l": 9.4}
    assert design["unit_ohm"] == pytest.approx(1250.3, abs=0.2)
    # 3/4 x 1/4 x 5001 ohm
    assert design["thevenin_ohm"] == pytest.approx(937.7, abs=0.3)
    assert design["fraction"] == 0.75
    devices = cells["cfd_attenuator"]["devices"]
    assert [item["name"] for item in devices] == ["rd1", "rb1", "rb2", "ra1", "rb3", "rd2"]
    assert {item["name"]: (item["p"], item["n"]) for item in devices}["ra1"] == ("in", "att")


# Filter

def test_cmim_area_of_each_corner():
    path = spice.model_dir() / "cornerCAP.lib"
    assert cmim_area("typ", path) == pytest.approx(1.5e-15)
    assert cmim_area("bcs", path) == pytest.approx(1.35e-15)
    assert cmim_area("wcs", path) == pytest.approx(1.65e-15)
    with pytest.raises(ValueError, match="no cap_carea in section cap_nokit"):
        cmim_area("nokit", path)


def test_cmim_garbled_area_fails(tmp_path):
    path = tmp_path / "cornerCAP.lib"
    path.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15*x\n.ENDL cap_typ\n")
    with pytest.raises(ValueError, match="not a product of numbers"):
        cmim_area("typ", path)


def test_cmim_capacitance_against_a_hand_calculation():
    # 20 x 20 um: 1.5 fF/um^2 x 400 um^2 + 0.04 fF/um x 80 um = 603.2 fF
    assert cmim_capacitance(20, 20, 1.5e-15) == pytest.approx(603.2e-15)


def test_filter_against_a_hand_calculation(cells):
    design = cells["cfd_filter"]["design"]
    # two squares of 1 pF: 1.5 s^2 + 0.16 s = 1000 fF, s = 25.77 um
    assert design["side_um"] == 25.77
    assert design["capacitor_pf"] == pytest.approx(2 * (1.5e-3 * 25.77 ** 2 + 0.16e-3 * 25.77),
                                                   rel=1e-4)
    # tau_a = 937.7 ohm x C_in; tau_f = 1 ns + 0.75 tau_a
    load = cells["cfd_follower"]["design"]["input_capacitance_ff"]
    tau_a = 937.7 * load * 1e-6
    assert design["tau_a_ns"] == pytest.approx(tau_a, rel=1e-3)
    assert design["tau_f_ns"] == pytest.approx(1 + 0.75 * tau_a, rel=1e-4)
    resistance = rppd_resistance(2, design["unit"]["l"], 260.0)
    tau_f = resistance * (design["capacitor_pf"] * 1e-12 + load * 1e-15) * 1e9
    # the drawn length is on the 10 nm grid, 0.3 % of 3.6 um
    assert tau_f == pytest.approx(design["tau_f_ns"], rel=3e-3)


@pytest.mark.parametrize("tau_ns, reach", [(0.1, "0.1 ns is out of reach"),
                                           (40.0, "40 ns is out of reach")])
def test_tau_out_of_reach_fails(spec, tau_ns, reach):
    other = copy.deepcopy(spec)
    other.channel["tau_ns"] = tau_ns
    with pytest.raises(SpecError, match=reach):
        size_all(other, ROOT / "build")


@pytest.mark.parametrize("capacitance, side", [(1.35, 29.95), (1.36, None), (2.0, None)])
def test_capacitor_unit_just_past_the_largest_side_fails(spec, capacitance, side):
    # one unit of 30 um is 1.5 fF x 900 + 0.16 fF x 30 = 1.3548 pF
    other = changed(spec, "cfd_filter", capacitor_units=1, capacitor_pf=capacitance)
    if side:
        assert size_all(other, ROOT / "build")["cfd_filter"]["design"]["side_um"] == side
    else:
        with pytest.raises(SpecError, match=r"need a side of 3\d\.\d+ um, outside 2 to 30 um"):
            size_all(other, ROOT / "build")


def test_filter_needs_the_attenuator_and_follower(spec):
    tables = {kind: Table.load(ROOT / "build", kind, "tt") for kind in ("nmos", "pmos")}
    with pytest.raises(SpecError, match="sized after cfd_attenuator and cfd_follower"):
        lowpass.size(spec, tables, spec.corners[0], {"typ": 260.0}, sized={})


# Follower

def test_follower_design(cells):
    design = cells["cfd_follower"]["design"]
    assert 1.4 < design["gm_ms"] < 1.8
    assert 9.5 < design["gm_id"] < 10.5
    assert 50 < design["gate_area_um2"] < 100
    assert [corner["corner"] for corner in design["corners"]] == ["tt", "ss_hot", "ff_cold"]
    assert all(corner["peak_headroom_v"] > follower.PEAK_MARGIN_V for corner in design["corners"])


def test_follower_mirror_rows(cells):
    devices = {item["name"]: item for item in cells["cfd_follower"]["devices"]}
    copies = [devices[f"ms{index}"] for index in range(1, 7)]
    assert all((item["d"], item["g"], item["s"], item["b"]) == ("out", "ibias", "vdd", "vdd")
               for item in copies)
    assert [item["side"] for item in copies] == ["a", "b"] * 3
    assert (devices["mf"]["d"], devices["mf"]["g"], devices["mf"]["s"], devices["mf"]["b"]) == \
        ("vss", "in", "out", "out")


@pytest.mark.parametrize("ratio, good", [(6, True), (5, False), (6.5, False), (1, False)])
def test_follower_ratio_must_be_even_and_whole(spec, ratio, good):
    other = changed(spec, "cfd_follower", current_ua=25 * ratio)
    if good:
        assert follower.settings(other)[1] == ratio
    else:
        with pytest.raises(SpecError, match="must be an even whole number"):
            follower.settings(other)


def test_follower_headroom_just_past_the_margin_fails(spec, cells):
    table = Table.load(ROOT / "build", "pmos", "ss_hot")
    plan = follower.plan_of(cells["cfd_follower"])
    corner = dict(next(c for c in spec.corners if c["name"] == "ss_hot"))
    swing = 1.0
    peak = follower.operating(table, plan, corner["vdd"], corner["params"]["vref"], swing)
    spare = peak["vsd_source"] - peak["vdss_source"] - follower.PEAK_MARGIN_V
    # a supply lower by a little more than the spare puts the source under its margin
    follower.check(spec, plan, {**corner, "vdd": corner["vdd"] - spare + 0.01}, table, swing)
    with pytest.raises(SpecError, match="current source at vref \\+ 1 V leaves saturation at ss_hot"):
        follower.check(spec, plan, {**corner, "vdd": corner["vdd"] - spare - 0.01}, table, swing)


# The size command refuses bad input and writes nothing

def run_size(tmp_path, data):
    build = tmp_path / "build"
    build.mkdir()
    (build / "gmid").symlink_to(ROOT / "build" / "gmid")
    path = tmp_path / "cfd.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-m", "epitas.cli", "--spec", str(path), "--build",
                             str(build), "size"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    return result, build / "sizing" / "cfd.json"


def shipped():
    data = yaml.safe_load((ROOT / "spec" / "cfd.yaml").read_text())
    data["limits"] = str(LIMITS)
    return data


@pytest.mark.parametrize("section, key, value, message", [
    ("channel", "fraction", 0.649, "channel.fraction: 0.649 is below 0.65"),
    ("channel", "fraction", 0.901, "channel.fraction: 0.901 is above 0.9"),
    ("channel", "vref_range_v", [0.45, 0.6], "channel.vref_range_v: [0.45, 0.6] leaves out vref 0.4"),
    ("channel", "tau_ns", 0.1, "channel.tau_ns: 0.1 ns is out of reach"),
])
def test_size_refuses_bad_input_and_writes_nothing(tmp_path, section, key, value, message):
    data = shipped()
    data[section][key] = value
    result, written = run_size(tmp_path, data)
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr, result.stderr
    assert not written.exists()


def test_size_names_the_file_and_key_of_a_fraction_of_no_unit_ratio(tmp_path):
    data = shipped()
    data["channel"]["fraction"] = 0.72
    result, written = run_size(tmp_path, data)
    assert result.returncode == 2, result.stdout + result.stderr
    assert (f"{tmp_path / 'cfd.yaml'}: channel.fraction: 0.72 is no ratio of whole units up to 20 "
            f"(nearest 13/18), with cells.cfd_attenuator.max_units 20") in result.stderr, result.stderr
    assert not written.exists()


def test_size_with_the_shipped_input_writes_every_cell(tmp_path):
    result, written = run_size(tmp_path, shipped())
    assert result.returncode == 0, result.stderr
    cells = json.loads(written.read_text())["cells"]
    assert {"cfd_attenuator", "cfd_filter", "cfd_follower"} <= set(cells)
