"""The follower's input capacitance and gain from the tables against an AC run of the cell."""

import json
from pathlib import Path

import pytest

from epitas import spice

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def design():
    return json.loads((ROOT / "build" / "sizing" / "cfd.json").read_text())["cells"]["cfd_follower"]["design"]


@pytest.fixture(scope="module")
def measured(tmp_path_factory, design):
    deck = "\n".join([
        "* follower input capacitance and gain",
        spice.corner_libs("tt", "typ", "typ"),
        ".temp 27",
        f".include {ROOT / 'cells' / 'cfd_follower.spice'}",
        "vdd vdd 0 3.3",
        f"vin in 0 dc {design['vref_v']} ac 1",
        f"ibias ibias 0 {design['bias_ua']}u",
        "xdut in out ibias vdd 0 cfd_follower",
        ".control",
        "set num_threads=1",
        "ac lin 1 10meg 10meg",
        "let capacitance = -imag(i(vin)) / (2 * pi * 10e6)",
        "let gain = vm(out)",
        "print capacitance gain",
        ".endc",
        ".end",
        "",
    ])
    result = spice.run(deck, tmp_path_factory.mktemp("follower"), name="ac",
                       figures=("capacitance", "gain"))
    return result.figures


def test_input_capacitance_within_ten_percent(design, measured):
    # about 30 fF of gate-drain overlap; the gate charge follows the source
    assert measured["capacitance"] * 1e15 == pytest.approx(design["input_capacitance_ff"], rel=0.10)


def test_gain_within_half_a_percent(design, measured):
    assert measured["gain"] == pytest.approx(design["gain"], abs=0.005)


@pytest.mark.parametrize("swing", [0.0, 1.0])
def test_source_headroom_at_ss_hot_against_op(tmp_path, design, swing):
    # ngspice op at ss_hot, 3.0 V and vref = 0.6 V, with the input at rest or at vref + 1 V
    corner = design["corners"][1]
    assert corner["corner"] == "ss_hot"
    deck = "\n".join([
        "* follower current source headroom",
        spice.corner_libs("ss", "wcs", "wcs"),
        ".temp 120",
        f".include {ROOT / 'cells' / 'cfd_follower.spice'}",
        "vdd vdd 0 3.0",
        f"vin in 0 {corner['vref_v'] + swing}",
        f"ibias ibias 0 {design['bias_ua']}u",
        "xdut in out ibias vdd 0 cfd_follower",
        ".control",
        "set num_threads=1",
        "op",
        "let headroom = 3.0 - v(out) - @n.xdut.xms1.nsg13_hv_pmos[vdss]",
        "print headroom",
        ".endc",
        ".end",
        "",
    ])
    result = spice.run(deck, tmp_path, name="op", figures=("headroom",))
    expected = corner["peak_headroom_v"] if swing else corner["source_headroom_v"]
    assert result.figures["headroom"] == pytest.approx(expected, abs=0.05)
