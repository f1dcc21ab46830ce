import copy
import hashlib
import json
import os
import shutil
import subprocess
from argparse import Namespace
from pathlib import Path

import pytest

from epitas.layout import checks, drawing, planner, routing, tcl, wells
from epitas.layout.checks import LayoutError
from epitas.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

PAIR = ["dummy", "m1", "m2", "m2", "m1", "m1", "m2", "m2", "m1", "dummy"]


def device(name, model, d, g, s, w, l, ng, row, group=None):
    bulk = "vss" if model == "sg13_hv_nmos" else "vdd"
    return {"name": name, "model": model, "d": d, "g": g, "s": s, "b": bulk,
            "w": w, "l": l, "ng": ng, "row": row, "group": group or name}


def comparator():
    nmos, pmos = "sg13_hv_nmos", "sg13_hv_pmos"
    devices = []
    count = {}
    for group in PAIR:
        count[group] = count.get(group, 0) + 1
        if group == "dummy":
            devices.append(device(f"md{count[group]}", nmos, "vss", "vss", "vss", 5, 0.5, 1,
                                  "pair", "dummy"))
        else:
            drain, gate = ("pa", "inp") if group == "m1" else ("pb", "inn")
            devices.append(device(f"{group}{'abcd'[count[group] - 1]}", nmos, drain, gate, "tail",
                                  5, 0.5, 1, "pair", group))
    devices += [
        device("mb", nmos, "ibias", "ibias", "vss", 4, 1, 1, "nbias"),
        device("m0", nmos, "tail", "ibias", "vss", 32, 1, 8, "nbias"),
        device("m7", nmos, "xa", "xa", "vss", 2, 0.5, 1, "nlatch"),
        device("m8", nmos, "xb", "xb", "vss", 2, 0.5, 1, "nlatch"),
        device("m9", nmos, "xa", "xb", "vss", 3, 0.5, 1, "nlatch"),
        device("m10", nmos, "xb", "xa", "vss", 2, 0.5, 1, "nlatch"),
        device("mr", nmos, "xa", "rst", "vss", 1, 0.5, 1, "nlatch"),
        device("m11", nmos, "m", "xb", "vss", 2, 0.5, 1, "nlatch"),
        device("m12", nmos, "ob", "xa", "vss", 2, 0.5, 1, "nlatch"),
        device("m16", nmos, "out", "ob", "vss", 1, 0.5, 1, "nlatch"),
        device("m3", pmos, "pa", "pa", "vdd", 4, 0.5, 2, "pmos"),
        device("m4", pmos, "pb", "pb", "vdd", 4, 0.5, 2, "pmos"),
        device("m5", pmos, "xa", "pa", "vdd", 6, 0.5, 3, "pmos"),
        device("m6", pmos, "xb", "pb", "vdd", 4, 0.5, 2, "pmos"),
        device("m13", pmos, "m", "m", "vdd", 2, 0.5, 1, "pmos"),
        device("m14", pmos, "ob", "m", "vdd", 2, 0.5, 1, "pmos"),
        device("m15", pmos, "out", "ob", "vdd", 2, 0.5, 1, "pmos"),
    ]
    return {"ports": ["inp", "inn", "rst", "ibias", "out", "vdd", "vss"],
            "rows": ["pair", "nbias", "nlatch", "pmos"], "devices": devices}


def write_sizing(build, data):
    path = Path(build) / "sizing" / "cfd.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    return path


# Placement

def test_pair_row_keeps_order_with_dummies_and_one_centroid():
    places = planner.placement(comparator())
    pair = sorted((place["x"], name) for name, place in places.items() if place["row"] == "pair")
    groups = [places[name]["group"] for _, name in pair]
    assert groups == PAIR
    centroid = {}
    for group in ("m1", "m2"):
        xs = [x for x, name in pair if places[name]["group"] == group]
        centroid[group] = sum(xs) / len(xs)
    assert centroid["m1"] == pytest.approx(centroid["m2"], abs=1e-9)


def test_every_device_placed_once_without_overlap():
    cell = comparator()
    places = planner.placement(cell)
    assert sorted(places) == sorted(item["name"] for item in cell["devices"])
    boxes = [(p["x"] - p["width"] / 2, p["x"] + p["width"] / 2, p["row"]) for p in places.values()]
    for index, (left, right, row) in enumerate(boxes):
        for other_left, other_right, other_row in boxes[index + 1:]:
            if row == other_row:
                assert right <= other_left or other_right <= left


def test_rows_bottom_to_top_and_pmos_in_the_well():
    cell = comparator()
    plan = planner.plan("cfd_comparator", cell)
    heights = [min(device.y for device in members) for _, members in plan.rows]
    assert heights == sorted(heights)
    well = plan.wells[0]
    for device in plan.devices:
        box = device.diffusion()
        inside = well[0] < box[0] and box[2] < well[2] and well[1] < box[1] and box[3] < well[3]
        assert inside == device.pmos


def test_every_port_labelled_in_order():
    plan = planner.plan("cfd_comparator", comparator())
    assert [(net, index) for net, index, _, _ in plan.labels] == \
        [(port, index) for index, port in enumerate(comparator()["ports"], start=1)]


def test_cells_wrapper_and_bare_mapping_read_alike(tmp_path):
    bare = write_sizing(tmp_path / "bare", {"cfd_comparator": comparator()})
    wrapped = write_sizing(tmp_path / "wrapped", {"cells": {"cfd_comparator": comparator()}})
    assert checks.load_cells(bare) == checks.load_cells(wrapped)


# Errors

def test_missing_sizing_fails(tmp_path):
    with pytest.raises(SpecError, match="no sizing"):
        tcl.main(Namespace(spec="spec/cfd.yaml", build=str(tmp_path), out=None))


def test_garbled_sizing_fails(tmp_path):
    path = write_sizing(tmp_path, {})
    path.write_text('{"cfd_comparator": {"ports": [')
    with pytest.raises(LayoutError, match="unreadable"):
        checks.load_cells(path)


def test_unknown_model_fails():
    cell = comparator()
    cell["devices"][3]["model"] = "sg13_lv_nmos"
    with pytest.raises(LayoutError, match="unknown model 'sg13_lv_nmos'"):
        planner.placement(cell)


@pytest.mark.parametrize("key, value, message", [
    ("l", 0.49, "under 0.5 um"),
    ("l", 0.505, "off the 10 nm grid"),
    ("w", 0.29, "under 0.3 um"),
    ("row", "nowhere", "not in rows"),
    ("b", "tail", "bulk"),
])
def test_bad_device_fails(key, value, message):
    cell = comparator()
    cell["devices"][1][key] = value
    with pytest.raises(LayoutError, match=message):
        planner.placement(cell)


@pytest.mark.parametrize("width, splits", [(5.0, True), (4.99, False)])
def test_fingers_round_within_two_per_mille(width, splits):
    cell = comparator()
    cell["devices"][1].update(w=width, ng=3)
    if splits:
        assert planner.placement(cell)["m1a"]["width"] > 0
    else:
        with pytest.raises(LayoutError, match="does not split"):
            planner.placement(cell)


def test_smallest_length_and_finger_pass():
    cell = comparator()
    cell["devices"][1].update(l=0.5, w=0.3)
    assert planner.placement(cell)["m1a"]["height"] > 0


def test_pmos_row_below_nmos_fails():
    cell = comparator()
    cell["rows"] = ["pmos", "pair", "nbias", "nlatch"]
    with pytest.raises(LayoutError, match="PMOS rows must be above"):
        planner.placement(cell)


def test_missing_device_key_fails():
    cell = comparator()
    del cell["devices"][0]["ng"]
    with pytest.raises(LayoutError, match="missing 'ng'"):
        planner.placement(cell)


def wide_rows(cell, count, per_row=30, model="sg13_hv_nmos"):
    """count rows of wide dummies under the cell's own rows."""
    rows = [f"wide{row}" for row in range(count)]
    rail = "vss" if model == "sg13_hv_nmos" else "vdd"
    cell["devices"] += [device(f"mw{row}{index}", model, rail, rail, rail, 10, 0.5, 1,
                               f"wide{row}", "dummy") for row in range(count) for index in range(per_row)]
    cell["rows"] = rows + cell["rows"]
    return cell


def test_comparator_needs_no_tap_strip():
    assert planner.plan("cfd_comparator", comparator()).strips == []


def test_wide_tall_cell_gets_tap_strips_below_far_rows():
    plan = planner.plan("wide", wide_rows(comparator(), 5))
    strips = [strip for strip in plan.strips if strip[0] == "p"]
    assert strips, "no tap strip in a cell of five wide rows"
    ring = plan.rings[0]
    for _, x1, y1, x2, y2 in strips:
        assert (x1, x2) == (ring[1], ring[3])
        assert y2 - y1 == drawing.RING
    # each strip sits in a channel, clear of every device's poly and diffusion
    for device in plan.devices:
        low, high = device.y - device.below, device.y + device.above
        for _, _, y1, _, y2 in strips:
            assert y2 < low or high < y1


def test_narrow_cell_gets_no_tap_strip_however_tall():
    plan = planner.plan("narrow", wide_rows(comparator(), 8, per_row=2))
    assert plan.strips == []


# Magic

@pytest.mark.magic
def test_magic_draws_the_comparator(tmp_path):
    assert shutil.which("magic"), "Magic is not on PATH"
    assert MAGICRC.is_file(), f"no Magic set-up of the kit at {MAGICRC}"
    gds = tmp_path / "cfd_comparator.gds"
    script = tmp_path / "cfd_comparator.tcl"
    script.write_text(tcl.render("cfd_comparator", comparator(), gds))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 0, result.stderr[-2000:]
    assert gds.exists() and b"cfd_comparator" in gds.read_bytes()


# Matched groups

def unit(name, d, g, s, side, group=None, w=2, ng=1, row="r", model="sg13_hv_nmos", match="g"):
    item = device(name, model, d, g, s, w, 0.5, ng, row, group or name)
    item.update(match=match, side=side)
    return item


def group_cell(devices, rows=("r",)):
    return {"ports": ["vss"], "rows": list(rows), "devices": devices}


def order(cell, row="r"):
    places = planner.placement(cell)
    return [name for _, name in sorted((place["x"], name) for name, place in places.items()
                                       if place["row"] == row)]


def test_units_go_abba_on_each_side_with_one_centroid():
    devices = [unit("d1", "vss", "vss", "vss", "dummy")]
    devices += [unit(f"a{index}", "p", "i", "t", "a", "a") for index in range(4)]
    devices += [unit(f"b{index}", "q", "j", "t", "b", "b") for index in range(4)]
    devices += [unit("d2", "vss", "vss", "vss", "dummy")]
    names = order(group_cell(devices))
    assert names == ["d1", "a0", "b0", "b1", "a1", "a2", "b2", "b3", "a3", "d2"]


def test_single_units_nest_from_the_centre_in_listed_order():
    devices = [unit("d1", "vss", "vss", "vss", "dummy"),
               unit("inner_a", "x", "y", "vss", "a"), unit("inner_b", "y", "x", "vss", "b"),
               unit("outer_a", "m", "y", "vss", "a"), unit("outer_b", "o", "x", "vss", "b"),
               unit("centre", "t", "t", "vss", "centre"),
               unit("d2", "vss", "vss", "vss", "dummy")]
    cell = group_cell(devices)
    assert order(cell) == ["d1", "outer_a", "inner_a", "centre", "inner_b", "outer_b", "d2"]
    places = planner.placement(cell)
    middle = places["centre"]["x"]
    for first, second in (("inner_a", "inner_b"), ("outer_a", "outer_b"), ("d1", "d2")):
        assert places[first]["x"] + places[second]["x"] == pytest.approx(2 * middle, abs=1e-9)
        assert (places[first]["orient"], places[second]["orient"]) == ("N", "FN")


@pytest.mark.parametrize("change, message", [
    (lambda devices: devices.pop(0), "two dummies"),
    (lambda devices: devices.pop(1), "units"),
    (lambda devices: devices[1].update(w=3), "differ in size"),
    (lambda devices: devices[4].update(w=3), "differ in size"),
    (lambda devices: devices[0].update(w=3), "dummies differ"),
    (lambda devices: devices[1].update(side="left"), "side"),
])
def test_broken_group_fails(change, message):
    devices = [unit("d1", "vss", "vss", "vss", "dummy"),
               unit("a0", "p", "i", "t", "a", "a"), unit("a1", "p", "i", "t", "a", "a"),
               unit("b0", "q", "j", "t", "b", "b"), unit("b1", "q", "j", "t", "b", "b"),
               unit("d2", "vss", "vss", "vss", "dummy")]
    change(devices)
    with pytest.raises(LayoutError, match=message):
        planner.placement(group_cell(devices))


def test_three_units_a_side_fail():
    devices = [unit("d1", "vss", "vss", "vss", "dummy")]
    devices += [unit(f"a{index}", "p", "i", "t", "a", "a") for index in range(3)]
    devices += [unit(f"b{index}", "q", "j", "t", "b", "b") for index in range(3)]
    devices += [unit("d2", "vss", "vss", "vss", "dummy")]
    with pytest.raises(LayoutError, match="one or an even number"):
        planner.placement(group_cell(devices))


# Tracks in one channel

def spans(**values):
    return {net: (left, right) for net, (left, right) in values.items()}


def test_stub_from_below_puts_its_net_under_the_net_coming_down_beside_it():
    terms = [("low", 1000, True), ("high", 1300, False)]
    both = spans(low=(0, 2000), high=(0, 2000))
    levels = routing._assign("t", 0, both, terms, [], set())
    assert levels["low"] < levels["high"]
    terms = [("low", 1000, False), ("high", 1300, True)]
    levels = routing._assign("t", 0, both, terms, [], set())
    assert levels["low"] > levels["high"]


def test_stubs_just_apart_leave_the_order_free():
    terms = [("b", 1000, True), ("a", 1000 + drawing.STUB_CLEAR, False)]
    levels = routing._assign("t", 0, spans(a=(0, 2000), b=(0, 3000)), terms, [], set())
    assert levels["a"] < levels["b"]
    terms = [("b", 1000, True), ("a", 1000 + drawing.STUB_CLEAR - 10, False)]
    levels = routing._assign("t", 0, spans(a=(0, 2000), b=(0, 3000)), terms, [], set())
    assert levels["b"] < levels["a"]


def test_crossing_stubs_raise_for_a_split():
    terms = [("a", 1000, True), ("b", 1100, False), ("b", 5000, True), ("a", 5100, False)]
    with pytest.raises(routing._Crossing) as crossing:
        routing._assign("t", 0, spans(a=(0, 6000), b=(0, 6000)), terms, [], set())
    assert sorted(crossing.value.nets) == ["a", "b"]


def test_pair_halves_share_a_level_when_apart_and_neighbour_otherwise():
    mirrored = routing._assign("t", 0, spans(p=(0, 4000), q=(6000, 10000)), [], [("p", "q")], set())
    assert mirrored["p"] == mirrored["q"]
    stacked = routing._assign("t", 0, spans(p=(0, 10000), q=(0, 10000)), [], [("p", "q")], set())
    assert abs(stacked["p"] - stacked["q"]) == 1


@pytest.mark.parametrize("other", ["sw", "quiet"])
def test_no_other_net_beside_a_pair_on_two_levels(other):
    tracks = spans(p=(0, 10000), q=(0, 10000), **{other: (5000, 20000)})
    levels = routing._assign("t", 0, tracks, [], [("p", "q")], {"sw"})
    for half in ("p", "q"):
        assert abs(levels[other] - levels[half]) > 1


def test_quiet_net_over_both_halves_of_a_level_may_run_beside_it():
    tracks = spans(p=(1000, 4000), q=(6000, 9000), quiet=(0, 10000))
    levels = routing._assign("t", 0, tracks, [], [("p", "q")], set())
    assert levels["p"] == levels["q"] and abs(levels["quiet"] - levels["p"]) == 1
    tracks = spans(p=(1000, 4000), q=(6000, 9000), sw=(0, 10000))
    levels = routing._assign("t", 0, tracks, [], [("p", "q")], {"sw"})
    assert abs(levels["sw"] - levels["p"]) > 1
    tracks = spans(p=(1000, 4000), q=(6000, 9000), quiet=(0, 8000))
    levels = routing._assign("t", 0, tracks, [], [("p", "q")], set())
    assert abs(levels["quiet"] - levels["p"]) > 1


# The sized comparator

def sized():
    path = ROOT / "build" / "sizing" / "cfd.json"
    assert path.exists(), "no sizing: run make size first"
    return checks.load_cells(path)["cfd_comparator"]


def test_sized_comparator_mirrors_its_differential_routing():
    cell = sized()
    plan = planner.plan("cfd_comparator", cell)
    risers = {net: x for net, x, _, _ in plan.risers}
    for first, second in cell["differential"]:
        if first in risers:
            assert risers[first] + risers[second] == 2 * plan.axis
        for channel in {track.channel for track in plan.tracks if track.net == first}:
            one = next(t for t in plan.tracks if t.net == first and t.channel == channel)
            two = next(t for t in plan.tracks if t.net == second and t.channel == channel)
            assert one.left + two.right == 2 * plan.axis == one.right + two.left
            assert abs(one.level - two.level) <= 1


def test_sized_comparator_keeps_switching_nets_off_differential_tracks():
    cell = sized()
    plan = planner.plan("cfd_comparator", cell)
    halves = {net for pair in cell["differential"] for net in pair}
    for one in plan.tracks:
        if one.net not in halves:
            continue
        for other in plan.tracks:
            if other.channel == one.channel and other.net in cell["switching"] \
                    and abs(other.level - one.level) <= 1:
                assert other.right <= one.left or one.right <= other.left, (one, other)


def test_sized_comparator_wires_its_latch_in_one_channel():
    plan = planner.plan("cfd_comparator", sized())
    risers = {net for net, _, _, _ in plan.risers}
    for net in ("out", "qb", "s", "ob", "m", "n1", "n2"):
        assert net not in risers
        assert len({track.channel for track in plan.tracks if track.net == net}) == 1


def test_sized_comparator_stacks_its_gates():
    places = planner.placement(sized())
    for lower, upper in (("m16", "m15"), ("m19", "m17"), ("m20", "m18"), ("m24", "m22"),
                         ("m23", "m21")):
        assert places[lower]["x"] == places[upper]["x"]


def test_crossing_stubs_split_one_net_with_a_jog():
    # an NMOS under a PMOS with drain and gate nets swapped: each net must lie below the other
    devices = [device("mn", "sg13_hv_nmos", "x", "y", "vss", 2, 0.5, 1, "n"),
               device("mp", "sg13_hv_pmos", "y", "x", "vdd", 3, 0.5, 1, "p")]
    cell = {"ports": ["x", "y", "vdd", "vss"], "rows": ["n", "p"], "devices": devices}
    plan = planner.plan("crossed", cell)
    tracks = [track for track in plan.tracks if track.channel == 1 and track.net in "xy"]
    split = [net for net in "xy" if len([track for track in tracks if track.net == net]) == 2]
    assert len(split) == 1
    lower, upper = sorted((track for track in tracks if track.net == split[0]),
                          key=lambda track: track.y)
    assert upper.upper and not lower.upper
    jog = [x for net, x, y1, y2 in plan.risers if net == split[0]]
    assert len(jog) == 1
    assert lower.left <= jog[0] <= lower.right and upper.left <= jog[0] <= upper.right
    other = next(track for track in tracks if track.net != split[0])
    assert lower.y < other.y < upper.y


# rppd units

STAGE = ROOT / "tests" / "cases" / "rppd_stage.json"
LOADS = ["rd1", "r1a1", "r1b2", "r1a2", "r1b1", "rd2"]


def stage():
    return copy.deepcopy(checks.load_cells(STAGE)["rppd_stage"])


def entry(cell, name):
    return next(item for item in cell["devices"] if item["name"] == name)


def with_pmos(cell, rows):
    cell["devices"].append(device("mp", "sg13_hv_pmos", "outn", "outp", "vdd", 2, 0.5, 1, "pmos"))
    cell["rows"] = rows
    return cell


def test_stage_loads_interleave_as_mirrored_chains_with_a_dummy_at_each_end():
    cell = stage()
    assert order(cell, "loads") == LOADS
    places = planner.placement(cell)
    axis = (places["rd1"]["x"] + places["rd2"]["x"]) / 2
    for unit in "12":
        assert places[f"r1a{unit}"]["x"] + places[f"r1b{unit}"]["x"] == pytest.approx(2 * axis)
    xs = [places[name]["x"] for name in LOADS]
    pitch = (500 + drawing.RESISTOR_GAP) / 1000
    assert [round(second - first, 3) for first, second in zip(xs, xs[1:])] == [pitch] * 5


@pytest.mark.parametrize("count", [2, 4])
def test_series_units_of_either_side_mirror_each_other(count):
    cell = stage()
    cell["devices"] = [item for item in cell["devices"] if item["row"] != "loads"]
    template = {"model": "rppd", "kind": "resistor", "b": "vss", "w": 0.5, "l": 5.4,
                "row": "loads", "block": "loads", "match": "loads"}
    for side in "ab":
        for unit in range(1, count + 1):
            cell["devices"].append({**template, "name": f"r{side}{unit}", "p": f"{side}{unit}",
                                    "n": "vdd" if unit == 1 else f"{side}{unit - 1}",
                                    "group": f"r{side}", "side": side})
    for name in ("rd1", "rd2"):
        cell["devices"].append({**template, "name": name, "p": "vss", "n": "vss", "group": "dummy",
                                "side": "dummy"})
    cell["differential"] = []
    placed = order(cell, "loads")
    if count == 2:
        assert placed == ["rd1", "ra1", "rb2", "ra2", "rb1", "rd2"]
    else:
        assert placed == ["rd1", "ra1", "rb4", "ra2", "rb3", "ra3", "rb2", "ra4", "rb1", "rd2"]
    places = planner.placement(cell)
    axis = (places["rd1"]["x"] + places["rd2"]["x"]) / 2
    for unit in range(1, count + 1):
        assert places[f"ra{unit}"]["x"] + places[f"rb{unit}"]["x"] == pytest.approx(2 * axis)


def test_stage_pair_and_loads_share_the_axis():
    plan = planner.plan("rppd_stage", stage())
    for row in ("stage", "loads"):
        xs = [device.x for device in plan.devices if device.row == row]
        assert min(xs) + max(xs) == 2 * plan.axis


def test_unit_box_is_body_and_both_heads():
    plan = planner.plan("rppd_stage", stage())
    unit = next(device for device in plan.devices if device.name == "r1a1")
    box = unit.instance_box()
    assert (box[2] - box[0], box[3] - box[1]) == (500, 5400 + 2 * drawing.HEAD)
    assert (box[0] + box[2]) // 2 == unit.x and (box[1] + box[3]) // 2 == unit.y


def test_units_send_p_up_and_n_down():
    plan = planner.plan("rppd_stage", stage())
    rows = [row for row, _ in plan.rows]
    for unit in (device for device in plan.devices if device.resistor):
        index = rows.index(unit.row)
        for up, net, channel in ((True, unit.nets["p"], index + 1), (False, unit.nets["n"], index)):
            y = unit.head(up)
            stub = next(stub for stub in plan.stubs if stub[0] == unit.x and y in stub[1:])
            end = stub[2] if up else stub[1]
            track = next(track for track in plan.tracks
                         if track.net == net and track.channel == channel
                         and track.y == end + (-1 if up else 1) * drawing.VIA_REACH)
            assert unit.x in track.points


def test_link_nets_rise_in_mirror():
    plan = planner.plan("rppd_stage", stage())
    risers = {net: x for net, x, _, _ in plan.risers}
    assert risers["r1a_1"] + risers["r1b_1"] == 2 * plan.axis


def test_stage_gates_go_up_and_bias_gates_down():
    plan = planner.plan("rppd_stage", stage())
    for device in plan.devices:
        if device.row == "stage":
            assert device.gate_up
        if device.row == "nbias":
            assert not device.gate_up
    directions = {direction for _, _, direction in plan.gate_vias}
    assert directions == {"up", "down"}


def test_without_gates_up_the_stage_gates_go_down():
    cell = stage()
    del cell["gates_up"]
    plan = planner.plan("rppd_stage", cell)
    assert {direction for _, _, direction in plan.gate_vias} == {"down"}


def test_stage_script_draws_units_from_the_generator():
    script = tcl.render("rppd_stage", stage(), ROOT / "build" / "rppd_stage.gds")
    lines = [line.split() for line in script.splitlines() if "epitas::resistor" in line]
    assert [line[1] for line in lines] == ["rd1", "r1a1", "r1a2", "r1b1", "r1b2", "rd2"]
    assert all(line[4:] == ["0.500", "6.260", "0.500", "5.400"] for line in lines)


def test_stage_schematic_matches_its_sizing():
    lines = (ROOT / "tests" / "cases" / "rppd_stage.spice").read_text().splitlines()
    drawn = {}
    for line in lines:
        if line.startswith("x"):
            name, *fields = line.split()
            drawn[name[1:]] = fields
    cell = stage()
    assert next(line for line in lines if line.startswith(".subckt")).split()[2:] == cell["ports"]
    expected = {}
    for item in cell["devices"]:
        if item["model"] == "rppd":
            nets = [item["p"], item["n"], item["b"]]
            sizes = [f"w={item['w']:g}u", f"l={item['l']:g}u"]
        else:
            nets = [item["d"], item["g"], item["s"], item["b"]]
            sizes = [f"w={item['w']:g}u", f"l={item['l']:g}u", f"ng={item['ng']}"]
        expected[item["name"]] = nets + [item["model"]] + sizes
    assert drawn == expected


def test_resistor_row_under_an_nmos_row_stays_out_of_the_well():
    cell = with_pmos(stage(), ["nbias", "loads", "stage", "pmos"])
    plan = planner.plan("rppd_stage", cell)
    well = plan.wells[0]
    for device in plan.devices:
        if device.resistor:
            assert device.instance_box()[3] < well[1]


@pytest.mark.parametrize("change, message", [
    (lambda cell: entry(cell, "r1a1").pop("p"), "missing 'p'"),
    (lambda cell: entry(cell, "r1a1").pop("n"), "missing 'n'"),
    (lambda cell: entry(cell, "r1a1").update(d="outn"), "has p and n, not d"),
    (lambda cell: entry(cell, "r1a1").update(ng=1), "has p and n, not ng"),
    (lambda cell: entry(cell, "r1a1").update(b="vdd"), "bulk vdd must be vss"),
    (lambda cell: entry(cell, "r1a1").update(w=0.49), "w = 0.49 um is under 0.5 um"),
    (lambda cell: entry(cell, "r1a1").update(l=0.49), "l = 0.49 um is under 0.5 um"),
    (lambda cell: entry(cell, "r1a1").update(l=5.405), "off the 10 nm grid"),
    (lambda cell: entry(cell, "r1a1").update(w="wide"), "w must be a number"),
    (lambda cell: entry(cell, "r1a1").update(l=float("nan")), "l must be a number"),
    (lambda cell: entry(cell, "rd1").update(p="outn"), "dummy unit must have p and n on vss"),
    (lambda cell: entry(cell, "rd2").update(n="vdd"), "dummy unit must have p and n on vss"),
    (lambda cell: entry(cell, "rd1").update(l=5.0), "dummies differ in size"),
    (lambda cell: entry(cell, "rd2").update(w=0.6), "dummies differ in size"),
    (lambda cell: entry(cell, "r1a2").update(l=5.0), "differ in size"),
    (lambda cell: entry(cell, "r1b1").update(w=0.6), "differ in size"),
    (lambda cell: entry(cell, "r1a2").update(side="up"), "side 'up'"),
    (lambda cell: entry(cell, "r1a1").update(row="attic"), "not in rows"),
])
def test_broken_unit_fails(change, message):
    cell = stage()
    change(cell)
    with pytest.raises(LayoutError, match=message):
        planner.plan("rppd_stage", cell)


@pytest.mark.parametrize("key, value", [("w", 0.5), ("l", 0.5)])
def test_smallest_unit_passes(key, value):
    cell = stage()
    for name in LOADS:
        entry(cell, name)[key] = value
    assert planner.placement(cell)["r1a1"]["height"] > 0


@pytest.mark.parametrize("first", ["mos", "unit"])
def test_mixed_row_fails_in_either_order(first):
    cell = stage()
    bias = entry(cell, "mb")
    bias["row"] = "loads"
    cell["devices"].remove(bias)
    if first == "mos":
        cell["devices"].insert(0, bias)
        message = "row 'loads' mixes NMOS and rppd units"
    else:
        cell["devices"].append(bias)
        message = "row 'loads' mixes rppd units and NMOS"
    with pytest.raises(LayoutError, match=message):
        planner.plan("rppd_stage", cell)


@pytest.mark.parametrize("first", ["mos", "unit"])
def test_unit_in_a_pmos_row_fails(first):
    cell = with_pmos(stage(), ["nbias", "stage", "loads", "pmos"])
    unit = entry(cell, "r1a1")
    unit["row"] = "pmos"
    cell["devices"].remove(unit)
    if first == "mos":
        cell["devices"].append(unit)
        message = "mixes PMOS and rppd units"
    else:
        cell["devices"].insert(0, unit)
        message = "mixes rppd units and PMOS"
    with pytest.raises(LayoutError, match=message):
        planner.plan("rppd_stage", cell)


def test_resistor_row_above_the_pmos_fails():
    cell = with_pmos(stage(), ["nbias", "stage", "pmos", "loads"])
    with pytest.raises(LayoutError, match="must lie below the PMOS rows"):
        planner.plan("rppd_stage", cell)


def test_resistor_row_right_under_the_pmos_fails():
    cell = with_pmos(stage(), ["nbias", "stage", "loads", "pmos"])
    with pytest.raises(LayoutError, match="'loads' under the PMOS must hold NMOS"):
        planner.plan("rppd_stage", cell)


@pytest.mark.parametrize("rows, message", [
    (["pmos"], "gates_up names 'pmos', a row of PMOS"),
    (["loads"], "gates_up names 'loads', a row of rppd units"),
    (["attic"], "gates_up names 'attic', which is not in rows"),
    ("stage", "gates_up must be a list"),
])
def test_bad_gates_up_fails(rows, message):
    cell = with_pmos(stage(), ["nbias", "loads", "stage", "pmos"])
    cell["gates_up"] = rows
    with pytest.raises(LayoutError, match=message):
        planner.plan("rppd_stage", cell)


def test_port_on_a_link_net_is_labelled_and_a_stray_port_fails():
    cell = stage()
    cell["ports"].append("r1a_1")
    assert planner.plan("rppd_stage", cell).labels[-1][0] == "r1a_1"
    cell["ports"].append("nowhere")
    with pytest.raises(LayoutError, match="port nowhere reaches no device"):
        planner.plan("rppd_stage", cell)


# Vias on a track

@pytest.mark.parametrize("points, vias, bars", [
    ([1000, 1000 + drawing.VIA_PITCH], [1000, 1000 + drawing.VIA_PITCH], []),
    ([1000, 1000 + drawing.VIA_PITCH - 10], [1000], [(900, 1510)]),
    ([1000 + drawing.VIA_PITCH - 10, 1000], [1000 + drawing.VIA_PITCH - 10], [(900, 1510)]),
    ([5710, 6150, 5910], [5710, 6150], [(5610, 6250)]),
])
def test_close_stubs_share_a_via(points, vias, bars):
    assert routing._track_vias(points) == (vias, bars)


def test_stage_vias_keep_their_pitch():
    plan = planner.plan("rppd_stage", stage())
    assert plan.bars, "the stage has stubs of one net from both sides of a channel"
    for track in plan.tracks:
        xs = sorted({x for x, y in plan.track_vias if y == track.y
                     and track.left <= x <= track.right})
        assert all(second - first >= drawing.VIA_PITCH for first, second in zip(xs, xs[1:]))
        for x in track.points:
            if x not in xs:
                assert any(left < x < right and y == track.y and any(left < via < right for via in xs)
                           for left, right, y in plan.bars)


# The stage through Magic

def magic(script):
    assert shutil.which("magic"), "Magic is not on PATH"
    assert MAGICRC.is_file(), f"no Magic set-up of the kit at {MAGICRC}"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, env=environment, timeout=60)


@pytest.mark.magic
def test_magic_draws_the_stage_and_its_units_get_extblock(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set: it names the Python that has the klayout module"
    gds = tmp_path / "rppd_stage.gds"
    script = tmp_path / "rppd_stage.tcl"
    script.write_text(tcl.render("rppd_stage", stage(), gds))
    result = magic(script)
    assert result.returncode == 0, result.stderr[-2000:]
    added = subprocess.run([python, str(ROOT / "layout" / "extblock.py"), str(gds)],
                           capture_output=True, text=True)
    assert added.returncode == 0, added.stderr
    assert "EXTBlock added in 1 rppd cells" in added.stdout


@pytest.mark.magic
@pytest.mark.parametrize("height", [6.26 - 0.01, 6.26 + 0.01])
def test_magic_refuses_a_unit_of_another_size(tmp_path, height):
    script = tmp_path / "unit.tcl"
    script.write_text(f"source {tcl.LIBRARY}\n"
                      "epitas::start unit\n"
                      f"epitas::resistor r1 0 0 0.5 {height:.3f} 0.5 5.4\n"
                      "quit -noprompt\n")
    result = magic(script)
    assert result.returncode != 0
    assert "device r1: drawn box" in result.stderr



# A cell of PMOS only

FOLLOWER = ROOT / "tests" / "cases" / "pmos_follower.json"


def follower(rows=1):
    cell = copy.deepcopy(checks.load_cells(FOLLOWER)["pmos_follower"])
    if rows == 2:
        entry(cell, "mb")["row"] = "bias"
        cell["rows"] = ["pmos", "bias"]
    return cell


@pytest.mark.parametrize("rows", [1, 2])
def test_pmos_only_cell_sits_in_one_well_inside_both_rings(rows):
    plan = planner.plan("pmos_follower", follower(rows))
    (_, *ring), (_, *nring) = plan.rings
    [well] = plan.wells
    gaps = (well[0] - ring[0], well[1] - ring[1], ring[2] - well[2], ring[3] - well[3])
    assert min(gaps) >= drawing.RING + drawing.WELL_TO_TAP, gaps
    assert (nring[0] - well[0], nring[1] - well[1], well[2] - nring[2], well[3] - nring[3]) == \
        (drawing.WELL_TO_TAP,) * 4
    inside = drawing.RING + drawing.DEVICE_TO_RING
    for device in plan.devices:
        left, bottom, right, top = device.diffusion()
        assert nring[0] + inside <= left and right <= nring[2] - inside
        assert nring[1] + inside <= bottom and top <= nring[3] - inside
        # no NMOS row to face, so no row turns
        assert not device.gate_up and not device.columns_down


@pytest.mark.parametrize("rows", [1, 2])
def test_pmos_only_cell_ties_vdd_to_the_n_ring_and_vss_to_the_p_ring(rows):
    plan = planner.plan("pmos_follower", follower(rows))
    half = drawing.RING // 2
    for net, (_, x1, y1, x2, y2) in zip(("vss", "vdd"), plan.rings):
        tracks = [track for track in plan.tracks if track.net == net]
        assert tracks, f"no {net} track"
        for track in tracks:
            assert y1 + half <= track.y <= y2 - half
            assert (x1 + half, track.y) in plan.stacks or (x2 - half, track.y) in plan.stacks
        label = next(label for label in plan.labels if label[0] == net)
        assert label[2] == "m1" and label[3][1] == y1 and label[3][3] == y1 + drawing.RING


def test_tall_pmos_only_cell_gets_n_tap_strips_across_the_n_ring():
    plan = planner.plan("tall", wide_rows(follower(), 3, model="sg13_hv_pmos"))
    nring = plan.rings[1]
    assert plan.strips, "no tap strip in a cell of three wide rows"
    for kind, x1, y1, x2, y2 in plan.strips:
        assert (kind, x1, x2) == ("n", nring[1], nring[3])
        for device in plan.devices:
            assert y2 < device.y - device.below or device.y + device.above < y1


def test_narrow_pmos_only_cell_gets_no_tap_strip_however_tall():
    plan = planner.plan("narrow", wide_rows(follower(), 8, per_row=2, model="sg13_hv_pmos"))
    assert plan.strips == []


def test_follower_with_its_bulk_on_its_source_gets_its_own_well():
    cell = follower(rows=2)
    entry(cell, "mf")["b"] = "out"
    plan = planner.plan("pmos_follower", cell)
    assert [well[4] for well in plan.wells] == ["out", "vdd"]
    assert [ring[0] for ring in plan.rings] == ["p", "n", "n"]


def test_follower_with_its_bulk_on_its_source_in_the_row_of_its_load_fails():
    cell = follower()
    entry(cell, "mf")["b"] = "out"
    with pytest.raises(LayoutError, match="row 'pmos' mixes bulk nets out and vdd"):
        planner.plan("pmos_follower", cell)


@pytest.mark.magic
def test_magic_draws_the_pmos_only_cell(tmp_path):
    gds = tmp_path / "pmos_follower.gds"
    script = tmp_path / "pmos_follower.tcl"
    script.write_text(tcl.render("pmos_follower", follower(), gds))
    result = magic(script)
    assert result.returncode == 0, result.stderr[-2000:]
    assert gds.exists() and b"pmos_follower" in gds.read_bytes()


# A follower in its own n-well

WELL_CASE = ROOT / "tests" / "cases" / "follower_well.json"
ORDERS = [["source", "follower"], ["follower", "source"]]


def follower_well(rows=None):
    cell = copy.deepcopy(checks.load_cells(WELL_CASE)["cfd_follower"])
    if rows:
        cell["rows"] = rows
    return cell


def n_ring(plan, net):
    """The n+ ring of the well on net. The n+ rings follow the p+ ring in the order of the wells."""
    nets = [well[4] for well in plan.wells]
    assert nets.count(net) == 1, nets
    return plan.rings[1 + nets.index(net)]


@pytest.mark.parametrize("rows", ORDERS)
def test_follower_well_lies_apart_from_the_vdd_well(rows):
    plan = planner.plan("cfd_follower", follower_well(rows))
    assert sorted(well[4] for well in plan.wells) == ["out", "vdd"]
    lower, upper = sorted(plan.wells, key=lambda well: well[1])
    assert upper[1] - lower[3] >= drawing.WELL_SPACE

    # a p+ strip across the cell between them, clear of both
    [strip] = plan.strips
    ring = plan.rings[0]
    assert (strip[0], strip[1], strip[3]) == ("p", ring[1], ring[3])
    assert strip[2] - lower[3] >= drawing.WELL_TO_TAP and upper[1] - strip[4] >= drawing.WELL_TO_TAP


def test_wells_keep_the_rule_spacing_when_the_strip_would_allow_less(monkeypatch):
    monkeypatch.setattr(wells, "WELL_TO_TAP", 300)
    plan = planner.plan("cfd_follower", follower_well())
    lower, upper = sorted(plan.wells, key=lambda well: well[1])
    assert upper[1] - lower[3] == drawing.WELL_SPACE


@pytest.mark.parametrize("rows", ORDERS)
def test_every_device_sits_inside_the_ring_of_its_bulk(rows):
    plan = planner.plan("cfd_follower", follower_well(rows))
    inside = drawing.RING + drawing.DEVICE_TO_RING
    for device in plan.devices:
        _, x1, y1, x2, y2 = n_ring(plan, device.nets["b"])
        left, bottom, right, top = device.diffusion()
        assert x1 + inside <= left and right <= x2 - inside
        assert y1 + inside <= bottom and top <= y2 - inside


@pytest.mark.parametrize("rows", ORDERS)
def test_each_n_ring_ties_to_its_own_net_only(rows):
    plan = planner.plan("cfd_follower", follower_well(rows))
    half = drawing.RING // 2
    for net in ("out", "vdd"):
        _, x1, y1, x2, y2 = n_ring(plan, net)
        ties = [(x, y) for x, y in plan.stacks if x in (x1 + half, x2 - half) and y1 <= y <= y2]
        assert ties, f"nothing ties the {net} ring"
        for x, y in ties:
            assert y1 + half <= y <= y2 - half
            tracks = {track.net for track in plan.tracks
                      if track.y == y and track.left <= x <= track.right}
            assert tracks == {net}, (net, x, y)


@pytest.mark.parametrize("rows", ORDERS)
def test_out_runs_on_its_own_riser_and_vdd_on_the_ring(rows):
    plan = planner.plan("cfd_follower", follower_well(rows))
    risers = [net for net, _, _, _ in plan.risers]
    assert risers.count("out") == 1 and "vdd" not in risers
    labels = {net: layer for net, _, layer, _ in plan.labels}
    assert labels == {"in": "m3", "out": "m3", "ibias": "m3", "vdd": "m1", "vss": "m1"}
    box = next(box for net, _, _, box in plan.labels if net == "vdd")
    ring = n_ring(plan, "vdd")
    assert (box[1], box[3]) == (ring[2], ring[2] + drawing.RING)


def test_mirror_copies_nest_around_the_diode():
    cell = follower_well()
    assert order(cell, "source") == ["md1", "ms5", "ms3", "ms1", "mb", "ms2", "ms4", "ms6", "md2"]
    assert order(cell, "follower") == ["md3", "mf", "md4"]
    places = planner.placement(cell)
    for first, second in (("ms1", "ms2"), ("ms3", "ms4"), ("ms5", "ms6"), ("md1", "md2")):
        assert places[first]["x"] + places[second]["x"] == pytest.approx(2 * places["mb"]["x"])
    assert places["mf"]["x"] == places["mb"]["x"]


def test_well_net_on_a_port_alone_is_labelled_on_its_ring():
    cell = follower_well()
    for item in cell["devices"]:
        if item["row"] == "follower":
            item["b"] = "nwell"
    cell["ports"].append("nwell")
    plan = planner.plan("cfd_follower", cell)
    label = next(label for label in plan.labels if label[0] == "nwell")
    ring = n_ring(plan, "nwell")
    assert label[2] == "m1" and (label[3][1], label[3][3]) == (ring[2], ring[2] + drawing.RING)


def test_well_net_inside_the_cell_needs_no_port():
    cell = follower_well()
    cell["ports"].remove("out")
    assert [well[4] for well in planner.plan("cfd_follower", cell).wells] == ["vdd", "out"]


@pytest.mark.parametrize("first, second", [("out", "vdd"), ("vdd", "out")])
def test_pmos_row_of_two_bulk_nets_fails(first, second):
    cell = follower_well()
    for item in cell["devices"]:
        if item["row"] == "follower":
            item["b"] = first
    entry(cell, "md4")["b"] = second
    with pytest.raises(LayoutError, match=f"row 'follower' mixes bulk nets {first} and {second}"):
        planner.plan("cfd_follower", cell)


@pytest.mark.parametrize("bulk, message", [
    ("nowhere", "bulk nowhere of row 'follower' is neither a port nor a net of a device"),
    (None, "bulk None of row 'follower' is neither a port nor a net of a device"),
    ("vss", "bulk vss would put its n-well on the substrate"),
])
def test_bad_well_net_fails(bulk, message):
    cell = follower_well()
    for item in cell["devices"]:
        if item["row"] == "follower":
            item["b"] = bulk
    with pytest.raises(LayoutError, match=message):
        planner.plan("cfd_follower", cell)


def test_follower_without_a_bulk_fails():
    cell = follower_well()
    del entry(cell, "mf")["b"]
    with pytest.raises(LayoutError, match="device mf: missing 'b'"):
        planner.plan("cfd_follower", cell)


def test_well_net_out_of_reach_of_its_ring_fails():
    devices = [device("mn0", "sg13_hv_nmos", "nb", "x", "vss", 2, 0.5, 1, "n0"),
               device("mn1", "sg13_hv_nmos", "x", "x", "vss", 2, 0.5, 1, "n1"),
               device("mp", "sg13_hv_pmos", "x", "x", "vdd", 2, 0.5, 1, "p")]
    devices[2]["b"] = "nb"
    cell = {"ports": ["x", "vdd", "vss"], "rows": ["n0", "n1", "p"], "devices": devices}
    with pytest.raises(LayoutError, match="nb reaches no channel inside its n-well ring"):
        planner.plan("sunk", cell)
    devices[2]["s"] = "nb"
    cell["ports"].remove("vdd")
    plan = planner.plan("sunk", cell)
    assert [well[4] for well in plan.wells] == ["nb"]
    assert "nb" in [net for net, _, _, _ in plan.risers]


# Digests of the plans of these cells before a well could sit on a signal net. A change here
# moves a cell that is drawn already.
PLANS = {"comparator": "c5909455f8850e1a", "stage": "bdd5add609dbd824",
         "follower": "8618a208ef310c6e", "follower2": "7807181e350bdcff",
         "stage_pmos": "be6d6e866a3cd785", "tall": "ed95f2f53aafe884",
         "wide": "544d7c12df155afd"}


def plan_digest(plan):
    parts = [
        [(item.name, item.x, item.y, item.orient, item.gate_up, item.columns_down)
         for item in plan.devices],
        [(track.net, track.y, track.left, track.right, track.channel, track.level, track.upper,
          sorted(track.points)) for track in plan.tracks],
        plan.stubs, plan.gate_vias, plan.track_vias, plan.bars, plan.riser_vias, plan.risers,
        plan.stacks, plan.strips, plan.rings, [tuple(well[:4]) for well in plan.wells],
        plan.labels, plan.box]
    return hashlib.sha256(repr(parts).encode()).hexdigest()[:16]


@pytest.mark.parametrize("name", PLANS)
def test_cells_of_one_well_plan_as_before(name):
    cells = {"comparator": comparator, "stage": stage, "follower": follower,
             "follower2": lambda: follower(2),
             "stage_pmos": lambda: with_pmos(stage(), ["nbias", "loads", "stage", "pmos"]),
             "tall": lambda: wide_rows(follower(), 3, model="sg13_hv_pmos"),
             "wide": lambda: wide_rows(comparator(), 5)}
    assert plan_digest(planner.plan(name, cells[name]())) == PLANS[name]


@pytest.mark.magic
@pytest.mark.parametrize("rows", ORDERS)
def test_magic_draws_the_follower_in_two_wells(tmp_path, rows):
    gds = tmp_path / "cfd_follower.gds"
    script = tmp_path / "cfd_follower.tcl"
    script.write_text(tcl.render("cfd_follower", follower_well(rows), gds))
    result = magic(script)
    assert result.returncode == 0, result.stderr[-2000:]
    assert gds.exists() and b"cfd_follower" in gds.read_bytes()


# A pair whose one half also runs to a wide device at the side

@pytest.mark.xfail(strict=True, reason="listed miss under epitas:cell:cfd_arming: the mirrored "
                   "span of the other half runs out through the p+ ring")
def test_mirrored_span_stays_inside_the_ring():
    devices = [unit("d1", "vss", "vss", "vss", "dummy", match="pair"),
               unit("ma", "outp", "inp", "t", "a", match="pair"),
               unit("mb", "outn", "inn", "t", "b", match="pair"),
               unit("d2", "vss", "vss", "vss", "dummy", match="pair"),
               unit("mt", "t", "bias", "vss", None, match=None, w=16, ng=4),
               unit("mx", "outn", "bias", "vss", None, match=None)]
    cell = group_cell(devices)
    cell["ports"] = ["inp", "inn", "outp", "outn", "bias", "vss"]
    cell["differential"] = [["outp", "outn"]]
    cell["switching"] = []
    plan = planner.plan("pair_row", cell)
    inside = (plan.box[0] + drawing.RING, plan.box[2] - drawing.RING)
    for track in plan.tracks:
        if track.net != "vss":
            assert inside[0] <= track.left and track.right <= inside[1], track
