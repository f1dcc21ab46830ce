"""Crossing-time test: a linear ramp on the sized attenuator, filter and followers."""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from epitas import crossing, spice
from epitas import spec as specification
from epitas.gmid import Table
from epitas.sizing import filter as lowpass
from epitas.sizing import size_all
from epitas.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SHEETS = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}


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


# Ramps from the spec

def test_ramps_are_the_ends_of_the_spec_ranges(tmp_path):
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    assert crossing.ramps(spec) == crossing.RAMPS == ((25, 35), (0.1, 1.0))
    spec.channel["rise_ns"], spec.channel["amplitude_v"] = [20, 27.5], [0.2, 0.2]
    ends = crossing.ramps(spec)
    assert ends == ((20, 27.5), (0.2,))
    names = [crossing.case_name(*case) for case in crossing.cases((0.75,), ends)]
    assert names == ["f75_t20_a200", "f75_t27p5_a200"]


def test_read_takes_the_cases_of_other_ramps():
    ends = ((20, 30), (0.5,))
    text = "\n".join(f"{side}_{crossing.case_name(*case)} = 5.0e-09"
                     for case in crossing.cases(crossing.FRACTIONS, ends) for side in ("in", "out"))
    rows = crossing.read("tt", text, PREDICTED, "test", ends)
    assert sorted({row["rise_ns"] for row in rows}) == [20, 30] and len(rows) == 6
    with pytest.raises(SpiceError, match="in_f65_t25_a100: missing"):
        crossing.read("tt", text, PREDICTED, "test")


def tables(spec):
    return {corner["name"]: {kind: Table.load(ROOT / "build", kind, corner["name"])
                             for kind in ("nmos", "pmos")} for corner in spec.corners}


def test_deck_holds_a_copy_for_every_case():
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    networks = {0.75: crossing.sized_network(spec, 0.75, tables(spec), SHEETS)}
    text = crossing.deck(spec.corners[0], networks, {0.75: {"predicted_ns": 4.0}})
    assert ".subckt cfd_filter_f75 in flt vref vss" in text
    assert "vf75_t35_a1000 in_f75_t35_a1000 0 pwl(0 0.5 1.0n 0.5 36.0n 1.5)" in text
    assert "let din_f75_t25_a100 = v(flt_f75_t25_a100) - v(att_f75_t25_a100)" in text
    assert math.isclose(crossing.STEP_NS, 0.02)
    assert "tran 0.02n 7n" in text
    assert "meas tran in_f75_t25_a100 when din_f75_t25_a100=0 rise=1 td=2n" in text
    assert "echo nocrossing out_f75_t35_a1000" in text


# Fractions, labels and the window

def test_labels_keep_every_decimal():
    assert [crossing.label(value) for value in (0.65, 0.7, 0.725, 0.72, 0.9)] == \
        ["f65", "f70", "f725", "f72", "f90"]


@pytest.mark.parametrize("own, expected", [(0.75, (0.65, 0.75, 0.85)),
                                           (0.85, (0.65, 0.75, 0.85)),
                                           (0.7, (0.65, 0.7, 0.75, 0.85)),
                                           (0.725, (0.65, 0.725, 0.75, 0.85)),
                                           (0.9, (0.65, 0.75, 0.85, 0.9))])
def test_the_spec_fraction_joins_the_fixed_ones(own, expected):
    chosen = crossing.fractions(SimpleNamespace(channel={"fraction": own}))
    assert chosen == expected
    assert len({crossing.label(value) for value in chosen}) == len(chosen)


@pytest.mark.parametrize("order", [(0.65, 0.85), (0.85, 0.65)])
def test_window_follows_the_latest_prediction_in_either_order(order):
    latest = {0.65: 3.0, 0.85: 8.0}
    opening, end = crossing.window({fraction: {"predicted_ns": latest[fraction]}
                                    for fraction in order})
    assert end == pytest.approx(crossing.START_NS + 1.5 * 8.0)
    assert opening == pytest.approx({0.65: crossing.START_NS + 0.75, 0.85: crossing.START_NS + 2.0})


# A case that does not cross

def test_read_reports_a_case_without_a_crossing():
    text = output(skip="in_f85_t35_a100") + "\nnocrossing in_f85_t35_a100"
    rows = crossing.read("ss_hot", text, PREDICTED, "test")
    late = next(row for row in rows if row["input_ns"] is None)
    assert (late["fraction"], late["rise_ns"], late["amplitude_v"]) == (0.85, 35, 0.1)
    assert late["output_ns"] == pytest.approx(4.0)
    message = ("ss_hot f = 0.85 tr = 35 ns A = 0.1 V: no input crossing from 1.667 to 10.000 ns, "
               "predicted 6.667 ns")
    assert message in crossing.misses(rows)
    assert message in crossing.misses([late])
    assert "| none | 4.000 |" in crossing.table(rows)


def test_read_crossing_and_none_for_one_case_fails():
    text = output() + "\nnocrossing out_f65_t25_a100"
    with pytest.raises(SpiceError, match="both a crossing and none for out_f65_t25_a100"):
        crossing.read("tt", text, PREDICTED, "test")


def test_read_garbled_no_crossing_line_fails():
    text = output(skip="in_f75_t25_a100") + "\nnocrossing in_f75_t25_a100 at"
    with pytest.raises(SpiceError, match="in_f75_t25_a100: missing"):
        crossing.read("tt", text, PREDICTED, "test")


def test_window_too_short_reports_the_late_fraction(tmp_path, monkeypatch):
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    every = tables(spec)
    corner = spec.corners[0]
    networks = {fraction: crossing.sized_network(spec, fraction, every, SHEETS)
                for fraction in (0.65, 0.85)}
    predicted = crossing.predictions(networks, corner, every["tt"]["pmos"], SHEETS["typ"],
                                     lowpass.areas(spec)[corner["cap"]])

    # 0.6 of 6.67 ns ends the run between the two fractions' crossings
    monkeypatch.setattr(crossing, "WINDOW", 0.6)
    result = spice.run(crossing.deck(corner, networks, predicted), tmp_path, name="crossing")
    rows = crossing.read("tt", result.stdout, predicted, "test")
    found = crossing.misses(rows)
    assert all(row["input_ns"] is not None for row in rows if row["fraction"] == 0.65)
    assert len(found) == 8
    assert all(": no input crossing" in line or ": no output crossing" in line for line in found)
    assert all(line.startswith("tt f = 0.85 ") and line.endswith("predicted 6.666 ns")
               for line in found)


# Two more specifications, sized and run whole

INDEPENDENT = {"cfd_f70_tau15.yaml": (4.79, 4.99), "cfd_f80.yaml": (4.96, 5.17)}


@pytest.fixture(scope="module", params=sorted(INDEPENDENT))
def other(request, tmp_path_factory):
    spec = specification.load(CASES / request.param)
    cells = size_all(spec, ROOT / "build")
    rows = crossing.measure(spec, ROOT / "build", tmp_path_factory.mktemp("crossing"))
    return request.param, spec, cells, rows


def test_other_spec_sizes_and_meets_every_prediction(other):
    name, spec, cells, rows = other
    assert cells["cfd_filter"]["design"]["tau_ns"] == spec.channel["tau_ns"]
    assert cells["cfd_attenuator"]["design"]["fraction"] == spec.channel["fraction"]
    assert len(rows) == 48
    assert {row["corner"] for row in rows} == {corner["name"] for corner in spec.corners}
    found = crossing.misses(rows)
    assert not found, f"{name}: {crossing.FAILURE}: " + "; ".join(found)


def test_other_spec_at_tt_against_an_independent_calculation(other):
    # 2 % keeps apart the inputs and outputs, which lie 4 % apart
    name, spec, cells, rows = other
    own = [row for row in rows if row["corner"] == "tt"
           and row["fraction"] == pytest.approx(spec.channel["fraction"], abs=1e-6)]
    assert len(own) == 4
    inputs, outputs = INDEPENDENT[name]
    for row in own:
        assert row["predicted_ns"] == pytest.approx(5.0, rel=0.002)
        assert row["input_ns"] == pytest.approx(inputs, rel=0.02)
        assert row["output_ns"] == pytest.approx(outputs, rel=0.02)
