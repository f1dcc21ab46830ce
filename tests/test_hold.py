"""The comparator's idle hold and the bleeds on pa and pb."""

import copy
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from epitas import characterise, spice
from epitas import spec as specification
from epitas.gmid import Table
from epitas.sizing import comparator, size_all
from epitas.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDLE = characterise.IDLE_BENCH.read_text()
FIGURES = ("noise_mv", "s_peak1", "s_peak2", "out_peak1", "out_peak2", "idle_peak_frac")
CORNERS = {"tt": ("tt", "typ", "typ", 27, 3.3), "ss_hot": ("ss", "wcs", "wcs", 120, 3.0),
           "ff_cold": ("ff", "bcs", "bcs", -20, 3.6)}


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "spec" / "cfd.yaml")


# Idle bench on the schematic

def idle_deck(netlist, corner):
    process, res, cap, temp, vdd = CORNERS[corner]
    return "\n".join([
        f"* comparator idle bench on the schematic at {corner}",
        spice.corner_libs(process, res, cap),
        ".option seed=1 rshunt=1e15 klu",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {netlist}",
        IDLE.split("\n", 1)[1],
    ])


def idle_run(netlist, corner, folder):
    return spice.run(idle_deck(netlist, corner), folder, name="comparator_idle",
                     figures=FIGURES).figures


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    folder = tmp_path_factory.mktemp("held")
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        runs = pool.map(lambda corner: idle_run(ROOT / "cells" / "cfd_comparator.spice", corner,
                                                folder / corner), CORNERS)
        return dict(zip(CORNERS, runs))


@pytest.mark.parametrize("corner", CORNERS)
def test_held_comparator_stays_low_under_noise(held, corner):
    figures = held[corner]
    assert figures["noise_mv"] == pytest.approx(0.7, rel=0.05)
    assert figures["idle_peak_frac"] < 0.1


@pytest.fixture(scope="module")
def unheld(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unheld")
    shutil.copy(ROOT / "cells" / "cfd_comparator.spice", folder)
    result = subprocess.run(["patch", "-p2", "-d", str(folder), "-i",
                             str(CASES / "comparator_no_hold.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = folder / "cfd_comparator.spice"
    assert "xmhs " not in netlist.read_text()
    return idle_run(netlist, "tt", folder / "run")


def test_without_the_hold_a_saturated_chain_sets_the_output(unheld):
    """The same bench on a copy without the hold's switch: the chain at +21 mV drives the
    inverter output high, which a released latch would take as an event."""
    process, _, _, _, vdd = CORNERS["tt"]
    assert unheld["s_peak2"] > 0.9 * vdd
    assert unheld["idle_peak_frac"] > 0.5


def test_idle_bench_stimulus_agrees_with_the_specification(spec):
    settings = characterise.bench_settings(spec)
    found = characterise.check_bench(IDLE, settings, characterise.IDLE_BENCH)
    assert set(found) >= {"vcm", "ibias"}
    with pytest.raises(SpecError, match="ibias"):
        characterise.check_bench(IDLE, {**settings, "bias_ua": 20.001}, characterise.IDLE_BENCH)


# Sizing

def changed(spec, **values):
    other = copy.deepcopy(spec)
    other.cells["cfd_comparator"].update(values)
    return other


@pytest.mark.parametrize("ratio", [1.0, 0.8, "1.25", None])
def test_hold_ratio_must_outweigh_the_tail(spec, ratio):
    with pytest.raises(SpecError, match="hold_ratio"):
        size_all(changed(spec, hold_ratio=ratio), ROOT / "build")


@pytest.fixture(scope="module")
def sized(spec):
    return size_all(spec, ROOT / "build")["cfd_comparator"]


def test_hold_is_sized_at_every_corner(sized, spec):
    design = sized["design"]
    assert design["hold_ua"] == pytest.approx(1.25 * design["tail_ua"])
    assert set(design["held"]) == {corner["name"] for corner in spec.corners}
    for corner, figures in design["held"].items():
        assert figures["copy_margin_v"] > comparator.HOLD_MARGIN_V, corner
        assert figures["m6_margin_v"] > 0, corner


def test_hold_copy_margin_just_inside_and_just_past(spec, sized, monkeypatch):
    """The copy's margin at ss_hot, the least, against a limit moved to either side of it."""
    margin = sized["design"]["held"]["ss_hot"]["copy_margin_v"]
    monkeypatch.setattr(comparator, "HOLD_MARGIN_V", margin - 0.002)
    size_all(spec, ROOT / "build")
    monkeypatch.setattr(comparator, "HOLD_MARGIN_V", margin + 0.002)
    with pytest.raises(SpecError, match="hold's copy leaves saturation at ss_hot"):
        size_all(spec, ROOT / "build")


def test_bleed_outside_its_search_fails():
    table = Table.load(ROOT / "build", "nmos", {"name": "tt", "process": "tt", "temp": 27.0})
    current, middle = comparator.bleed_point(table, 0.85, 2.2, 2, 10)
    assert 100e-9 < current < 1e-6 and 0.05 < middle < 0.6
    for gate in (0.3, 3.3):
        with pytest.raises(SpecError, match="bleed's lower device"):
            comparator.bleed_point(table, gate, 2.2, 2, 10)
