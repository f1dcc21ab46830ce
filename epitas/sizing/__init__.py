"""Sizing of every cell from the gm/ID tables."""

import json
from pathlib import Path

from .. import operating_point
from .. import spec as specification
from ..gmid import Table
from . import comparator

# size(spec, tables, corner) of each module returns the cell's ports, rows and devices, and under
# operating_point the corner and a source for each port to bias for op
CELLS = {"cfd_comparator": comparator}


def size_all(spec, build_dir):
    corner = spec.corners[0]
    tables = {device: Table.load(build_dir, device, corner["name"]) for device in ("nmos", "pmos")}
    result = {}
    for name, module in CELLS.items():
        result[name] = module.size(spec, tables, corner)
    return result


def main(args):
    spec = specification.load(args.spec)
    build = Path(args.build)
    cells = size_all(spec, build)
    for name, cell in cells.items():
        operating_point.run(name, cell, spec, build)
    out = build / "sizing" / "cfd.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"cells": cells}, indent=1) + "\n")
    print(f"size: {', '.join(cells)} -> {out}")
