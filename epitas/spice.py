"""Batch ngspice runs, one folder and one thread per job."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import KIT

SEED = 7


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError(f"PDK_ROOT is not set: point it at the folder that holds {KIT}")
    if not Path(root, KIT).is_dir():
        raise SpiceError(f"PDK_ROOT={root} holds no {KIT}")
    return Path(root)


def model_dir():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


def spiceinit():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"


def corner_libs(process="tt", res="typ", cap="typ", mismatch=False):
    """The .lib lines that select one corner of the hv devices and passives."""
    mos = f"mos_{process}" + ("_mismatch" if mismatch else "")
    return "\n".join([
        f".lib cornerMOShv.lib {mos}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
    ])


def write_spiceinit(folder):
    """The kit's .spiceinit plus one line that keeps ngspice on one thread.

    OMP_NUM_THREADS alone leaves a second, spinning thread in this ngspice build.
    """
    text = spiceinit().read_text()
    Path(folder, ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")


def environment():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(pdk_root())
    env["OMP_NUM_THREADS"] = "1"
    return env


@dataclass
class Result:
    folder: Path
    stdout: str
    figures: dict


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
# name = value, and what .meas adds behind it: from= to=, at=, targ= trig=
FIGURE = re.compile(rf"^\s*([^\s=]+)\s*=\s*({NUMBER}|failed)((?:\s+[a-z]+=\s*(?:{NUMBER}))*)\s*$",
                    re.IGNORECASE)


def parse_figures(text):
    """Every 'name = value' line of ngspice output; a failed measure reads as nan."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = match.group(2)
            figures[match.group(1)] = math.nan if value.lower() == "failed" else float(value)
    return figures


def require(figures, names, text, where):
    """The named figures, each present and finite, or a SpiceError that says which are not."""
    problems = []
    for name in names:
        value = figures.get(name)
        if value is None:
            shown = [line.strip() for line in text.splitlines()
                     if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
            problems.append(f"{name}: unparsed line {shown[0][:80]!r}" if shown else f"{name}: missing")
        elif not math.isfinite(value):
            problems.append(f"{name}: {value}")
    if problems:
        raise SpiceError(f"{where}: no figure for " + "; ".join(problems))
    return {name: figures[name] for name in names}


def run(deck_text, folder, name="deck", files=(), figures=()):
    """Write deck_text into folder, run ngspice in batch there and return its figures.

    Each name in figures must come out as a finite value, or the run fails.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    for extra in files:
        shutil.copy(extra, folder / Path(extra).name)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    command = ["ngspice", "-b", "-o", log.name, deck.name]
    proc = subprocess.run(command, cwd=folder, env=environment(), capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += proc.stdout
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|could not find|no such|not found|aborted|singular matrix",
                        line, re.IGNORECASE)
           and "warning" not in line.lower()]
    if proc.returncode != 0 or bad:
        detail = "\n".join(bad[:10]) or proc.stderr[-2000:]
        raise SpiceError(f"ngspice failed in {folder} (exit {proc.returncode}):\n{detail}")
    found = parse_figures(text)
    require(found, figures, text, f"ngspice in {folder}")
    return Result(folder, text, found)
