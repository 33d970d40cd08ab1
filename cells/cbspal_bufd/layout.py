from besize import dualrail
from besize import template as T

KIND = "cbspal"
SITES = range(4, 81, 2)  # the fewest that hold the drawing; rail pairs take an even count

GAP = T.ACTIV_SPACE
RISE = dualrail.RISE_WIDTH
LANDING = dualrail.LANDING
INPUT_ROWS = (14, 15)  # pin row; the cross row is not used, each rail keeps to its side


def draw(cell):
    centre = cell.width / 2

    # NMOS ROW, mirrored about the footer, each PDN device outside its M6 and F clamp so that its
    # input can rise clear of the latch
    m3 = cell.place("XM3", centre - cell.length("XM3") / 2, cell.fingers("XM3", "F", "VSS", mirrored=True))
    m6y = dualrail.place_outer(cell, "Y", "F", m3.activ.x0 - GAP - dualrail.outer_length(cell, "Y", "F"), "left")
    m6yn = dualrail.place_outer(cell, "Y_N", "F", m3.activ.x1 + GAP, "right")
    n1 = cell.place("XN1", m6y.activ.x0 - dualrail.OUTPUT_GAP - cell.length("XN1"), ("F", "Y"))
    n2 = cell.place("XN2", m6yn.activ.x1 + dualrail.OUTPUT_GAP, ("Y_N", "F"))

    # LATCH
    m1, m2 = dualrail.place_latch(cell, centre, "Y", "Y_N")

    # VSS
    for strip in (*m6y.strip("VSS"), *m3.strip("VSS"), *m6yn.strip("VSS")):
        cell.rect("VSS", strip.x0, 0, strip.x1, strip.y1)
    clamped = [strip for device in (m6y, m6yn) if "F" in device.nets for strip in device.strip("F")]
    dualrail.strap_strips(cell, "F", 2, sorted([n1.left, *m3.strip("F"), n2.right, *clamped], key=lambda s: s.cx))

    # OUTPUTS
    # Each rail joins its PDN device and its M6 and rises between them to the jog under its latch
    # device, then outside the island to the output pin row. Its F clamp rises into the jog.
    rises = {}
    for net, pdn, m6, device, side in (("Y", n1, m6y, m1, "left"), ("Y_N", n2, m6yn, m2, "right")):
        inner, outer = (pdn.right, m6.strip(net)[0]) if side == "left" else (m6.strip(net)[0], pdn.left)
        x = round((inner.x1 + outer.x0) / 2 if side == "left" else (outer.x1 + inner.x0) / 2, 4)
        low, high = (inner, outer) if side == "left" else (outer, inner)
        cell.rect(net, low.x0, max(low.y0, high.y0), high.x1, min(low.y1, high.y1))
        cell.rect(net, x - RISE / 2, low.y1, x + RISE / 2, dualrail.JOG + RISE / 2)
        rises[net] = dualrail.rise_to_drain(cell, net, device, side, x)
        dualrail.clamp_to_jog(cell, net, m6, x, device)
    dualrail.cross_outputs(cell, "Y", "Y_N", rises, m1, m2)

    # CLOCKS
    for device in (m6y, m6yn):
        for gate, net in zip(device.gates, dualrail.gate_nets(cell, device)):
            if net == "DIS":
                cell.wire("DIS", (gate.cx, gate.cy), (gate.cx, T.level(T.TRACKS["DIS"])), width=LANDING)
                cell.track("DIS", gate.cx, along="y")
    dualrail.footer_to_track(cell, m3)

    # INPUTS, two levels clear of the outputs' crossing, where A would couple more to Y than A_N to Y_N
    dualrail.cross_inputs(cell, "A_N", "A", [("A_N", n1.gate), ("A", n2.gate)], INPUT_ROWS)
