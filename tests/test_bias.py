"""cfd_bias: its sizing steps, the startup bench on the schematic and the dead reference."""

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from epitas import spec as specification
from epitas import spice
from epitas.sizing import bias

from test_zcd import parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = (ROOT / "benches" / "startup.sp").read_text()
SIZING = ROOT / "build" / "sizing" / "cfd.json"
CORNERS = {"tt": ("tt", "typ", "typ", 27, 3.3), "ss_hot": ("ss", "wcs", "wcs", 120, 3.0),
           "ff_cold": ("ff", "bcs", "bcs", -20, 3.6)}
LIMIT_US = 10
RUN_US = 20
FIGURES = ("cmp_ua", "amp_ua", "att_ua", "flt_ua", "own_ua", "output_error_pct", "work_ua",
           "settled_us")


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "spec" / "cfd.yaml")


@pytest.fixture(scope="module")
def cells():
    if not SIZING.exists():
        pytest.fail(f"{SIZING} is missing: run make size first")
    return json.loads(SIZING.read_text())["cells"]


# The startup bench on the schematic

def ramps_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("startup_ramps",
                                                  ROOT / "benches" / "startup_ramps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench(netlist, corner, folder, text=None):
    deck = ramps_module().deck(text or BENCH, netlist, *CORNERS[corner],
                               f"startup bench on the schematic at {corner}")
    return spice.run(deck, folder, name="startup", figures=FIGURES).figures


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return {corner: bench(ROOT / "cells" / "cfd_bias.spice", corner,
                          tmp_path_factory.mktemp(corner)) for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_settles_within_the_row(schematic, corner):
    figures = schematic[corner]
    assert figures["work_ua"] > 2
    assert 0 < figures["settled_us"] < LIMIT_US


@pytest.mark.parametrize("corner", CORNERS)
def test_outputs_follow_the_table_spread(schematic, cells, corner):
    """The sizing's table figures at each corner against the schematic's op, each output over
    its value at tt, so that a spread of the wrong size or sense shows."""
    predicted = {item["corner"]: item["outputs_ua"] for item in cells["cfd_bias"]["design"]["corners"]}
    for pin, name in (("ibias_cmp", "cmp_ua"), ("ibias_amp", "amp_ua"), ("ibias_att", "att_ua"),
                      ("ibias_flt", "flt_ua")):
        table = predicted[corner][pin] / predicted["tt"][pin]
        simulated = schematic[corner][name] / schematic["tt"][name]
        assert table == pytest.approx(simulated, abs=0.04), pin


def test_own_current_is_the_two_branches(schematic, cells):
    """Once started, the latch rests with no current, so the supply less the outputs is the two
    core branches."""
    branch = cells["cfd_bias"]["design"]["branch_ua"]
    assert schematic["tt"]["own_ua"] == pytest.approx(2 * branch, rel=0.03)


def apply_patch(patch, folder):
    shutil.copy(ROOT / "cells" / "cfd_bias.spice", folder / "cfd_bias.spice")
    result = subprocess.run(["patch", "-p2", "-d", str(folder), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "cfd_bias.spice"


def test_dead_reference_fails_the_row(tmp_path):
    """Finding 11: without its start-up latch the core stays at zero current after the ramp,
    while the op still finds the working point, so the figure is the run's length."""
    netlist = apply_patch(CASES / "bias_dead_reference.patch", tmp_path)
    text = netlist.read_text()
    assert "xms " not in text and "xcp " in text
    figures = bench(netlist, "tt", tmp_path / "run")
    assert figures["work_ua"] > 2
    assert figures["settled_us"] == RUN_US
    assert figures["settled_us"] > LIMIT_US


@pytest.mark.parametrize("dip", [0.0, 1.0])
def test_reference_starts_again_after_a_supply_dip(tmp_path, dip):
    """Once flipped the latch holds ms off. A supply that falls to dip (V) for 5 us and comes
    back in 1 us must find the core at its working current again."""
    text = BENCH
    for old, new in (("pwl(0 0 {ramp} {vdd})",
                      f"pwl(0 0 {{ramp}} {{vdd}} 10u {{vdd}} 10.1u {dip} 15u {dip} 16u {{vdd}})"),
                     ("tran 10n 20u 0 20n uic", "tran 10n 40u 0 20n uic"),
                     ("let settled_us = 20\n", "let settled_us = 40\n")):
        assert old in text
        text = text.replace(old, new)
    figures = bench(ROOT / "cells" / "cfd_bias.spice", "tt", tmp_path, text)
    assert 10 < figures["settled_us"] < 16 + LIMIT_US


# The bench's settings

def test_bench_settings_agree_with_its_control_block():
    found = parameters(BENCH)
    assert found["stop"] == f"{RUN_US}u"
    assert found["band"] == "0.05" and "gt 0.05 * work" in BENCH
    assert found["least"] == "2u" and "if work > 2e-6" in BENCH
    assert f"let settled_us = {RUN_US}\n" in BENCH
    assert f"tran 10n {RUN_US}u 0 20n uic" in BENCH


def test_bench_loads_and_currents_are_the_consumers(cells):
    loads = dict(re.findall(r"^xl(\w+) \S+ \S+ \S+ \S+ (sg13_hv_\w+ w=\S+ l=\S+ ng=\d+)$", BENCH,
                            re.MULTILINE))
    for pin, consumer in bias.CONSUMERS.items():
        name = pin.split("_")[1]
        diode = next(item for item in cells[consumer]["devices"]
                     if item.get("d") == "ibias" and item.get("g") == "ibias")
        assert loads[name] == (f"{diode['model']} w={diode['w']:g}u l={diode['l']:g}u "
                               f"ng={diode['ng']}"), pin
        current = abs(cells[consumer]["operating_point"]["ports"]["ibias"]["ua"])
        assert f"({name}_ua / {current:g} - 1) * 100" in BENCH, pin


# Sizing steps

def consumer(ua, kind, diodes=1):
    devices = [{"name": f"mb{index}", "kind": kind, "d": "ibias", "g": "ibias", "w": 7.5, "l": 1.0,
                "ng": 1} for index in range(diodes)]
    return {"operating_point": {"ports": {"ibias": {"ua": ua}}}, "devices": devices}


def sized(**changes):
    result = {"cfd_comparator": consumer(20, "nmos"), "cfd_diffamp": consumer(25, "nmos"),
              "cfd_follower": consumer(-25, "pmos")}
    result.update(changes)
    return result


def test_consumers_take_sense_from_the_current(spec):
    found = bias.consumers(spec, sized())
    assert {pin: (item["sense"], item["units"]) for pin, item in found.items()} == {
        "ibias_cmp": ("source", 4), "ibias_amp": ("source", 5), "ibias_att": ("sink", 5),
        "ibias_flt": ("sink", 5)}


@pytest.mark.parametrize("changes, message", [
    ({"cfd_comparator": consumer(20.001, "nmos")}, "not a whole number"),
    ({"cfd_comparator": consumer(20, "pmos")}, "through a pmos diode"),
    ({"cfd_follower": consumer(-25, "nmos")}, "through a nmos diode"),
    ({"cfd_diffamp": consumer(25, "nmos", diodes=2)}, "2 diodes on ibias"),
    ({"cfd_diffamp": consumer(25, "nmos", diodes=0)}, "0 diodes on ibias"),
    ({"cfd_comparator": {"devices": []}}, "gives no current"),
    ({"cfd_follower": None}, "must be sized first"),
])
def test_consumers_refused(spec, changes, message):
    with pytest.raises(specification.SpecError, match=message):
        bias.consumers(spec, sized(**changes))


@pytest.mark.parametrize("unit", [0, -5])
def test_unit_current_must_be_positive(spec, unit):
    with pytest.raises(specification.SpecError, match="unit_ua must be a positive number"):
        bias.consumers(spec_with(spec, unit_ua=unit), sized())


def spec_with(spec, **changes):
    cells = copy.deepcopy(spec.cells)
    cells["cfd_bias"].update(changes)
    return SimpleNamespace(path=spec.path, cells=cells, cell=lambda name: dict(cells[name]))


@pytest.mark.parametrize("changes, message", [
    ({"ratio": 1}, "at least twice"),
    ({"ratio": 2.5}, "whole number"),
    ({"core_units": 0}, "whole number of at least 1"),
    ({"resistor_units": 1.5}, "whole number"),
])
def test_settings_refused(spec, changes, message):
    with pytest.raises(specification.SpecError, match=message):
        bias.settings(spec_with(spec, **changes))


def test_settings_need_every_key(spec):
    settings = spec_with(spec)
    del settings.cells["cfd_bias"]["hold_length_um"]
    with pytest.raises(specification.SpecError, match="hold_length_um: missing"):
        bias.settings(settings)


def test_ratio_of_two_is_taken(spec):
    assert bias.settings(spec_with(spec, ratio=2))["ratio"] == 2


def copy_at(vds, vdss):
    return {"vds": vds, "vdss": vdss, "current": 20e-6, "pin_v": 0.8}


@pytest.mark.parametrize("pins", [("ibias_cmp", "ibias_amp"), ("ibias_amp", "ibias_cmp")])
def test_headroom_names_the_copy_that_fails(spec, pins):
    margin = bias.SATURATION_MARGIN_V
    copies = {pins[0]: copy_at(1.0, 0.3), pins[1]: copy_at(0.3 + margin - 0.001, 0.3)}
    with pytest.raises(specification.SpecError, match=f"copy on {pins[1]}"):
        bias.check_headroom(spec, {"name": "ss_hot"}, copies)


def test_headroom_at_the_margin_passes(spec):
    margin = bias.SATURATION_MARGIN_V
    bias.check_headroom(spec, {"name": "tt"}, {"ibias_cmp": copy_at(0.3 + margin + 0.001, 0.3)})


@pytest.mark.parametrize("groups", [(4, 1), (1, 4), (5, 5), (5, 4)])
def test_interleave_keeps_each_group_about_the_centre(groups):
    units = [[f"{letter}{index}" for index in range(count)]
             for letter, count in zip("ab", groups)]
    order = bias._interleave(units)
    assert sorted(order) == sorted(sum(units, []))
    middle = (len(order) - 1) / 2
    for group in units:
        centroid = sum(order.index(unit) for unit in group) / len(group)
        assert abs(centroid - middle) <= 0.5 + 1e-9, (group, order)


def test_core_row_puts_m1_at_the_centroid_of_m2(cells):
    row = [item["name"] for item in cells["cfd_bias"]["devices"] if item["row"] == "core"]
    m1 = [row.index(name) for name in row if name.startswith("m1")]
    m2 = [row.index(name) for name in row if name.startswith("m2")]
    assert row[0].startswith("mdc") and row[-1].startswith("mdc")
    assert sum(m1) / len(m1) == pytest.approx(sum(m2) / len(m2))


def test_startup_devices_are_idle_and_the_rest_analog(cells):
    for item in cells["cfd_bias"]["devices"]:
        if item.get("kind") not in ("nmos", "pmos") or item.get("group") == "dummy":
            continue
        if item["block"] == "startup":
            assert item.get("idle") is True and item["current_ua"] is None, item["name"]
        else:
            assert item["current_ua"] > 0, item["name"]


def test_resistor_trim_reaches_the_branch_current(cells):
    design = cells["cfd_bias"]["design"]
    assert design["trim"]["branch_ua"] == pytest.approx(design["branch_ua"],
                                                        rel=bias.TRIM_TOLERANCE)


# The ramp study's variants of the bench

def test_ramp_variant_of_one_microsecond_is_the_bench():
    assert ramps_module().variant(1.0) == BENCH.replace("stop=20u", "stop=21u").replace(
        "tran 10n 20u", "tran 10n 21u").replace("let settled_us = 20\n", "let settled_us = 21\n")


def test_ramp_variant_runs_past_the_ramp():
    text = ramps_module().variant(100.0)
    assert ".param ramp=100u stop=120u" in text
    assert "tran 10n 120u 0 20n uic" in text and "let settled_us = 120\n" in text


def test_ramp_variant_of_a_changed_bench_stops(monkeypatch):
    module = ramps_module()
    monkeypatch.setattr(module, "BENCH", BENCH.replace("tran 10n 20u 0 20n uic", "tran 5n 20u uic"))
    with pytest.raises(SystemExit, match="no longer has: tran 10n 20u 0 20n uic"):
        module.variant(10.0)
