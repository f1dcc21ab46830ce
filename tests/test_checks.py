import math

from epitas.checks import prediction_misses, relative_error

QUANTITIES = ("gm", "gds", "sid")


def test_inside_tolerance():
    simulated = {"gm": 1e-3, "gds": 1e-5, "sid": 1e-23}
    predicted = {"gm": 1.149e-3, "gds": 0.851e-5, "sid": 1e-23}
    assert prediction_misses(predicted, simulated, QUANTITIES, 0.15) == {}


def test_just_past_tolerance_both_signs():
    simulated = {"gm": 1e-3, "gds": 1e-5, "sid": 1e-23}
    predicted = {"gm": 1.151e-3, "gds": 0.849e-5, "sid": 1e-23}
    assert set(prediction_misses(predicted, simulated, QUANTITIES, 0.15)) == {"gm", "gds"}


def test_order_does_not_hide_a_miss():
    low, high = {"gm": 1.0}, {"gm": 1.2}
    assert prediction_misses(low, high, ("gm",), 0.15)
    assert prediction_misses(high, low, ("gm",), 0.15)


def test_missing_or_garbled_values_miss():
    simulated = {"gm": 1e-3, "gds": 1e-5}
    predicted = {"gm": 1e-3, "gds": float("nan"), "sid": 1e-23}
    misses = prediction_misses(predicted, simulated, QUANTITIES, 0.15)
    assert set(misses) == {"gds", "sid"}
    assert relative_error(1.0, 0.0) == math.inf


def test_marked_prediction_misses_every_quantity():
    simulated = {"gm": 1e-3, "gds": 1e-5, "sid": 1e-23}
    marked = {"outside": {"axis": "vds", "value": 0.04, "low": 0.05, "high": 3.3}}
    assert set(prediction_misses(marked, simulated, QUANTITIES, 0.15)) == set(QUANTITIES)


def test_not_finite_simulated_value_misses():
    predicted = {"gm": 1e-3}
    for bad in (float("nan"), float("inf")):
        assert prediction_misses(predicted, {"gm": bad}, ("gm",), 0.15) == {"gm": math.inf}
