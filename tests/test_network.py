"""Figures of the network bench."""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from epitas import network
from epitas import spec as specification
from epitas.spec import SpecError
from epitas.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "network.sp"


def log(skip=None, value=None):
    lines = []
    for case in network.CASES:
        for side in ("in", "out"):
            name = f"{side}_{case}_ns"
            if name != skip:
                shown = value if value is not None and name == "in_t35_a1000_ns" else "3.9"
                lines.append(f"{name}            =  {shown}")
    return "\n".join(lines)


def test_figures_take_every_case():
    inputs, outputs = network.figures(log(), "run.log")
    assert set(inputs) == set(outputs) == set(network.CASES)
    assert inputs["t25_a100"] == 3.9


def test_missing_crossing_fails():
    with pytest.raises(SpiceError, match="out_t25_a1000_ns: missing"):
        network.figures(log(skip="out_t25_a1000_ns"), "run.log")


@pytest.mark.parametrize("value, message", [("failed", "nan"), ("3.9x", "unparsed line")])
def test_failed_or_garbled_crossing_fails(value, message):
    with pytest.raises(SpiceError, match=f"in_t35_a1000_ns: .*{message}"):
        network.figures(log(value=value), "run.log")


@pytest.mark.parametrize("values", [[4.1, 3.7], [3.7, 4.1]])
def test_worst_keeps_the_farthest_with_its_sign(values):
    assert network.worst(values, 4.0) == pytest.approx(-7.5)


@pytest.mark.parametrize("values", [[4.3, 3.9], [3.9, 4.3]])
def test_worst_above_the_prediction(values):
    assert network.worst(values, 4.0) == pytest.approx(7.5)


@pytest.mark.parametrize("values", [[3.9, 4.0, 4.1], [4.1, 3.9, 4.0]])
def test_spread_over_the_mean(values):
    assert network.spread(values) == pytest.approx(5.0)


def test_no_crossings_fail():
    with pytest.raises(SpecError):
        network.worst([], 4.0)
    with pytest.raises(SpecError):
        network.spread([])


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SpecError, match="SIGNOFF_DIR and SIGNOFF_CORNER"):
        network.main(SimpleNamespace(spec="spec/cfd.yaml", build="build"))


def test_missing_log_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SpecError, match="no run log"):
        network.main(SimpleNamespace(spec="spec/cfd.yaml", build="build"))


def test_prediction_at_tt_is_four_tau():
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    assert network.prediction(spec, "tt", ROOT / "build") == pytest.approx(4.0, rel=0.005)
    with pytest.raises(SpecError, match="'nokit' is not a corner"):
        network.prediction(spec, "nokit", ROOT / "build")


def test_bench_bias_follows_the_specification():
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    match = re.search(r"^\.param ibias=(\d+(?:\.\d+)?)u\b", BENCH.read_text(), re.MULTILINE)
    assert match, "benches/network.sp has no .param ibias in uA"
    assert float(match.group(1)) == spec.cell("cfd_follower")["bias_ua"]
