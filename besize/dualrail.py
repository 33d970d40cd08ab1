import math
from dataclasses import dataclass

from . import template as T
from .layout import LayoutError

GAP = T.ACTIV_SPACE
MARGIN = 0.15  # Activ to the cell side, so that abutted cells keep Act.b
RISE_WIDTH = 0.2  # Metal1 of an output rising to the latch
STRIP_CENTRE = 0.15  # centre of a pMOS end strip from its Activ edge, as the kit's generator draws it

# Metal2 straps under the PC3 track
LEVEL_INNER_SIDE = 2  # inner node between F and the output at the cell side, and F across the middle
LEVEL_INNER_CENTRE = 3
LEVEL_OUTPUT = 4


@dataclass
class Network:
    output: str
    paths: list  # device names of each path, from the output down
    chain: object = None
    columns: list = None  # (net, gate contact) of each data gate, left to right
    inner: list = None  # inner nodes, the one towards the cell side first
    outer: object = None  # the output's M6
    pair: object = None  # M6 of the inner nodes


def inner_nodes(cell, path):
    nodes = []
    for upper, lower in zip(path, path[1:]):
        first, second = cell.schematic.device(upper), cell.schematic.device(lower)
        shared = {first.drain, first.source} & {second.drain, second.source}
        if len(shared) != 1:
            raise LayoutError(f"{cell.name}: {upper} and {lower} share no single node")
        nodes.append(shared.pop())
    return nodes


def discharge_of(cell, node):
    for device in cell.schematic.devices.values():
        if device.gate == "DIS" and {device.drain, device.source} == {node, "VSS"}:
            return device.name
    raise LayoutError(f"{cell.name}: no M6 on {node}")


def footer(cell):
    found = [d for d in cell.schematic.devices.values() if d.gate == "PC3"]
    if len(found) != 1:
        raise LayoutError(f"{cell.name}: expected one footer gated by PC3, found {len(found)}")
    device = found[0]
    return device.name, (device.drain if device.source == "VSS" else device.source)


def network_chain(cell, network, node_f):
    """Devices and strip nets of one network's chain: output, first path down to F, second path up to the output."""
    if len(network.paths) != 2 or len({len(p) for p in network.paths}) != 1:
        raise LayoutError(f"{cell.name}: a network takes two paths of one depth")
    first, second = network.paths
    inner_first, inner_second = inner_nodes(cell, first), inner_nodes(cell, second)
    names = list(first) + list(reversed(second))
    strips = [network.output, *inner_first, node_f, *reversed(inner_second), network.output]
    return names, strips, inner_first + inner_second


def draw(cell, left, right, latch=("XM1", "XM2")):
    """Row of M6, network, footer, network, M6, with the latch over the footer.

    Fills in each network's chain, inner nodes, M6 and gate columns (contacts on level 5),
    and returns the two latch devices.
    """
    name_m3, node_f = footer(cell)

    # NMOS ROW, MIRRORED ABOUT THE FOOTER
    x = MARGIN
    left.outer = cell.place(discharge_of(cell, left.output), x, ("VSS", left.output))
    x = left.outer.activ.x1 + GAP
    names, strips, inner = network_chain(cell, left, node_f)
    left.inner = inner
    if inner:
        side, centre = inner[0], inner[-1]
        left.pair = cell.chain([discharge_of(cell, side), discharge_of(cell, centre)], x, (side, "VSS", centre))
        x = left.pair.activ.x1 + GAP
    left.chain = cell.chain(names, x, strips)
    left.columns = _columns(cell, names, left.chain)
    m3 = cell.place(name_m3, left.chain.activ.x1 + GAP, (node_f, "VSS", node_f))
    names, strips, inner = network_chain(cell, right, node_f)
    right.inner = inner[::-1]
    right.chain = cell.chain(names, m3.activ.x1 + GAP, strips)
    right.columns = _columns(cell, names, right.chain)
    x = right.chain.activ.x1 + GAP
    if inner:
        side, centre = right.inner
        right.pair = cell.chain([discharge_of(cell, centre), discharge_of(cell, side)], x, (centre, "VSS", side))
        x = right.pair.activ.x1 + GAP
    right.outer = cell.place(discharge_of(cell, right.output), x, (right.output, "VSS"))

    # VSS
    for device in (left.outer, left.pair, m3, right.pair, right.outer):
        if device is None:
            continue
        for strip in device.strip("VSS"):
            cell.rect("VSS", strip.x0, 0, strip.x1, strip.y1)

    # DISCHARGE GATES TO THE DIS TRACK
    for device in (left.outer, left.pair, right.pair, right.outer):
        if device is None:
            continue
        for gate in device.gates:
            cell.wire("DIS", (gate.cx, gate.cy), (gate.cx, T.level(6)))
            cell.track("DIS", gate.cx, along="y")
    cell.track("PC3", m3.gate.cx)

    # STRAPS UNDER THE NMOS ROW
    for network in (left, right):
        outputs = [s for s, n in zip(network.chain.strips, network.chain.nets) if n == network.output]
        straps = [(network.output, LEVEL_OUTPUT, outputs + network.outer.strip(network.output))]
        if network.inner:
            side, centre = network.inner[0], network.inner[-1]
            straps += [(side, LEVEL_INNER_SIDE, network.chain.strip(side) + network.pair.strip(side)),
                       (centre, LEVEL_INNER_CENTRE, network.chain.strip(centre) + network.pair.strip(centre))]
        for net, row, strips in straps:
            _strap(cell, net, row, strips)
    _strap(cell, node_f, LEVEL_INNER_SIDE, left.chain.strip(node_f) + m3.strip(node_f) + right.chain.strip(node_f))

    # LATCH OVER THE FOOTER
    # Each output rises beside its chain's inner end, clear of the last gate contact.
    left_x0 = left.chain.gates[-1].x1 + T.METAL1_SPACE
    right_x1 = right.chain.gates[0].x0 - T.METAL1_SPACE
    rise_left = (left_x0, left_x0 + RISE_WIDTH)
    rise_right = (right_x1 - RISE_WIDTH, right_x1)
    pull, push = latch
    m1 = cell.place(pull, (rise_left[0] + rise_left[1]) / 2 - STRIP_CENTRE, (left.output, "PC1"), gate="top")
    width = m1.activ.x1 - m1.activ.x0
    # The bottom gate contact of the right device must clear the rising output by M1.b
    m2 = cell.place(push, rise_right[0] + 0.03 + STRIP_CENTRE - width, ("PC1", right.output), gate="bottom")
    strip = left.chain.strips[-1]
    cell.rect(left.output, strip.x0, strip.y1 - 0.1, strip.x1, strip.y1)
    cell.rect(left.output, rise_left[0], strip.y1 - 0.1, rise_left[1], m1.left.y0 + 0.1)
    strip = right.chain.strips[0]
    cell.rect(right.output, strip.x0, strip.y1 - 0.1, strip.x1, strip.y1)
    cell.rect(right.output, rise_right[0], strip.y1 - 0.1, rise_right[1], m2.right.y0 + 0.1)

    # Cross-coupling as in cbspal_bufd: the left output under the latch, the right one over it
    cell.wire(left.output, ((rise_left[0] + rise_left[1]) / 2, m2.gate.cy), (m2.gate.cx, m2.gate.cy))
    top = m1.gate.cy
    cell.rect(right.output, m2.right.x0, m2.right.y1 - 0.1, m2.right.x1, top)
    cell.wire(right.output, (m1.gate.cx, top), (m2.right.cx, top))
    for strip in (m1.right, m2.left):
        cell.track("PC1", strip.cx, along="y")
    return m1, m2


def _columns(cell, names, chain):
    return [(cell.schematic.device(name).gate, gate) for name, gate in zip(names, chain.gates)]


def rise(cell, column, row):
    """Metal1 from a gate contact on level 5 up to `row`, returning the top point."""
    net, gate = column
    cell.wire(net, (gate.cx, gate.cy), (gate.cx, T.level(row)))
    return gate.cx, T.level(row)


def pin_near(cell, net, x, row, side=None):
    """Pin on the grid column nearest x, or the nearest on one side of it, joined to x along `row`."""
    position = (x - T.SITE_WIDTH / 2) / T.SITE_WIDTH
    # A point on the grid can come out a hair off it in floating point
    column = {None: round, "left": lambda p: math.floor(p + 1e-6), "right": lambda p: math.ceil(p - 1e-6)}[side](position)
    px, py = cell.pin(net, column, row)
    if abs(px - x) > 1e-6:
        cell.wire(net, (x, py), (px, py))
    return px, py


def _strap(cell, net, row, strips):
    """Metal2 on `row` joining strips, each reaching down to the via where the strip is short."""
    y = T.level(row)
    for strip in strips:
        if strip.y0 > y - T.VIA1_LANDING:
            cell.rect(net, strip.x0, y - T.VIA1_LANDING, strip.x1, strip.y0 + 0.1)
    cell.strap(net, row, *[strip.cx for strip in strips])
