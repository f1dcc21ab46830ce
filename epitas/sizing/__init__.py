"""Sizing of every cell from the gm/ID tables."""

from pathlib import Path

from .. import operating_point, sizing_file
from .. import spec as specification
from .. import spice
from ..gmid import Table
from ..kit import rppd_sheet
from . import attenuator, bias, comparator, diffamp, follower, shaper, zcd
from . import filter as lowpass

# size(spec, tables, corner, sheets, extremes, sized) of each module returns the cell's ports, rows and
# devices, and for a cell with transistors under operating_point the corner and a source for each
# port to bias for op. sized holds the cells sized before it, in this order. A cell made of other
# cells lists instances in place of devices.
CELLS = {"cfd_comparator": comparator, "cfd_follower": follower, "cfd_diffamp": diffamp,
         "cfd_attenuator": attenuator, "cfd_filter": lowpass, "cfd_zcd": zcd,
         "cfd_bias": bias, "cfd_pulse_shaper": shaper}


def size_all(spec, build_dir):
    """Each cell sized at the first corner and its rest point checked at the others."""
    every = [(corner, {device: Table.load(build_dir, device, corner)
                       for device in ("nmos", "pmos")}) for corner in spec.corners]
    library = spice.model_dir() / "cornerRES.lib"
    try:
        sheets = {corner["res"]: rppd_sheet(corner["res"], library) for corner in spec.corners}
    except (OSError, ValueError) as error:
        raise specification.SpecError(f"rppd sheet resistance: {error}") from None
    (corner, tables), extremes = every[0], every[1:]
    cells = {}
    for name, module in CELLS.items():
        cells[name] = module.size(spec, tables, corner, sheets, extremes, sized=cells)
    return cells


def main(args):
    spec = specification.load(args.spec)
    build = Path(args.build)
    cells = size_all(spec, build)
    for name, cell in cells.items():
        if not any(operating_point.mos(item) for item in cell.get("devices", [])):
            continue
        prepare = getattr(CELLS[name], "before_operating_point", None)
        if prepare:
            prepare(spec, cell, build)
        operating_point.run(name, cell, spec, build)
        finish = getattr(CELLS[name], "after_operating_point", None)
        if finish:
            finish(spec, cell)
    for name, cell in cells.items():
        finish = getattr(CELLS[name], "after_cells", None)
        if finish:
            finish(spec, cell, cells)
    out = sizing_file.write(build, cells, spec.path)
    print(f"size: {', '.join(cells)} -> {out}")
