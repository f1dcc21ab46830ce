"""Layout of a cell of cells: placement, jumpers, risers and ports."""

import copy
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from epitas.layout import compose, planner
from epitas.layout.checks import LayoutError
from epitas.layout.routing import Track

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "cfd.json"


@pytest.fixture(scope="module")
def cells():
    if not SIZING.exists():
        pytest.fail(f"{SIZING} is missing: run make size first")
    return json.loads(SIZING.read_text())["cells"]


@pytest.fixture(scope="module")
def zcd(cells):
    return compose.compose("cfd_zcd", cells["cfd_zcd"], cells)


def length(composition, net):
    wires = sum(jumper.right - jumper.left for jumper in composition.jumpers if jumper.net == net)
    return wires + sum(high - low for name, _, low, high in composition.risers if name == net)


def test_cells_stack_with_rings_abutting(cells, zcd):
    amplifier = planner.plan("cfd_diffamp", cells["cfd_diffamp"])
    assert [item[0] for item in zcd.instances] == ["cfd_diffamp", "cfd_comparator"]
    assert zcd.instances[1][2] == amplifier.height
    assert zcd.height == amplifier.height + planner.plan(
        "cfd_comparator", cells["cfd_comparator"]).height


def test_shared_nets_rise_and_ports_are_labelled_once(zcd):
    assert sorted(net for net, *_ in zcd.risers) == ["dn", "dp", "vdd"]
    assert [label[0] for label in zcd.labels] == zcd.ports
    assert [label[1] for label in zcd.labels] == list(range(1, len(zcd.ports) + 1))


def test_difference_nets_are_wired_alike(zcd):
    assert length(zcd, "dp") == length(zcd, "dn")


def test_jumpers_of_different_nets_keep_apart(zcd):
    for one in zcd.jumpers:
        for other in zcd.jumpers:
            if one.net != other.net and one.left < other.right and other.left < one.right:
                assert abs(one.y - other.y) >= compose.TRACK + compose.SPACE


# Made-up plans, to block the way out

def plan(name, tracks, labels, width=10000):
    return SimpleNamespace(name=name, tracks=tracks, labels=labels, ports=[l[0] for l in labels],
                           box=(0, 0, width, 8000), height=8000, width=width)


def made_up(monkeypatch, tracks):
    labels = [("a", 1, "m3", (4000, 2850, 4300, 3150)), ("vss", 2, "m1", (0, 0, 1200, 600))]
    fake = plan("cell_a", tracks, labels)
    monkeypatch.setattr(compose.planner, "plan", lambda name, cell: fake)
    cells = {"cell_a": {"ports": ["a", "vss"], "devices": []}}
    cell = {"ports": ["a", "vss"],
            "instances": [{"name": "x1", "cell": "cell_a", "nets": ["a", "vss"]}]}
    return compose.compose("top", cell, cells)


def test_port_leaves_on_the_left_when_clear(monkeypatch):
    result = made_up(monkeypatch, [Track("a", 3000, left=4000, right=6000)])
    assert result.jumpers[0].left < 0 and result.labels[0][3][0] < 0


def test_port_blocked_on_the_left_leaves_on_the_right(monkeypatch):
    result = made_up(monkeypatch, [Track("a", 3000, left=4000, right=6000),
                                   Track("b", 3000 + compose.TRACK + compose.SPACE - 10,
                                         left=1000, right=3000)])
    assert result.jumpers[0].right > 10000 and result.labels[0][3][0] > 10000


def test_neighbour_just_clear_leaves_the_left_open(monkeypatch):
    result = made_up(monkeypatch, [Track("a", 3000, left=4000, right=6000),
                                   Track("b", 3000 + compose.TRACK + compose.SPACE,
                                         left=1000, right=3000)])
    assert result.jumpers[0].left < 0


def test_port_blocked_on_both_sides_fails(monkeypatch):
    with pytest.raises(LayoutError, match="jumper of a at y 3.00 um would meet the c track"):
        made_up(monkeypatch, [Track("a", 3000, left=4000, right=6000),
                              Track("b", 3000, left=1000, right=3000),
                              Track("c", 3000, left=7000, right=9000)])


def test_port_without_a_track_fails(monkeypatch):
    with pytest.raises(LayoutError, match="port a has no metal3 track"):
        made_up(monkeypatch, [Track("a", 3600, left=4000, right=6000)])


# Instances that do not fit

@pytest.mark.parametrize("change, message", [
    (lambda cell: cell["instances"][0].update(cell="nokit_cell"), "which is not sized"),
    (lambda cell: cell["instances"][0]["nets"].pop(), "joins 6 nets to the 7 ports"),
    (lambda cell: cell["ports"].append("spare"), "port spare reaches no instance"),
    (lambda cell: cell.update(instances=[]), "needs ports and instances"),
])
def test_bad_instances_fail(cells, change, message):
    cell = copy.deepcopy(cells["cfd_zcd"])
    change(cell)
    with pytest.raises(LayoutError, match=message):
        compose.check_instances("cfd_zcd", cell, cells)


def test_cell_of_cells_inside_another_fails(cells):
    others = {**cells, "inner": {"ports": ["a"], "instances": []}}
    cell = {"ports": ["a"], "instances": [{"name": "x1", "cell": "inner", "nets": ["a"]}]}
    with pytest.raises(LayoutError, match="itself a cell of cells"):
        compose.check_instances("top", cell, others)
