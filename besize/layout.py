import importlib.util
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import template as T
from .devices import DeviceSpec, generate
from .netlist import read

DBU = 0.001
TEXT_DATATYPES = (25,)
DRAWN_CHECK = (T.ACTIV, T.GATPOLY, T.METAL1)
KINDS = ("cbspal", "static", "tap", "fill")
# The template covers every cell with ThickGateOx from side to side, so the generator's own is
# dropped: next to a side it would reach past it.
DROPPED = (T.THICKGATEOX,)


class LayoutError(ValueError):
    pass


class FitError(LayoutError):
    """The devices or wiring do not fit between the cell's sides."""


def um(value):
    return int(round(value / DBU))


def box(x0, y0, x1, y1):
    return db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


@dataclass
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self):
        return round((self.x0 + self.x1) / 2, 4)

    @property
    def cy(self):
        return round((self.y0 + self.y1) / 2, 4)

    def moved(self, dx, dy):
        return Rect(round(self.x0 + dx, 4), round(self.y0 + dy, 4), round(self.x1 + dx, 4), round(self.y1 + dy, 4))


@dataclass
class DeviceView:
    """Shapes of one generated device, in um, relative to its own origin."""
    layout: db.Layout
    cell: db.Cell
    activ: Rect
    strips: list  # Metal1 over source and drain, left to right
    gates: list  # Metal1 over the gate contacts, left to right


def read_device(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def rects(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return []
        region = db.Region(top.begin_shapes_rec(index)).merged()
        return [Rect(p.bbox().left * layout.dbu, p.bbox().bottom * layout.dbu,
                     p.bbox().right * layout.dbu, p.bbox().top * layout.dbu) for p in region.each()]

    activ = rects(T.ACTIV)
    if len(activ) != 1:
        raise LayoutError(f"{path}: expected one Activ region, found {len(activ)}")
    activ = activ[0]
    strips, gates = [], []
    for rect in rects(T.METAL1):
        (strips if activ.y0 <= rect.cy <= activ.y1 else gates).append(rect)
    strips.sort(key=lambda r: r.x0)
    gates.sort(key=lambda r: r.x0)
    return DeviceView(layout, top, activ, strips, gates)


@dataclass
class Placed:
    name: str
    spec: DeviceSpec
    activ: Rect
    strips: list
    gates: list
    nets: tuple  # nets of the strips, left to right

    @property
    def left(self):
        return self.strips[0]

    @property
    def right(self):
        return self.strips[-1]

    @property
    def gate(self):
        return self.gates[0]

    def strip(self, net):
        found = [s for s, n in zip(self.strips, self.nets) if n == net]
        if not found:
            raise LayoutError(f"{self.name} has no strip on {net}")
        return found


@dataclass
class CellLayout:
    name: str
    sites: int
    kind: str  # cbspal, static or tap
    schematic: object
    device_dir: Path
    placed: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise LayoutError(f"{self.name}: kind {self.kind!r} is none of {', '.join(KINDS)}")
        self.width = round(self.sites * T.SITE_WIDTH, 4)
        self.height = T.HEIGHT
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(self.name)
        self.net_shapes = {T.METAL1: {}, T.METAL2: {}}
        self.views = {}
        self.ties = []
        self._template()

    # TEMPLATE
    def layer(self, spec):
        return self.layout.layer(*spec)

    def shape(self, layer, rect_or_box, net=None):
        shape = rect_or_box if isinstance(rect_or_box, db.Box) else box(*rect_or_box)
        self.top.shapes(self.layer(layer)).insert(shape)
        if net is not None and layer in self.net_shapes:
            self.net_shapes[layer].setdefault(net, db.Region()).insert(shape)
        return shape

    def text(self, layer, name, x, y):
        self.top.shapes(self.layer(layer)).insert(db.Text(name, db.Trans(um(x), um(y))))

    def _template(self):
        width, height = self.width, T.HEIGHT
        self.shape(T.BOUNDARY, (0, 0, width, height))
        self.shape(T.METAL1, (0, -T.RAIL_HALF, width, T.RAIL_HALF), "VSS")
        self.shape(T.METAL1, (0, height - T.RAIL_HALF, width, height + T.RAIL_HALF), "VNW")
        self.text(T.METAL1_TEXT, "VSS", width / 2, 0)
        self.text(T.METAL1_TEXT, "VNW", width / 2, height)
        self.pins["VSS"] = (width / 2, 0)
        self.pins["VNW"] = (width / 2, height)
        self.shape(T.THICKGATEOX, (0, -T.TGO_END, width, height + T.TGO_END))
        if self.kind == "static":
            self.shape(T.NWELL, (0, T.NWELL_BOTTOM, width, height + T.NWELL_TOP))
            # A band over the whole pMOS row, so that the pSD of neighbouring cells merges with no notch
            self.shape(T.PSD, (0, T.PSD_BOTTOM, width, T.PSD_TOP))
        else:
            # Only the top of the band. It joins the wells of static cells to the taps' ties, and in
            # a CBSPAL row it closes the gap between the wells of two taps one site apart across
            # the VNW edge (NW.b).
            self.shape(T.NWELL, (0, height - T.NWELL_TOP, width, height + T.NWELL_TOP))
        if self.kind in ("static", "cbspal", "fill"):
            # The cell holds no tie. These labels name the well and the substrate, which the taps join.
            self.text(T.NWELL_TEXT, "VNW", width / 2, height - 0.1)
        if self.kind in ("static", "cbspal"):
            self.text(T.SUBSTRATE_TEXT, "VSS", width / 2, 0.1)
        if self.kind == "cbspal":
            for net, index in T.TRACKS.items():
                y = T.level(index)
                # Edge to edge, so that abutted cells of one stage join their tracks
                self.shape(T.METAL2, (0, y - T.TRACK_WIDTH / 2, width, y + T.TRACK_WIDTH / 2), net)
                self.text(T.METAL2_TEXT, net, width / 2, y)
                self.pins[net] = (width / 2, y)

    # DEVICES
    def place(self, name, x, strips, gate=None, top=None):
        """Place device `name` with its Activ's left edge at x, strips naming the nets left to right.
        An nMOS Activ ends at NMOS_TOP and a pMOS Activ starts at PMOS_BOTTOM, or ends at `top`."""
        device = self.schematic.device(name)
        if len(strips) != device.ng + 1:
            raise LayoutError(f"{self.name}: {name} has {device.ng + 1} strips, the recipe names {len(strips)}")
        pair = {device.drain, device.source}
        if set(strips) != pair or any(a == b for a, b in zip(strips, strips[1:])) and len(pair) > 1:
            raise LayoutError(f"{self.name}: strips {strips} of {name} are not its drain and source {sorted(pair)}")
        gate = gate or ("top" if device.kind == "nmos" else "bottom")
        spec = DeviceSpec(device.kind, device.finger_w, device.ng, gate)
        return self._put([name], spec, x, strips, [device.gate] * device.ng, top)

    def fingers(self, name, outer, inner, mirrored=False):
        """Strip nets of device `name` from its left side: `outer`, `inner`, `outer` and so on, one
        more than its fingers. A `mirrored` device, one that sits on the cell's axis, takes an even
        count, so that both its sides end on `outer`."""
        count = self.schematic.device(name).ng
        if mirrored and count % 2:
            raise LayoutError(f"{self.name}: {name} has {count} fingers, and only an even count is its own mirror image")
        return tuple(outer if index % 2 == 0 else inner for index in range(count + 1))

    def length(self, name, gate=None):
        """Activ length of device `name` as `place` draws it."""
        device = self.schematic.device(name)
        gate = gate or ("top" if device.kind == "nmos" else "bottom")
        view = self._view(DeviceSpec(device.kind, device.finger_w, device.ng, gate))
        return round(view.activ.x1 - view.activ.x0, 4)

    def chain_length(self, names, gate="top"):
        """Activ length of the chain of `names` as `chain` draws it."""
        device = self.schematic.device(names[0])
        view = self._view(DeviceSpec(device.kind, device.w, len(names), gate, split=len(names) > 1))
        return round(view.activ.x1 - view.activ.x0, 4)

    def chain(self, names, x, strips, gate="top"):
        """Place single-finger devices in series on one Activ, sharing each diffusion between neighbours."""
        devices = [self.schematic.device(name) for name in names]
        if len(strips) != len(names) + 1:
            raise LayoutError(f"{self.name}: a chain of {len(names)} devices has {len(names) + 1} strips, the recipe names {len(strips)}")
        for device, left, right in zip(devices, strips, strips[1:]):
            if device.ng != 1:
                raise LayoutError(f"{self.name}: {device.name} has {device.ng} fingers, a chain takes one each")
            if {device.drain, device.source} != {left, right}:
                raise LayoutError(f"{self.name}: {device.name} does not join {left} and {right}")
        if len({(d.kind, d.w) for d in devices}) != 1:
            raise LayoutError(f"{self.name}: devices of a chain differ in kind or width: {', '.join(names)}")
        spec = DeviceSpec(devices[0].kind, devices[0].w, len(devices), gate, split=len(devices) > 1)
        return self._put(names, spec, x, strips, [d.gate for d in devices])

    def _put(self, names, spec, x, strips, gate_nets, top=None):
        for index, name in enumerate(names):
            if name in self.placed or name in names[:index]:
                raise LayoutError(f"{self.name}: {name} is placed twice")
        view = self._view(spec)
        y = T.NMOS_TOP - view.activ.y1 + view.activ.y0 if spec.kind == "nmos" else T.PMOS_BOTTOM
        if top is not None:
            if top - (view.activ.y1 - view.activ.y0) < y - 1e-6:
                raise LayoutError(f"{self.name}: {'/'.join(names)} ending at {top} um starts below {y} um")
            y = round(top - view.activ.y1 + view.activ.y0, 4)
        dx = round(x - view.activ.x0, 4)
        dy = round(y - view.activ.y0, 4)
        placed = Placed("/".join(names), spec, view.activ.moved(dx, dy), [s.moved(dx, dy) for s in view.strips],
                        [g.moved(dx, dy) for g in view.gates], tuple(strips))
        if len(placed.gates) not in (1, len(gate_nets)):
            raise LayoutError(f"{self.name}: {placed.name} has {len(placed.gates)} gate contacts for {len(gate_nets)} gates")
        self._check_place(placed, view, dx, dy)
        trans = db.Trans(um(dx), um(dy))
        for index in view.layout.layer_indexes():
            info = view.layout.get_info(index)
            if info.datatype in TEXT_DATATYPES or (info.layer, info.datatype) in DROPPED:
                continue
            target = self.layout.layer(info.layer, info.datatype)
            for shape in view.cell.begin_shapes_rec(index):
                self.top.shapes(target).insert(shape.shape().polygon.transformed(shape.trans()).transformed(trans))
        metal1 = self.net_shapes[T.METAL1]
        for rect, net in zip(placed.strips, strips):
            metal1.setdefault(net, db.Region()).insert(box(rect.x0, rect.y0, rect.x1, rect.y1))
        for rect, net in zip(placed.gates, gate_nets):
            metal1.setdefault(net, db.Region()).insert(box(rect.x0, rect.y0, rect.x1, rect.y1))
        for name in names:
            self.placed[name] = placed
        return placed

    def _view(self, spec):
        if spec not in self.views:
            path = generate([spec], self.device_dir)[spec]
            self.views[spec] = read_device(path)
        return self.views[spec]

    def _check_place(self, placed, view, dx, dy):
        inside = box(0, 0, self.width, T.HEIGHT)
        for layer in DRAWN_CHECK:
            index = view.layout.find_layer(*layer)
            if index is None:
                continue
            extent = db.Region(view.cell.begin_shapes_rec(index)).bbox().moved(um(dx), um(dy))
            if not inside.contains(extent.p1) or not inside.contains(extent.p2):
                raise FitError(f"{self.name}: {placed.name} lies outside the cell")
        gap = T.ACTIV_SPACE - 1e-6  # exactly Act.b apart passes, whatever the rounding of the sum
        for other in {id(p): p for p in self.placed.values()}.values():
            if (placed.activ.x0 < other.activ.x1 + gap and other.activ.x0 < placed.activ.x1 + gap
                    and placed.activ.y0 < other.activ.y1 + gap and other.activ.y0 < placed.activ.y1 + gap):
                raise LayoutError(f"{self.name}: {placed.name} overlaps {other.name}")

    # LATCH ISLAND
    def tie(self, net, x, y):
        """NWell tie of one contact centred on (x, y), with Metal1 of the least area (M1.d)."""
        half = T.ISLAND_TIE_HALF
        self.shape(T.ACTIV, (x - half, y - half, x + half, y + half))
        self.shape(T.CONT, (x - T.CONT_HALF, y - T.CONT_HALF, x + T.CONT_HALF, y + T.CONT_HALF))
        self.rect(net, x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        self.ties.append(Rect(round(x - half, 4), round(y - half, 4), round(x + half, 4), round(y + half, 4)))

    def island(self, names):
        """One NWell over the latch devices `names` and the ties, NW.c1 and NW.e1 round them."""
        if self.kind != "cbspal":
            raise LayoutError(f"{self.name}: only a CBSPAL cell holds a latch island")
        if not self.ties:
            raise LayoutError(f"{self.name}: the latch island has no tie")
        parts = [self.placed[name].activ for name in names] + self.ties
        margin = T.WELL_ENCLOSURE
        region = Rect(min(p.x0 for p in parts) - margin, min(p.y0 for p in parts) - margin,
                      max(p.x1 for p in parts) + margin, max(p.y1 for p in parts) + margin)
        if region.x0 < T.ISLAND_SIDE - 1e-6 or region.x1 > self.width - T.ISLAND_SIDE + 1e-6:
            raise FitError(f"{self.name}: the latch island spans {region.x0:.3f} to {region.x1:.3f} um, "
                           f"closer than {T.ISLAND_SIDE} um to a side")
        if region.y1 > T.ISLAND_TOP + 1e-6 or region.y0 < T.NWELL_BOTTOM - 1e-6:
            raise LayoutError(f"{self.name}: the latch island spans {region.y0:.3f} to {region.y1:.3f} um in height, "
                              f"outside {T.NWELL_BOTTOM} to {T.ISLAND_TOP} um")
        self.shape(T.NWELL, (region.x0, region.y0, region.x1, region.y1))
        return region

    # WIRING
    def rect(self, net, x0, y0, x1, y1, layer=T.METAL1):
        return self.shape(layer, (T.snap(x0), T.snap(y0), T.snap(x1), T.snap(y1)), net)

    def wire(self, net, *points, width=0.2):
        """Metal1 path through Manhattan points, square ends."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"{self.name}: wire of {net} is not Manhattan at {(x0, y0)} {(x1, y1)}")
            self.rect(net, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via1(self, net, x, y, along="x"):
        """Via1 with its Metal1 landing, the endcap along x or y."""
        half = T.VIA1_SIZE / 2
        wide, narrow = half + T.VIA1_ENCLOSURE, half + T.VIA1_SIDE
        dx, dy = (wide, narrow) if along == "x" else (narrow, wide)
        self.shape(T.VIA1, (x - half, y - half, x + half, y + half))
        self.rect(net, x - dx, y - dy, x + dx, y + dy)

    def strap(self, net, row, *xs, along="x"):
        """Horizontal Metal2 on level `row` with a Via1 down to Metal1 at each x."""
        if self.kind == "cbspal" and row in T.TRACKS.values():
            raise LayoutError(f"{self.name}: Metal2 of {net} on level {row} would short a clock track")
        if self.kind == "cbspal" and row in T.QUIET:
            raise LayoutError(f"{self.name}: Metal2 of {net} on level {row} lies beside DIS")
        y = T.level(row)
        end = T.VIA1_SIZE / 2 + T.METAL2_ENDCAP
        self.rect(net, min(xs) - end, y - T.METAL2_WIDTH / 2, max(xs) + end, y + T.METAL2_WIDTH / 2, T.METAL2)
        for x in xs:
            self.via1(net, x, y, along)

    def track(self, net, x, along="x"):
        """Via1 from Metal1 up to the clock track of `net`."""
        if self.kind != "cbspal" or net not in T.TRACKS:
            raise LayoutError(f"{self.name}: no clock track {net}")
        self.via1(net, x, T.level(T.TRACKS[net]), along)

    def pin(self, net, column, row, along=None):
        """Signal pin: a Via1 landing on the 0.48 x 0.42 um grid, labelled.

        The landing is square, or narrow across `along` ("x" or "y") where a strip is near."""
        if net not in self.schematic.ports:
            raise LayoutError(f"{self.name}: {net} is not a port")
        if self.kind == "cbspal" and row in T.TRACKS.values():
            raise LayoutError(f"{self.name}: pin {net} on level {row} lies under a clock track")
        x, y = T.pin_x(column), T.level(row)
        if not 0 < x < self.width or not 0 < y < T.HEIGHT:
            raise FitError(f"{self.name}: pin {net} lies outside the cell")
        land = T.VIA1_LANDING
        narrow = T.VIA1_SIZE / 2 + T.VIA1_SIDE
        dx, dy = {None: (land, land), "x": (land, narrow), "y": (narrow, land)}[along]
        self.rect(net, x - dx, y - dy, x + dx, y + dy)
        self.text(T.METAL1_TEXT, net, x, y)
        self.pins[net] = (x, y)
        return x, y

    # OUTPUT
    def check(self):
        self.check_sides()
        if self.kind == "cbspal":
            self.check_quiet()
        for layer, metal in ((T.METAL1, "Metal1"), (T.METAL2, "Metal2")):
            nets = sorted(self.net_shapes[layer])
            merged = {net: self.net_shapes[layer][net].merged() for net in nets}
            for i, first in enumerate(nets):
                for second in nets[i + 1:]:
                    if not merged[first].interacting(merged[second]).is_empty():
                        raise LayoutError(f"{self.name}: {metal} of {first} touches {second}")
        missing = sorted(set(self.schematic.devices) - set(self.placed))
        if missing:
            raise LayoutError(f"{self.name}: devices not placed: {', '.join(missing)}")
        missing = sorted(set(self.schematic.ports) - set(self.pins))
        if missing:
            raise LayoutError(f"{self.name}: ports without a pin: {', '.join(missing)}")

    def check_quiet(self):
        """No Metal2 but the DIS track itself on the levels beside it."""
        low = T.level(min(T.QUIET)) - T.METAL2_WIDTH / 2
        high = T.level(max(T.QUIET)) + T.METAL2_WIDTH / 2
        band = db.Region(box(0, low, self.width, high))
        for net, shapes in sorted(self.net_shapes[T.METAL2].items()):
            found = shapes.merged() & band
            if net == "DIS":
                found -= db.Region(box(0, T.level(T.TRACKS["DIS"]) - T.TRACK_WIDTH / 2,
                                       self.width, T.level(T.TRACKS["DIS"]) + T.TRACK_WIDTH / 2))
            if not found.is_empty():
                extent = found.bbox()
                raise LayoutError(f"{self.name}: Metal2 of {net} at {extent.bottom * DBU:.3f} to "
                                  f"{extent.top * DBU:.3f} um lies on a level beside DIS")

    def check_sides(self):
        """No shape past a side; the rails, ThickGateOx and the VNW well run exactly to both."""
        inside = db.Box(0, um(-10 * T.HEIGHT), um(self.width), um(11 * T.HEIGHT))
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype in TEXT_DATATYPES or (info.layer, info.datatype) == T.BOUNDARY:
                continue
            extent = db.Region(self.top.shapes(index)).bbox()
            if extent.empty():
                continue
            if not inside.contains(extent.p1) or not inside.contains(extent.p2):
                raise FitError(f"{self.name}: layer {info.layer}/{info.datatype} reaches "
                               f"{extent.left * DBU:.3f} to {extent.right * DBU:.3f} um, past a side of 0 to {self.width} um")
        for layer, name in ((T.THICKGATEOX, "ThickGateOx"), (T.METAL1, "the rails"), (T.NWELL, "the VNW well")):
            extent = db.Region(self.top.shapes(self.layer(layer))).bbox()
            if extent.empty() or extent.left != 0 or extent.right != um(self.width):
                raise LayoutError(f"{self.name}: {name} does not run from side to side")

    def write(self, path):
        self.check()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype == 0:
                region = db.Region(self.top.shapes(index)).merged()
                self.top.shapes(index).clear()
                self.top.shapes(index).insert(region)
        self._pin_shapes()
        temp = path.with_name(f".{os.getpid()}.{path.name}")
        self.layout.write(str(temp))
        temp.replace(path)
        return path

    def _pin_shapes(self):
        for net, (x, y) in self.pins.items():
            layer, pin_layer = (T.METAL2, T.METAL2_PIN) if net in T.TRACKS and self.kind == "cbspal" else (T.METAL1, T.METAL1_PIN)
            point = db.Point(um(x), um(y))
            for polygon in db.Region(self.top.shapes(self.layer(layer))).each():
                if polygon.inside(point):
                    self.top.shapes(self.layer(pin_layer)).insert(polygon)


def load_recipe(cell_dir):
    path = Path(cell_dir) / "layout.py"
    spec = importlib.util.spec_from_file_location(f"recipe_{Path(cell_dir).name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(cell, cells_dir="cells", device_dir="build/devices"):
    """A cell drawn by its recipe and checked. A recipe gives its site count, or a range of counts
    of which the fewest that holds the drawing is taken."""
    cell_dir = Path(cells_dir) / cell
    if not cell_dir.is_dir():
        raise LayoutError(f"unknown cell {cell}")
    recipe = load_recipe(cell_dir)
    schematic = read(cell_dir / f"{cell}.spice", cell)
    counts = recipe.SITES if isinstance(recipe.SITES, range) else [recipe.SITES]
    missed = None
    for sites in counts:
        layout = CellLayout(cell, sites, recipe.KIND, schematic, Path(device_dir))
        try:
            recipe.draw(layout)
            layout.check()
        except FitError as error:
            missed = error
            continue
        return layout
    raise FitError(f"{cell}: fits in none of {counts[0]} to {counts[-1]} sites ({missed})")


def build(cell, cells_dir="cells", out_dir="build/gds", device_dir="build/devices"):
    return draw(cell, cells_dir, device_dir).write(Path(out_dir) / f"{cell}.gds")
