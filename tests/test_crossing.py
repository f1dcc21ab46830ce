"""Crossing-time test: a linear ramp on the sized attenuator, filter and followers."""

import math
from pathlib import Path

import pytest

from epitas import crossing
from epitas import spec as specification
from epitas.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    return crossing.measure(spec, ROOT / "build", tmp_path_factory.mktemp("crossing"))


def test_every_case_meets_its_prediction(rows):
    assert len(rows) == 36
    found = crossing.misses(rows)
    assert not found, f"{crossing.FAILURE}: " + "; ".join(found)


def test_tau_at_tt_is_the_design_tau(rows):
    for row in rows:
        if row["corner"] == "tt":
            assert row["tau_ns"] == pytest.approx(1.0, abs=0.002)
            assert row["predicted_ns"] == pytest.approx(1.0 / (1 - row["fraction"]), rel=0.002)


def test_tau_and_fraction_at_ss_hot_against_a_hand_calculation(rows):
    # units as sized at tt: attenuator 2 x 9.4 um, filter 2 x 3.62 um, two cap_cmim 25.77 um
    # ss_hot: rppd 286 ohm/sq and +170 ppm/K over 93 K, cap_cmim 1.65 fF/um^2, 120 C
    warm = 1 + 170e-6 * 93
    unit = 286 * 9.4 / 2.011 * warm + 2 * 35 / 2            # 1393.0 ohm
    thevenin = 0.75 * 0.25 * 4 * unit                      # 1044.8 ohm
    resistor = 286 * 3.62 / 2.011 * warm + 2 * 35 / 2      # 558.0 ohm
    plate = 2 * (1.65e-15 * 25.77 ** 2 + 40e-18 * 4 * 25.77)
    capacitor = plate * (1 + 3.6e-6 * 93 + 2e-9 * 93 ** 2)  # 2.2005 pF
    load = 30.78e-15                                       # follower input at ss_hot
    tau = resistor * (capacitor + load) - 0.75 * thevenin * load
    row = next(row for row in rows if row["corner"] == "ss_hot" and row["fraction"] == 0.75)
    assert row["fraction"] == 0.75
    assert row["tau_ns"] == pytest.approx(tau * 1e9, rel=0.002)
    assert row["predicted_ns"] == pytest.approx(tau * 1e9 / 0.25, rel=0.002)


# Judging the rows

def row(predicted=4.0, measured=4.0, output=None, corner="tt", fraction=0.75, rise=25, amplitude=0.1):
    return {"corner": corner, "fraction": fraction, "rise_ns": rise, "amplitude_v": amplitude,
            "tau_ns": 1.0, "predicted_ns": predicted, "input_ns": measured,
            "output_ns": measured if output is None else output}


@pytest.mark.parametrize("measured, good", [(4.399, True), (4.401, False),
                                            (3.601, True), (3.599, False)])
def test_input_just_past_the_tolerance_fails(measured, good):
    cases = [row(measured=measured)]
    assert (crossing.misses(cases) == []) == good


@pytest.mark.parametrize("output, good", [(4.399, True), (4.401, False), (3.599, False)])
def test_output_just_past_the_tolerance_fails(output, good):
    assert (crossing.misses([row(output=output)]) == []) == good


@pytest.mark.parametrize("values", [(4.0, 4.079), (4.079, 4.0)])
def test_spread_just_inside_passes_in_either_order(values):
    cases = [row(measured=value, rise=rise) for value, rise in zip(values, (25, 35))]
    assert crossing.misses(cases) == []


@pytest.mark.parametrize("values", [(4.0, 4.082), (4.082, 4.0)])
def test_spread_just_past_fails_in_either_order(values):
    cases = [row(measured=value, rise=rise) for value, rise in zip(values, (25, 35))]
    found = crossing.misses(cases)
    assert len(found) == 1 and "spread by 2.03%" in found[0]


def test_spread_is_judged_per_corner_and_fraction():
    cases = [row(measured=4.0), row(measured=4.2, corner="ss_hot"),
             row(measured=4.0, fraction=0.85, predicted=4.0)]
    assert crossing.misses(cases) == []


def test_no_rows_fails():
    with pytest.raises(specification.SpecError, match="no cases"):
        crossing.misses([])


# Reading ngspice output

def output(skip=None, value=None):
    lines = []
    for case in crossing.cases():
        for side in ("in", "out"):
            name = f"{side}_{crossing.case_name(*case)}"
            if name == skip:
                continue
            shown = value if value is not None and name == "in_f75_t25_a100" else "5.0e-09"
            lines.append(f"{name}                =  {shown}")
    return "\n".join(lines)


PREDICTED = {fraction: {"tau_ns": 1.0, "fraction": fraction, "predicted_ns": 1 / (1 - fraction)}
             for fraction in crossing.FRACTIONS}


def test_read_takes_every_case():
    rows = crossing.read("tt", output(), PREDICTED, "test")
    assert len(rows) == 12 * 1
    assert all(row["input_ns"] == pytest.approx(4.0) for row in rows)


def test_read_missing_measure_fails():
    with pytest.raises(SpiceError, match="out_f85_t35_a1000: missing"):
        crossing.read("tt", output(skip="out_f85_t35_a1000"), PREDICTED, "test")


@pytest.mark.parametrize("value, message", [("failed", "nan"), ("5.0e-0x9", "unparsed line")])
def test_read_failed_or_garbled_measure_fails(value, message):
    with pytest.raises(SpiceError, match=f"in_f75_t25_a100: .*{message}"):
        crossing.read("tt", output(value=value), PREDICTED, "test")


def test_deck_holds_a_copy_for_every_case():
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    from epitas.gmid import Table
    tables = {corner["name"]: {kind: Table.load(ROOT / "build", kind, corner["name"])
                               for kind in ("nmos", "pmos")} for corner in spec.corners}
    networks = {0.75: crossing.sized_network(spec, 0.75, tables, {"typ": 260.0, "wcs": 286.0,
                                                                  "bcs": 234.0})}
    original = crossing.FRACTIONS
    try:
        crossing.FRACTIONS = (0.75,)
        text = crossing.deck(spec.corners[0], networks)
    finally:
        crossing.FRACTIONS = original
    assert ".subckt cfd_filter_f75 in flt vref vss" in text
    assert "vf75_t35_a1000 in_f75_t35_a1000 0 pwl(0 0.5 1.0n 0.5 36.0n 1.5)" in text
    assert "let din_f75_t25_a100 = v(flt_f75_t25_a100) - v(att_f75_t25_a100)" in text
    assert math.isclose(crossing.STEP_NS, 0.02)
