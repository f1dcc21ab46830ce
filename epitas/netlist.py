"""SPICE netlists of the sized cells, one file a cell."""

from pathlib import Path

from . import sizing_file, templates
from .spec import load


def number(value):
    return f"{value:g}"


def render(name, cell, source="build/sizing/cfd.json"):
    template = templates.environment().get_template(f"{name}.spice.j2")
    blocks = []
    for item in cell.get("devices", []):
        if item["block"] not in blocks:
            blocks.append(item["block"])
    return template.render(name=name, cell=cell, blocks=blocks, source=source, number=number)


def main(args):
    load(args.spec)
    cells = sizing_file.load(args.build, args.spec)
    out = Path(args.out) if args.out else Path(args.build) / "cells"
    out.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        (out / f"{name}.spice").write_text(render(name, cell))
        print(f"netlist: {out / name}.spice")
