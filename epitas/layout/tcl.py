"""Magic Tcl scripts of the planned cells, and the layout command."""

import os
from pathlib import Path

from .. import sizing_file, templates
from ..spec import load
from . import compose, planner
from .checks import load_cells

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "layout" / "epitas.tcl"


def _um(value):
    return f"{value / 1000:.3f}"


def _relative(path):
    path = Path(path)
    try:
        return os.path.relpath(path.resolve())
    except ValueError:
        return str(path.resolve())


def render(name, cell, gds, source="build/sizing/cfd.json"):
    layout = planner.plan(name, cell)
    template_name = f"{name}.tcl.j2" if templates.exists(f"{name}.tcl.j2") else "cell.tcl.j2"
    return templates.environment().get_template(template_name).render(
        plan=layout, um=_um, source=source, library=_relative(LIBRARY), gds=_relative(gds))


def render_cells(name, cell, cells, gds, source="build/sizing/cfd.json"):
    composition = compose.compose(name, cell, cells)
    subcells = [_relative(gds.parent / f"{inner}.gds") for inner, _, _ in composition.instances]
    return templates.environment().get_template("cells.tcl.j2").render(
        plan=composition, um=_um, source=source, library=_relative(LIBRARY),
        gds=_relative(gds), subcells=subcells)


def main(args):
    build = Path(args.build)
    load(args.spec)
    sizing_file.check(build, args.spec)
    source = sizing_file.path(build)
    cells = load_cells(source)
    out = Path(args.out) if args.out else build / "layout"
    out.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        script = out / f"{name}.tcl"
        gds = build / "gds" / f"{name}.gds"
        if "instances" in cell:
            script.write_text(render_cells(name, cell, cells, gds, source=str(source)))
            width, height = compose.area(name, cell, cells)
        else:
            script.write_text(render(name, cell, gds, source=str(source)))
            width, height = planner.area(cell, name)
        print(f"layout: {script} ({width:.2f} x {height:.2f} um)")
