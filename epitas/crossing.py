"""Linear-ramp crossing of the sized network at every corner, against tau / (1 - f)."""

import copy
import re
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
RAMPS = ((25, 35), (0.1, 1.0))   # ends of the rise (ns) and amplitude (V) ranges of the channel
TOLERANCE = 0.10            # crossing against its prediction
SPREAD = 0.02               # crossings over A and tr, over their mean
START_NS = 1.0
STEP_NS = 0.02              # within 0.1 ps of a 2 ps step at tt
# The transient follows the latest prediction at the corner and runs half as long again, so an
# output crossing at the 10 % limit still lands inside it with the follower delay on top. A later
# one is reported as no crossing and fails. Each measure opens at a quarter of its own prediction,
# after the first steps of the ramp where d sits close to zero.
WINDOW = 1.5
OPENING = 0.25
OUTPUT_LOAD_FF = 100        # stand-in for the difference amplifier's gate
CELLS = ("cfd_follower", "cfd_attenuator", "cfd_filter")
MODULES = {"cfd_follower": follower, "cfd_attenuator": attenuator, "cfd_filter": lowpass}
FAILURE = "crossing off its prediction"
NO_CROSSING = re.compile(r"^\s*nocrossing\s+(\S+)\s*$", re.MULTILINE)


def label(fraction):
    """f and the fraction's decimals, at least two of them (0.7 is f70, 0.725 is f725)."""
    digits = f"{float(fraction):.15f}".rstrip("0").partition(".")[2]
    return "f" + digits.ljust(2, "0")


def fractions(spec):
    """The fixed fractions and the spec's own, sorted, one per label."""
    chosen = {label(fraction): fraction for fraction in FRACTIONS}
    own = spec.channel["fraction"]
    chosen[label(own)] = own
    return tuple(sorted(chosen.values()))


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


def ramps(spec):
    """Both ends of the spec's rise and amplitude ranges."""
    return tuple(tuple(sorted(set(spec.channel[key]))) for key in ("rise_ns", "amplitude_v"))


def cases(chosen=FRACTIONS, ends=RAMPS):
    rises, amplitudes = ends
    return [(fraction, rise, amplitude) for fraction in chosen for rise in rises
            for amplitude in amplitudes]


def case_name(fraction, rise, amplitude):
    return f"{label(fraction)}_t{rise:g}_a{round(amplitude * 1000):d}".replace(".", "p")


def window(predicted):
    """Opening of each fraction's measures and end of the transient, in ns of simulated time."""
    latest = max(item["predicted_ns"] for item in predicted.values())
    opening = {fraction: START_NS + OPENING * item["predicted_ns"]
               for fraction, item in predicted.items()}
    return opening, START_NS + WINDOW * latest


def deck(corner, networks, predicted, ends=RAMPS):
    """One transient with a copy of the network for every case."""
    opening, end = window(predicted)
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
    for fraction, rise, amplitude in cases(list(networks), ends):
        case = case_name(fraction, rise, amplitude)
        suffix = label(fraction)
        lines += [
            f"v{case} in_{case} 0 pwl(0 {vref:.6g} {START_NS}n {vref:.6g} {START_NS + rise}n "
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
            measures += guarded(f"{where}_{case}", f"v({plus}_{case}) - v({minus}_{case})",
                                opening[fraction])
    lines += [".control", "set num_threads=1", f"tran {STEP_NS}n {end:.6g}n",
              *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def guarded(name, difference, opening):
    """A rising zero crossing of the difference after the opening, or a nocrossing line.

    A when-measure that finds nothing makes ngspice print an error, which fails the whole run
    without saying which case. The measure therefore runs only where d is below zero at the
    opening and above it at the end of the transient.
    """
    return [f"let d{name} = {difference}",
            f"meas tran open_{name} find d{name} at={opening:.6g}n",
            f"let end_{name} = d{name}[length(d{name}) - 1]",
            f"if open_{name} < 0 & end_{name} > 0",
            f"meas tran {name} when d{name}=0 rise=1 td={opening:.6g}n",
            "else",
            f"echo nocrossing {name}",
            "end"]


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
    tables = {corner["name"]: {kind: Table.load(build, kind, corner)
                               for kind in ("nmos", "pmos")} for corner in spec.corners}
    library = spice.model_dir()
    try:
        sheets = {corner["res"]: rppd_sheet(corner["res"], library / "cornerRES.lib")
                  for corner in spec.corners}
    except (OSError, ValueError) as error:
        raise SpecError(f"rppd sheet resistance: {error}") from None
    areas = lowpass.areas(spec)
    networks = {fraction: sized_network(spec, fraction, tables, sheets)
                for fraction in fractions(spec)}
    ends = ramps(spec)
    rows = []
    for corner in spec.corners:
        predicted = predictions(networks, corner, tables[corner["name"]]["pmos"],
                                sheets[corner["res"]], areas[corner["cap"]])
        result = spice.run(deck(corner, networks, predicted, ends), Path(folder) / corner["name"],
                           name="crossing")
        rows += read(corner["name"], result.stdout, predicted,
                     f"crossing at {corner['name']} in {result.folder}", ends)
    return rows


def read(corner, text, predicted, where, ends=RAMPS):
    """One row a case from the ngspice output, for the fractions predicted.

    A case the deck found no crossing for comes back as None and fails in misses; a missing,
    failed or garbled measure fails here.
    """
    every = cases(list(predicted), ends)
    names = [f"{side}_{case_name(*case)}" for case in every for side in ("in", "out")]
    found = spice.parse_figures(text)
    absent = set(NO_CROSSING.findall(text)) & set(names)
    both = sorted(name for name in absent if name in found)
    if both:
        raise spice.SpiceError(f"{where}: both a crossing and none for {', '.join(both)}")
    figures = spice.require(found, [name for name in names if name not in absent], text, where)
    opening, end = window(predicted)
    rows = []
    for fraction, rise, amplitude in every:
        case = case_name(fraction, rise, amplitude)
        times = {side: None if f"{side}_{case}" in absent
                 else figures[f"{side}_{case}"] * 1e9 - START_NS for side in ("in", "out")}
        rows.append({"corner": corner, "fraction": fraction, "rise_ns": rise,
                     "amplitude_v": amplitude, **predicted[fraction],
                     "input_ns": times["in"], "output_ns": times["out"],
                     "window_ns": (opening[fraction] - START_NS, end - START_NS)})
    return rows


def misses(rows, tolerance=TOLERANCE, spread=SPREAD):
    """Each case off its prediction, and each corner and fraction whose input crossings spread
    over A and tr by more than the spread, as messages."""
    if not rows:
        raise SpecError("crossing test: no cases")
    found = []
    for row in rows:
        case = (f"{row['corner']} f = {row['fraction']:g} tr = {row['rise_ns']:g} ns "
                f"A = {row['amplitude_v']:g} V")
        for where in ("input", "output"):
            value = row[f"{where}_ns"]
            if value is None:
                opening, end = row["window_ns"]
                found.append(f"{case}: no {where} crossing from {opening:.3f} to {end:.3f} ns, "
                             f"predicted {row['predicted_ns']:.3f} ns")
                continue
            error = (value - row["predicted_ns"]) / row["predicted_ns"]
            if not abs(error) <= tolerance:
                found.append(f"{case}: {where} {value:.3f} ns against "
                             f"{row['predicted_ns']:.3f} ns ({error:+.1%})")

    # a group with a case that did not cross has failed above
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["fraction"]), []).append(row["input_ns"])
    for (corner, fraction), values in groups.items():
        if None in values:
            continue
        mean = sum(values) / len(values)
        width = (max(values) - min(values)) / mean
        if not width < spread:
            found.append(f"{corner} f = {fraction:g}: inputs spread by {width:.2%} over A and tr")
    return found


def table(rows):
    lines = ["| Corner | f | tr (ns) | A (V) | tau (ns) | Predicted (ns) | Input (ns) | Output (ns) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        shown = ["none" if row[key] is None else f"{row[key]:.3f}"
                 for key in ("input_ns", "output_ns")]
        lines.append(f"| {row['corner']} | {row['fraction']:g} | {row['rise_ns']:g} | "
                     f"{row['amplitude_v']:g} | {row['tau_ns']:.4f} | {row['predicted_ns']:.3f} | "
                     f"{shown[0]} | {shown[1]} |")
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
