"""Comparisons that Epitas makes of its own predictions."""

import math


def relative_error(predicted, simulated):
    if simulated == 0 or not math.isfinite(predicted) or not math.isfinite(simulated):
        return math.inf
    return abs(predicted / simulated - 1.0)


def prediction_misses(predicted, simulated, quantities, tolerance):
    """Quantities of one device whose prediction lies outside tolerance; a missing value is a miss."""
    misses = {}
    for quantity in quantities:
        if quantity not in predicted or quantity not in simulated:
            misses[quantity] = math.inf
            continue
        error = relative_error(float(predicted[quantity]), float(simulated[quantity]))
        if not error <= tolerance:
            misses[quantity] = error
    return misses
