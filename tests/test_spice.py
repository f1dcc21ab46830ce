import math

import pytest

from epitas import spice
from epitas.spice import SpiceError, parse_figures, require

MEASURES = """\
tcross              =   5.00000e-09
iavg                =  -1.478000e-04 from=  1.000000e-09 to=  2.028000e-09
tt                  =  8.000000e-09 targ=  9.000000e-09 trig=  1.000000e-09
vmax                =  1.000000e+00 at=  1.000000e-08
d                   =   failed
@n.xdut.xm1.nsg13_hv_nmos[gm] = 4.1e-04
v(xdut.pa) = 2.07
"""

RESISTOR = """\
resistor divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let ratio = v(b) / v(a)
print ratio
.endc
.end
"""


# Parsing

def test_every_measure_form_is_read():
    figures = parse_figures(MEASURES)
    assert figures["tcross"] == pytest.approx(5e-9)
    assert figures["iavg"] == pytest.approx(-1.478e-4)
    assert figures["tt"] == pytest.approx(8e-9)
    assert figures["vmax"] == pytest.approx(1.0)
    assert figures["@n.xdut.xm1.nsg13_hv_nmos[gm]"] == pytest.approx(4.1e-4)
    assert figures["v(xdut.pa)"] == pytest.approx(2.07)
    assert math.isnan(figures["d"])


def test_requested_figures_are_returned():
    assert require(parse_figures(MEASURES), ["iavg", "tcross"], MEASURES, "here") == {
        "iavg": pytest.approx(-1.478e-4), "tcross": pytest.approx(5e-9)}


@pytest.mark.parametrize("name, says", [
    ("absent", "absent: missing"),
    ("d", "d: nan"),
])
def test_missing_or_failed_figure_fails(name, says):
    with pytest.raises(SpiceError, match=f"here: no figure for {says}"):
        require(parse_figures(MEASURES), ["tcross", name], MEASURES, "here")


@pytest.mark.parametrize("line", [
    "delay = 1.2ns",
    "delay = 1.2e-9 from 1e-9",
    "delay = 1.2e-9 from= none",
    "delay = 1,2",
    "delay =",
])
def test_unparsed_figure_fails(line):
    with pytest.raises(SpiceError, match="delay: unparsed line"):
        require(parse_figures(line), ["delay"], line, "here")


# Kit

def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.pdk_root()


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match=f"PDK_ROOT={tmp_path} holds no ihp-sg13g2"):
        spice.pdk_root()


# Runs

def test_run_returns_a_figure(tmp_path):
    result = spice.run(RESISTOR, tmp_path, figures=["ratio"])
    assert result.figures["ratio"] == pytest.approx(0.75, rel=1e-9)
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


def test_run_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(SpiceError, match="no figure for gain: missing"):
        spice.run(RESISTOR, tmp_path, figures=["ratio", "gain"])


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = RESISTOR.replace("r2 b 0 3k", "x2 b 0 nosuchcell")
    with pytest.raises(SpiceError, match=r"ngspice failed in .*\n.*nosuchcell"):
        spice.run(deck, tmp_path)


def test_run_fails_on_a_failed_measure(tmp_path):
    deck = RESISTOR.replace(".control", ".tran 1n 10n\n.meas tran never when v(b)=2 rise=1\n.control")
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path, figures=["never"])


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run(RESISTOR, tmp_path)
