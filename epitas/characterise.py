"""Comparator characterisation at the three corners, on the extracted cell by default."""

import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spec as specification
from . import spice
from .spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("delay_slow_ns", "delay_fast_ns", "delay_spread_ps", "set_threshold_mv",
           "regeneration_tau_ps", "supply_ua")
TRIP_DEVICES = {"gate_on_out": ("m22", "m24"), "drain_on_out": ("m18", "m19", "m20"),
                "driven_by_qb": ("m18", "m20")}
PMOS = {"m17", "m18", "m21", "m22"}


def extracted_netlist(cell="cfd_comparator"):
    command = ["signoff", "extract", "signoff/cfd.toml", cell]
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if proc.returncode != 0 or not path.exists():
        raise SpecError(f"signoff extract failed:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    return path


def net_capacitance(netlist_text, net):
    """Sum of the extracted capacitors that touch a net, in F."""
    total = 0.0
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and net in fields[1:3]:
            total += parse_value(fields[3])
    return total


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)\S*", text.lower())
    if not match:
        raise SpecError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def corner_header(corner, title):
    vdd = corner["vdd"]
    return "\n".join([
        f"* {title}",
        spice.corner_libs(corner["process"], corner["res"], corner["cap"]),
        f".temp {corner['temp']}",
        f".param vdd={vdd} vcm={vdd - 0.5}",
    ])


def inner_model(name):
    return "nsg13_hv_pmos" if name in PMOS else "nsg13_hv_nmos"


def trip_deck(corner, schematic):
    """Operating point of the reset latch held at its trip point, for the hand calculation."""
    names = sorted({name for group in TRIP_DEVICES.values() for name in group})
    prints = []
    for name in names:
        model = inner_model(name)
        for quantity in ("gm", "gds", "cgg", "cgsol", "cgdol", "cjd"):
            prints.append(f"print @n.x4.x{name}.{model}[{quantity}]")
    return "\n".join([
        corner_header(corner, "cfd_comparator reset latch at its trip point"),
        f".include {schematic}",
        "vs4 vdd4 0 {vdd}",
        "ib4 vdd4 ibias4 20u",
        "vr4 rst4 0 0",
        "vp4 inp4 0 {vcm-0.1}",
        "vn4 inn4 0 {vcm+0.1}",
        "x4 inp4 inn4 rst4 ibias4 out4 vdd4 0 cfd_comparator",
        "vtie out4 x4.qb 0",
        ".control",
        "op",
        "print v(out4)",
        *prints,
        ".endc",
        ".end",
    ])


def hand_tau(values, wiring):
    """tau = C / (gm_n + gm_p - g_out) of one latch node at the trip point."""
    def get(name, quantity):
        key = f"@n.x4.x{name}.{inner_model(name)}[{quantity}]"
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
    return capacitance / (gain - loss), capacitance, gain


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def characterise_corner(corner, netlist, schematic, folder, slopes):
    folder = Path(folder)
    trip = spice.run(trip_deck(corner, schematic), folder / "trip", name="trip")
    values = read_values(trip.stdout)
    if "v(out4)" not in values:
        raise SpecError(f"{corner['name']}: trip point not found")
    netlist_text = Path(netlist).read_text()
    wiring = net_capacitance(netlist_text, "out") + net_capacitance(netlist_text, "qb")
    tau, capacitance, gain = hand_tau(values, wiring / 2)

    slow, fast = (slope * 1e6 for slope in slopes)
    bench = (ROOT / "benches" / "comparator.sp").read_text().split("\n", 2)[2]
    deck = "\n".join([
        corner_header(corner, "cfd_comparator characterisation"),
        f".param slow={slow} fast={fast} creep=0.1e6 trip={values['v(out4)']}",
        f".include {netlist}",
        bench,
    ])
    result = spice.run(deck, folder / "bench", name="comparator")
    figures = {name: result.figures.get(name) for name in FIGURES}
    missing = [name for name, value in figures.items() if value is None or not math.isfinite(value)]
    if missing:
        raise SpecError(f"{corner['name']}: bench printed no {', '.join(missing)} (see {folder})")
    figures["set_threshold_zcd_mv"] = figures["set_threshold_mv"] / 5
    figures["trip_v"] = values["v(out4)"]
    figures["hand_tau_ps"] = tau * 1e12
    figures["hand_c_ff"] = capacitance * 1e15
    figures["hand_gm_ms"] = gain * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="epitas.characterise")
    parser.add_argument("--schematic", action="store_true", help="the schematic, not the extracted cell")
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)

    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    slopes = spec.cell("cfd_comparator")["slopes_mv_ns"]
    schematic = ROOT / "cells" / "cfd_comparator.spice"
    netlist = schematic if args.schematic else extracted_netlist()
    view = "schematic" if args.schematic else "extracted"
    out = Path(args.build) / "characterise" / view
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {corner["name"]: pool.submit(characterise_corner, corner, netlist, schematic,
                                            out / corner["name"], slopes)
                for corner in spec.corners}
        results = {name: job.result() for name, job in jobs.items()}
    (out / "comparator.json").write_text(json.dumps({"view": view, "corners": results}, indent=1))

    names = list(results)
    print(f"cfd_comparator, {view} netlist")
    print("| Figure | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for figure in (*FIGURES, "set_threshold_zcd_mv", "hand_tau_ps", "hand_c_ff", "hand_gm_ms", "trip_v"):
        print(f"| {figure} | " + " | ".join(f"{results[name][figure]:.4g}" for name in names) + " |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpecError, spice.SpiceError) as error:
        print(f"epitas.characterise: {error}", file=sys.stderr)
        sys.exit(2)
