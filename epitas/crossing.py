"""Linear-ramp crossing of the sized network at every corner, against tau / (1 - f)."""

import copy
from pathlib import Path

from . import spice
from .gmid import Table
from .kit import rppd_sheet
from .netlist import render
from .sizing import attenuator, follower
from .sizing import filter as lowpass
from .spec import SpecError
from .timing import crossing_time

FRACTIONS = (0.65, 0.75, 0.85)
RISES_NS = (25, 35)
AMPLITUDES_V = (0.1, 1.0)
TOLERANCE = 0.10            # crossing against its prediction
SPREAD = 0.02               # crossings over A and tr, over their mean
START_NS = 1.0
STEP_NS = 0.02              # within 0.1 ps of a 2 ps step at tt
LENGTH_NS = 12.0
OUTPUT_LOAD_FF = 100        # stand-in for the difference amplifier's gate
CELLS = ("cfd_follower", "cfd_attenuator", "cfd_filter")
MODULES = {"cfd_follower": follower, "cfd_attenuator": attenuator, "cfd_filter": lowpass}
FAILURE = "crossing off its prediction"


def label(fraction):
    return f"f{round(fraction * 100):d}"


def sized_network(spec, fraction, tables, sheets):
    """The three cells sized by Epitas for one fraction, at the first corner."""
    variant = copy.deepcopy(spec)
    variant.channel["fraction"] = fraction
    corner, extremes = spec.corners[0], [(other, tables[other["name"]])
                                         for other in spec.corners[1:]]
    cells = {}
    for name in CELLS:
        cells[name] = MODULES[name].size(variant, tables[corner["name"]], corner, sheets,
                                         extremes, sized=cells)
    return cells


def cases():
    return [(fraction, rise, amplitude) for fraction in FRACTIONS for rise in RISES_NS
            for amplitude in AMPLITUDES_V]


def case_name(fraction, rise, amplitude):
    return f"{label(fraction)}_t{rise}_a{round(amplitude * 1000):d}"


def deck(corner, networks):
    """One transient with a copy of the network for every case."""
    vref = corner["params"]["vref"]
    lines = [f"* crossing time at {corner['name']}",
             spice.corner_libs(corner["process"], corner["res"], corner["cap"]),
             ".option klu",
             f".temp {corner['temp']:g}",
             f"vdd vdd 0 {corner['vdd']:.6g}",
             f"vref vref 0 {vref:.6g}"]
    for fraction, cells in networks.items():
        for name in CELLS:
            text = render(name, cells[name], source="epitas crossing")
            lines.append(text.replace(f" {name} ", f" {name}_{label(fraction)} ")
                         .replace(f".ends {name}", f".ends {name}_{label(fraction)}").rstrip())
    measures = []
    for fraction, rise, amplitude in cases():
        case = case_name(fraction, rise, amplitude)
        suffix = label(fraction)
        start, end = START_NS, START_NS + rise
        lines += [
            f"v{case} in_{case} 0 pwl(0 {vref:.6g} {start}n {vref:.6g} {end}n "
            f"{vref + amplitude:.6g})",
            f"xa{case} in_{case} att_{case} vref 0 cfd_attenuator_{suffix}",
            f"xf{case} in_{case} flt_{case} vref 0 cfd_filter_{suffix}",
            f"xfa{case} att_{case} oa_{case} ba_{case} vdd 0 cfd_follower_{suffix}",
            f"xff{case} flt_{case} of_{case} bf_{case} vdd 0 cfd_follower_{suffix}",
            f"iba{case} ba_{case} 0 {cells_bias(networks[fraction]):.6g}u",
            f"ibf{case} bf_{case} 0 {cells_bias(networks[fraction]):.6g}u",
            f"cla{case} oa_{case} 0 {OUTPUT_LOAD_FF}f",
            f"clf{case} of_{case} 0 {OUTPUT_LOAD_FF}f",
        ]
        for where, plus, minus in (("in", "flt", "att"), ("out", "of", "oa")):
            measures += [f"let d{where}_{case} = v({plus}_{case}) - v({minus}_{case})",
                         f"meas tran {where}_{case} when d{where}_{case}=0 rise=1 "
                         f"td={start + 0.5}n"]
    lines += [".control", "set num_threads=1", f"tran {STEP_NS}n {LENGTH_NS}n",
              *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def cells_bias(cells):
    return cells["cfd_follower"]["design"]["bias_ua"]


def predictions(networks, corner, table, sheet, area):
    """tau / (1 - f) for each fraction, with tau and f of the network at the corner."""
    result = {}
    for fraction, cells in networks.items():
        network = lowpass.network(cells, sheet, area, corner["temp"], table, corner["vdd"],
                                  corner["params"]["vref"])
        result[fraction] = {"tau_ns": network["tau"] * 1e9, "fraction": network["fraction"],
                            "predicted_ns": crossing_time(network["tau"], network["fraction"])
                            * 1e9}
    return result


def measure(spec, build, folder):
    """Every case at every corner: measured crossings, predictions and misses."""
    build = Path(build)
    tables = {corner["name"]: {kind: Table.load(build, kind, corner["name"])
                               for kind in ("nmos", "pmos")} for corner in spec.corners}
    library = spice.model_dir()
    try:
        sheets = {corner["res"]: rppd_sheet(corner["res"], library / "cornerRES.lib")
                  for corner in spec.corners}
    except (OSError, ValueError) as error:
        raise SpecError(f"rppd sheet resistance: {error}") from None
    areas = lowpass.areas(spec)
    networks = {fraction: sized_network(spec, fraction, tables, sheets) for fraction in FRACTIONS}
    rows = []
    for corner in spec.corners:
        result = spice.run(deck(corner, networks), Path(folder) / corner["name"],
                           name="crossing")
        predicted = predictions(networks, corner, tables[corner["name"]]["pmos"],
                                sheets[corner["res"]], areas[corner["cap"]])
        rows += read(corner["name"], result.stdout, predicted,
                     f"crossing at {corner['name']} in {result.folder}")
    return rows


def read(corner, text, predicted, where):
    """One row a case from the ngspice output: a missing or failed measure fails."""
    names = [f"{side}_{case_name(*case)}" for case in cases() for side in ("in", "out")]
    figures = spice.require(spice.parse_figures(text), names, text, where)
    rows = []
    for fraction, rise, amplitude in cases():
        case = case_name(fraction, rise, amplitude)
        rows.append({"corner": corner, "fraction": fraction, "rise_ns": rise,
                     "amplitude_v": amplitude, **predicted[fraction],
                     "input_ns": figures[f"in_{case}"] * 1e9 - START_NS,
                     "output_ns": figures[f"out_{case}"] * 1e9 - START_NS})
    return rows


def misses(rows, tolerance=TOLERANCE, spread=SPREAD):
    """Each case off its prediction, and each corner and fraction whose input crossings spread
    over A and tr by more than the spread, as messages."""
    if not rows:
        raise SpecError("crossing test: no cases")
    found = []
    for row in rows:
        for where in ("input", "output"):
            value = row[f"{where}_ns"]
            error = (value - row["predicted_ns"]) / row["predicted_ns"]
            if not abs(error) <= tolerance:
                found.append(f"{row['corner']} f = {row['fraction']:g} tr = {row['rise_ns']:g} ns "
                             f"A = {row['amplitude_v']:g} V: {where} {value:.3f} ns against "
                             f"{row['predicted_ns']:.3f} ns ({error:+.1%})")
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["fraction"]), []).append(row["input_ns"])
    for (corner, fraction), values in groups.items():
        mean = sum(values) / len(values)
        width = (max(values) - min(values)) / mean
        if not width < spread:
            found.append(f"{corner} f = {fraction:g}: inputs spread by {width:.2%} over A and tr")
    return found


def table(rows):
    lines = ["| Corner | f | tr (ns) | A (V) | tau (ns) | Predicted (ns) | Input (ns) | Output (ns) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['fraction']:g} | {row['rise_ns']:g} | "
                     f"{row['amplitude_v']:g} | {row['tau_ns']:.4f} | {row['predicted_ns']:.3f} | "
                     f"{row['input_ns']:.3f} | {row['output_ns']:.3f} |")
    return "\n".join(lines)


def main(args):
    from .spec import load
    spec = load(args.spec)
    rows = measure(spec, args.build, Path(args.build) / "crossing")
    print(table(rows))
    found = misses(rows)
    if found:
        raise SpecError(f"{FAILURE}: " + "; ".join(found))
    print(f"crossing: {len(rows)} cases within {TOLERANCE:.0%} of tau/(1-f) at the inputs and "
          f"outputs, inputs spread under {SPREAD:.0%}")
