"""The follower's input capacitance, gain and source headroom from the tables against ngspice runs of the cell."""

import json
from pathlib import Path

import pytest

from epitas import spice

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def design():
    return json.loads((ROOT / "build" / "sizing" / "cfd.json").read_text())["cells"]["cfd_follower"]["design"]


def deck(title, corner, vdd, vin, bias_ua, analysis):
    """The sized follower from cells/ at one corner, its input at vin, and the analysis lines."""
    process, res, cap, temp = corner
    return "\n".join([
        f"* {title}",
        spice.corner_libs(process, res, cap),
        f".temp {temp}",
        f".include {ROOT / 'cells' / 'cfd_follower.spice'}",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 {vin}",
        f"ibias ibias 0 {bias_ua}u",
        "xdut in out ibias vdd 0 cfd_follower",
        ".control",
        "set num_threads=1",
        *analysis,
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def measured(tmp_path_factory, design):
    text = deck("follower input capacitance and gain", ("tt", "typ", "typ", 27), 3.3,
                f"dc {design['vref_v']} ac 1", design["bias_ua"],
                ["ac lin 1 10meg 10meg",
                 "let capacitance = -imag(i(vin)) / (2 * pi * 10e6)",
                 "let gain = vm(out)",
                 "print capacitance gain"])
    result = spice.run(text, tmp_path_factory.mktemp("follower"), name="ac",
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
    text = deck("follower current source headroom", ("ss", "wcs", "wcs", 120), 3.0,
                corner["vref_v"] + swing, design["bias_ua"],
                ["op",
                 "let headroom = 3.0 - v(out) - @n.xdut.xms1.nsg13_hv_pmos[vdss]",
                 "print headroom"])
    result = spice.run(text, tmp_path, name="op", figures=("headroom",))
    expected = corner["peak_headroom_v"] if swing else corner["source_headroom_v"]
    assert result.figures["headroom"] == pytest.approx(expected, abs=0.05)
