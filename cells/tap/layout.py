KIND = "tap"
SITES = 1

TIE = 0.15  # half height of each tie, Cnt.c round one contact
PSD_SIDE = 0.20  # pSD past the cell sides, for pSD.k


def draw(cell):
    width, height = cell.width, cell.height
    for y, net in ((0.0, "VSS"), (height, "VNW")):
        cell.shape(cell.ACTIV, (0, y - TIE, width, y + TIE))
        cell.shape(cell.CONT, (width / 2 - 0.08, y - 0.08, width / 2 + 0.08, y + 0.08))
    cell.shape(cell.PSD, (-PSD_SIDE, -TIE - 0.03, width + PSD_SIDE, TIE + 0.03))
