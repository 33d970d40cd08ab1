from besize import template as T

KIND = "cbspal"
SITES = 16

GAP = T.ACTIV_SPACE


def draw(cell):
    # NMOS ROW
    m6y = cell.place("XM6Y", 0.15, ("VSS", "Y"))
    n1 = cell.place("XN1", m6y.activ.x1 + GAP, ("Y", "F"), gate="bottom")
    m3 = cell.place("XM3", n1.activ.x1 + GAP, ("F", "VSS", "F"))
    n2 = cell.place("XN2", m3.activ.x1 + GAP, ("F", "Y_N"), gate="bottom")
    m6yn = cell.place("XM6YN", n2.activ.x1 + GAP, ("Y_N", "VSS"))

    # LATCH, each output strip above its PDN strip
    m1 = cell.place("XM1", n1.left.x0 - 0.02, ("Y", "PC1"), gate="top")
    m2 = cell.place("XM2", n2.right.x1 + 0.02 - (m1.activ.x1 - m1.activ.x0), ("PC1", "Y_N"))

    # VSS
    for strip in (m6y.left, m3.strip("VSS")[0], m6yn.right):
        cell.rect("VSS", strip.x0, 0, strip.x1, strip.y1)

    # bridges between neighbouring strips
    def bridge(net, a, b):
        cell.rect(net, a.x1, max(a.y0, b.y0), b.x0, min(a.y1, b.y1))
    bridge("Y", m6y.right, n1.left)
    bridge("F", n1.right, m3.left)
    bridge("F", m3.right, n2.left)
    bridge("Y_N", n2.right, m6yn.left)

    # F across the channel
    level6 = T.level(6)
    cell.rect("F", n1.right.x0, n1.right.y1 - 0.1, n1.right.x1, level6 + 0.1)
    cell.rect("F", n2.left.x0, n2.left.y1 - 0.1, n2.left.x1, level6 + 0.1)
    cell.wire("F", (n1.right.cx, level6), (n2.left.cx, level6))

    # Y up to the latch and across to the gate of XM2
    level7 = T.level(7)
    cell.rect("Y", n1.left.x0, n1.left.y1 - 0.1, n1.left.x1, m1.left.y0 + 0.1)
    cell.wire("Y", (n1.left.cx, level7), (m2.gate.cx, level7))

    # Y_N round the gate contact of XM2, then over the top to the gate of XM1
    jog = m2.activ.x1 + 0.27
    rise = m2.right.y0 + 0.17
    cell.rect("Y_N", n2.right.x0, n2.right.y1 - 0.1, n2.right.x1, level6 + 0.1)
    cell.wire("Y_N", (n2.right.cx, level6), (jog, level6), (jog, rise), (m2.right.cx, rise))
    top = m1.gate.cy
    cell.rect("Y_N", m2.right.x0, m2.right.y1 - 0.1, m2.right.x1, top)
    cell.wire("Y_N", (m1.gate.cx, top), (m2.right.cx, top))

    # CLOCKS
    for device in (m6y, m6yn):
        cell.wire("DIS", (device.gate.cx, device.gate.cy), (device.gate.cx, level6))
        cell.track("DIS", device.gate.cx)
    cell.track("PC3", m3.gate.cx)
    for strip in (m1.right, m2.left):
        cell.track("PC1", strip.cx, along="y")

    # PINS
    x, y = cell.pin("A_N", 6, 2)
    cell.wire("A_N", (n1.gate.cx, n1.gate.cy), (x, n1.gate.cy), (x, y))
    x, y = cell.pin("A", 9, 2)
    cell.wire("A", (n2.gate.cx, n2.gate.cy), (x, n2.gate.cy), (x, y))
    cell.pin("Y", 3, 4)
    cell.pin("Y_N", 12, 4)
