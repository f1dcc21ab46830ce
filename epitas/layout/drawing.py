"""Dimensions of the layout planner in nm, and the nets it treats apart."""

GROUND = "vss"
SUPPLY = "vdd"

# Device drawing of the kit generator, in nm
COLUMN_EXTRA = 380          # contact column pitch is L plus this
DIFFUSION_ENDS = 300        # diffusion past the outer column centres, both ends
GATE_CONTACT = 220          # diffusion edge to the bottom gate contact centre
POLY_BELOW = 370            # diffusion edge to the bottom of the gate contact poly
POLY_ABOVE = 180            # gate extension above the diffusion
COLUMN_TOP = 30             # metal2 of a contact column stops this far inside the diffusion
WELL_SURROUND = 620         # n-well that the generator paints around a PMOS
MIN_FINGER = 300

# Resistor drawing of the kit generator (straight rppd), in nm
HEAD = 430                  # poly of each head past the end of the body
HEAD_PAD = 240              # body end to the centre of the metal2 pad on a head
MIN_BODY = 500              # least w and l the generator draws
HEAD_METAL1 = 40            # the metal1 of a head is this much narrower than the unit

# MIM drawing of the kit generator (cap_cmim), in nm
PLATE_SURROUND = 600        # Metal5 bottom plate past the MIM (MIM.c)
TOP_INSET = 200             # TopMetal1 top plate inside the MIM
MIN_PLATE = 2000            # least w and l the generator draws
MAX_PLATE = 30000           # and the most

# Our own drawing rules, in nm
DEVICE_GAP = 600
RESISTOR_GAP = 840          # SalBlock of neighbouring units (0.2 um past each body) 0.44 um apart, over Sal.b
WIRE = 200                  # metal2 stubs
TRACK = 300                 # metal3 tracks
PITCH = 600
VIA_REACH = 150             # metal past a via centre at a wire end
MIN_TRACK = 1000            # metal3 minimum area (M3.d) with a 0.3 um track
GATE_CLEARANCE = 400        # gate contact row edge to its nearest track
DRAIN_CLEARANCE = 400       # row top to its lowest drain track
CHANNEL_GAP = 900           # drain tracks of one row to gate tracks of the next
RING = 600                  # tap ring diffusion and metal1 width
RING_CLEARANCE = 600        # tap ring to the nearest track
HEAD_TO_STRIP = 600         # poly end of an rppd row to a tap strip above it: a wide head's second
                            # via1 row carries metal1 0.365 um past the poly, and M1.b asks 0.18 um
WELL_TO_TAP = 620           # n-well past its n+ ring, and p+ ring past the n-well (NW.e1, NW.f1)
WELL_MARGIN = 800
DEVICE_TO_RING = 1000
WELL_TO_NMOS = 1000         # n-well to an NMOS row's top (NW.d1 asks 0.62 um)
WELL_SPACE = 1800           # n-wells on different nets (NW.b1)
TIE_REACH = 19500           # diffusion to its nearest tap, under the 20 um of LU.a and LU.b
RISER = 300                 # metal4 risers between channels
STUB_CLEAR = 420            # metal2 stubs from opposite rows closer than this (0.2 um wires, 0.21 um apart) must not overlap
VIA_PITCH = 420             # via2 cuts of 0.2 um, 0.22 um apart (V2.b)
END_GAP = 600               # two tracks end to end on one level
CAP_GAP = 600               # bottom plates of neighbouring units, over 10 um wide (M5.f)
CAP_CLEARANCE = 1000        # bottom plate to the nearest track, whose lead pads on Metal5 keep 0.6 um from it
LEAD = 1640                 # TopMetal1 lead of a top plate (TM1.a)
UPPER = "^"                 # suffix of the upper part of a split net

# Wide leads and tracks of cells with cap_cmim units, in nm
WIDE_LEAD = 2940            # plate leads: three TopVia1 columns inside TopMetal1 (TV1.d)
WIDE_TRACK = 1500           # metal3 tracks of the plate nets: two TopVia1 rows over them (TV1.c)
WIDE_STUB = 200             # an rppd head's metal2 to a wide track is this much narrower than it
CUT = 190                   # via2 to via4 cut (Vn.a)
CUT_PITCH = 410             # cuts 0.22 um apart (Vn.b)
CUT_END = 50                # metal past an array of cuts on every side (Vn.c1)
MAX_ROWS = 3                # an array of more than three rows and columns asks 0.29 um (Vn.b1)
TOP_CUT = 420               # TopVia1 (TV1.a), 0.42 um apart (TV1.b)
TOP_PITCH = 840
TOP_METAL5 = 100            # Metal5 past a TopVia1 (TV1.c)
TOP_METAL6 = 420            # TopMetal1 past a TopVia1 (TV1.d)


def snap(value, grid=10):
    return int(round(value / grid)) * grid


class Boxed:
    """Width and height of a layout from its outer box (x1, y1, x2, y2) in nm."""

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]
