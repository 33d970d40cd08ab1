from besize import dualrail

KIND = "cbspal"
SITES = range(4, 81, 2)  # the fewest that hold the drawing; rail pairs take an even count


def draw(cell):
    left = dualrail.Network("Y", [("XN1A", "XN1B"), ("XN2A", "XN2B")])
    right = dualrail.Network("Y_N", [("XN4A", "XN4B"), ("XN3A", "XN3B")])
    dualrail.draw(cell, left, right)

    # Gates, left to right: B, A_N, B_N, B_N | A_N, A, B, A
    columns = left.columns + right.columns
    dualrail.cross_inputs(cell, "A", "A_N", columns, dualrail.INPUT_ROWS[0])
    dualrail.cross_inputs(cell, "B", "B_N", columns, dualrail.INPUT_ROWS[1])
