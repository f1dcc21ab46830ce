# EXTBlock over the rppd units of a GDS from Magic, run with the Python that has the klayout module
import argparse
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# The kit's own rppd cell covers each head 0.18 um past its poly (as its pSD does) and the body
# 0.2 um to either side (as its SalBlock does).
HEAD_MARGIN = 0.18
BODY_MARGIN = 0.2


class BlockError(Exception):
    pass


def read(gds):
    if not gds.is_file():
        raise BlockError(f"{gds}: no GDS, run make gds first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BlockError(f"{gds}: unreadable ({error})") from None
    if not layout.top_cells():
        raise BlockError(f"{gds}: no cell")
    return layout


def own(layout, cell, layer):
    """The cell's own shapes on one layer, without those of its subcells."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def wanted(layout, cell):
    """EXTBlock that the cell's own rppd bodies ask for, and how many bodies there are."""
    bodies = own(layout, cell, POLYRES)
    if bodies.is_empty():
        return db.Region(), 0
    poly = own(layout, cell, GATPOLY).merged()
    implant = own(layout, cell, PSD)
    blocked = own(layout, cell, SALBLOCK)
    counter_doped = own(layout, cell, NSD)
    head_margin = round(HEAD_MARGIN / layout.dbu)
    body_margin = round(BODY_MARGIN / layout.dbu)

    result = db.Region()
    count = 0
    for body in bodies.merged().each():
        box = body.bbox()
        where = f"cell {cell.name}: poly resistor at {box.to_dtype(layout.dbu)}"
        if not body.is_box():
            raise BlockError(f"{where} is not a straight rectangle")
        alone = db.Region(body)
        if not alone.interacting(counter_doped).is_empty() or alone.inside(implant).is_empty() \
                or alone.inside(blocked).is_empty():
            raise BlockError(f"{where} is not an rppd (pSD and SalBlock over it, no nSD)")

        # the heads are the poly that abuts the two ends of the body
        heads = poly.interacting(db.Region(box.enlarged(1, 1)))
        found = [head.bbox() for head in heads.each()]
        if any(head.bottom == box.top for head in found) \
                and any(head.top == box.bottom for head in found):
            band = box.enlarged(body_margin, 0)
        elif any(head.left == box.right for head in found) \
                and any(head.right == box.left for head in found):
            band = box.enlarged(0, body_margin)
        else:
            raise BlockError(f"{where} has no poly head at each end")
        result += heads.sized(head_margin) + db.Region(band)
        count += 1
    return result.merged(), count


def add_blocks(gds):
    """Adds EXTBlock to every cell that draws rppd bodies, and returns the number of such cells
    and whether the GDS was written. A GDS that needs nothing is left as it was."""
    gds = Path(gds)
    layout = read(gds)
    cells = 0
    changed = False
    for cell in layout.each_cell():
        region, count = wanted(layout, cell)
        if not count:
            continue
        cells += 1
        present = own(layout, cell, EXTBLOCK)
        if (region - present).is_empty():
            continue
        layer = layout.layer(*EXTBLOCK)
        merged = (present + region).merged()
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(merged)
        changed = True
    if changed:
        layout.write(str(gds))
    return cells, changed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add EXTBlock over the rppd units of GDS files.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    for gds in args.gds:
        try:
            cells, changed = add_blocks(gds)
        except BlockError as error:
            print(f"extblock: {error}", file=sys.stderr)
            return 1
        if changed:
            print(f"extblock: {gds}: EXTBlock added in {cells} rppd cells")
        elif cells:
            print(f"extblock: {gds}: EXTBlock already in its {cells} rppd cells, unchanged")
        else:
            print(f"extblock: {gds}: no rppd, unchanged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
