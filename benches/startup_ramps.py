"""Startup bench on the schematic cfd_bias over other supply ramps and the corner crossings.

Run by hand from the project's root, outside CI: .venv/bin/python benches/startup_ramps.py
"""

import sys
from pathlib import Path

from epitas import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = (ROOT / "benches" / "startup.sp").read_text()
RAMPS_US = (0.01, 0.1, 1.0, 10.0, 100.0)
AFTER_US = 20.0

# name: transistors, rppd, cap_cmim, temperature (C), vdd (V)
CASES = {
    "tt": ("tt", "typ", "typ", 27, 3.3),
    "ss_hot": ("ss", "wcs", "wcs", 120, 3.0),
    "ff_cold": ("ff", "bcs", "bcs", -20, 3.6),
    "ss, -20 C, 3.0 V, wcs": ("ss", "wcs", "wcs", -20, 3.0),
    "ff, 120 C, 3.0 V, bcs": ("ff", "bcs", "bcs", 120, 3.0),
    "sf, 27 C, 3.0 V, typ": ("sf", "typ", "typ", 27, 3.0),
    "fs, 27 C, 3.6 V, typ": ("fs", "typ", "typ", 27, 3.6),
    "ss, 120 C, 3.0 V, bcs": ("ss", "bcs", "bcs", 120, 3.0),
    "ff, -20 C, 3.6 V, wcs": ("ff", "wcs", "wcs", -20, 3.6),
}


def deck(text, netlist, process, res, cap, temp, vdd, title):
    """The bench as ngspice runs it on a schematic netlist at one corner."""
    return "\n".join([
        f"* {title}",
        spice.corner_libs(process, res, cap),
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {netlist}",
        text.split("\n", 1)[1],
    ])


def variant(ramp_us):
    """The bench with another ramp, run to the ramp's end plus AFTER_US."""
    stop = ramp_us + AFTER_US
    text = BENCH
    for old, new in ((".param ramp=1u stop=20u", f".param ramp={ramp_us:g}u stop={stop:g}u"),
                     ("tran 10n 20u 0 20n uic", f"tran 10n {stop:g}u 0 20n uic"),
                     ("let settled_us = 20\n", f"let settled_us = {stop:g}\n")):
        if old not in text:
            sys.exit(f"benches/startup.sp no longer has: {old.strip()}")
        text = text.replace(old, new)
    return text


def main():
    folder = ROOT / "build" / "startup_ramps"
    print("| Case | Working current (uA) | " + " | ".join(f"{ramp:g} us" for ramp in RAMPS_US) + " |")
    print("|---" * (len(RAMPS_US) + 2) + "|")
    for name, (process, res, cap, temp, vdd) in CASES.items():
        settled = []
        for ramp in RAMPS_US:
            text = deck(variant(ramp), ROOT / "cells" / "cfd_bias.spice", process, res, cap,
                        temp, vdd, f"startup at {name}, {ramp:g} us ramp")
            run = spice.run(text, folder / f"{process}_{res}_{temp}_{vdd}_{ramp:g}", name="startup",
                            figures=("work_ua", "settled_us"))
            settled.append(run.figures["settled_us"])
        print(f"| {name} | {run.figures['work_ua']:.2f} | "
              + " | ".join(f"{value:.3g}" for value in settled) + " |", flush=True)


if __name__ == "__main__":
    main()
