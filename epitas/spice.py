"""Batch ngspice runs, one folder and one thread per job."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
SEED = 7


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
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


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck_text, folder, name="deck", files=()):
    """Write deck_text into folder, run ngspice in batch there and return its figures."""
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
    return Result(folder, text, parse_figures(text))


def run_many(jobs, workers=None):
    """Run (deck_text, folder) pairs in parallel, one ngspice process per core."""
    workers = workers or max(1, os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, deck, folder) for deck, folder in jobs]
        return [future.result() for future in futures]
