# A GDS of a few rectangles on IHP SG13G2 layers, written with the klayout module
import sys

import klayout.db as db

# layer, datatype and box corners in um
RECTANGLES = [
    (1, 0, (0.0, 0.0, 4.0, 2.0)),     # Activ
    (5, 0, (1.5, -0.5, 2.0, 2.5)),    # GatPoly
    (6, 0, (0.4, 0.9, 0.56, 1.06)),   # Cont
    (8, 0, (0.2, 0.7, 0.8, 3.0)),     # Metal1
    (19, 0, (0.3, 2.5, 0.49, 2.69)),  # Via1
    (10, 0, (0.0, 2.4, 6.0, 2.8)),    # Metal2
    (31, 0, (-1.0, -1.0, 5.0, 3.0)),  # NWell
    (44, 0, (-1.5, -1.5, 5.5, 3.5)),  # ThickGateOx
]

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("rectangles")
for layer, datatype, corners in RECTANGLES:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
layout.write(sys.argv[1])
