"""The ZCD benches: their settings, and the offset bench's reading on the schematic cells."""

import re
from pathlib import Path

import pytest

from epitas import spec as specification
from epitas import spice
from epitas.sizing import zcd

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ("cfd_comparator", "cfd_diffamp", "cfd_follower", "cfd_zcd")
OFFSET = (BENCHES / "offset.sp").read_text()
STIMULUS = ("ep inp 0 vol='v(cm) + v(dif)/2'", "en inn 0 vol='v(cm) - v(dif)/2'")


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "spec" / "cfd.yaml")


def parameters(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".param "):
            found.update(re.findall(r"(\w+)=(\S+)", line))
    return found


@pytest.mark.parametrize("bench", ["offset.sp", "zcd.sp", "zcd_bandwidth.sp"])
def test_bench_currents_follow_the_specification(spec, bench):
    found = parameters((BENCHES / bench).read_text())
    for name, cell in (("iamp", "cfd_diffamp"), ("icmp", "cfd_comparator"),
                       ("ifollower", "cfd_follower")):
        assert found.get(name) == f"{spec.cell(cell)['bias_ua']:g}u", f"{bench}: {name}"


def test_spread_bench_slopes_are_the_comparator_bench_over_the_gain(spec):
    found = parameters((BENCHES / "zcd.sp").read_text())
    slow, fast = (value / spec.budgets["zcd_gain"] for value in
                  spec.cell("cfd_comparator")["slopes_mv_ns"])
    assert float(found["slow"]) == pytest.approx(slow * 1e6)
    assert float(found["fast"]) == pytest.approx(fast * 1e6)
    assert found["lead"] == "1.56n"


# The offset bench on the schematic cells at tt

def deck(body, title="offset bench on the schematic"):
    return "\n".join([
        f"* {title}",
        spice.corner_libs("tt", "typ", "typ"),
        ".temp 27",
        ".param vdd=3.3 vref=0.5",
        *(f".include {ROOT / 'cells' / f'{cell}.spice'}" for cell in CELLS),
        body.split("\n", 1)[1],
    ])


def shifted(offset):
    """The bench with the stimulus moved so that the ZCD sees offset (V) more than it is given."""
    text = OFFSET
    for line in STIMULUS:
        assert line in text, f"benches/offset.sp no longer has: {line}"
    text = text.replace(STIMULUS[0], f"ep inp 0 vol='v(cm) + (v(dif) - {offset})/2'")
    return text.replace(STIMULUS[1], f"en inn 0 vol='v(cm) - (v(dif) - {offset})/2'")


def reading(text, folder):
    return spice.run(deck(text), folder, name="offset",
                     figures=("zcd_offset_mv",)).figures["zcd_offset_mv"]


@pytest.fixture(scope="module")
def intrinsic(tmp_path_factory):
    return reading(OFFSET, tmp_path_factory.mktemp("offset"))


def test_schematic_offset_is_small(intrinsic):
    assert abs(intrinsic) < 0.1


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_shifted_input_reads_back(tmp_path, intrinsic, offset):
    # the bracket's 20 uV step reads to about 10 uV
    assert reading(shifted(offset), tmp_path) == pytest.approx(intrinsic + offset * 1e3, abs=0.02)


@pytest.mark.parametrize("offset, expected", [(30e-3, 20), (-30e-3, -20)])
def test_comparator_that_never_switches_reads_the_range_end(tmp_path, offset, expected):
    assert reading(shifted(offset), tmp_path) == expected


def test_slow_ramp_of_the_released_latch_agrees(tmp_path, intrinsic):
    # 0.2 mV in 200 ns, 0.005 mV/ns at the comparator; its lag there is about 0.06 mV, so
    # about 0.012 mV at the ZCD input
    start = (intrinsic - 0.1) * 1e-3
    body = OFFSET[:OFFSET.index(".option gmin")]
    body = body.replace("vrst rst 0 0", "vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)")
    body = body.replace("vd dif 0 0", f"vd dif 0 pwl(0 {start} 10n {start} 210n {start + 0.2e-3})")
    assert body.count("pwl(") == 2
    body += "\n".join([
        ".tran 0.1n 220n",
        ".meas tran t_set when v(out)='vdd/2' rise=1",
        f".meas tran ramp_offset_mv param='({start} + (t_set - 10n) * 1e3) * 1e3'",
        ".end", ""])
    ramp = spice.run(deck(body, "slow ramp"), tmp_path, name="ramp",
                     figures=("ramp_offset_mv",)).figures["ramp_offset_mv"]
    assert ramp == pytest.approx(intrinsic, abs=0.05)


def test_bench_without_the_zcd_fails(tmp_path):
    text = deck(OFFSET).replace(f".include {ROOT / 'cells' / 'cfd_zcd.spice'}\n", "")
    assert "cfd_zcd.spice" not in text
    with pytest.raises(spice.SpiceError):
        spice.run(text, tmp_path, name="offset", figures=("zcd_offset_mv",))


# Predicted offset of the ZCD

def test_predicted_offset_adds_the_comparator_over_the_gain(spec):
    cells = {"cfd_diffamp": {"design": {"gain": 5.0, "offset": {"offset_mv": 0.9}}},
             "cfd_comparator": {"design": {"offset": {"offset_mv_comparator": 6.0}}}}
    cell = {"design": {}}
    zcd.after_cells(spec, cell, cells)
    assert cell["design"]["offset_mv_comparator_referred"] == pytest.approx(1.2)
    assert cell["design"]["offset_mv"] == pytest.approx(1.5)

    del cells["cfd_comparator"]["design"]["offset"]
    with pytest.raises(specification.SpecError, match="not predicted yet"):
        zcd.after_cells(spec, cell, cells)
