"""Walk bench at the corners and at the four crossings that the ranges allow, outside CI.

Run from the project's root: .venv/bin/python benches/walk_corners.py [RUN.SP]
Without a deck it runs on the schematic cells with the stand-ins of tests/cases. Given the deck
that `signoff sim` or `signoff run` wrote for the walk bench, it swaps that deck's corner lines.
"""

import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from epitas import spec as specification
from epitas import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "walk.sp"

# cfd_arming is not drawn yet, so a behavioural stand-in takes its place. Once it is, add it to
# CELLS and set STANDINS to None.
CELLS = ("cfd_attenuator", "cfd_filter", "cfd_follower", "cfd_diffamp", "cfd_comparator",
         "cfd_zcd", "cfd_pulse_shaper")
STANDINS = ROOT / "tests" / "cases" / "walk_standins.spice"

COPIES = 10
WALKS = ("amplitude_walk_ps", "risetime_walk_ps")
BASELINES = ("walk_vref_ps", "walk_high_ps", "walk_low_ps")
WIDTH = "pulse_width_ns"
ROWS = {"amplitude_walk_ps": "amplitude_walk", "risetime_walk_ps": "risetime_walk",
        WIDTH: "pulse_width"}

# name: transistors, rppd, cap_cmim, temperature (C), vdd (V), vref (V). vref follows the
# transistors, 0.6 V with ss for the least headroom and 0.4 V with ff for the lowest common mode.
CASES = {
    "tt": ("tt", "typ", "typ", 27, 3.3, 0.5),
    "ss_hot": ("ss", "wcs", "wcs", 120, 3.0, 0.6),
    "ff_cold": ("ff", "bcs", "bcs", -20, 3.6, 0.4),
    "ss, -20 C, 3.0 V, wcs": ("ss", "wcs", "wcs", -20, 3.0, 0.6),
    "ff, 120 C, 3.0 V, bcs": ("ff", "bcs", "bcs", 120, 3.0, 0.4),
    "ss, 120 C, 3.0 V, bcs": ("ss", "bcs", "bcs", 120, 3.0, 0.6),
    "ff, -20 C, 3.6 V, wcs": ("ff", "wcs", "wcs", -20, 3.6, 0.4),
}


def spice_options():
    with (ROOT / "signoff" / "cfd.toml").open("rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def schematic_deck(process, res, cap, temp, vdd, vref, title, bench=None, standins=STANDINS,
                   netlists=None):
    """The bench on the schematic cells at one corner, with the stand-ins if any. netlists maps
    a cell to another netlist of it, such as a patched copy."""
    bench = BENCH.read_text() if bench is None else bench
    netlists = netlists or {}
    lines = [f"* {title}", spice.corner_libs(process, res, cap),
             f".option {spice_options()}", f".temp {temp}", f".param vdd={vdd} vref={vref}"]
    lines += [f".include {netlists.get(cell, ROOT / 'cells' / f'{cell}.spice')}" for cell in CELLS]
    lines += [f".include {standins}"] if standins else []
    lines.append(bench.split("\n", 1)[1])
    return "\n".join(lines)


def swap_corner(text, process, res, cap, temp, vdd, vref, title):
    """A deck that signoff wrote, moved to another corner.

    Every corner line must be found, so that a deck of another shape is refused rather than run
    at a mixture of corners.
    """
    swaps = (
        (r"^(\.lib \S*cornerMOS(?:lv|hv)\.lib) mos_\w+$", rf"\1 mos_{process}"),
        (r"^(\.lib \S*cornerRES\.lib) res_\w+$", rf"\1 res_{res}"),
        (r"^(\.lib \S*cornerCAP\.lib) cap_\w+$", rf"\1 cap_{cap}"),
        (r"^(\.lib \S*cornerDIO\.lib) dio_\w+$", rf"\1 dio_{process}"),
        (r"^\.temp \S+$", f".temp {temp}"),
        (r"^\.param vdd=\S+$", f".param vdd={vdd}"),
        (r"^\.param vref=\S+$", f".param vref={vref}"),
    )
    lines = text.split("\n")
    if not lines[0].startswith("*"):
        raise ValueError("the deck has no title line")
    lines[0] = f"* {title}"
    text = "\n".join(lines)
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count == 0:
            raise ValueError(f"the deck has no line like {pattern}")
    return text


def local_files(text, folder):
    """The files that the deck includes by a relative path, as found beside it in folder."""
    found = []
    for name in re.findall(r"^\.include\s+(\S+)\s*$", text, re.MULTILINE):
        if not Path(name).is_absolute():
            path = Path(folder) / name
            if not path.is_file():
                raise ValueError(f"the deck includes {name}, which is not in {folder}")
            found.append(path)
    return found


def values(text, name):
    """Every value printed as 'name = number', in order."""
    found = []
    for line in text.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found.append(float(match.group(1)))
            except ValueError:
                raise ValueError(f"{name}: {match.group(1)!r} is no number") from None
    return found


def figures(text):
    """The walk figures of one run: each walk once, and one width for each copy."""
    result = {}
    for name in (*WALKS, *BASELINES):
        found = values(text, name)
        if len(found) != 1:
            raise ValueError(f"{name}: printed {len(found)} times, not once")
        result[name] = found[0]
    result[WIDTH] = values(text, WIDTH)
    if len(result[WIDTH]) != COPIES:
        raise ValueError(f"{WIDTH}: printed {len(result[WIDTH])} times, not {COPIES}")
    extra = values(text, "extra_pulses")
    if len(extra) != COPIES:
        raise ValueError(f"extra_pulses: printed {len(extra)} times, not {COPIES}")
    result["extra_pulses"] = extra
    for name, value in result.items():
        for number in value if isinstance(value, list) else [value]:
            if not math.isfinite(number):
                raise ValueError(f"{name}: {number}")
    return result


def limits():
    """min and max of each bound row, from the locked limits."""
    rows = {row["name"]: row for row in specification.load_limits(
        ROOT / "signoff" / "cfd.limits.toml")["spec"]}
    return {figure: (rows[row].get("min"), rows[row].get("max")) for figure, row in ROWS.items()}


def margin(value, low, high):
    """Distance inside the window, negative outside it."""
    if low is None and high is None:
        raise ValueError("a row with neither min nor max")
    inside = [value - low] if low is not None else []
    inside += [high - value] if high is not None else []
    return min(inside)


def worst(found, bounds):
    """Per row, the value with the least margin and that margin."""
    result = {}
    for figure, (low, high) in bounds.items():
        numbers = found[figure] if isinstance(found[figure], list) else [found[figure]]
        if not numbers:
            raise ValueError(f"{figure}: no values")
        pick = min(numbers, key=lambda number: margin(number, low, high))
        result[figure] = (pick, margin(pick, low, high))
    return result


def run(name, text, folder, files=()):
    result = spice.run(text, folder, name="walk", files=files)
    return name, figures(result.stdout)


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else None
    files = local_files(source.read_text(), source.parent) if source else []
    decks = {}
    for name, (process, res, cap, temp, vdd, vref) in CASES.items():
        title = f"walk at {name}, vref {vref} V"
        if source:
            decks[name] = swap_corner(source.read_text(), process, res, cap, temp, vdd, vref,
                                      title)
        else:
            decks[name] = schematic_deck(process, res, cap, temp, vdd, vref,
                                         title + ", schematic cells with stand-ins")
    folder = ROOT / "build" / "walk_corners"
    bounds = limits()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = pool.map(lambda item: run(item[0], item[1], folder / re.sub(r"\W+", "_", item[0]),
                                            files), decks.items())
        print("| Case | amplitude_walk_ps | risetime_walk_ps | pulse_width_ns, worst | "
              "walk at vref, +0.5 mV, -0.5 mV (ps) | extra pulses |")
        print("|---|---|---|---|---|---|")
        for name, found in results:
            picked = worst(found, bounds)
            cells = [f"{value:.1f} ({room:+.1f})" for value, room in
                     (picked[figure] for figure in (*WALKS, WIDTH))]
            baselines = ", ".join(f"{found[figure]:.1f}" for figure in BASELINES)
            extra = sum(abs(value) for value in found["extra_pulses"])
            print(f"| {name} | " + " | ".join(cells) + f" | {baselines} | {extra:g} |", flush=True)


if __name__ == "__main__":
    main()
