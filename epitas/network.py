"""Figures of the network bench against tau / (1 - f) at the run's corner."""

import os
import sys
from pathlib import Path

from . import sizing_file, spice
from .crossing import predictions
from .gmid import Table
from .kit import rppd_sheet
from .sizing import filter as lowpass
from .spec import SpecError, load

CASES = ("t25_a100", "t25_a1000", "t35_a100", "t35_a1000")


def figures(text, where):
    """Input and output crossings (ns) by case; a missing or failed one fails."""
    names = [f"{side}_{case}_ns" for case in CASES for side in ("in", "out")]
    found = spice.require(spice.parse_figures(text), names, text, where)
    return ({case: found[f"in_{case}_ns"] for case in CASES},
            {case: found[f"out_{case}_ns"] for case in CASES})


def worst(values, predicted):
    """Error (percent) of the value farthest from the prediction, with its sign."""
    if not values:
        raise SpecError("network: no crossings")
    errors = [(value - predicted) / predicted * 100 for value in values]
    return max(errors, key=abs)


def spread(values):
    """Greatest less least, over their mean, in percent."""
    if not values:
        raise SpecError("network: no crossings")
    return (max(values) - min(values)) / (sum(values) / len(values)) * 100


def prediction(spec, corner_name, build):
    """tau / (1 - f) in ns for the sized cells at the named corner."""
    corner = next((item for item in spec.corners if item["name"] == corner_name), None)
    if corner is None:
        raise SpecError(f"network: {corner_name!r} is not a corner of {spec.limits_path}")
    cells = sizing_file.load(build, spec.path)
    sheet = rppd_sheet(corner["res"], spice.model_dir() / "cornerRES.lib")
    area = lowpass.areas(spec)[corner["cap"]]
    table = Table.load(build, "pmos", corner)
    fraction = cells["cfd_attenuator"]["design"]["fraction"]
    return predictions({fraction: cells}, corner, table, sheet, area)[fraction]["predicted_ns"]


def main(args):
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        raise SpecError("network: SIGNOFF_DIR and SIGNOFF_CORNER must be set (run it as a post)")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SpecError(f"{log}: no run log")
    inputs, outputs = figures(log.read_text(errors="replace"), str(log))
    predicted = prediction(load(args.spec), corner, args.build)
    print(f"predicted_ns = {predicted:.6g}")
    print(f"in_error_pct = {worst(list(inputs.values()), predicted):.6g}")
    print(f"out_error_pct = {worst(list(outputs.values()), predicted):.6g}")
    print(f"in_spread_pct = {spread(list(inputs.values())):.6g}")
    sys.stdout.flush()
