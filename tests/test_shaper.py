"""cfd_pulse_shaper: its sizing checks, the shaper bench and the two-stage fault."""

import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from epitas import spec as specification
from epitas import spice
from epitas.gmid import Table
from epitas.sizing import shaper
from epitas.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
BENCH = (ROOT / "benches" / "shaper.sp").read_text()
FAULT = ROOT / "tests" / "faults" / "delay_chain_two_stages.patch"
RUN_NS = 41
ROW_NS = (5, 20)


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "spec" / "cfd.yaml")


def with_cell(spec, **changes):
    """The shipped specification with cfd_pulse_shaper settings changed; None removes one."""
    cell = dict(spec.cells["cfd_pulse_shaper"])
    for key, value in changes.items():
        if value is None:
            del cell[key]
        else:
            cell[key] = value
    return SimpleNamespace(path=spec.path, limits=spec.limits, limits_path=spec.limits_path,
                           devices=spec.devices, corners=spec.corners,
                           cell=lambda name: dict(cell))


# Settings

@pytest.mark.parametrize("count", [2, 4, 0, -1, 6.0])
def test_even_stage_count_is_refused(spec, count):
    with pytest.raises(SpecError, match=r"chain_stages: must be an odd number of 1 or more"):
        shaper.settings(with_cell(spec, chain_stages=count))


@pytest.mark.parametrize("count", [5.5, "5", True, [5]])
def test_garbled_stage_count_is_refused(spec, count):
    with pytest.raises(SpecError, match=r"chain_stages: expected a whole number"):
        shaper.settings(with_cell(spec, chain_stages=count))


@pytest.mark.parametrize("count", [1, 3, 5, 7.0])
def test_odd_stage_count_is_taken(spec, count):
    assert shaper.settings(with_cell(spec, chain_stages=count))["chain_stages"] == int(count)


@pytest.mark.parametrize("key", shaper.KEYS)
def test_missing_key_is_refused(spec, key):
    with pytest.raises(SpecError, match=rf"cfd_pulse_shaper\.{key}: missing"):
        shaper.settings(with_cell(spec, **{key: None}))


@pytest.mark.parametrize("value", [0, -1.5, "wide"])
def test_garbled_size_is_refused(spec, value):
    with pytest.raises(SpecError, match=r"load_width_um must be a positive number"):
        shaper.settings(with_cell(spec, load_width_um=value))


# Margins against the pulse_width row

@pytest.mark.parametrize("width", [6.501, 18.499])
def test_width_just_inside_the_margins_passes(width):
    shaper.check_margins("shaper", {"tt": 10.0, "ff_cold": width}, 5, 20, 1.5)


@pytest.mark.parametrize("width", [6.499, 18.501])
def test_width_just_past_the_margins_fails(width):
    with pytest.raises(SpecError, match=rf"predicted width {width:.2f} ns at ff_cold leaves less "
                                        r"than 1.5 ns to the 5 to 20 ns row"):
        shaper.check_margins("shaper", {"tt": 10.0, "ff_cold": width}, 5, 20, 1.5)


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_the_corner_past_the_margin_is_named_in_either_order(order):
    widths = dict(zip(order, (10.0, 19.0) if order[0] == "ff_cold" else (19.0, 10.0)))
    with pytest.raises(SpecError, match="19.00 ns at ss_hot"):
        shaper.check_margins("shaper", widths, 5, 20, 1.5)


@pytest.mark.parametrize("width", [None, float("nan"), "9"])
def test_missing_or_garbled_width_fails(width):
    with pytest.raises(SpecError, match="no predicted width at tt"):
        shaper.check_margins("shaper", {"tt": width}, 5, 20, 1.5)


def test_width_row_is_the_locked_one(spec):
    assert shaper.width_row(spec) == ROW_NS


@pytest.mark.parametrize("rows, message", [
    ([], "found 0"),
    ([{"name": "pulse_width", "min": 5, "max": 20}] * 2, "found 2"),
    ([{"name": "pulse_width", "min": 5}], "has no max"),
])
def test_missing_or_doubled_width_row_fails(spec, rows, message):
    changed = SimpleNamespace(limits={"spec": rows}, limits_path=spec.limits_path)
    with pytest.raises(SpecError, match=message):
        shaper.width_row(changed)


# The sizing applies the margins at every corner

@pytest.fixture(scope="module")
def corners(spec):
    return [(corner, {kind: Table.load(ROOT / "build", kind, corner["name"])
                      for kind in ("nmos", "pmos")}) for corner in spec.corners]


def sized(spec, corners, widths, monkeypatch):
    monkeypatch.setattr(shaper, "corner_widths", lambda plan, every, scale: dict(widths))
    (corner, tables), extremes = corners[0], corners[1:]
    return shaper.size(spec, tables, corner, {}, extremes)


def test_sizing_takes_widths_just_inside(spec, corners, monkeypatch):
    cell = sized(spec, corners, {"tt": 9.5, "ss_hot": 18.499, "ff_cold": 6.501}, monkeypatch)
    assert cell["design"]["predicted_width_ns"]["ff_cold"] == 6.501
    chain = [item for item in cell["devices"] if item["name"].startswith("mn")
             and item["name"][2:].isdigit()]
    assert len(chain) == spec.cell("cfd_pulse_shaper")["chain_stages"]


@pytest.mark.parametrize("corner, width", [("ss_hot", 18.501), ("ff_cold", 6.499)])
def test_sizing_refuses_widths_just_past(spec, corners, monkeypatch, corner, width):
    widths = {"tt": 9.5, "ss_hot": 14.0, "ff_cold": 7.0, corner: width}
    with pytest.raises(SpecError, match=f"at {corner} leaves less than 1.5 ns"):
        sized(spec, corners, widths, monkeypatch)


def test_prediction_follows_the_corners(spec, corners):
    (corner, tables), extremes = corners[0], corners[1:]
    widths = shaper.size(spec, tables, corner, {}, extremes)["design"]["predicted_width_ns"]
    target = spec.cell("cfd_pulse_shaper")["width_target_ns"]
    assert widths["tt"] == pytest.approx(target, abs=0.05)
    assert widths["ff_cold"] < widths["tt"] < widths["ss_hot"]


# The shaper bench

def bench(netlist, folder):
    deck = "\n".join([
        "* shaper bench at tt",
        spice.corner_libs("tt", "typ", "typ"),
        ".temp 27",
        ".param vdd=3.3",
        netlist,
        BENCH.split("\n", 1)[1],
    ])
    return spice.run(deck, folder, name="shaper", figures=("pulse_width_ns", "delay_ns")).figures


def stub(body):
    return "\n".join([".subckt cfd_pulse_shaper in out vdd vss", body, ".ends"])


def test_bench_on_the_schematic_is_within_the_row(tmp_path):
    figures = bench(f".include {ROOT / 'cells' / 'cfd_pulse_shaper.spice'}", tmp_path)
    assert ROW_NS[0] < figures["pulse_width_ns"] < ROW_NS[1]
    assert 0 < figures["delay_ns"] < 1


@pytest.mark.parametrize("body, width", [
    ("r1 in out 1k", (RUN_NS - 1.2, RUN_NS)),      # out follows in: the pulse never ends
    ("r1 out vdd 1k", (RUN_NS - 0.1, RUN_NS)),     # out high from the start
    ("r1 out vss 1k", (-0.01, 0.01)),              # out never rises
])
def test_bench_times_a_missing_edge_at_the_end(tmp_path, body, width):
    figures = bench(stub(body), tmp_path)
    assert width[0] <= figures["pulse_width_ns"] <= width[1]


# The two-stage fault

def test_fault_patch_applies_to_a_copy(tmp_path):
    header = FAULT.read_text().splitlines()[0]
    assert header.startswith("# Deliberate test bug (fault delay_chain_two_stages)")
    target = tmp_path / "epitas" / "sizing"
    target.mkdir(parents=True)
    shutil.copy(ROOT / "epitas" / "sizing" / "shaper.py", target / "shaper.py")
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(FAULT)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "checking file epitas/sizing/shaper.py" in result.stdout
    assert not any(word in result.stdout for word in ("offset", "fuzz", "FAILED"))
