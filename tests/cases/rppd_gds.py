# A GDS of rppd units drawn with the layers Magic writes for them, written with the klayout module
import argparse

import klayout.db as db

# kit layer and datatype
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
HEATRES = (52, 0)
POLYRES = (128, 0)

# body end to the far end of a head, to its contact's centre and to its pads' centre
HEAD = 0.43
CONTACT = 0.28
PAD = 0.24


def unit(layout, name, width, length, variant):
    """One unit with its body's lower-left corner at the origin, as the kit's own cell has it."""
    cell = layout.create_cell(name)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    box(POLYRES, 0, 0, width, length)
    box(HEATRES, 0, 0, width, length)
    box(SALBLOCK, -0.2, 0, width + 0.2, length)
    box(PSD, -0.18, -HEAD - 0.18, width + 0.18, length + HEAD + 0.18)
    if variant == "rhigh":
        box(NSD, -0.18, -HEAD - 0.18, width + 0.18, length + HEAD + 0.18)
    middle = width / 2
    heads = [(length, length + HEAD, length + PAD, length + CONTACT)]
    if variant != "headless":
        heads.append((-HEAD, 0, -PAD, -CONTACT))
    for low, high, pad, contact in heads:
        box(GATPOLY, 0, low, width, high)
        box(CONT, middle - 0.08, contact - 0.08, middle + 0.08, contact + 0.08)
        box(METAL1, 0.02, pad - 0.145, width - 0.02, pad + 0.145)
        box(VIA1, middle - 0.095, pad - 0.095, middle + 0.095, pad + 0.095)
        box(METAL2, 0.07, pad - 0.185, width - 0.07, pad + 0.185)
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--variant", choices=["rppd", "rhigh", "headless"], default="rppd")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("units")
    short = unit(layout, "rppd_short", 0.5, 0.5, args.variant)
    long = unit(layout, "rppd_long", 1.0, 5.4, args.variant)
    top.insert(db.CellInstArray(short.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(short.cell_index(), db.Trans(1340, 0)))
    top.insert(db.CellInstArray(long.cell_index(), db.Trans(3000, 0)))
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(-1, -2, 5, -1.6))
    layout.write(args.gds)


if __name__ == "__main__":
    main()
