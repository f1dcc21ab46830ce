"""Crossing-time formula of the attenuator and filter paths."""

import math

import pytest

from epitas.spec import SpecError
from epitas.timing import crossing_time, exact_crossing


def test_crossing_at_the_design_fraction():
    # 1 ns / (1 - 0.75)
    assert crossing_time(1e-9, 0.75) == pytest.approx(4e-9)


def test_fraction_and_its_complement_give_different_crossings():
    # a swap of f and 1 - f turns 4 ns into 1.33 ns and back
    assert crossing_time(1e-9, 0.25) == pytest.approx(1.3333e-9, rel=1e-4)
    assert crossing_time(1e-9, 0.75) > 2.9 * crossing_time(1e-9, 0.25)


def test_exact_root_at_the_design_fraction():
    # (1 - f) x = 1 - exp(-x): x = 3.9207 at f = 0.75, 2 % under 4
    assert exact_crossing(1e-9, 0.75) == pytest.approx(3.9207e-9, rel=1e-4)
    x = exact_crossing(1.0, 0.75)
    assert 0.25 * x == pytest.approx(1 - math.exp(-x), abs=1e-9)


@pytest.mark.parametrize("fraction, gap", [(0.65, 0.07), (0.85, 0.002)])
def test_exact_root_lies_under_the_asymptote(fraction, gap):
    ratio = exact_crossing(1.0, fraction) / crossing_time(1.0, fraction)
    assert 1 - gap - 0.01 < ratio < 1


@pytest.mark.parametrize("tau, fraction", [
    (1e-9, 0.0), (1e-9, 1.0), (1e-9, -0.1), (1e-9, 1.5), (0.0, 0.75), (-1e-9, 0.75),
    (float("nan"), 0.75), ("1n", 0.75), (1e-9, None),
])
def test_bad_input_fails(tau, fraction):
    with pytest.raises(SpecError):
        crossing_time(tau, fraction)
    with pytest.raises(SpecError):
        exact_crossing(tau, fraction)
