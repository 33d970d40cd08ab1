"""Row template of the cbspal_hv library, in um."""

SITE_WIDTH = 0.48
PITCH = 0.42
ROWS = 15
HEIGHT = round(ROWS * PITCH, 4)  # 6.30

RAIL_HALF = 0.22  # Metal1 rails centred on the bottom (VSS) and top (VNW) edges

NMOS_TOP = 1.88  # every nMOS Activ ends here, so top gate contacts sit on level 5
NWELL_BOTTOM = 2.52  # NW.d1 to NMOS_TOP, NW.c1 to PMOS_BOTTOM
PMOS_BOTTOM = 3.16  # every pMOS Activ starts here, so bottom gate contacts sit on level 7
NMOS_FLOOR = 0.42  # lowest nMOS Activ edge, clear of the tap's substrate tie

NWELL_SIDE = 0.62  # NW.e1 around the tap's NWell tie, kept in every cell so that wells line up
NWELL_TOP = 0.77
TGO_SIDE = 0.27  # TGO.a around the tap's ties
TGO_END = 0.42

ACTIV_SPACE = 0.21  # Act.b
METAL1_SPACE = 0.18  # M1.b
METAL2_WIDTH = 0.20  # M2.a
TRACK_WIDTH = METAL2_WIDTH
TRACKS = {"PC3": 5, "DIS": 6, "PC1": 9}  # Metal2 clock tracks, by level of the 0.42 um grid

PSD_BOTTOM = 2.76  # pSD.i1 below PMOS_BOTTOM
PSD_TOP = 6.00  # pSD.d1 to the tap's NWell tie; a top-contacted pMOS ends 0.59 um lower

TIE_HALF = 0.15  # tie Activ under each rail, in the tap only

GRID = 0.005

# GDS layers of the kit
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)
NWELL_TEXT = (31, 25)
SUBSTRATE_TEXT = (40, 25)
THICKGATEOX = (44, 0)
BOUNDARY = (189, 4)

VIA1_SIZE = 0.19
VIA1_ENCLOSURE = 0.05  # V1.c1, endcap
VIA1_SIDE = 0.01  # V1.c
METAL2_ENDCAP = 0.05  # M2.c1, Metal2 past a Via1 at the end of a strap
VIA1_LANDING = VIA1_SIZE / 2 + VIA1_ENCLOSURE  # half side of a square Metal1 landing


def level(index):
    return round(index * PITCH, 4)


def pin_x(column):
    return round(SITE_WIDTH / 2 + column * SITE_WIDTH, 4)


def snap(value):
    return round(round(value / GRID) * GRID, 4)
