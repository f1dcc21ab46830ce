"""Table predictions of every sized device against ngspice op at the sizing corner."""

import copy
import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from epitas import operating_point as op
from epitas import spec as specification
from epitas.checks import prediction_misses
from epitas.gmid import Table
from epitas.sizing.common import copy_width, diode_vgs
from epitas.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "cfd.json"
CASES = Path(__file__).resolve().parent / "cases"
TOLERANCE = 0.15
COMPARED = ("gm", "gds", "sid")

# The comparator's op is taken released, with the latch set and the hold steered to vdd. Its
# logic devices are then off or fully on with VDS below the tables' first point, and the hold's
# switch to pb has its VGS far below zero, so their predictions are marked outside the table on
# this axis. Listed under epitas:test:operating_point.
AT_REST = {("cfd_comparator", name): "vds" for name in
           ("m16", "m17", "m18", "m21", "m23", "m24")}
AT_REST[("cfd_comparator", "mhs")] = "vgs"
# The start-up latch once flipped: md fully on and mc in triode, both with no current
AT_REST[("cfd_bias", "md")] = "vds"
AT_REST[("cfd_bias", "mc")] = "vds"
# The pulse shaper at rest with in low: every device that is on has no VDS, and the load gates
# have drain and source on vss
AT_REST.update({("cfd_pulse_shaper", name): "vds" for name in
                ("ml1", "ml2", "ml3", "ml4", "ml5", "mn2", "mn4", "mnb", "mno", "mp1", "mp3",
                 "mp5", "mpa", "mpb")})

def sized_cells():
    """The sized cells that hold transistors; the passive cells have no operating point."""
    if not SIZING.exists():
        pytest.fail(f"{SIZING} is missing: run make size first")
    return {name: cell for name, cell in json.loads(SIZING.read_text())["cells"].items()
            if any(op.mos(item) for item in cell.get("devices", []))}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    result = {}
    for name, cell in sized_cells().items():
        corner = op.corner_of(spec, name, cell)
        _, result[name] = op.simulate(name, cell, corner, tmp_path_factory.mktemp(name))
    return result


@pytest.fixture(scope="module")
def tables():
    return {kind: Table.load(ROOT / "build", kind, "tt") for kind in ("nmos", "pmos")}


def device_cases():
    cells = sized_cells() if SIZING.exists() else {}
    cases = []
    for name, cell in cells.items():
        for item in cell["devices"]:
            if op.tied(item) or not op.mos(item):
                continue
            cases.append(pytest.param(name, item, id=f"{name}-{item['name']}"))
    return cases or [pytest.param(None, None, id="no-sizing")]


# Sized cells

@pytest.mark.parametrize("name, item", device_cases())
def test_prediction_within_tolerance(name, item, simulated):
    assert item is not None, f"{SIZING} holds no devices"
    prediction = item["prediction"]
    assert prediction is not None, f"{name} {item['name']}: no prediction"
    listed = AT_REST.get((name, item["name"]))
    if "outside" in prediction:
        mark = prediction["outside"]
        assert not op.analog(item), f"{name} {item['name']}: analog device marked: {mark['reason']}"
        assert mark["axis"] == listed, (f"{name} {item['name']}: marked outside the table "
                                        f"({mark['reason']}), listed for {listed}")
        pytest.xfail(f"at rest, {mark['reason']}")
    assert listed is None, f"{name} {item['name']}: listed outside the table on {listed} but predicted"
    misses = prediction_misses(prediction, simulated[name][item["name"]], COMPARED, TOLERANCE)
    assert not misses, f"{name} {item['name']}: " + ", ".join(
        f"{quantity} off by {error:.0%}" for quantity, error in misses.items())


def test_only_tied_devices_go_unpredicted():
    for name, cell in sized_cells().items():
        for item in cell["devices"]:
            unpredicted = op.tied(item) or not op.mos(item)
            assert (item["prediction"] is None) == unpredicted, f"{name} {item['name']}"


def test_deck_biases_the_listed_ports():
    cell = sized_cells()["cfd_comparator"]
    corner = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27.0}
    text = op.deck("cfd_comparator", cell, corner).splitlines()
    for line in ("vvdd vdd 0 3.3", "vvss vss 0 0", "vrst rst 0 0", "vinp inp 0 2.8",
                 "vinn inn 0 2.8", "iibias 0 ibias 20u",
                 "xdut inp inn rst ibias out vdd vss cfd_comparator"):
        assert line in text
    assert not [line for line in text if line.startswith(("vout", "iout"))]


# Reading op output

def mirror():
    return json.loads((CASES / "mirror.json").read_text())


def mirror_output():
    return (CASES / "mirror_op.txt").read_text()


def test_read_takes_every_voltage_and_device_value():
    voltages, devices = op.read(mirror_output(), mirror(), "mirror")
    assert voltages == {"ref": pytest.approx(0.92502606083), "vss": 0.0, "out": 1.5}
    assert devices["m2"]["ids"] == pytest.approx(4.1480597124e-05)
    assert set(devices["m1"]) == set(op.QUANTITIES)


@pytest.mark.parametrize("line", ["@n.xdut.xm2.nsg13_hv_nmos[sid]", "v(ref)"])
def test_read_missing_value_fails(line):
    text = "\n".join(row for row in mirror_output().splitlines() if not row.startswith(line))
    with pytest.raises(SpiceError, match=rf"{re.escape(line)}: missing"):
        op.read(text, mirror(), "mirror")


def test_read_garbled_line_fails():
    text = mirror_output().replace("[gds] = 2.3333584807e-06", "[gds] = 2.33335x4807e-06")
    with pytest.raises(SpiceError, match=r"xm2.*gds.*unparsed line"):
        op.read(text, mirror(), "mirror")


# Bias data of a sizing module

@pytest.mark.parametrize("ports, message", [
    ({"vdd": {"v": 3.3}}, "vdd, which is not a port"),
    ({"ref": {"v": 1.0, "ua": 20.0}}, "must be"),
    ({"ref": {"ma": 1.0}}, "must be"),
    ({"ref": {"v": "high"}}, "not a number"),
    ({"ref": {"v": float("nan")}}, "not a number"),
])
def test_bad_bias_data_fails(ports, message):
    cell = mirror()
    cell["operating_point"]["ports"] = ports
    with pytest.raises(op.OperatingPointError, match=message):
        op.sources("mirror", cell)


def test_missing_bias_data_fails():
    cell = mirror()
    del cell["operating_point"]
    with pytest.raises(op.OperatingPointError, match="no operating_point"):
        op.sources("mirror", cell)


def test_unknown_corner_fails():
    spec = SimpleNamespace(corners=[{"name": "tt"}], limits_path="signoff/cfd.limits.toml")
    cell = mirror()
    cell["operating_point"]["corner"] = "nokit"
    with pytest.raises(op.OperatingPointError, match="'nokit' is not a corner"):
        op.corner_of(spec, "mirror", cell)


# Table edges

def device(current_ua=None):
    return {"name": "m1", "kind": "nmos", "w": 4.0, "l": 1.0, "ng": 1, "current_ua": current_ua}


def edge_point(table, axis, side, offset):
    """VGS, VDS and VSB with one axis at offset past (positive) or inside its edge."""
    point = {"vgs": 1.0, "vds": 1.0, "vsb": 0.0}
    values = table.axes[axis]
    point[axis] = values[0] - offset if side == "below" else values[-1] + offset
    return point["vgs"], point["vds"], point["vsb"]


@pytest.mark.parametrize("axis", ["vgs", "vds"])
@pytest.mark.parametrize("side", ["below", "above"])
def test_logic_device_just_past_the_edge_is_marked(tables, axis, side):
    table = tables["nmos"]
    point = edge_point(table, axis, side, 1e-3)
    prediction = op.predict_device("cell", table, device(), *point)
    mark = prediction["outside"]
    assert mark["axis"] == axis and mark["value"] == pytest.approx(point[("vgs", "vds").index(axis)])
    assert (mark["low"], mark["high"]) == (table.axes[axis][0], table.axes[axis][-1])
    assert f"{axis} = " in mark["reason"] and side in mark["reason"]
    assert not set(prediction) & set(op.QUANTITIES)


@pytest.mark.parametrize("axis", ["vgs", "vds"])
@pytest.mark.parametrize("side", ["below", "above"])
def test_analog_device_just_past_the_edge_fails(tables, axis, side):
    table = tables["nmos"]
    with pytest.raises(op.OperatingPointError, match=rf"cell: m1 \(designed for 20.0 uA\).*{axis} = "):
        op.predict_device("cell", table, device(20.0), *edge_point(table, axis, side, 1e-3))


@pytest.mark.parametrize("current_ua", [None, 20.0])
@pytest.mark.parametrize("axis", ["vgs", "vds"])
@pytest.mark.parametrize("side", ["below", "above"])
def test_just_inside_the_edge_is_predicted(tables, current_ua, axis, side):
    table = tables["nmos"]
    prediction = op.predict_device("cell", table, device(current_ua),
                                   *edge_point(table, axis, side, -1e-3))
    assert "outside" not in prediction
    assert all(prediction[quantity] > 0 for quantity in op.QUANTITIES)


def test_analog_device_with_its_current_past_the_table_fails(tables):
    table = tables["nmos"]
    with pytest.raises(op.OperatingPointError, match="cell: m1: .*outside the table"):
        op.predict_device("cell", table, device(20.0), 1.0, 1.0, 0.0, current=1.0)


# Bias solve

def test_bias_solve_meets_the_injected_current(tables):
    cell = mirror()
    voltages, _ = op.read(mirror_output(), cell, "mirror")
    start = dict(voltages, ref=0.7)
    solved = op.solve_bias("mirror", cell, tables, start)
    assert set(solved) == set(voltages) and solved["out"] == 1.5
    first = cell["devices"][0]
    carried = op.lookup(tables["nmos"], first, "ids", *op.terminal_voltages(first, solved))
    assert carried == pytest.approx(20e-6, rel=1e-6)


def test_mirror_predictions_within_tolerance(tables):
    cell = mirror()
    voltages, simulated = op.read(mirror_output(), cell, "mirror")
    op.predict("mirror", cell, tables, voltages)
    for item in cell["devices"]:
        assert not prediction_misses(item["prediction"], simulated[item["name"]], COMPARED, TOLERANCE)


def test_device_without_a_current_on_an_analog_net_fails(tables):
    cell = mirror()
    logic = copy.deepcopy(cell["devices"][1])
    logic.update(name="m3", d="ref", current_ua=None)
    cell["devices"].append(logic)
    voltages, _ = op.read(mirror_output(), mirror(), "mirror")
    with pytest.raises(op.OperatingPointError, match="m3 has its d on the analog net ref"):
        op.solve_bias("mirror", cell, tables, voltages)


def test_bias_solve_past_the_table_fails(tables):
    cell = mirror()
    cell["operating_point"]["ports"]["ref"] = {"ua": 1e6}
    voltages, _ = op.read(mirror_output(), cell, "mirror")
    with pytest.raises(op.OperatingPointError, match="m1 .*leaves the nmos table in the bias solve"):
        op.solve_bias("mirror", cell, tables, voltages)


# rppd loads in the bias solve

def fed_by_a_resistor(ohms):
    """The mirror with its reference fed from out (held at 1.5 V) through one rppd unit."""
    cell = mirror()
    del cell["operating_point"]["ports"]["ref"]
    cell["devices"].append({"name": "r1", "model": "rppd", "kind": "resistor", "p": "out",
                            "n": "ref", "b": "vss", "w": 0.5, "l": 10.0, "block": "mirror",
                            "group": "r1", "current_ua": None, "r_ohm": ohms})
    return cell


def test_resistor_current_enters_the_bias_solve(tables):
    voltages, _ = op.read(mirror_output(), mirror(), "mirror")
    first = mirror()["devices"][0]
    diode = op.lookup(tables["nmos"], first, "ids", *op.terminal_voltages(first, voltages))
    ohms = (1.5 - voltages["ref"]) / diode
    solved = op.solve_bias("mirror", fed_by_a_resistor(ohms), tables, dict(voltages, ref=0.7))
    assert solved["ref"] == pytest.approx(voltages["ref"], abs=1e-6)

    # twice the resistance gives less current, so the diode settles lower
    lower = op.solve_bias("mirror", fed_by_a_resistor(2 * ohms), tables, dict(voltages, ref=0.7))
    assert lower["ref"] < voltages["ref"] - 0.01


@pytest.mark.parametrize("ohms", [None, 0, -1.0, True, "10k"])
def test_resistor_without_a_resistance_fails(tables, ohms):
    voltages, _ = op.read(mirror_output(), mirror(), "mirror")
    with pytest.raises(op.OperatingPointError, match="resistor r1 has no resistance"):
        op.solve_bias("mirror", fed_by_a_resistor(ohms), tables, voltages)


def test_resistors_are_read_without_probes():
    cell = fed_by_a_resistor(30e3)
    assert not op.mos(cell["devices"][2]) and not op.tied(cell["devices"][2])
    voltages, devices = op.read(mirror_output(), cell, "mirror")
    assert set(voltages) == {"ref", "out", "vss"} and set(devices) == {"m1", "m2"}



def test_idle_device_on_an_analog_net_is_left_out_of_the_solve(tables):
    cell = mirror()
    start = copy.deepcopy(cell["devices"][1])
    start.update(name="m3", d="ref", current_ua=None, idle=True)
    cell["devices"].append(start)
    voltages, _ = op.read(mirror_output(), mirror(), "mirror")
    assert op.solve_bias("mirror", cell, tables, voltages) == op.solve_bias(
        "mirror", mirror(), tables, voltages)


def test_capacitor_on_an_analog_net_carries_no_current_in_the_solve(tables):
    cell = mirror()
    cell["devices"].append({"name": "c1", "model": "cap_cmim", "kind": "capacitor", "p": "ref",
                            "n": "vss", "w": 10.0, "l": 10.0, "block": "mirror", "group": "c1",
                            "current_ua": None})
    voltages, _ = op.read(mirror_output(), mirror(), "mirror")
    assert op.solve_bias("mirror", cell, tables, voltages) == op.solve_bias(
        "mirror", mirror(), tables, voltages)

# Designed currents

def test_designed_currents_within_tolerance(simulated):
    for name, cell in sized_cells().items():
        misses = op.current_misses(name, cell, simulated[name])
        assert not misses, f"{name}: " + ", ".join(
            f"{device} off by {error:.1%}" for device, error in misses.items())


def with_copy_current(ids):
    """The mirror's op output with m2 (designed for 40 uA) carrying ids (A)."""
    return mirror_output().replace("xm2.nsg13_hv_nmos[ids] = 4.1480597124e-05",
                                   f"xm2.nsg13_hv_nmos[ids] = {ids:.10e}")


def test_mirror_within_tolerance():
    cell = mirror()
    _, devices = op.read(mirror_output(), cell, "mirror")
    assert op.current_misses("mirror", cell, devices) == {}


@pytest.mark.parametrize("factor", [0.9501, 1.0499])
def test_current_just_inside_the_tolerance_passes(factor):
    cell = mirror()
    _, devices = op.read(with_copy_current(40e-6 * factor), cell, "mirror")
    assert op.current_misses("mirror", cell, devices) == {}
    op.check_currents("mirror", cell, devices)


@pytest.mark.parametrize("factor", [0.9499, 1.0501])
def test_current_just_past_the_tolerance_fails(factor):
    cell = mirror()
    _, devices = op.read(with_copy_current(40e-6 * factor), cell, "mirror")
    assert op.current_misses("mirror", cell, devices) == {"m2": pytest.approx(0.0501, rel=1e-6)}
    with pytest.raises(op.OperatingPointError, match=r"more than 5%: m2 5.0%"):
        op.check_currents("mirror", cell, devices)


def test_current_in_the_wrong_direction_fails():
    cell = mirror()
    _, devices = op.read(with_copy_current(-40e-6), cell, "mirror")
    assert op.current_misses("mirror", cell, devices) == {"m2": 2.0}


@pytest.mark.parametrize("devices", [
    {"m1": {"ids": 20e-6}},
    {"m1": {"ids": 20e-6}, "m2": {}},
    {"m1": {"ids": 20e-6}, "m2": {"ids": "41u"}},
    {"m1": {"ids": 20e-6}, "m2": None},
])
def test_missing_or_garbled_simulated_current_fails(devices):
    assert op.current_misses("mirror", mirror(), devices) == {"m2": float("inf")}
    with pytest.raises(op.OperatingPointError, match="m2 inf%"):
        op.check_currents("mirror", mirror(), devices)


@pytest.mark.parametrize("designed", ["forty", 0.0, -40.0, float("nan"), True])
def test_garbled_designed_current_fails(designed):
    cell = mirror()
    cell["devices"][1]["current_ua"] = designed
    _, devices = op.read(mirror_output(), mirror(), "mirror")
    with pytest.raises(op.OperatingPointError, match="m2 has a designed current of"):
        op.current_misses("mirror", cell, devices)


def test_run_stops_on_a_current_miss(monkeypatch):
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    cell = mirror()
    monkeypatch.setattr(op, "simulate", lambda name, cell, corner, folder: op.read(
        with_copy_current(42.1e-6), cell, name))
    with pytest.raises(op.OperatingPointError, match="mirror: op current .* m2 5.2%"):
        op.run("mirror", cell, spec, ROOT / "build")


# A mirror copy at a higher VDS than its diode

def plain(name, cell, source=None):
    """The mirror cases as a bare subcircuit; only the comparator has a netlist template."""
    lines = [f".subckt {name} {' '.join(cell['ports'])}"]
    lines += [f"x{item['name']} {item['d']} {item['g']} {item['s']} {item['b']} {item['model']} "
              f"w={item['w']:g}u l={item['l']:g}u ng={item['ng']}" for item in cell["devices"]]
    return "\n".join([*lines, f".ends {name}", ""])


def test_copy_sized_at_its_own_vds(tables, monkeypatch, tmp_path):
    # The case draws the copy at twice the diode's width, which leaves out the 2 V more of VDS
    monkeypatch.setattr(op, "render", plain)
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    cell = json.loads((CASES / "mirror_vds.json").read_text())
    corner = op.corner_of(spec, "mirror", cell)
    _, ratioed = op.simulate("mirror", cell, corner, tmp_path / "ratio")
    assert op.current_misses("mirror", cell, ratioed).keys() == {"m2"}

    diode, copy = cell["devices"]
    vgs = diode_vgs(tables["nmos"], diode["current_ua"] * 1e-6, diode["w"], diode["l"],
                    diode["ng"])
    width, count = copy_width(tables["nmos"], copy["current_ua"] * 1e-6, vgs, copy["l"], 4.0,
                              vds=cell["operating_point"]["ports"]["out"]["v"])
    assert width < copy["w"]
    copy.update(w=width, ng=count)
    _, sized = op.simulate("mirror", cell, corner, tmp_path / "sized")
    assert op.current_misses("mirror", cell, sized) == {}


# Idle devices: a start-up latch once the core runs

def with_idle(ids):
    """The mirror with a third device m3, marked idle, whose simulated current is ids (A)."""
    cell = mirror()
    cell["devices"].append(dict(cell["devices"][1], name="m3", d="out", current_ua=None,
                                idle=True))
    _, devices = op.read(mirror_output(), mirror(), "mirror")
    if ids is not None:
        devices["m3"] = {"ids": ids}
    return cell, devices


@pytest.mark.parametrize("ids", [0.999e-9, -0.999e-9, 0.0])
def test_idle_device_under_the_limit_passes(ids):
    cell, devices = with_idle(ids)
    assert op.idle_misses("mirror", cell, devices) == {}
    op.check_currents("mirror", cell, devices)


@pytest.mark.parametrize("ids", [1.001e-9, -1.001e-9])
def test_idle_device_just_past_the_limit_fails(ids):
    cell, devices = with_idle(ids)
    assert op.idle_misses("mirror", cell, devices) == {"m3": pytest.approx(1.001e-9)}
    with pytest.raises(op.OperatingPointError, match=r"over 1 nA: m3 1 nA"):
        op.check_currents("mirror", cell, devices)


@pytest.mark.parametrize("value", [None, "garbled"])
def test_idle_device_missing_or_garbled_fails(value):
    cell, devices = with_idle(None)
    if value is not None:
        devices["m3"] = {"ids": value}
    assert op.idle_misses("mirror", cell, devices) == {"m3": float("inf")}


def test_idle_misses_name_every_device_in_either_order():
    for order in ((5e-9, 2e-9), (2e-9, 5e-9)):
        cell, devices = with_idle(order[0])
        cell["devices"].append(dict(cell["devices"][2], name="m4"))
        devices["m4"] = {"ids": order[1]}
        assert op.idle_misses("mirror", cell, devices) == {"m3": order[0], "m4": order[1]}


@pytest.mark.parametrize("mark", ["yes", 1, None])
def test_garbled_idle_mark_fails(mark):
    cell, devices = with_idle(5e-9)
    cell["devices"][2]["idle"] = mark
    with pytest.raises(op.OperatingPointError, match="m3: idle must be true or false"):
        op.idle_misses("mirror", cell, devices)
