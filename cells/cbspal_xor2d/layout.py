from besize import dualrail

KIND = "cbspal"
SITES = 36


def draw(cell):
    left = dualrail.Network("Y", [("XN1A", "XN1B"), ("XN2A", "XN2B")])
    right = dualrail.Network("Y_N", [("XN4A", "XN4B"), ("XN3A", "XN3B")])
    m1, m2 = dualrail.draw(cell, left, right)
    a, b, b_n, a_n = left.columns
    a_n2, b2, b_n2, a2 = right.columns

    # Each input crosses the latch on its own level, the inner pairs lowest
    for (first, second), row in (((a_n, a_n2), 7), ((b, b2), 8), ((b_n, b_n2), 10), ((a, a2), 12)):
        dualrail.rise(cell, first, row)
        dualrail.rise(cell, second, row)
        cell.strap(first[0], row, first[1].cx, second[1].cx)

    # PINS, clear of the straps
    dualrail.pin_near(cell, "A", a[1].cx, 10, side="left")
    x, y = dualrail.rise(cell, b2, 11)
    dualrail.pin_near(cell, "B", x, 11)
    dualrail.pin_near(cell, "B_N", b_n2[1].cx, 7)
    x, y = dualrail.rise(cell, a_n2, 13)
    dualrail.pin_near(cell, "A_N", x, 13, side="right")
    dualrail.pin_near(cell, "Y", m1.left.cx, 11)
    dualrail.pin_near(cell, "Y_N", (m1.gate.cx + m2.right.cx) / 2, 13)
