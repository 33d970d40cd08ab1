from besize import dualrail
from besize import template as T

KIND = "cbspal"
SITES = 36


def draw(cell):
    left = dualrail.Network("Y", [("XN1A", "XN1B"), ("XN2A", "XN2B")])
    right = dualrail.Network("Y_N", [("XN4A", "XN4B"), ("XN3A", "XN3B")])
    m1, m2 = dualrail.draw(cell, left, right)
    b, a_n, b_n, b_n2 = left.columns
    a_n2, a, b2, a2 = right.columns

    # B_N, its two gates side by side
    cell.rect("B_N", b_n[1].x1 - 0.1, b_n[1].y0, b_n2[1].x0 + 0.1, b_n[1].y1)
    x, y = dualrail.rise(cell, b_n, 7)
    dualrail.pin_near(cell, "B_N", x, 7)

    # A_N across the latch
    dualrail.rise(cell, a_n2, 8)
    x, y = dualrail.rise(cell, a_n, 11)
    cell.strap("A_N", 8, x, a_n2[1].cx)
    dualrail.pin_near(cell, "A_N", x, 11)

    # B across the latch, over A's middle gate
    dualrail.rise(cell, b2, 10)
    x, y = dualrail.rise(cell, b, 12)
    cell.strap("B", 10, x, b2[1].cx)
    dualrail.pin_near(cell, "B", x, 12)

    # A
    dualrail.rise(cell, a, 11)
    dualrail.rise(cell, a2, 11)
    cell.wire("A", (a[1].cx, T.level(11)), (a2[1].cx, T.level(11)))
    dualrail.pin_near(cell, "A", a2[1].cx, 11)

    # OUTPUTS
    dualrail.pin_near(cell, "Y", m1.left.cx, 11)
    dualrail.pin_near(cell, "Y_N", (m1.gate.cx + m2.right.cx) / 2, 13)
