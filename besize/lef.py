from pathlib import Path

import klayout.db as db

from . import template as T
from .netlist import read
from .output import write_text

SITE = "cbspal_site"
POWER = {"VNW": "POWER", "VSS": "GROUND"}
CLOCKS = ("PC1", "PC3", "DIS")
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
LAYERS = {T.METAL1_TEXT: (T.METAL1, "Metal1"), T.METAL2_TEXT: (T.METAL2, "Metal2")}


class LefError(ValueError):
    pass


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rectangles(region, dbu):
    rects = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            rects.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(rects)


def pin_use(net):
    if net in POWER:
        return "INOUT", POWER[net]
    if net in CLOCKS:
        return "INPUT", "CLOCK"
    if net.startswith("Y"):
        return "OUTPUT", "SIGNAL"
    return "INPUT", "SIGNAL"


def macro(gds, schematic, kind):
    """LEF MACRO text of one cell: pins from its labels, every other metal as OBS."""
    if not Path(gds).is_file():
        raise LefError(f"missing layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(schematic.name)
    if top is None:
        raise LefError(f"{gds}: no cell {schematic.name}")
    dbu = layout.dbu
    boundary = layout.find_layer(*T.BOUNDARY)
    if boundary is None or top.shapes(boundary).is_empty():
        raise LefError(f"{gds}: no prBoundary")
    size = db.Region(top.shapes(boundary)).bbox()

    metal = {}
    for spec, name in LAYERS.values():
        index = layout.find_layer(*spec)
        metal[name] = db.Region(top.shapes(index)).merged() if index is not None else db.Region()

    index = layout.find_layer(*T.VIA1)
    via1 = db.Region(top.shapes(index)) if index is not None else db.Region()

    pins = {}
    for text_spec, (spec, name) in LAYERS.items():
        index = layout.find_layer(*text_spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            net = shape.text_string
            if net not in schematic.ports:
                raise LefError(f"{schematic.name}: label {net} is not a port")
            if net in pins:
                raise LefError(f"{schematic.name}: port {net} is labelled twice")
            point = shape.text_pos
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            under = metal[name].interacting(probe)
            if under.is_empty():
                raise LefError(f"{schematic.name}: label {net} is not on {name}")
            pins[net] = {name: under}
            # A signal pin whose Metal1 goes up through Via1 is given as the Metal2 it reaches. The
            # router then lands on the rail's own Metal2, and the Metal1 of the pin, which can
            # run under clock tracks and beside a pair's other pin, stays an obstruction.
            if name == "Metal1" and net not in POWER:
                above = metal["Metal2"].interacting(via1.interacting(under))
                if not above.is_empty():
                    pins[net] = {"Metal2": above}
    missing = [port for port in schematic.ports if port not in pins]
    if missing:
        raise LefError(f"{schematic.name}: ports without a label: {', '.join(missing)}")
    names = sorted(pins)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            for name in set(pins[first]) & set(pins[second]):
                if not (pins[first][name] & pins[second][name]).is_empty():
                    raise LefError(f"{schematic.name}: pins {first} and {second} share metal")

    width, height = size.width() * dbu, size.height() * dbu
    lines = [f"MACRO {schematic.name}",
             f"  CLASS {CLASSES.get(kind, 'CORE')} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {schematic.name} 0 0 ;",
             f"  SIZE {number(width)} BY {number(height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {SITE} ;"]
    for net in schematic.ports:
        direction, use = pin_use(net)
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for name, region in pins[net].items():
            lines.append(f"      LAYER {name} ;")
            lines += [f"        RECT {' '.join(number(v) for v in r)} ;" for r in rectangles(region, dbu)]
        lines += ["    END", f"  END {net}"]
    obstruction = []
    for name, region in metal.items():
        rest = region.dup()
        for layers in pins.values():
            if name in layers:
                rest -= layers[name]
        rects = rectangles(rest, dbu)
        if rects:
            obstruction += [f"    LAYER {name} ;"] + [f"      RECT {' '.join(number(v) for v in r)} ;" for r in rects]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {schematic.name}")
    return "\n".join(lines) + "\n"


def library(cells, gds_dir="build/gds", cells_dir="cells"):
    from .layout import load_recipe
    text = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {SITE}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {number(T.SITE_WIDTH)} BY {number(T.HEIGHT)} ;", f"END {SITE}", ""]
    for cell in sorted(cells):
        schematic = read(Path(cells_dir) / cell / f"{cell}.spice", cell)
        kind = load_recipe(Path(cells_dir) / cell).KIND
        text += [macro(Path(gds_dir) / f"{cell}.gds", schematic, kind)]
    text.append("END LIBRARY")
    return "\n".join(text) + "\n"


def write(cells, path="build/lef/cbspal_hv.lef", **dirs):
    return write_text(path, library(cells, **dirs))
