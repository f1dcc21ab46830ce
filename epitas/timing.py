"""Crossing time of the attenuator and filter paths for a linear ramp."""

import math

from .spec import SpecError


def _check(tau, fraction):
    if not (isinstance(tau, (int, float)) and math.isfinite(tau) and tau > 0):
        raise SpecError(f"tau must be a positive time, got {tau!r}")
    if not (isinstance(fraction, (int, float)) and 0 < fraction < 1):
        raise SpecError(f"the fraction must lie between 0 and 1, got {fraction!r}")


def crossing_time(tau, fraction):
    """Crossing of f A t / tr and the filtered ramp, for a ramp much longer than tau."""
    _check(tau, fraction)
    return tau / (1 - fraction)


def exact_crossing(tau, fraction):
    """Root of (1 - f) x = 1 - exp(-x) with x = t / tau, by bisection."""
    _check(tau, fraction)
    low, high = 1e-6, 1 / (1 - fraction)
    for _ in range(200):
        middle = (low + high) / 2
        if (1 - fraction) * middle < 1 - math.exp(-middle):
            low = middle
        else:
            high = middle
    return tau * (low + high) / 2
