"""Comparator characterisation at the three corners, on the extracted cell by default."""

import bisect
import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import sizing_file, spice
from . import spec as specification
from .kit import MOS
from .spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "comparator.sp"
THRESHOLD_BENCH = ROOT / "benches" / "comparator_threshold.sp"
IDLE_BENCH = ROOT / "benches" / "comparator_idle.sp"
SCHEMATIC = ROOT / "cells" / "cfd_comparator.spice"
CELL = "cfd_comparator"

FIGURES = ("delay_slow_ns", "delay_fast_ns", "delay_spread_ps", "set_threshold_mv",
           "regeneration_tau_ps", "supply_ua")
DELAY_FIGURES = ("delay_slow_ns", "delay_fast_ns", "delay_spread_ps", "regeneration_tau_ps",
                 "supply_ua")
BENCH_PARAMS = {BENCH: ("vcm", "ibias", "slow", "fast", "lead"),
                THRESHOLD_BENCH: ("vcm", "ibias"), IDLE_BENCH: ("vcm", "ibias")}
# as signoff/cfd.toml runs the benches; KLU needs the shunt to converge on the extracted cell
OPTIONS = ".option rshunt=1e15 klu"
TRIP_DEVICES = {"gate_on_out": ("m22", "m24"), "drain_on_out": ("m18", "m19", "m20"),
                "driven_by_qb": ("m18", "m20")}
TRIP_QUANTITIES = ("gm", "gds", "cgg", "cgsol", "cgdol", "cjd")
LATCH_NETS = ("out", "qb")
WAVEFORMS = ("v(dif1)", "v(out1)", "v(dif2)", "v(out2)", "v(split4)", "i(vs1)")
THRESHOLD_WAVEFORMS = ("v(x1.s)",)


# Settings from the specification and the sizing

def bench_settings(spec):
    """What the bench and the trip deck take from the specification."""
    cell = spec.cell(CELL)
    for key in ("input_drop_v", "bias_ua", "slopes_mv_ns"):
        if key not in cell:
            raise SpecError(f"{spec.path}: cells.{CELL}.{key}: missing")
    slopes = cell["slopes_mv_ns"]
    if not isinstance(slopes, list) or len(slopes) != 2:
        raise SpecError(f"{spec.path}: cells.{CELL}.slopes_mv_ns: expected [slow, fast]")
    return {"input_drop_v": cell["input_drop_v"], "bias_ua": cell["bias_ua"],
            "slopes_mv_ns": slopes, "zcd_gain": spec.budgets["zcd_gain"]}


def bench_params(text, bench=BENCH):
    """The bench's own .param values, which must all be on one line."""
    lines = [line for line in text.splitlines() if line.lower().startswith(".param")]
    if len(lines) != 1:
        raise SpecError(f"{bench}: expected one .param line, found {len(lines)}")
    found = {}
    for item in lines[0].split()[1:]:
        name, _, value = item.partition("=")
        if not value:
            raise SpecError(f"{bench}: unreadable parameter {item!r}")
        found[name.lower()] = value
    missing = [name for name in BENCH_PARAMS[bench] if name not in found]
    if missing:
        raise SpecError(f"{bench}: .param lacks {', '.join(missing)}")
    return found


def check_bench(text, settings, bench=BENCH):
    """The bench's common mode, bias and slopes agree with the specification."""
    found = bench_params(text, bench)
    drop = f"{{vdd-{settings['input_drop_v']:g}}}"
    expected = {"vcm": drop, "ibias": settings["bias_ua"] * 1e-6,
                "slow": settings["slopes_mv_ns"][0] * 1e6, "fast": settings["slopes_mv_ns"][1] * 1e6}
    expected = {name: value for name, value in expected.items() if name in BENCH_PARAMS[bench]}
    for name, value in expected.items():
        given = found[name]
        if isinstance(value, str):
            same = given.replace(" ", "") == value
        else:
            same = math.isclose(parse_value(given), value, rel_tol=1e-9)
        if not same:
            raise SpecError(f"{bench}: {name} = {given} disagrees with spec/cfd.yaml ({value})")
    return found


def sized_cell(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no sizing, run epitas size first") from None
    except json.JSONDecodeError as error:
        raise SpecError(f"{path}: not JSON ({error})") from None
    try:
        return data["cells"][CELL]
    except (KeyError, TypeError):
        raise SpecError(f"{path}: no {CELL} in the sizing") from None


def device_kinds(cell, where="sizing"):
    """Device name -> nmos or pmos, as the sizing has it; rppd units are left out."""
    kinds = {}
    for item in cell.get("devices", []):
        kind = item.get("kind")
        if kind == "resistor":
            continue
        if kind not in MOS:
            raise SpecError(f"{where}: {CELL}.{item.get('name')}: unknown kind {kind!r}")
        kinds[item["name"]] = kind
    return kinds


def probe(kinds, name, quantity):
    if name not in kinds:
        raise SpecError(f"sizing: {CELL} has no device {name}")
    return MOS[kinds[name]].probe(f"x4.x{name}", quantity)


def designed_supply(cell, bias_ua, low=("rst",)):
    """Quiescent current from vdd as the sizing predicts it, in A.

    The bias current comes from the same supply in the bench. Every sized branch whose source is
    on vdd adds the current that the sizing predicts at its own VDS, and so does every device
    whose drain reaches vdd through rppd loads, PMOS diodes and PMOS switches whose gate is one
    of the low nets (the released hold's return). The logic devices carry no designed current
    and are left out, because they draw none at rest.
    """
    loaded = {"vdd"}
    resistors = [(item["p"], item["n"]) for item in cell.get("devices", [])
                 if item.get("kind") == "resistor"]
    resistors += [(item.get("s"), item.get("d")) for item in cell.get("devices", [])
                  if item.get("kind") == "pmos" and item.get("current_ua") is None
                  and item.get("g") is not None and item.get("g") in (item.get("d"), *low)]
    grown = True
    while grown:
        grown = False
        for first, second in resistors:
            if (first in loaded) != (second in loaded):
                loaded |= {first, second}
                grown = True
    total = bias_ua * 1e-6
    for item in cell.get("devices", []):
        if item.get("kind") == "resistor" or item.get("current_ua") is None:
            continue
        if item.get("s") != "vdd" and (item.get("d") not in loaded or item.get("d") == "vdd"):
            continue
        try:
            total += float(item["prediction"]["ids"])
        except (KeyError, TypeError, ValueError):
            raise SpecError(f"sizing: {CELL}.{item.get('name')}: no predicted ids") from None
    return total


# Extracted netlist

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def parse_value(text):
    """A SPICE number with an optional scale suffix; anything else behind it fails."""
    match = VALUE.fullmatch(text)
    if not match:
        raise SpecError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def capacitors(netlist_text):
    """Every capacitor of a netlist as (line number, node, node, value in F)."""
    found = []
    for number, line in enumerate(netlist_text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise SpecError(f"netlist line {number}: capacitor without two nodes and a value: "
                            f"{line.strip()!r}")
        try:
            value = parse_value(fields[3])
        except SpecError as error:
            raise SpecError(f"netlist line {number}: {error}") from None
        found.append((number, fields[1], fields[2], value))
    return found


def on_net(node, net):
    """True for the net itself and for the net__* pieces of an RC extraction."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def net_capacitance(netlist_text, net):
    """Capacitance from a net to every other net, in F.

    With parasitics = "rc" the extraction splits a net into pieces named net__*, and every piece
    counts. A capacitor between two pieces of the same net is left out, because the hand
    calculation moves the whole net as one node and such a capacitor then carries no charge.
    """
    total = 0.0
    found = False
    for _, first, second, value in capacitors(netlist_text):
        first, second = on_net(first, net), on_net(second, net)
        if first or second:
            found = True
        if first != second:
            total += value
    if not found:
        raise SpecError(f"net {net.lower()}: no capacitor touches it or a piece of it in the netlist")
    return total


def coupling(netlist_text, net, other):
    """Capacitance between two nets, in F, every piece of each counted."""
    if net.lower() == other.lower():
        raise SpecError(f"net {net.lower()}: coupling to itself")
    total = 0.0
    touched = set()
    for _, first, second, value in capacitors(netlist_text):
        for name in (net, other):
            if on_net(first, name) or on_net(second, name):
                touched.add(name)
        if ((on_net(first, net) and on_net(second, other))
                or (on_net(first, other) and on_net(second, net))):
            total += value
    for name in (net, other):
        if name not in touched:
            raise SpecError(f"net {name.lower()}: no capacitor touches it or a piece of it in the netlist")
    return total


def extracted_netlist():
    command = ["signoff", "extract", "signoff/cfd.toml", CELL]
    try:
        proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpecError("signoff is not on PATH") from None
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if proc.returncode != 0 or not path.exists():
        raise SpecError(f"signoff extract failed:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    return path


# Decks

def corner_header(corner, title, settings=None, options=OPTIONS):
    """Models, options, temperature and vdd; the common mode and bias too, for a deck that has
    none."""
    vdd = corner["vdd"]
    params = f".param vdd={vdd:.6g}"
    if settings is not None:
        params += (f" vcm={vdd - settings['input_drop_v']:.6g}"
                   f" ibias={settings['bias_ua'] * 1e-6:.6g}")
    return "\n".join([
        f"* {title}",
        spice.corner_libs(corner["process"], corner["res"], corner["cap"]),
        options,
        f".temp {corner['temp']}",
        params,
    ])


def trip_deck(corner, schematic, settings, kinds):
    """Operating point of the reset latch held at its trip point, for the hand calculation."""
    prints = [f"print {probe(kinds, name, quantity)}"
              for name in trip_names() for quantity in TRIP_QUANTITIES]
    return "\n".join([
        corner_header(corner, f"{CELL} reset latch at its trip point", settings),
        f".include {schematic}",
        "vs4 vdd4 0 {vdd}",
        "ib4 vdd4 ibias4 {ibias}",
        "vr4 rst4 0 0",
        "vp4 inp4 0 {vcm-0.1}",
        "vn4 inn4 0 {vcm+0.1}",
        f"x4 inp4 inn4 rst4 ibias4 out4 vdd4 0 {CELL}",
        "vtie out4 x4.qb 0",
        ".control",
        "op",
        "print v(out4)",
        *prints,
        ".endc",
        ".end",
    ])


def trip_names():
    return sorted({name for group in TRIP_DEVICES.values() for name in group})


def trip_figures(kinds):
    return ["v(out4)", *(probe(kinds, name, quantity)
                         for name in trip_names() for quantity in TRIP_QUANTITIES)]


REGENERATION = """
* regeneration: latch released with s low, out and qb started 2 mV apart near the trip point
vs4 vdd4 0 {vdd}
ib4 vdd4 ibias4 {ibias}
vr4 rst4 0 0
vp4 inp4 0 {vcm-0.1}
vn4 inn4 0 {vcm+0.1}
x4 inp4 inn4 rst4 ibias4 out4 vdd4 0 cfd_comparator
.ic v(out4)={trip+1m} v(x4.qb)={trip-1m}
bd4 split4 0 v=v(out4)-v(x4.qb)
.meas tran t_regen_small when v(split4)=0.02 rise=1
.meas tran t_regen_large when v(split4)=0.2 rise=1
.meas tran regeneration_tau_ps param='(t_regen_large - t_regen_small) / 2.302585 * 1e12'
"""


def stage_probes(cell):
    """(name, vector, level or other vector) of each differential node along the comparator,
    chain stages first, for the lag of each one behind the input's zero crossing."""
    try:
        stages = len(cell["design"]["chain"])
    except (KeyError, TypeError):
        raise SpecError(f"sizing: {CELL}: no chain in the design") from None
    nodes = [(f"stage{index}", f"c{index}a", f"c{index}b") for index in range(1, stages + 1)]
    nodes += [("pair", "pa", "pb"), ("decision", "xa", "xb")]
    return nodes


def stage_lines(cell):
    lines = []
    for name, first, second in stage_probes(cell):
        for instance, speed in (("x1", "slow"), ("x2", "fast")):
            lines.append(f".meas tran t_{name}_{speed} when v({instance}.{first})="
                         f"v({instance}.{second}) cross=1")
    for instance, speed in (("x1", "slow"), ("x2", "fast")):
        lines.append(f".meas tran t_buffer_{speed} when v({instance}.ob)='vdd/2' cross=1")
    return lines


def stage_names(cell):
    return [name for name, _, _ in stage_probes(cell)] + ["buffer"]


def bench_deck(corner, netlist, settings, trip, waveforms=None, cell=None):
    """The comparator bench with the corner, the cell netlist, the regeneration case and, given
    the sizing, the crossing of each differential node.

    waveforms, a file name and its vectors, adds a control block that writes them.
    """
    return "\n".join([
        corner_header(corner, f"{CELL} characterisation"),
        f".param trip={trip:.6g}",
        f".include {netlist}",
        *bench_body(BENCH, settings),
        REGENERATION,
        *(stage_lines(cell) if cell else []),
        *write_control(waveforms),
        ".end",
    ])


def threshold_deck(corner, netlist, settings, waveforms=None):
    """The DC transfer of the set threshold with the corner and the cell netlist."""
    return "\n".join([
        corner_header(corner, f"{CELL} set threshold"),
        f".include {netlist}",
        *bench_body(THRESHOLD_BENCH, settings),
        *write_control(waveforms),
        ".end",
    ])


def bench_body(bench, settings):
    """A bench's lines between its title and .end, its stimulus checked first."""
    text = bench.read_text()
    check_bench(text, settings, bench)
    lines = text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SpecError(f"{bench}: does not end with .end")
    return lines[1:-1]


def write_control(waveforms):
    """A control block that writes the named vectors. It must quit, or ngspice in batch mode
    runs the analysis a second time after it."""
    if not waveforms:
        return []
    name, vectors = waveforms
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
            f"wrdata {name} {' '.join(vectors)}", "quit", ".endc"]


# Hand calculation

def hand_tau(values, wiring, kinds):
    """tau = C / (gm_n + gm_p - g_out) of one latch node at the trip point."""
    def get(name, quantity):
        key = probe(kinds, name, quantity)
        if key not in values:
            raise SpecError(f"trip point: no value for {key}")
        return values[key]

    capacitance = wiring
    for name in TRIP_DEVICES["gate_on_out"]:
        capacitance += get(name, "cgg") + get(name, "cgsol") + get(name, "cgdol")
    for name in TRIP_DEVICES["drain_on_out"]:
        capacitance += get(name, "cjd") + get(name, "cgdol")
    gain = sum(get(name, "gm") for name in TRIP_DEVICES["driven_by_qb"])
    loss = sum(get(name, "gds") for name in TRIP_DEVICES["drain_on_out"])
    if gain <= loss:
        raise SpecError(f"trip point: gm {gain:.4g} S does not exceed gds {loss:.4g} S, "
                        "so the latch does not regenerate")
    return capacitance / (gain - loss), capacitance, gain


# Waveform measures

def read_waveforms(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, under the
    name of its scale (time, or v-sweep for a DC transfer)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{path}: no waveform file") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise SpecError(f"{path}: expected a header and at least two rows")
    header = rows[0]
    if header[0] != scale:
        raise SpecError(f"{path}: the header does not start with {scale}")
    missing = [name for name in names if name not in header]
    if missing:
        raise SpecError(f"{path}: no column {', '.join(missing)}")

    columns = [[] for _ in header]
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise SpecError(f"{path}: line {number}: {len(row)} columns where the header names "
                            f"{len(header)}")
        try:
            values = [float(item) for item in row]
        except ValueError:
            shown = " ".join(row)[:80]
            raise SpecError(f"{path}: line {number}: unreadable number in {shown!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SpecError(f"{path}: line {number}: a value is not finite")
        if columns[0] and values[0] <= columns[0][-1]:
            raise SpecError(f"{path}: line {number}: {scale} does not increase")
        for column, value in zip(columns, values):
            column.append(value)
    table = dict(zip(header, columns))
    return {name: table[name] for name in (scale, *names)}


def _check_trace(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise SpecError(f"a trace needs as many values as times, at least two "
                        f"({len(times)} and {len(values)})")


def crossing(times, values, level, edge, count=1):
    """Time of the count-th rising or falling crossing of level, linearly interpolated."""
    _check_trace(times, values)
    if edge not in ("rise", "fall"):
        raise SpecError(f"edge {edge!r}: expected rise or fall")
    seen = 0
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if edge == "rise" else (before > level >= after):
            seen += 1
            if seen == count:
                start, stop = times[index - 1], times[index]
                return start + (level - before) * (stop - start) / (after - before)
    raise SpecError(f"{edge} {count} through {level:g}: only {seen} in the data")


def value_at(times, values, when):
    """The trace at a time inside the data, linearly interpolated."""
    _check_trace(times, values)
    if not times[0] <= when <= times[-1]:
        raise SpecError(f"{when:g} s lies outside the data, {times[0]:g} to {times[-1]:g} s")
    index = min(max(bisect.bisect_right(times, when), 1), len(times) - 1)
    start, stop = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (when - start) / (stop - start)


def mean_between(times, values, start, stop):
    """Time average of the trace from start to stop (trapezoids)."""
    if not stop > start:
        raise SpecError(f"averaging window {start:g} to {stop:g} s is empty")
    inner = [(time, value) for time, value in zip(times, values) if start < time < stop]
    points = [(start, value_at(times, values, start)), *inner, (stop, value_at(times, values, stop))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def fit_time_constant(times, values, low, high):
    """Time constant of exponential growth from low to high, by least squares on ln(value).

    The samples between the first rising crossings of low and high are fitted, so the window
    must hold at least three of them.
    """
    if not 0 < low < high:
        raise SpecError(f"fit window {low:g} to {high:g}: expected 0 < low < high")
    start = crossing(times, values, low, "rise")
    stop = crossing(times, values, high, "rise")
    points = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(points) < 3 or any(value <= 0 for _, value in points):
        raise SpecError(f"fit window {low:g} to {high:g}: too few positive samples ({len(points)})")
    mean_time = sum(time for time, _ in points) / len(points)
    mean_log = sum(math.log(value) for _, value in points) / len(points)
    spread = sum((time - mean_time) ** 2 for time, _ in points)
    slope = sum((time - mean_time) * (math.log(value) - mean_log) for time, value in points) / spread
    if slope <= 0:
        raise SpecError(f"fit window {low:g} to {high:g}: the trace does not grow")
    return 1 / slope


# Runs

def run_trip(corner, schematic, settings, kinds, folder):
    deck = trip_deck(corner, schematic, settings, kinds)
    return spice.run(deck, Path(folder) / "trip", name="trip", figures=trip_figures(kinds)).figures


def run_bench(corner, netlist, settings, trip, folder, waveforms=None, cell=None):
    deck = bench_deck(corner, netlist, settings, trip, waveforms, cell)
    lags = []
    if cell:
        lags = [f"t_{name}_{speed}" for name in stage_names(cell) for speed in ("slow", "fast")]
    result = spice.run(deck, Path(folder) / "bench", name="comparator",
                       figures=(*DELAY_FIGURES, "t_zero_slow", "t_zero_fast", *lags))
    figures = {name: result.figures[name] for name in DELAY_FIGURES}
    if cell:
        for name in stage_names(cell):
            slow = result.figures[f"t_{name}_slow"] - result.figures["t_zero_slow"]
            fast = result.figures[f"t_{name}_fast"] - result.figures["t_zero_fast"]
            figures[f"{name}_spread_ps"] = (slow - fast) * 1e12
    return figures


def run_threshold(corner, netlist, settings, folder, waveforms=None):
    deck = threshold_deck(corner, netlist, settings, waveforms)
    result = spice.run(deck, Path(folder) / "threshold", name="comparator_threshold",
                       figures=("set_threshold_mv",))
    return result.figures["set_threshold_mv"]


def characterise_corner(corner, netlist, schematic, settings, kinds, wiring, folder, cell=None):
    values = run_trip(corner, schematic, settings, kinds, folder)
    tau, capacitance, gain = hand_tau(values, wiring / 2, kinds)
    figures = run_bench(corner, netlist, settings, values["v(out4)"], folder, cell=cell)
    figures["set_threshold_mv"] = run_threshold(corner, netlist, settings, folder)
    figures["set_threshold_zcd_mv"] = figures["set_threshold_mv"] / settings["zcd_gain"]
    figures["trip_v"] = values["v(out4)"]
    figures["hand_tau_ps"] = tau * 1e12
    figures["hand_c_ff"] = capacitance * 1e15
    figures["hand_gm_ms"] = gain * 1e3
    return figures


def main(args):
    spec = specification.load(args.spec)
    settings = bench_settings(spec)
    build = Path(args.build)
    sizing_file.check(build, args.spec)
    sizing = sizing_file.path(build)
    cell = sized_cell(sizing)
    kinds = device_kinds(cell, str(sizing))

    # The schematic has no wiring, so its hand calculation takes none.
    if args.schematic:
        netlist, wiring, view = SCHEMATIC, 0.0, "schematic"
    else:
        netlist, view = extracted_netlist(), "extracted"
        text = netlist.read_text()
        wiring = sum(net_capacitance(text, net) for net in LATCH_NETS)

    out = build / "characterise" / view
    workers = getattr(args, "jobs", None) or len(spec.corners)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner["name"]: pool.submit(characterise_corner, corner, netlist, SCHEMATIC, settings,
                                            kinds, wiring, out / corner["name"], cell)
                for corner in spec.corners}
        results = {name: job.result() for name, job in jobs.items()}
    (out / "comparator.json").write_text(json.dumps({"view": view, "corners": results}, indent=1))

    names = list(results)
    print(f"{CELL}, {view} netlist")
    print("| Figure | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    spreads = [f"{name}_spread_ps" for name in stage_names(cell)]
    for figure in (*FIGURES, "set_threshold_zcd_mv", *spreads, "hand_tau_ps", "hand_c_ff",
                   "hand_gm_ms", "trip_v"):
        print(f"| {figure} | " + " | ".join(f"{results[name][figure]:.4g}" for name in names) + " |")
