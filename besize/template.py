"""Row template of the cbspal_hv library, in um."""

SITE_WIDTH = 0.48
PITCH = 0.42
ROWS = 17
HEIGHT = round(ROWS * PITCH, 4)  # 7.14

RAIL_HALF = 0.22  # Metal1 rails centred on the bottom (VSS) and top (VNW) edges

NMOS_TOP = 1.62  # every nMOS Activ ends here
NMOS_FLOOR = 0.58  # lowest nMOS Activ edge, pSD.j1 to the pSD of the tap's substrate tie
PMOS_BOTTOM = 2.86  # every pMOS Activ starts here, NW.d1 and NW.c1 from NMOS_TOP

# NWELL
# Static cells, tap and fill carry NWell on VNW from side to side. A CBSPAL cell holds one island on
# PC1 over its latch, which must keep NW.b1 to every VNW well that abutment can put beside it.
WELL_ENCLOSURE = 0.62  # NW.c1 round pMOS, NW.d1 to nMOS, NW.e1 round an NWell tie
NWELL_BOTTOM = round(PMOS_BOTTOM - WELL_ENCLOSURE, 4)  # 2.24, the static band and the island's lowest edge
NWELL_TOP = 0.77  # past the top edge: the tap's tie under VNW with NW.e1 round it
DIFFERENT_WELL = 1.80  # NW.b1
ISLAND_SIDE = DIFFERENT_WELL  # the band of a static cell, tap or fill runs to its side
ISLAND_TOP = round(HEIGHT - NWELL_TOP - DIFFERENT_WELL, 4)  # 4.57, below the band of the row above

TGO_END = 0.42  # ThickGateOx past the top and bottom edges, TGO.a round the tap's ties
TGO_ENCLOSURE = 0.27  # TGO.a, where a tap ends a row

ACTIV_SPACE = 0.21  # Act.b
METAL1_SPACE = 0.18  # M1.b
METAL2_WIDTH = 0.20  # M2.a
TRACK_WIDTH = METAL2_WIDTH
TRACKS = {"DIS": 5, "PC3": 7, "PC1": 8}  # Metal2 clock tracks, by level of the 0.42 um grid
QUIET = (4, 6)  # no Metal2 at all beside DIS, which draws the same charge from any neighbour

# POWER CLOCK
# DIS pulses to this height, or to VDD where the corner's supply is lower. The lower swings are
# made from the 3.3 V supply, so E_dis is VDD times the charge whatever the swing.
DIS_SWING = 1.2  # V, the lowest swing of the DIS study that keeps every row

PSD_BOTTOM = round(PMOS_BOTTOM - 0.40, 4)  # pSD.i1
PSD_TOP = round(HEIGHT - 0.30, 4)  # pSD.d1 to the tap's NWell tie

TIE_HALF = 0.15  # tie Activ under a rail, the least that holds a contact (Cnt.c)
ISLAND_TIE_HALF = 0.18  # Act.d
CONT_HALF = 0.08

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
