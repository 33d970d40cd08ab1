"""Split every fat pair net of a routed DEF into its two rails, and write the DEF of the real nets."""

import argparse
import dataclasses
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

import fatview
from besize.rows import statements

UNITS = 1000  # DEF database units per micron
HALF = fatview.RAIL_HALF  # rail centre from the fat wire's centre
WIDTH = 200  # rail width
CUT_END = 145  # a rail runs half a cut and the 0.05 um end enclosure past its cut
CORNER_END = WIDTH // 2
PAD_REACH = 370  # a pad between stacked cuts runs this far from the fat via's centre
PAD_ACROSS = 355  # and this far across its layer
SPACE = 210  # M3.b to M5.b, and M2.b
CUT_SPACE = 220  # V2.b to V4.b
AREA = 144000  # nm2, M3.d to M5.d
ALONG = {"Metal2": "X", "Metal3": "X", "Metal4": "Y", "Metal5": "X"}
MIRRORS = {"N": (False, False), "FS": (False, True), "S": (True, True), "FN": (True, False)}  # in x, in y
CUT_HALF = 95


class SplitError(Exception):
    pass


# DEF

def section(text, name):
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END {name}\s*$", text, re.M | re.S)
    return match


@dataclass
class Placement:
    master: str
    x: int
    y: int
    turn: str


@dataclass
class BlockPin:
    name: str
    net: str
    direction: str
    layer: str
    box: tuple  # absolute, nm


def read_def(text):
    if not re.search(r"^\s*DESIGN \S+ ;", text, re.M) or not re.search(r"^\s*END DESIGN", text, re.M):
        raise SplitError("the routed DEF is cut off or is not DEF")
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units or int(units[1]) != UNITS:
        raise SplitError(f"the routed DEF is not in {UNITS} units per micron")
    for name in ("COMPONENTS", "PINS", "NETS"):
        if not section(text, name):
            raise SplitError(f"the routed DEF has no {name} section")
    placements = {}
    for entry in statements(section(text, "COMPONENTS")[2]):
        found = re.match(r"- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)", entry)
        if not found:
            raise SplitError(f"unplaced or unread component: {entry[:80]!r}")
        placements[found[1]] = Placement(found[2], int(found[3]), int(found[4]), found[5])
    pins = {}
    for entry in statements(section(text, "PINS")[2]):
        found = re.match(r"- (\S+) \+ NET (\S+)(?: \+ SPECIAL)? \+ DIRECTION (\w+)", entry)
        shape = re.search(r"\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", entry)
        place = re.search(r"\+ (?:PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) (\w+)", entry)
        if not found:
            raise SplitError(f"unread pin: {entry[:80]!r}")
        if shape and place:
            if place[3] != "N":
                raise SplitError(f"pin {found[1]} is turned {place[3]}, only N is read")
            x, y = int(place[1]), int(place[2])
            box = (x + int(shape[2]), y + int(shape[3]), x + int(shape[4]), y + int(shape[5]))
            pins[found[1]] = BlockPin(found[1], found[2], found[3], shape[1], box)
    return placements, pins


def via_layers(name):
    found = re.match(r"Via(\d)_", name)
    if not found:
        raise SplitError(f"via {name} is none of the kit's ViaN_ vias")
    return f"Metal{found[1]}", f"Metal{int(found[1]) + 1}"


@dataclass
class Route:
    name: str
    terminals: list  # (instance or PIN, pin)
    segments: list = field(default_factory=list)  # (layer, (x, y), (x, y))
    vias: list = field(default_factory=list)  # (name, (x, y))


def read_route(entry):
    tokens = entry.replace("(", " ( ").replace(")", " ) ").split()
    if tokens[:1] != ["-"] or len(tokens) < 2:
        raise SplitError(f"unread net: {entry[:80]!r}")
    route = Route(tokens[1], [])
    index = 2
    while index < len(tokens) and tokens[index] == "(":
        route.terminals.append((tokens[index + 1], tokens[index + 2]))
        index += 4
    routed = False
    while index < len(tokens):
        if tokens[index] != "+":
            raise SplitError(f"net {route.name}: unread {tokens[index]!r}")
        keyword = tokens[index + 1]
        index += 2
        if keyword in ("ROUTED", "FIXED", "COVER"):
            routed = True
            index = read_wiring(route, tokens, index)
        else:
            while index < len(tokens) and tokens[index] != "+":
                index += 1
    if not routed:
        raise SplitError(f"net {route.name} is not routed")
    return route


def read_wiring(route, tokens, index):
    layer, last, thin = None, None, False
    expect_layer = True
    while index < len(tokens) and tokens[index] != "+":
        token = tokens[index]
        if expect_layer:
            layer, last, thin, expect_layer = token, None, False, False
            index += 1
        elif token == "NEW":
            expect_layer = True
            index += 1
        elif token == "TAPER":
            thin = True
            index += 1
        elif token == "(":
            close = tokens.index(")", index)
            values = tokens[index + 1:close]
            if len(values) not in (2, 3) or last is None and "*" in values[:2]:
                raise SplitError(f"net {route.name}: unread point {' '.join(values)}")
            x = last[0] if values[0] == "*" else int(values[0])
            y = last[1] if values[1] == "*" else int(values[1])
            if last is not None and (x, y) != last:
                if x != last[0] and y != last[1]:
                    raise SplitError(f"net {route.name}: diagonal wire on {layer} at {um(last)}")
                if thin:
                    raise SplitError(f"net {route.name}: a wire of default width on {layer} at {um(last)}, "
                                     "which no rail pair can follow")
                route.segments.append((layer, last, (x, y)))
            last = (x, y)
            index = close + 1
        elif token in ("RECT", "VIRTUAL", "MASK", "STYLE", "TAPERRULE"):
            where = f" at {um(last)}" if last else ""
            raise SplitError(f"net {route.name}: {token} on {layer}{where} is a shape the split does not read")
        else:
            if last is None:
                raise SplitError(f"net {route.name}: via {token} with no point")
            lower, upper = via_layers(token)
            if layer not in (lower, upper):
                raise SplitError(f"net {route.name}: via {token} at {um(last)} does not touch {layer}")
            route.vias.append((token, last))
            layer = upper if layer == lower else lower
            index += 1
    return index


def um(point):
    return "(" + ", ".join(f"{value / UNITS:g}" for value in point) + ")"


# GRAPH

def graph(route):
    """{node: set of nodes}, a node being (layer, x, y); wires are cut wherever anything touches them."""
    stops = {}
    for layer, start, end in route.segments:
        stops.setdefault(layer, set()).update([start, end])
    for name, point in route.vias:
        for layer in via_layers(name):
            stops.setdefault(layer, set()).add(point)
    links = {}

    def join(one, two):
        links.setdefault(one, set()).add(two)
        links.setdefault(two, set()).add(one)

    for layer, start, end in route.segments:
        axis = 0 if start[1] == end[1] else 1
        low, high = sorted((start[axis], end[axis]))
        inside = sorted(point for point in stops[layer]
                        if point[1 - axis] == start[1 - axis] and low <= point[axis] <= high)
        for one, two in zip(inside, inside[1:]):
            join((layer, *one), (layer, *two))
    for name, point in route.vias:
        lower, upper = via_layers(name)
        join((lower, *point), (upper, *point))
    return links


def branches(route, links):
    for node, others in sorted(links.items()):
        if len(others) > 2:
            raise SplitError(f"net {route.name}: T junction at {um(node[1:])} on {node[0]}, "
                             "where a rail pair can't branch")


def walk(route, links, first):
    """The nodes from `first` to the other end of an unbranched route."""
    branches(route, links)
    ends = sorted(node for node, others in links.items() if len(others) == 1)
    if len(ends) != 2:
        raise SplitError(f"net {route.name}: the route has {len(ends)} ends, not two")
    path, previous = [first], None
    while True:
        nexts = [node for node in links[path[-1]] if node != previous]
        if not nexts or len(path) > len(links):
            break
        previous = path[-1]
        path.append(nexts[0])
    if len(path) != len(links):
        raise SplitError(f"net {route.name}: the route is in pieces or has a loop")
    return path


# RUNS

@dataclass
class Run:
    layer: str
    start: tuple
    end: tuple

    @property
    def direction(self):
        dx, dy = self.end[0] - self.start[0], self.end[1] - self.start[1]
        return (sign(dx), sign(dy))

    @property
    def normal(self):
        dx, dy = self.direction
        return (-dy, dx)


@dataclass
class Joint:
    point: tuple
    layers: list  # metals from the run before to the run after, or the terminal's metal
    kind: str = ""  # end, bend (one layer), turn (layers and direction), straight (layers), back (reversal)


def sign(value):
    return (value > 0) - (value < 0)


def runs_of(route, path):
    """Runs of one layer and direction, and the joints before, between and after them."""
    runs, joints = [], []
    pending = Joint(path[0][1:], [path[0][0]])
    for one, two in zip(path, path[1:]):
        if one[0] != two[0]:
            if pending is None:
                pending = Joint(one[1:], [one[0]])
            pending.layers.append(two[0])
            continue
        run = Run(one[0], one[1:], two[1:])
        if pending is not None:
            joints.append(pending)
            pending = None
            runs.append(run)
            continue
        last = runs[-1]
        if last.direction == run.direction:
            last.end = run.end
            continue
        if last.direction == tuple(-value for value in run.direction):
            raise SplitError(f"net {route.name}: the route doubles back at {um(one[1:])} on {one[0]}")
        joints.append(Joint(one[1:], [one[0]], "bend"))
        runs.append(run)
    if pending is None:
        pending = Joint(path[-1][1:], [path[-1][0]])
    joints.append(pending)
    joints[0].kind = joints[-1].kind = "end"
    for joint, before, after in zip(joints[1:-1], runs, runs[1:]):
        if joint.kind == "bend":
            continue
        metals = [int(layer[5:]) for layer in joint.layers]
        if len({b - a for a, b in zip(metals, metals[1:])}) != 1:
            raise SplitError(f"net {route.name}: the vias at {um(joint.point)} go up and down")
        if before.direction == after.direction:
            joint.kind = "straight"
        elif before.direction == tuple(-value for value in after.direction):
            joint.kind = "back"
        else:
            joint.kind = "turn"
    return runs, joints


# TERMINALS

@dataclass
class Landing:
    instance: str
    pin: str
    true_net: str
    complement_net: str
    straps: dict  # rail net: [absolute rect]
    fat: list  # absolute fat pin rects


def transform(placement, size, rect):
    if placement.turn not in MIRRORS:
        raise SplitError(f"a cell turned {placement.turn} is not read")
    in_x, in_y = MIRRORS[placement.turn]
    width, height = size
    x0, y0, x1, y1 = rect
    xs = [width - x if in_x else x for x in (x0, x1)]
    ys = [height - y if in_y else y for y in (y0, y1)]
    return (placement.x + min(xs), placement.y + min(ys), placement.x + max(xs), placement.y + max(ys))


def landings(netlist, lef_text, placements):
    sizes = {name: tuple(fatview.nm(value) for value in re.search(r"SIZE (\S+) BY (\S+)", match[2]).groups())
             for name, match in fatview.macro_blocks(lef_text).items()}
    pins = fatview.read_pins(lef_text)
    found = {}
    for instance in netlist.instances:
        if not instance.master.startswith(fatview.PAIR_PREFIX) or instance.name not in placements:
            continue
        placement = placements[instance.name]
        for pin in fatview.PAIR_PINS:
            complement = pin + fatview.COMPLEMENT
            if pin not in instance.pins or complement not in instance.pins:
                continue
            shapes = pins[instance.master]
            ranges = fatview.shared_ranges(shapes[pin], shapes[complement])
            straps = {instance.pins[pin]: [transform(placement, sizes[instance.master], rect) for rect in shapes[pin]],
                      instance.pins[complement]: [transform(placement, sizes[instance.master], rect)
                                                  for rect in shapes[complement]]}
            fat = [transform(placement, sizes[instance.master], rect) for rect in ranges]
            found[(instance.name, pin)] = Landing(instance.name, pin, instance.pins[pin], instance.pins[complement],
                                                  straps, fat)
    return found


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def strap_net(landing, cut):
    """The net of the strap that holds a cut at `cut` with its pad, or None."""
    for net, rects in landing.straps.items():
        for x0, y0, x1, y1 in rects:
            if x0 + CUT_END <= cut[0] <= x1 - CUT_END and y0 + WIDTH // 2 <= cut[1] <= y1 - WIDTH // 2:
                return net
    return None


# RAILS

@dataclass
class Rail:
    net: str = ""
    wires: list = field(default_factory=list)  # (layer, (x, y, ext), (x, y, ext))
    cuts: list = field(default_factory=list)  # (cut layer number, (x, y))
    pads: list = field(default_factory=list)  # (layer, box)
    pin: tuple = None  # (layer, box) of a block pin

    @property
    def length(self):
        return sum(abs(one[0] - two[0]) + abs(one[1] - two[1]) for _, one, two in self.wires)


def add(point, *terms):
    x, y = point
    for scale, vector in terms:
        x += scale * vector[0]
        y += scale * vector[1]
    return (x, y)


@dataclass(frozen=True)
class Plan:
    start: int  # +1, -1 or 0: where rail 0 lands along the first run
    end: int  # the same along the last run
    kept: frozenset  # turns where the rails keep their sides
    crossed: int = None  # the end joint whose via stack crosses the rails, if any
    stagger: int = 1  # which rail's cut comes first along a via between runs of one direction


def sides_of(joints, plan):
    sides = [(1, -1)]
    for index, joint in enumerate(joints[1:-1], 1):
        # A rail that doubles back through the vias keeps its place, so its side changes
        swap = joint.kind == "turn" and index not in plan.kept or joint.kind == "back"
        sides.append(tuple(-side for side in sides[-1]) if swap else sides[-1])
    return sides


def corner(runs, joints, sides, plan, index, rail):
    """Where rail `rail` meets joint `index`, and how far its wire runs past that point."""
    joint = joints[index]
    if joint.kind == "end":
        run = runs[0] if index == 0 else runs[-1]
        side = sides[0 if index == 0 else -1][rail]
        if len(joint.layers) == 1:
            return add(joint.point, (side * HALF, run.normal)), 0
        shift = (plan.start if index == 0 else plan.end) * (1 if rail == 0 else -1)
        return add(joint.point, (side * HALF, run.normal), (shift * HALF, run.direction)), CUT_END
    before, after = runs[index - 1], runs[index]
    if joint.kind == "back":
        return add(joint.point, (sides[index - 1][rail] * HALF, before.normal)), CUT_END
    if joint.kind == "straight":
        shift = plan.stagger * (1 if rail == 0 else -1)
        return add(joint.point, (sides[index][rail] * HALF, after.normal), (shift * HALF, after.direction)), CUT_END
    point = add(joint.point, (sides[index - 1][rail] * HALF, before.normal),
                (sides[index][rail] * HALF, after.normal))
    return point, CORNER_END if joint.kind == "bend" else CUT_END


def lengthen(run, start, end):
    """End extensions of a rail piece between two cuts that make it meet the minimum area, kept
    within the fat wire and its vias, which the router has cleared."""
    axis = 0 if run.direction[0] else 1
    along = run.direction[axis]
    low, high = sorted((start[axis] * along, end[axis] * along))
    short = -(-AREA // WIDTH) - (high - low + 2 * CUT_END)
    if short <= 0:
        return CUT_END, CUT_END
    first, last = sorted((run.start[axis] * along, run.end[axis] * along))
    room_low, room_high = low - CUT_END - (first - PAD_REACH), (last + PAD_REACH) - high - CUT_END
    grow_low = min(room_low, max(short - short // 2, short - room_high))
    grow_high = min(room_high, short - grow_low)
    grows = {low: grow_low, high: grow_high}
    return CUT_END + grows[start[axis] * along], CUT_END + grows[end[axis] * along]


def build(runs, joints, plan):
    """Both rails under a plan, and where each meets the first and the last joint."""
    sides = sides_of(joints, plan)
    rails = [Rail(), Rail()]
    points = {(index, rail): corner(runs, joints, sides, plan, index, rail)
              for index in range(len(joints)) for rail in (0, 1)}
    for index, run in enumerate(runs):
        for rail in (0, 1):
            (start, start_end), (end, end_end) = points[(index, rail)], points[(index + 1, rail)]
            between_cuts = start_end == end_end == CUT_END
            if between_cuts:
                start_end, end_end = lengthen(run, start, end)
            if start != end:
                rails[rail].wires.append((run.layer, (*start, start_end), (*end, end_end)))
            elif between_cuts:
                # A piece between two cuts at one point is written as a patch along its run
                low = add(start, (-start_end, run.direction))
                high = add(start, (end_end, run.direction))
                half = (WIDTH // 2 * abs(run.direction[1]), WIDTH // 2 * abs(run.direction[0]))
                rails[rail].pads.append((run.layer, (min(low[0], high[0]) - half[0], min(low[1], high[1]) - half[1],
                                                     max(low[0], high[0]) + half[0], max(low[1], high[1]) + half[1])))
    landing_cuts = {}
    for index, joint in enumerate(joints):
        metals = [int(layer[5:]) for layer in joint.layers]
        if joint.kind == "bend" or len(metals) < 2:
            continue
        low, high = min(metals), max(metals)
        for rail in (0, 1):
            at = points[(index, rail)][0]
            landing = at
            if index == plan.crossed:
                run = runs[0] if index == 0 else runs[-1]
                landing = add(at, (-2 * sides[0 if index == 0 else -1][rail] * HALF, run.normal))
                rails[rail].pads.append((f"Metal{low + 1}", crossing_pad(f"Metal{low + 1}", joint, run, at, landing)))
            landing_cuts[(index, rail)] = landing
            rails[rail].cuts += [(cut, landing if cut == low else at) for cut in range(low, high)]
            for metal in range(low + 1, high):
                layer = f"Metal{metal}"
                if index == plan.crossed and metal == low + 1:
                    continue
                if ALONG[layer] == "X":
                    box = (joint.point[0] - PAD_REACH, at[1] - WIDTH // 2, joint.point[0] + PAD_REACH, at[1] + WIDTH // 2)
                else:
                    box = (at[0] - WIDTH // 2, joint.point[1] - PAD_REACH, at[0] + WIDTH // 2, joint.point[1] + PAD_REACH)
                rails[rail].pads.append((layer, box))
    for rail in rails:
        at_cuts = {(f"Metal{metal}", point) for cut, point in rail.cuts for metal in (cut, cut + 1)}
        rail.wires = [(layer, (*one[:2], max(one[2], CUT_END) if (layer, one[:2]) in at_cuts else one[2]),
                       (*two[:2], max(two[2], CUT_END) if (layer, two[:2]) in at_cuts else two[2]))
                      for layer, one, two in rail.wires]
    last = len(joints) - 1
    return (rails, [landing_cuts.get((0, rail), points[(0, rail)][0]) for rail in (0, 1)],
            [landing_cuts.get((last, rail), points[(last, rail)][0]) for rail in (0, 1)])


def crossing_pad(layer, joint, run, at, landing):
    """The pad on the lowest metal between stacked cuts that carries a rail across the fat via, from
    its upper cut to its landing cut on the other side. It is widened away from the centre to meet
    the minimum area, within the fat via's metal."""
    axis = 0 if run.direction[0] else 1
    outward = sign(at[axis] - joint.point[axis])
    reach = PAD_REACH if (ALONG[layer] == "X") == (axis == 0) else PAD_ACROSS
    along = sorted((joint.point[axis] + outward * (HALF - WIDTH // 2), joint.point[axis] + outward * reach))
    across = sorted((at[1 - axis], landing[1 - axis]))
    across = (across[0] - CUT_END, across[1] + CUT_END)
    return (along[0], across[0], along[1], across[1]) if axis == 0 else (across[0], along[0], across[1], along[1])


# SPLIT

@dataclass
class Outcome:
    pair: tuple  # true net, complement net
    rails: list
    turns: int
    kept: int
    bends: int
    pins: list  # BlockPin of each rail, when a block pin ends the route
    crossed: str = ""  # the cell pin whose via stack crosses the rails
    staggered: bool = False  # cuts of a via between runs of one direction taken in the other order


def split_route(route, terminals, block_pins):
    links = graph(route)
    if not links:
        raise SplitError(f"net {route.name} has no wire")
    branches(route, links)
    ends = sorted(node for node, others in links.items() if len(others) == 1)
    named = {}
    for node in ends:
        layer, point = node[0], node[1:]
        hits = [terminal for terminal in route.terminals
                if terminal[0] == "PIN" and terminal[1] in block_pins and block_pins[terminal[1]].layer == layer
                and inside(point, block_pins[terminal[1]].box)
                or terminal in terminals and layer == "Metal2"
                and any(inside(point, box) for box in terminals[terminal].fat)]
        if len(hits) != 1:
            raise SplitError(f"net {route.name}: the route ends at {um(point)} on {layer} on "
                             f"{'no pin' if not hits else 'more than one pin'} of the pair")
        named[node] = hits[0]
    if sorted(named.values()) != sorted(route.terminals):
        raise SplitError(f"net {route.name}: the route reaches {sorted(named.values())}, "
                         f"not {sorted(route.terminals)}")
    cells = [node for node in ends if named[node][0] != "PIN"]
    if not cells:
        raise SplitError(f"net {route.name} reaches no cell pin, so its rails can't be named")
    cells.sort(key=lambda node: named[node][1] != fatview.OUTPUT)
    first = cells[0]
    last = next(node for node in ends if node != first)
    path = walk(route, links, first)
    runs, joints = runs_of(route, path)
    if not runs:
        raise SplitError(f"net {route.name} has no wire between its pins")
    start_landing = terminals[named[first]]
    end_landing = terminals.get(named[last])
    turns = [index for index, joint in enumerate(joints) if joint.kind == "turn"]
    bends = sum(joint.kind == "bend" for joint in joints)
    plans = [Plan(start, end, frozenset(kept)) for kept in [()] + [(index,) for index in reversed(turns)]
             for start, end in itertools.product((1, -1, 0), repeat=2)]

    # Crossings in a via stack at a cell pin
    stacks = [index for index, landing in ((0, start_landing), (len(joints) - 1, end_landing))
              if landing and len(joints[index].layers) > 2]
    plans += [Plan(start, end, frozenset(), index) for index in stacks
              for start, end in itertools.product((1, -1), repeat=2)]
    # The other stagger, for a via close behind a turn, where the first puts one rail's cut against
    # the other rail's corner
    if any(joint.kind == "straight" for joint in joints):
        plans += [dataclasses.replace(plan, stagger=-1) for plan in plans]
    best, problems = None, []
    for plan in plans:
        rails, first_cuts, last_cuts = build(runs, joints, plan)
        nets = [strap_net(start_landing, cut) for cut in first_cuts]
        if None in nets or nets[0] == nets[1]:
            problems.append(f"at {start_landing.instance} {start_landing.pin} the cuts at "
                            f"{', '.join(um(cut) for cut in first_cuts)} do not land one on each strap")
            continue
        if end_landing:
            other = [strap_net(end_landing, cut) for cut in last_cuts]
            if other != nets:
                problems.append(f"at {end_landing.instance} {end_landing.pin} the cuts at "
                                f"{', '.join(um(cut) for cut in last_cuts)} land on "
                                f"{' and '.join(str(net) for net in other)}, not {' and '.join(nets)}")
                continue
        for rail, net in zip(rails, nets):
            rail.net = net
        # A crossing is taken only where no other plan lands, so that a route that lands without one keeps
        # the rails its pair balance was measured on
        score = (plan.stagger != 1, plan.crossed is not None, len(plan.kept), abs(rails[0].length - rails[1].length),
                 abs(plan.start) + abs(plan.end), -plan.start, -plan.end, plan.crossed or 0)
        if best is not None and score >= best[0]:
            continue
        try:
            check(route.name, rails)
        except SplitError as error:
            problems.append(str(error))
            continue
        best = (score, plan, rails)
    if best is None:
        raise SplitError(f"net {route.name} can't be split: {problems[0]}")
    _, plan, rails = best
    pair = (start_landing.true_net, start_landing.complement_net)
    rails.sort(key=lambda rail: rail.net != pair[0])
    pins = []
    for terminal in route.terminals:
        if terminal[0] != "PIN":
            continue
        fat_pin = block_pins[terminal[1]]
        for rail in rails:
            end = rail.wires[-1][2] if named[last] == terminal else rail.wires[0][1]
            x0, _, x1, _ = fat_pin.box
            if not (fat_pin.box[1] <= end[1] - WIDTH // 2 and end[1] + WIDTH // 2 <= fat_pin.box[3]):
                raise SplitError(f"net {route.name}: the rails reach the block pin {fat_pin.name} across it")
            box = (x0, end[1] - WIDTH // 2, x1, end[1] + WIDTH // 2)
            pins.append(BlockPin(rail.net, rail.net, fat_pin.direction, fat_pin.layer, box))
            rail.pin = (fat_pin.layer, box)
    crossed = ""
    if plan.crossed is not None:
        landing = start_landing if plan.crossed == 0 else end_landing
        crossed = f"{landing.instance} {landing.pin}"
    return Outcome(pair, rails, len(turns), len(plan.kept), bends, pins, crossed, plan.stagger != 1)


# CHECK

def rail_via(cut):
    return f"Via{cut}_rail"


def rail_via_text(cut):
    """A via of its own for the split: its metal is no wider than a rail on either side, so that it
    leaves no step on the rails, pads and straps, which give the cut its end enclosure."""
    half = WIDTH // 2
    return (f"    - {rail_via(cut)} + RECT Metal{cut} ( -{half} -{half} ) ( {half} {half} ) "
            f"+ RECT Via{cut} ( -{CUT_HALF} -{CUT_HALF} ) ( {CUT_HALF} {CUT_HALF} ) "
            f"+ RECT Metal{cut + 1} ( -{half} -{half} ) ( {half} {half} ) ;")


def shapes(rail):
    regions = {}

    def put(layer, box):
        regions.setdefault(layer, db.Region()).insert(db.Box(*box))

    for layer, one, two in rail.wires:
        (x0, y0, e0), (x1, y1, e1) = one, two
        if y0 == y1:
            left, right = (x0 - e0, x1 + e1) if x0 <= x1 else (x1 - e1, x0 + e0)
            put(layer, (left, y0 - WIDTH // 2, right, y0 + WIDTH // 2))
        else:
            low, high = (y0 - e0, y1 + e1) if y0 <= y1 else (y1 - e1, y0 + e0)
            put(layer, (x0 - WIDTH // 2, low, x0 + WIDTH // 2, high))
    for layer, box in rail.pads:
        put(layer, box)
    for cut, (x, y) in rail.cuts:
        put(f"Via{cut}", (x - CUT_HALF, y - CUT_HALF, x + CUT_HALF, y + CUT_HALF))
        for metal in (cut, cut + 1):
            put(f"Metal{metal}", (x - WIDTH // 2, y - WIDTH // 2, x + WIDTH // 2, y + WIDTH // 2))
    return regions


def check(name, rails):
    """Rules of the rails among themselves: the router saw only the fat wire around them."""
    regions = [shapes(rail) for rail in rails]
    for layer in sorted(set(regions[0]) | set(regions[1])):
        one, two = (regions[index].get(layer, db.Region()).merged() for index in (0, 1))
        space = CUT_SPACE if layer.startswith("Via") else SPACE
        apart = one.separation_check(two, space)
        if not apart.is_empty():
            edge = next(iter(apart.each())).first
            raise SplitError(f"net {name}: the rails come within {space / UNITS:g} um on {layer} "
                             f"near {um((edge.p1.x, edge.p1.y))}")
        if one.overlapping(two).count() or two.overlapping(one).count():
            raise SplitError(f"net {name}: the rails touch on {layer}")
        if not layer.startswith("Metal") or layer == "Metal2":
            continue
        for rail, region in zip(rails, (one, two)):
            for cut, (x, y) in rail.cuts:
                if layer not in (f"Metal{cut}", f"Metal{cut + 1}"):
                    continue
                ends = [db.Box(x - CUT_END, y - CUT_HALF - 5, x + CUT_END, y + CUT_HALF + 5),
                        db.Box(x - CUT_HALF - 5, y - CUT_END, x + CUT_HALF + 5, y + CUT_END)]
                if all(not (db.Region(box) - region).is_empty() for box in ends):
                    raise SplitError(f"net {name}: rail {rail.net} does not run 0.05 um past its Via{cut} "
                                     f"at {um((x, y))} on {layer}")
            for problem in (region.space_check(SPACE), region.width_check(WIDTH)):
                if not problem.is_empty():
                    edge = next(iter(problem.each())).first
                    raise SplitError(f"net {name}: rail {rail.net} breaks a width or space rule on {layer} "
                                     f"near {um((edge.p1.x, edge.p1.y))}")
            for polygon in region.each():
                if polygon.area() < AREA and not (rail.pin and rail.pin[0] == layer):
                    box = polygon.bbox()
                    raise SplitError(f"net {name}: a piece of rail {rail.net} on {layer} at "
                                     f"{um((box.left, box.bottom))} is under the minimum area")


# WRITING

def wiring(rail):
    lines = []
    for layer, one, two in rail.wires:
        lines.append(f"{layer} ( {one[0]} {one[1]} {one[2]} ) ( {two[0]} {two[1]} {two[2]} )")
    for layer, box in rail.pads:
        x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        lines.append(f"{layer} ( {x} {y} ) RECT ( {box[0] - x} {box[1] - y} {box[2] - x} {box[3] - y} )")
    for cut, point in rail.cuts:
        lines.append(f"Metal{cut} ( {point[0]} {point[1]} ) {rail_via(cut)}")
    return "\n      + ROUTED " + "\n      NEW ".join(lines)


def net_text(name, terminals, rail):
    joined = " ".join(f"( {instance} {pin} )" for instance, pin in terminals)
    return f"    - {name} {joined} + USE SIGNAL{wiring(rail)} ;"


def pin_text(pin):
    x, y = (pin.box[0] + pin.box[2]) // 2, (pin.box[1] + pin.box[3]) // 2
    return (f"    - {pin.name} + NET {pin.net} + DIRECTION {pin.direction} + USE SIGNAL\n"
            f"      + PORT\n        + LAYER {pin.layer} ( {pin.box[0] - x} {pin.box[1] - y} ) "
            f"( {pin.box[2] - x} {pin.box[3] - y} )\n        + FIXED ( {x} {y} ) N ;")


def replace_section(text, name, kept, added):
    match = section(text, name)
    body = "\n".join(kept + added)
    return text[:match.start()] + f"{name} {len(kept) + len(added)} ;\n{body}\nEND {name}" + text[match.end():]


def split(def_text, netlist_text, lef_text):
    """The DEF of the real nets, and an Outcome for each pair."""
    netlist = fatview.read_netlist(netlist_text)
    found = fatview.pairs(netlist)
    placements, block_pins = read_def(def_text)
    terminals = landings(netlist, lef_text, placements)
    pair_of = {pair.true: pair for pair in found}
    nets, outcomes, fat_names = [], [], set()
    for entry in section(def_text, "NETS")[2].split(";"):
        if not entry.strip():
            continue
        name = entry.split()[1] if len(entry.split()) > 1 else ""
        if name not in pair_of:
            nets.append(entry.strip("\n").rstrip() + " ;")
            continue
        route = read_route(" ".join(entry.split()))
        fat_names.add(name)
        outcome = split_route(route, terminals, block_pins)
        outcomes.append(outcome)
        for rail in outcome.rails:
            ends = []
            for instance, pin in route.terminals:
                if instance == "PIN":
                    ends.append(("PIN", rail.net))
                else:
                    landing = terminals[(instance, pin)]
                    ends.append((instance, pin if rail.net == landing.true_net else pin + fatview.COMPLEMENT))
            nets.append(net_text(rail.net, ends, rail))
    missing = sorted(set(pair_of) - fat_names)
    if missing:
        raise SplitError(f"the routed DEF has no net {', '.join(missing)}")
    out = replace_section(def_text, "NETS", [], nets)
    pins = [entry.strip("\n").rstrip() + " ;" for entry in section(def_text, "PINS")[2].split(";")
            if entry.strip() and entry.split()[1] not in pair_of]
    pins += [pin_text(pin) for outcome in outcomes for pin in outcome.pins]
    out = replace_section(out, "PINS", pins, [])
    added = [rail_via_text(cut) for cut in (2, 3, 4)]
    if section(out, "VIAS"):
        vias = [entry.strip("\n").rstrip() + " ;" for entry in section(out, "VIAS")[2].split(";") if entry.strip()]
        out = replace_section(out, "VIAS", vias, added)
    else:
        out = re.sub(r"^(COMPONENTS \d+ ;)", lambda match: f"VIAS 3 ;\n" + "\n".join(added) + f"\nEND VIAS\n{match[1]}",
                     out, count=1, flags=re.M)
    rules = re.search(r"^NONDEFAULTRULES \d+ ;.*?^END NONDEFAULTRULES\s*\n", out, re.M | re.S)
    if rules:
        out = out[:rules.start()] + out[rules.end():]
    return out, outcomes


# COMMAND

def report(outcomes):
    lines = ["pair rails (true / complement), um: length true, complement, difference; "
             "turns swapped of turns; bends on one layer; the pin whose via stack crosses the rails, if any; "
             "cuts staggered the other way, if so"]
    for outcome in sorted(outcomes, key=lambda outcome: outcome.pair):
        true, complement = outcome.rails
        lines.append(f"{outcome.pair[0]} / {outcome.pair[1]}: {true.length / UNITS:.2f}, "
                     f"{complement.length / UNITS:.2f}, {(true.length - complement.length) / UNITS:+.2f}; "
                     f"{outcome.turns - outcome.kept} of {outcome.turns}; {outcome.bends}"
                     + (f"; crossed in the via stack at {outcome.crossed}" if outcome.crossed else "")
                     + ("; cuts staggered the other way" if outcome.staggered else ""))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fat_def")
    parser.add_argument("out")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--lef", required=True, help="the cells' own LEF")
    args = parser.parse_args(argv)
    try:
        texts = [Path(path).read_text() for path in (args.fat_def, args.netlist, args.lef)]
        out, outcomes = split(*texts)
    except (SplitError, fatview.ViewError, OSError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(out)
    print(report(outcomes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
