from besize import template as T

KIND = "tap"
SITES = 1

PSD_SIDE = 0.20  # pSD past the cell sides, for pSD.k


def draw(cell):
    width, height = cell.width, cell.height
    for y in (0.0, height):
        cell.shape(T.ACTIV, (0, y - T.TIE_HALF, width, y + T.TIE_HALF))
        cell.shape(T.CONT, (width / 2 - 0.08, y - 0.08, width / 2 + 0.08, y + 0.08))
    cell.shape(T.PSD, (-PSD_SIDE, -T.TIE_HALF - 0.03, width + PSD_SIDE, T.TIE_HALF + 0.03))
