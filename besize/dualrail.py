from dataclasses import dataclass

from . import template as T
from .layout import FitError, LayoutError

GAP = T.ACTIV_SPACE
OUTPUT_GAP = 0.25  # a chain's output end to its neighbour, room for the output's via beside the strip
MARGIN = 0.15  # Activ to the cell side, so that abutted cells keep Act.b
TIE_GAP = 0.24  # latch Activ to the island's tie: pSD.c and pSD.d1, and M1.b from the gate bars to the output pins
RISE_WIDTH = 0.2  # Metal1 of an output rising to the latch
LANDING = T.VIA1_SIZE + 2 * T.VIA1_SIDE  # a gate rising to its track is as wide as the landing
# A latch finger narrower than this ends at its top instead of starting at PMOS_BOTTOM, which keeps
# its gate bar clear of the PC1 strips' vias to their track.
LATCH_TOP = round(T.PMOS_BOTTOM + 0.7, 4)

# Metal2 straps over the nMOS row
LEVEL_INNER_SIDE = 2  # inner node between F and the output at the cell side, and F across the middle
LEVEL_INNER_CENTRE = 3
# Each output jogs under its latch device into the drain, between the DIS landings and the pMOS strips
JOG = 2.58
TIE_RAISE = 0.03  # the island's tie above the PC1 track, M1.b over the PC3 landing at the centre
OUTER_VIA = 0.08  # the output's via on a chain's outer end, moved off the strip away from the first gate contact

# RAIL PAIRS
# The two pins of a pair sit on the columns either side of the cell's centre. Each rail runs on
# the pin row to one side and on the cross row to the other, so the two rails are mirror images
# but for the crossing at the centre, where the first rail is Metal1 and the second Metal2.
OUTPUT_ROWS = (10, 11)  # pin row, cross row; the pin row shields the crossing from PC1
INPUT_ROWS = ((12, 13), (15, 14))
VIA_OFFSET = 3 * T.SITE_WIDTH / 2  # an input pin's Via1, clear of the other pin
CROSS_OFFSET = 5 * T.SITE_WIDTH / 2  # where the first rail comes up to its cross row
CONNECTOR = 0.16  # Metal1 of the first rail, M1.b over the second rail's pin
VIA_END = T.VIA1_SIZE / 2 + T.METAL2_ENDCAP
PIN_FOOT = 0.175  # an output pin's Metal1 below its centre, for M1.d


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


def discharge_of(cell, node, required=True):
    for device in cell.schematic.devices.values():
        if device.gate == "DIS" and {device.drain, device.source} == {node, "VSS"}:
            return device.name
    if required:
        raise LayoutError(f"{cell.name}: no M6 on {node}")
    return None


def inner_discharge(cell, nodes):
    """M6 of the inner nodes, in order: one on every node or none at all."""
    found = [discharge_of(cell, node, required=False) for node in nodes]
    if all(found):
        return found
    if any(found):
        missing = [node for node, name in zip(nodes, found) if name is None]
        raise LayoutError(f"{cell.name}: no M6 on {', '.join(missing)}, though other inner nodes have one")
    return []


def clamp_of(cell, output, node_f):
    """The device that holds F at VSS while `output` is high, or None."""
    for device in cell.schematic.devices.values():
        if device.kind == "nmos" and device.gate == output and {device.drain, device.source} == {node_f, "VSS"}:
            return device.name
    return None


def gate_nets(cell, placed):
    """Gate net of each gate contact of a placed device or chain, left to right."""
    names = placed.name.split("/")
    if len(names) == 1:
        return [cell.schematic.device(names[0]).gate] * len(placed.gates)
    return [cell.schematic.device(name).gate for name in names]


def place_outer(cell, output, node_f, x, side):
    """The output's M6 at x, with the output's F clamp beside it on the footer's side where the
    cell has one, sharing its VSS strip."""
    m6, clamp = discharge_of(cell, output), clamp_of(cell, output, node_f)
    if clamp is None:
        return cell.place(m6, x, (output, "VSS") if side == "left" else ("VSS", output))
    if side == "left":
        return cell.chain([m6, clamp], x, (output, "VSS", node_f))
    return cell.chain([clamp, m6], x, (node_f, "VSS", output))


def outer_length(cell, output, node_f):
    m6, clamp = discharge_of(cell, output), clamp_of(cell, output, node_f)
    return cell.length(m6) if clamp is None else cell.chain_length([m6, clamp])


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
    """Row of inner M6, network, output M6, footer, output M6, network, inner M6, with the latch over
    the middle three and its outputs routed to pins on OUTPUT_PIN_ROW.

    Fills in each network's chain, inner nodes, M6 and gate columns, and returns the two latch devices.
    """
    name_m3, node_f = footer(cell)
    centre = round(cell.width / 2, 4)

    # NMOS ROW, MIRRORED ABOUT THE FOOTER
    names, strips, inner = network_chain(cell, left, node_f)
    x = (centre - cell.length(name_m3) / 2 - GAP - outer_length(cell, left.output, node_f)
         - OUTPUT_GAP - cell.chain_length(names))
    discharged = inner_discharge(cell, inner)
    if discharged:
        x -= OUTPUT_GAP + cell.chain_length(discharged)
    if x < MARGIN - 1e-6:
        raise FitError(f"{cell.name}: the nMOS row is {2 * (MARGIN - x):.3f} um wider than the cell")

    left.inner = inner
    if discharged:
        left.pair = cell.chain([discharged[0], discharged[-1]], x, (inner[0], "VSS", inner[-1]))
        x = left.pair.activ.x1 + OUTPUT_GAP
    left.chain = cell.chain(names, x, strips)
    left.columns = _columns(cell, names, left.chain)
    left.outer = place_outer(cell, left.output, node_f, left.chain.activ.x1 + OUTPUT_GAP, "left")
    m3 = cell.place(name_m3, left.outer.activ.x1 + GAP, cell.fingers(name_m3, node_f, "VSS", mirrored=True))
    right.outer = place_outer(cell, right.output, node_f, m3.activ.x1 + GAP, "right")
    names, strips, inner = network_chain(cell, right, node_f)
    right.inner = inner[::-1]
    right.chain = cell.chain(names, right.outer.activ.x1 + OUTPUT_GAP, strips)
    right.columns = _columns(cell, names, right.chain)
    discharged = inner_discharge(cell, inner)
    if discharged:
        right.pair = cell.chain([discharged[0], discharged[-1]], right.chain.activ.x1 + OUTPUT_GAP,
                                (inner[0], "VSS", inner[-1]))

    # VSS
    for device in (left.pair, left.outer, m3, right.outer, right.pair):
        if device is None:
            continue
        for strip in device.strip("VSS"):
            cell.rect("VSS", strip.x0, 0, strip.x1, strip.y1)

    # DISCHARGE AND FOOTER GATES TO THEIR TRACKS
    for device in (left.pair, left.outer, right.outer, right.pair):
        if device is None:
            continue
        for gate, net in zip(device.gates, gate_nets(cell, device)):
            if net != "DIS":
                continue
            cell.wire("DIS", (gate.cx, gate.cy), (gate.cx, T.level(T.TRACKS["DIS"])), width=LANDING)
            cell.track("DIS", gate.cx, along="y")
    footer_to_track(cell, m3)

    # STRAPS OVER THE NMOS ROW
    for network in (left, right):
        if network.pair:
            side, inside = network.inner[0], network.inner[-1]
            strap_strips(cell, side, LEVEL_INNER_SIDE, network.chain.strip(side) + network.pair.strip(side))
            strap_strips(cell, inside, LEVEL_INNER_CENTRE, network.chain.strip(inside) + network.pair.strip(inside))
    clamped = [device.strip(node_f) for device in (left.outer, right.outer) if node_f in device.nets]
    strap_strips(cell, node_f, LEVEL_INNER_SIDE,
                 left.chain.strip(node_f) + m3.strip(node_f) + right.chain.strip(node_f) + sum(clamped, []))

    # LATCH OVER THE MIDDLE
    m1, m2 = place_latch(cell, centre, left.output, right.output, latch)

    # OUTPUTS
    # Each output rises at both ends of its chain, 0.08 um off each end strip away from its first
    # gate, and the two rises join on its pin row. The data gates at either end of a chain then see
    # the same output beside them, and nothing but DIS runs on the levels beside DIS. From the inner
    # rise the output jogs under its latch device into the drain, and its F clamp rises into the jog.
    rises, outers = {}, {}
    for network, side, device, outer_end, inner_end in (
            (left, "left", m1, left.chain.strips[0], left.chain.strips[-1]),
            (right, "right", m2, right.chain.strips[-1], right.chain.strips[0])):
        net = network.output
        inward = 1 if side == "left" else -1
        top = T.level(OUTPUT_ROWS[0])
        outer_x = round(outer_end.cx - inward * OUTER_VIA, 4)
        riser = round(inner_end.cx + inward * OUTER_VIA, 4)
        beside = latch_clearance(device, side)
        if (riser - beside) * inward > 1e-6:
            raise LayoutError(f"{cell.name}: the rise of {net} at {riser:.3f} um comes within M1.b of the latch")
        for end, x in ((outer_end, outer_x), (inner_end, riser)):
            cell.rect(net, min(end.x0, x - LANDING / 2), end.y0, max(end.x1, x + LANDING / 2), end.y1)
            cell.rect(net, x - RISE_WIDTH / 2, end.y0, x + RISE_WIDTH / 2, top)
        strip = network.outer.strip(net)[0]
        cell.rect(net, min(strip.cx, riser), strip.y0, max(strip.cx, riser), strip.y1)
        jog_to_drain(cell, net, device, riser)
        clamp_to_jog(cell, net, network.outer, riser, device)
        rises[net], outers[net] = riser, outer_x
    cross_outputs(cell, left.output, right.output, rises, m1, m2, outers)
    return m1, m2


def footer_to_track(cell, m3):
    """M3's gate up to PC3 at the centre, under the island's tie."""
    cell.wire("PC3", (m3.gate.cx, m3.gate.cy), (m3.gate.cx, T.level(T.TRACKS["PC3"])), width=LANDING)
    cell.track("PC3", m3.gate.cx)


def place_latch(cell, centre, left, right, latch=("XM1", "XM2")):
    """The latch pair, mirror images either side of the island's tie at `centre`, in its island,
    with every PC1 strip and the tie on the PC1 track. Returns the two devices."""
    pull, push = latch
    length = cell.length(pull, gate="top")
    finger = cell.schematic.device(pull).finger_w
    top = LATCH_TOP if T.PMOS_BOTTOM + finger < LATCH_TOP else None
    m1 = cell.place(pull, centre - T.ISLAND_TIE_HALF - TIE_GAP - length, cell.fingers(pull, "PC1", left),
                    gate="top", top=top)
    m2 = cell.place(push, centre + T.ISLAND_TIE_HALF + TIE_GAP, cell.fingers(push, "PC1", right)[::-1],
                    gate="top", top=top)
    cell.tie("PC1", centre, T.level(T.TRACKS["PC1"]) + TIE_RAISE)
    cell.island([pull, push])
    for strip in m1.strip("PC1") + m2.strip("PC1"):
        if top is not None:
            # Down to the row's pMOS edge, for the via's landing and M1.d
            cell.rect("PC1", strip.x0, T.PMOS_BOTTOM, strip.x1, strip.y0 + 0.1)
        cell.track("PC1", strip.cx, along="y")
    cell.track("PC1", centre)
    return m1, m2


def latch_clearance(device, side):
    """The x nearest the latch device at which a rise of landing width keeps M1.b to it."""
    inward = 1 if side == "left" else -1
    edge = device.strips[0].x0 if side == "left" else device.strips[-1].x1
    return round(edge - inward * (T.METAL1_SPACE + LANDING / 2), 4)


def jog_to_drain(cell, net, device, start):
    """An output's jog from `start` under its latch device into the drain."""
    drains = device.strip(net)
    far = max(drains, key=lambda strip: abs(strip.cx - start))
    cell.wire(net, (start, JOG), (far.cx, JOG))
    for drain in drains:
        cell.rect(net, drain.cx - RISE_WIDTH / 2, JOG, drain.cx + RISE_WIDTH / 2, drain.y0 + 0.1)


def clamp_to_jog(cell, net, outer, start, device):
    """The gate of the F clamp gated by `net`, where `outer` holds one, up into the output's jog from
    `start` to the drain of its latch device."""
    drain = min(device.strip(net), key=lambda strip: abs(strip.cx - start)).cx
    for gate, gate_net in zip(outer.gates, gate_nets(cell, outer)):
        if gate_net != net:
            continue
        if not min(start, drain) < gate.cx < max(start, drain):
            raise LayoutError(f"{cell.name}: the F clamp gated by {net} at {gate.cx:.3f} um lies outside its jog")
        cell.rect(net, gate.cx - RISE_WIDTH / 2, gate.cy, gate.cx + RISE_WIDTH / 2, JOG)


def rise_to_drain(cell, net, device, side, start):
    """An output's jog from its riser at `start` under its latch device into the drain, and its
    rise outside the island to the output pin row. Returns the x of the rise."""
    top = latch_clearance(device, side)
    jog_to_drain(cell, net, device, min(top, start) if side == "left" else max(top, start))
    cell.rect(net, top - LANDING / 2, JOG, top + LANDING / 2, T.level(OUTPUT_ROWS[0]))
    return top


def _pin_columns(cell):
    if cell.sites % 2:
        raise LayoutError(f"{cell.name}: a cell with rail pairs takes an even number of sites")
    return cell.sites // 2 - 1, cell.sites // 2


def _half(cell, net, row, x0, x1, vias):
    """Metal2 on `row` from x0 to x1, with a Via1 down at each of `vias`."""
    y = T.level(row)
    cell.rect(net, x0, y - T.METAL2_WIDTH / 2, x1, y + T.METAL2_WIDTH / 2, T.METAL2)
    for x in vias:
        cell.via1(net, x, y)


def cross_outputs(cell, first, second, rises, pull, push, outers=None):
    """Output pins either side of the centre on the pin row, each output's Metal2 from its rise (and
    its outer rise, where it has one) to its pin there, and the crossing to the gate bar of the
    other latch device.

    The pins' Via1 sit on the pins, so that the pin row leaves only 0.235 um of PC1 in sight of the
    crossing. The first pin's Metal2 ends past its via and the second's runs up to the cross row,
    which keeps M2.b between them."""
    row, cross = OUTPUT_ROWS
    y, yc = T.level(row), T.level(cross)
    centre = round(cell.width / 2, 4)
    left, right = _pin_columns(cell)
    x_first, _ = cell.pin(first, left, row)
    x_second, _ = cell.pin(second, right, row)
    narrow = T.METAL2_WIDTH / 2
    for net, x in ((first, x_first), (second, x_second)):
        # The second pin has no Metal1 beyond its landing, which is short of M1.d
        cell.rect(net, x - T.VIA1_LANDING, y - PIN_FOOT, x + T.VIA1_LANDING, y)

    # PIN ROW
    outers = outers or {}
    start = min(rises[first], outers.get(first, rises[first]))
    end = max(rises[second], outers.get(second, rises[second]))
    _half(cell, first, row, start - VIA_END, x_first + VIA_END, (rises[first], x_first))
    _half(cell, second, row, x_second - narrow, end + VIA_END, (x_second, rises[second]))
    for net, x in outers.items():
        cell.via1(net, x, y, along="y")
    cell.rect(second, x_second - narrow, y - VIA_END, x_second + narrow, yc + narrow, T.METAL2)

    # CROSSING
    # First rail: Metal1 up from its pin and over the second pin, then Metal2 to the drop.
    # Second rail: Metal2 up from its pin and across the centre to the drop on the other side.
    up = round(centre + VIA_OFFSET, 4)
    drop = round(centre + CROSS_OFFSET, 4)
    cell.wire(first, (x_first, y), (x_first, yc), (up, yc), width=CONNECTOR)
    _half(cell, first, cross, up - VIA_END, drop + VIA_END, (up, drop))
    _half(cell, second, cross, 2 * centre - drop - VIA_END, x_second + narrow, (2 * centre - drop,))
    for net, x, device in ((first, drop, push), (second, 2 * centre - drop, pull)):
        if not device.gate.x0 + LANDING / 2 <= x <= device.gate.x1 - LANDING / 2:
            raise LayoutError(f"{cell.name}: the drop of {net} at {x:.3f} um misses the gate bar of {device.name}")
        cell.rect(net, x - LANDING / 2, device.gate.y0, x + LANDING / 2, yc)


def cross_inputs(cell, first, second, columns, rows):
    """An input pair: pins either side of the centre on the pin row, each rail's gates joined on the
    pin row on its own side and on the cross row on the other, both rows reaching equally far out.
    A pair whose rails keep to their own sides needs no crossing."""
    row, cross = rows
    y, yc = T.level(row), T.level(cross)
    centre = round(cell.width / 2, 4)
    gates = {net: [gate for name, gate in columns if name == net] for net in (first, second)}
    for net, found in gates.items():
        if not found:
            raise LayoutError(f"{cell.name}: input {net} has no gate")
    reach = max(abs(gate.cx - centre) for found in gates.values() for gate in found) + VIA_END
    left, right = _pin_columns(cell)
    own = {first: [g.cx for g in gates[first] if g.cx < centre], second: [g.cx for g in gates[second] if g.cx > centre]}
    other = {first: [g.cx for g in gates[first] if g.cx > centre], second: [g.cx for g in gates[second] if g.cx < centre]}

    # PINS, each joined along the pin row to a Via1 beside it
    x_first, x_second = T.pin_x(left), T.pin_x(right)
    via_first, via_second = round(centre - VIA_OFFSET, 4), round(centre + VIA_OFFSET, 4)
    cell.pin(first, left, row)
    cell.pin(second, right, row)
    cell.wire(first, (x_first, y), (via_first, y))
    cell.wire(second, (x_second, y), (via_second, y))

    # GATES, to the pin row on the rail's own side and to the cross row on the other. Where one
    # rail has more gates on a row than the other, the other's rise on past its via, so that both
    # rails carry risers of the same heights.
    targets = {net: [row if gate.cx in own[net] else cross for gate in gates[net]] for net in (first, second)}
    heights = [max(pair) for pair in zip(sorted(targets[first]), sorted(targets[second]))]
    for net in (first, second):
        order = sorted(range(len(gates[net])), key=lambda index: targets[net][index])
        for rank, index in enumerate(order):
            top = heights[rank] if rank < len(heights) else targets[net][index]
            rise(cell, (net, gates[net][index]), top)
    _half(cell, first, row, centre - reach, via_first + VIA_END, own[first] + [via_first])
    _half(cell, second, row, via_second - VIA_END, centre + reach, [via_second] + own[second])
    if not other[first] and not other[second]:
        return

    # CROSSING
    # First rail: Metal1 from its pin over the second pin, then Metal2 outwards on the cross row.
    # Second rail: Metal2 from its via across the centre on the cross row.
    up = round(centre + CROSS_OFFSET, 4)
    narrow = T.METAL2_WIDTH / 2
    cell.wire(first, (x_first, y), (x_first, yc), (up, yc), width=CONNECTOR)
    _half(cell, first, cross, up - VIA_END, centre + reach, [up] + other[first])
    cell.rect(second, via_second - narrow, min(y, yc) - narrow, via_second + narrow, max(y, yc) + narrow, T.METAL2)
    _half(cell, second, cross, centre - reach, via_second + narrow, other[second])


def _columns(cell, names, chain):
    return [(cell.schematic.device(name).gate, gate) for name, gate in zip(names, chain.gates)]


def rise(cell, column, row):
    """Metal1 from a gate contact up to `row`, returning the top point."""
    net, gate = column
    cell.wire(net, (gate.cx, gate.cy), (gate.cx, T.level(row)))
    return gate.cx, T.level(row)


def strap_strips(cell, net, row, strips):
    """Metal2 on `row` joining strips, each reaching down to the via where the strip is short."""
    y = T.level(row)
    for strip in strips:
        if strip.y0 > y - T.VIA1_LANDING:
            cell.rect(net, strip.x0, y - T.VIA1_LANDING, strip.x1, strip.y0 + 0.1)
    cell.strap(net, row, *[strip.cx for strip in strips])
