# A GDS of an ABBA pair with dummies inside a p+ ring and tap strip, written with the klayout module
import argparse

import klayout.db as db

# kit layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)

# um: unit pitch, ring outer box and width, tap strip height and the gap cut into a side
PITCH = 2.0
RING = (-3.0, -4.0, 13.0, 11.0)
WIDTH = 0.6
STRIP = (5.0, 5.6)
GAP = 1.0

# inp units at 1 and 4, inn units at 2 and 3, dummies at the ends: D A B B A D
ROW = ["vss", "inp", "inn", "inn", "inp", "vss"]
TRACK_Y = {"inp": 2.7, "inn": -0.7}


def unit(layout, name, head):
    """A 2 um wide, 0.5 um long gate on its own diffusion, contacted at a poly head at y = head."""
    cell = layout.create_cell(name)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    box(ACTIV, -0.6, 0, 0.6, 2)
    box(GATPOLY, -0.25, min(-0.4, head - 0.3), 0.25, max(2.4, head + 0.3))
    box(CONT, -0.08, head - 0.08, 0.08, head + 0.08)
    box(METAL1, -0.25, head - 0.25, 0.25, head + 0.25)
    return cell


def ring(top, layout, gap):
    x1, y1, x2, y2 = RING
    sides = {"bottom": (x1, y1, x2, y1 + WIDTH), "top": (x1, y2 - WIDTH, x2, y2),
             "left": (x1, y1, x1 + WIDTH, y2), "right": (x2 - WIDTH, y1, x2, y2),
             "strip": (x1, STRIP[0], x2, STRIP[1])}
    # cuts keep clear of the dummies' leads and the vss label
    cuts = {"bottom": (6.5, y1, 6.5 + GAP, y1 + WIDTH), "top": (4.5, y2 - WIDTH, 4.5 + GAP, y2),
            "left": (x1, 1.0, x1 + WIDTH, 1.0 + GAP), "right": (x2 - WIDTH, 1.0, x2, 1.0 + GAP),
            "strip": (4.5, STRIP[0], 4.5 + GAP, STRIP[1])}
    region = db.Region()
    for side in sides.values():
        region.insert(db.Box(*(round(value * 1000) for value in side)))
    if gap:
        region -= db.Region(db.Box(*(round(value * 1000) for value in cuts[gap])))
    for layer in (ACTIV, PSD, METAL1):
        top.shapes(layout.layer(*layer)).insert(region.merged())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="pair_ring", help="name of the cell with the ring")
    parser.add_argument("--parent", help="place the cell, moved and turned, in a top cell of this name")
    parser.add_argument("--gap", choices=["left", "right", "bottom", "top", "strip"], help="side to cut")
    parser.add_argument("--move", nargs=2, type=float, default=(0, 0), metavar=("DX", "DY"),
                        help="move the first inp unit by this much, in um")
    parser.add_argument("--swap", action="store_true", help="swap the inp and inn labels")
    parser.add_argument("--no-dummy", choices=["left", "right"], help="leave out the dummy at this end")
    parser.add_argument("--no-label", choices=["inp", "inn", "vss"], help="leave out this net's label")
    parser.add_argument("--short", action="store_true", help="label the inn track inp as well")
    parser.add_argument("--unwired", choices=["inp", "inn"], help="leave out the vias to this net's units")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(args.cell)
    heads = {"inp": unit(layout, "unit_up", TRACK_Y["inp"]),
             "inn": unit(layout, "unit_down", TRACK_Y["inn"])}

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    # the row, each dummy tied down to the ring's metal1
    moved = False
    for index, net in enumerate(ROW):
        if net == "vss":
            if args.no_dummy == ("left" if index == 0 else "right"):
                continue
            x = index * PITCH
            top.insert(db.DCellInstArray(heads["inn"].cell_index(), db.DTrans(x, 0)))
            box(METAL1, x - 0.25, RING[1], x + 0.25, TRACK_Y["inn"])
            continue
        x, y = index * PITCH, 0.0
        if net == "inp" and not moved:
            x, y = x + args.move[0], y + args.move[1]
            moved = True
        top.insert(db.DCellInstArray(heads[net].cell_index(), db.DTrans(x, y)))
        if args.unwired != net:
            middle = TRACK_Y[net] + y
            box(VIA1, x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)

    # a lone device above the tap strip
    top.insert(db.DCellInstArray(heads["inp"].cell_index(), db.DTrans(5.0, 7.0)))

    # tracks and labels
    labels = {"inp": "inn", "inn": "inp"} if args.swap else {"inp": "inp", "inn": "inn"}
    for net, y in TRACK_Y.items():
        box(METAL2, -1.0, y - 0.25, 11.0, y + 0.25)
        if args.no_label != labels[net]:
            top.shapes(layout.layer(*METAL2_LABEL)).insert(db.DText(labels[net], -0.5, y))
    if args.short:
        top.shapes(layout.layer(*METAL2_LABEL)).insert(db.DText("inp", 10.5, TRACK_Y["inn"]))
    ring(top, layout, args.gap)
    if args.no_label != "vss":
        top.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText("vss", RING[0] + 0.3, RING[1] + 0.3))

    if args.parent:
        parent = layout.create_cell(args.parent)
        parent.insert(db.DCellInstArray(top.cell_index(), db.DTrans(db.DTrans.R90, 40.0, -7.0)))
    layout.write(args.gds)


if __name__ == "__main__":
    main()
