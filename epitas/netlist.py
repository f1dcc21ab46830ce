"""SPICE netlists of the sized cells, one file a cell."""

import json
from pathlib import Path

from . import templates
from .spec import SpecError


def number(value):
    return f"{value:g}"


def render(name, cell, source="build/sizing/cfd.json"):
    template = templates.environment().get_template(f"{name}.spice.j2")
    blocks = []
    for item in cell.get("devices", []):
        if item["block"] not in blocks:
            blocks.append(item["block"])
    return template.render(name=name, cell=cell, blocks=blocks, source=source, number=number)


def load_sizing(build):
    path = Path(build) / "sizing" / "cfd.json"
    if not path.exists():
        raise SpecError(f"{path}: no sizing yet, run 'epitas size' first")
    try:
        return json.loads(path.read_text())["cells"]
    except (json.JSONDecodeError, KeyError) as error:
        raise SpecError(f"{path}: unreadable sizing ({error})") from None


def main(args):
    cells = load_sizing(args.build)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        (out / f"{name}.spice").write_text(render(name, cell))
        print(f"netlist: {out / name}.spice")
