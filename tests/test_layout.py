import re
from pathlib import Path

import klayout.db as db
import pytest

from besize import template as T
from besize.layout import CellLayout, FitError, LayoutError, box, draw
from besize.netlist import Subckt, read


@pytest.fixture
def cell(cases, tmp_path):
    def make(sites=8, kind="cbspal", name="pair"):
        schematic = read(cases / "layout" / f"{name}.spice", name)
        return CellLayout(name, sites, kind, schematic, tmp_path / "devices")
    return make


@pytest.fixture
def bare(tmp_path):
    def make(kind="cbspal"):
        return CellLayout("bare", 8, kind, Subckt("bare", []), tmp_path / "devices")
    return make


def boxes(layout, layer):
    return [shape.box for shape in layout.top.shapes(layout.layer(layer)).each()]


def series(layout, x):
    return layout.chain(["XN1A", "XN1B"], x, ("Y", "N1", "F"))


def test_device_inside_the_cell(cell):
    layout = cell()
    placed = layout.place("XN1", 0.15, ("VSS", "Y"))
    assert placed.activ.x0 == pytest.approx(0.15)
    assert placed.activ.y1 == pytest.approx(T.NMOS_TOP)
    pmos = layout.place("XP", 2.0, ("VNW", "Y"))
    assert pmos.activ.y0 == pytest.approx(T.PMOS_BOTTOM)


@pytest.mark.parametrize("x", [-0.2, 3.0])
def test_device_outside_the_cell_is_refused(cell, x):
    with pytest.raises(LayoutError, match="outside"):
        cell(sites=7).place("XN1", x, ("VSS", "Y"))


def test_overlapping_devices_are_refused(cell):
    layout = cell()
    first = layout.place("XN1", 0.15, ("VSS", "Y"))
    with pytest.raises(LayoutError, match="overlaps XN1"):
        layout.place("XN2", first.activ.x1 + 0.20, ("Y", "VSS"))


def test_devices_at_the_activ_spacing_are_accepted(cell):
    layout = cell()
    first = layout.place("XN1", 0.15, ("VSS", "Y"))
    layout.place("XN2", first.activ.x1 + 0.21, ("Y", "VSS"))


def test_overlap_is_found_in_either_order(cell):
    layout = cell()
    layout.place("XN2", 1.5, ("Y", "VSS"))
    with pytest.raises(LayoutError, match="overlaps XN2"):
        layout.place("XN1", 0.6, ("VSS", "Y"))


def test_strips_must_be_drain_and_source(cell):
    with pytest.raises(LayoutError, match="drain and source"):
        cell().place("XN1", 0.15, ("A", "Y"))
    with pytest.raises(LayoutError, match="strips"):
        cell().place("XN1", 0.15, ("VSS", "Y", "VSS"))


def test_touching_nets_are_refused(cell):
    layout = cell()
    layout.rect("A", 1.0, 1.0, 1.3, 1.2)
    layout.rect("Y", 1.3, 1.0, 1.6, 1.2)
    with pytest.raises(LayoutError, match="Metal1 of A touches Y"):
        layout.check()


def test_separate_nets_pass_the_short_check(cell):
    layout = cell()
    for name, x in (("XN1", 0.15), ("XN2", 1.6)):
        layout.place(name, x, ("VSS", "Y"))
    layout.place("XP", 1.0, ("VNW", "Y"))
    for net, column in (("A", 1), ("B", 4), ("Y", 6)):
        layout.pin(net, column, 2)
    layout.check()


def test_pins(cell):
    layout = cell()
    assert layout.pin("A", 1, 3) == (pytest.approx(0.72), pytest.approx(1.26))
    with pytest.raises(LayoutError, match="clock track"):
        layout.pin("B", 2, T.TRACKS["DIS"])
    with pytest.raises(LayoutError, match="not a port"):
        layout.pin("F", 2, 3)
    with pytest.raises(LayoutError, match="outside"):
        layout.pin("Y", 8, 3)


def test_unplaced_device_and_missing_pin_fail(cell):
    layout = cell()
    layout.place("XN1", 0.15, ("VSS", "Y"))
    with pytest.raises(LayoutError, match="not placed: XN2, XP"):
        layout.check()


def test_unknown_kind_is_refused(cell):
    with pytest.raises(LayoutError, match="kind 'dynamic'"):
        cell(kind="dynamic")


def test_port_without_a_pin_fails(cell):
    layout = cell()
    for name, x in (("XN1", 0.15), ("XN2", 1.6)):
        layout.place(name, x, ("VSS", "Y"))
    layout.place("XP", 1.0, ("VNW", "Y"))
    layout.pin("A", 1, 2)
    with pytest.raises(LayoutError, match="without a pin: B, Y"):
        layout.check()


def test_chain(cell):
    layout = cell(name="network")
    chain = series(layout, 0.15)
    assert chain.activ.x0 == pytest.approx(0.15)
    assert chain.nets == ("Y", "N1", "F")
    assert len(chain.strips) == 3 and len(chain.gates) == 2
    for left, gate, right in zip(chain.strips, chain.gates, chain.strips[1:]):
        assert left.x1 < gate.cx < right.x0
    assert layout.placed["XN1A"] is chain and layout.placed["XN1B"] is chain


@pytest.mark.parametrize("names, strips, message", [
    (["XN1A", "XN1B"], ("Y", "F"), "has 3 strips, the recipe names 2"),
    (["XN1A", "XN1B"], ("Y", "F", "N1"), "XN1A does not join Y and F"),
    (["XM3"], ("F", "VSS"), "XM3 has 2 fingers"),
    (["XN1A", "XM6N1"], ("Y", "N1", "VSS"), "differ in kind or width"),
    (["XN3", "XM2"], ("F", "Y_N", "PC1"), "differ in kind or width"),
])
def test_bad_chain_is_refused(cell, names, strips, message):
    with pytest.raises(LayoutError, match=message):
        cell(name="network").chain(names, 0.15, strips)


def test_device_is_placed_once(cell):
    layout = cell(name="network")
    layout.place("XN3", 2.5, ("Y_N", "F"))
    series(layout, 0.15)
    with pytest.raises(LayoutError, match="XN1B is placed twice"):
        layout.place("XN1B", 2.5, ("N1", "F"))
    with pytest.raises(LayoutError, match="XN3 is placed twice"):
        layout.chain(["XN4", "XN3"], 0.15, ("Y_N", "F", "Y_N"))
    with pytest.raises(LayoutError, match="XN1A is placed twice"):
        series(layout, 0.15)


def test_device_named_twice_in_one_chain_is_refused(cell):
    with pytest.raises(LayoutError, match="XN3 is placed twice"):
        cell(name="network").chain(["XN3", "XN3"], 0.15, ("Y_N", "F", "Y_N"))


def test_overlap_with_a_chain_is_found_in_either_order(cell):
    layout = cell(name="network")
    single = layout.place("XN3", 0.15, ("Y_N", "F"))
    with pytest.raises(LayoutError, match="XN1A/XN1B overlaps XN3"):
        series(layout, single.activ.x1 + 0.20)

    layout = cell(name="network")
    chain = series(layout, 0.15)
    with pytest.raises(LayoutError, match="XN3 overlaps XN1A/XN1B"):
        layout.place("XN3", chain.activ.x1 + 0.20, ("Y_N", "F"))
    layout.place("XN3", chain.activ.x1 + 0.21, ("Y_N", "F"))


def test_strap(bare):
    layout = bare()
    layout.strap("A", 2, 0.6, 1.8)
    y = T.level(2)
    assert box(0.455, y - 0.1, 1.945, y + 0.1) in boxes(layout, T.METAL2)
    vias = sorted(boxes(layout, T.VIA1), key=lambda b: b.left)
    assert vias == [box(x - 0.095, y - 0.095, x + 0.095, y + 0.095) for x in (0.6, 1.8)]


@pytest.mark.parametrize("row", sorted(T.TRACKS.values()))
def test_strap_on_a_clock_track_is_refused(bare, row):
    with pytest.raises(LayoutError, match="would short a clock track"):
        bare().strap("A", row, 0.6, 1.8)
    bare(kind="static").strap("A", row, 0.6, 1.8)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_touching_straps_are_refused(bare, order):
    layout = bare()
    # B's via sits between A's, so only Metal2 touches
    xs = {"A": (0.6, 2.4), "B": (1.5,)}
    for net in order:
        layout.strap(net, 2, *xs[net])
    with pytest.raises(LayoutError, match="Metal2 of A touches B"):
        layout.check()


def test_separate_straps_pass(bare):
    layout = bare()
    layout.strap("A", 2, 0.6, 1.5)
    layout.strap("B", 2, 2.1, 3.0)
    layout.check()


BESIDE_TRACKS = sorted({level + step for level in T.TRACKS.values() for step in (-1, 1)}
                       - set(T.TRACKS.values()) - set(T.QUIET))


@pytest.mark.parametrize("row", BESIDE_TRACKS)
def test_strap_across_the_cell_beside_a_clock_track_passes(bare, row):
    layout = bare()
    layout.strap("A", row, 0.3, layout.width - 0.3)
    layout.check()


# LEVELS BESIDE DIS

def test_quiet_levels_are_those_beside_dis():
    assert sorted(T.QUIET) == [T.TRACKS["DIS"] - 1, T.TRACKS["DIS"] + 1]
    assert not set(T.QUIET) & set(T.TRACKS.values())


@pytest.mark.parametrize("row", T.QUIET)
def test_strap_beside_dis_is_refused(bare, row):
    with pytest.raises(LayoutError, match="beside DIS"):
        bare().strap("A", row, 0.6, 1.8)
    bare(kind="static").strap("A", row, 0.6, 1.8)


QUIET_LOW = T.level(min(T.QUIET)) - T.METAL2_WIDTH / 2
QUIET_HIGH = T.level(max(T.QUIET)) + T.METAL2_WIDTH / 2


@pytest.mark.parametrize("net", ["A", "PC3", "DIS"])
@pytest.mark.parametrize("y0, y1", [(QUIET_LOW - 0.3, QUIET_LOW + 0.005), (QUIET_HIGH - 0.005, QUIET_HIGH + 0.3)])
def test_metal2_just_into_the_levels_beside_dis_fails(bare, net, y0, y1):
    layout = bare()
    layout.rect(net, 1.0, y0, 1.3, y1, T.METAL2)
    with pytest.raises(LayoutError, match=f"Metal2 of {net} .* beside DIS"):
        layout.check_quiet()


@pytest.mark.parametrize("y0, y1", [(QUIET_LOW - 0.3, QUIET_LOW), (QUIET_HIGH, QUIET_HIGH + 0.3)])
def test_metal2_up_to_the_levels_beside_dis_passes(bare, y0, y1):
    layout = bare()
    layout.rect("A", 1.0, y0, 1.3, y1, T.METAL2)
    layout.check_quiet()


def test_dis_track_itself_passes_and_static_cells_are_not_judged(bare):
    bare().check_quiet()
    layout = bare(kind="static")
    layout.rect("A", 1.0, QUIET_LOW, 1.3, QUIET_HIGH, T.METAL2)
    layout.check()


# SIDES

SIDE_LAYERS = [T.ACTIV, T.PSD, T.METAL1, T.METAL2, T.NWELL, T.THICKGATEOX]


@pytest.mark.parametrize("layer", SIDE_LAYERS)
@pytest.mark.parametrize("side", ["left", "right"])
def test_shape_just_past_a_side_is_refused(bare, layer, side):
    layout = bare()
    x0, x1 = (-0.005, 0.3) if side == "left" else (layout.width - 0.3, layout.width + 0.005)
    layout.shape(layer, (x0, 3.0, x1, 3.3))
    with pytest.raises(LayoutError, match="past a side"):
        layout.check_sides()


@pytest.mark.parametrize("layer", SIDE_LAYERS)
def test_shape_exactly_at_both_sides_passes(bare, layer):
    layout = bare()
    layout.shape(layer, (0, 3.0, 0.3, 3.3))
    layout.shape(layer, (layout.width - 0.3, 3.0, layout.width, 3.3))
    layout.check_sides()


def test_shape_past_a_side_fails_the_whole_check(bare):
    layout = bare()
    layout.shape(T.PSD, (-0.2, -0.18, 0.5, 0.18))
    with pytest.raises(LayoutError, match="layer 14/0 reaches -0.200"):
        layout.check()


@pytest.mark.parametrize("kind", ["cbspal", "static", "tap", "fill"])
def test_template_reaches_both_sides(bare, kind):
    layout = bare(kind)
    layout.check_sides()
    for layer in (T.THICKGATEOX, T.NWELL):
        extent = db.Region(layout.top.shapes(layout.layer(layer))).bbox()
        assert (extent.left, extent.right) == (0, round(layout.width * 1000))


@pytest.mark.parametrize("layer, name", [(T.THICKGATEOX, "ThickGateOx"), (T.NWELL, "the VNW well")])
def test_a_band_short_of_a_side_is_refused(bare, layer, name):
    layout = bare("static")
    layout.top.shapes(layout.layer(layer)).clear()
    layout.shape(layer, (0, T.NWELL_BOTTOM, layout.width - 0.005, T.HEIGHT))
    with pytest.raises(LayoutError, match=f"{name} does not run from side to side"):
        layout.check_sides()


def test_generated_thick_gate_oxide_is_dropped(cell):
    # The generator's ThickGateOx reaches 0.27 um past the Activ, here past the left side
    layout = cell()
    layout.place("XN1", 0.15, ("VSS", "Y"))
    layout.check_sides()


# LATCH ISLAND

@pytest.fixture
def latch(cases, tmp_path):
    def make(sites=20):
        schematic = read(cases / "layout" / "latch.spice", "latch")
        return CellLayout("latch", sites, "cbspal", schematic, tmp_path / "devices")
    return make


def draw_latch(layout, centre, tie=True):
    length = layout.length("XM1", gate="top")
    layout.place("XM1", centre - 0.4 - length, ("PC1", "Y", "PC1"), gate="top")
    layout.place("XM2", centre + 0.4, ("PC1", "Y_N", "PC1"), gate="top")
    if tie:
        layout.tie("PC1", centre, T.level(T.TRACKS["PC1"]))
    return layout.island(["XM1", "XM2"])


def test_island_round_latch_and_tie(latch):
    layout = latch()
    island = draw_latch(layout, layout.width / 2)
    assert island.x0 >= T.ISLAND_SIDE and island.x1 <= layout.width - T.ISLAND_SIDE
    assert island.y0 == pytest.approx(T.NWELL_BOTTOM)
    assert island.y1 <= T.ISLAND_TOP
    # the island and the VNW band at the top are the cell's two wells
    wells = db.Region(layout.top.shapes(layout.layer(T.NWELL))).merged()
    assert wells.count() == 2


@pytest.mark.parametrize("shift, side", [(-0.01, "left"), (0.01, "right")])
def test_island_just_too_near_a_side_is_refused(latch, shift, side):
    layout = latch(sites=20)
    # 5.76 um of island, centred in 9.60 um, leaves 1.92 um to either side
    with pytest.raises(LayoutError, match=f"closer than {T.ISLAND_SIDE} um to a side"):
        draw_latch(layout, layout.width / 2 + shift + (-0.12 if side == "left" else 0.12))


def test_island_at_the_side_limit_is_accepted(latch):
    layout = latch(sites=20)
    island = draw_latch(layout, layout.width / 2 - 0.12)
    assert island.x0 == pytest.approx(T.ISLAND_SIDE)


def test_island_needs_a_tie(latch):
    with pytest.raises(LayoutError, match="no tie"):
        draw_latch(latch(), 4.8, tie=False)


def test_island_only_in_a_cbspal_cell(cases, tmp_path):
    schematic = read(cases / "layout" / "latch.spice", "latch")
    layout = CellLayout("latch", 20, "static", schematic, tmp_path / "devices")
    with pytest.raises(LayoutError, match="only a CBSPAL cell"):
        draw_latch(layout, 4.8)


def test_island_above_its_top_is_refused(latch):
    layout = latch()
    layout.tie("PC1", 4.8, T.ISLAND_TOP - T.WELL_ENCLOSURE - T.ISLAND_TIE_HALF + 0.01)
    layout.place("XM1", 2.5, ("PC1", "Y", "PC1"), gate="top")
    layout.place("XM2", 5.2, ("PC1", "Y_N", "PC1"), gate="top")
    with pytest.raises(LayoutError, match="in height"):
        layout.island(["XM1", "XM2"])


# SITES FITTED TO THE DRAWING

def recipe_copy(tmp_path, cell, sites, schematic=None):
    folder = tmp_path / "cells" / cell
    folder.mkdir(parents=True)
    text = Path(f"cells/{cell}/layout.py").read_text()
    (folder / "layout.py").write_text(re.sub(r"^SITES = .*$", f"SITES = {sites}", text, flags=re.M))
    (folder / f"{cell}.spice").write_text(schematic or Path(f"cells/{cell}/{cell}.spice").read_text())
    return tmp_path / "cells"


def test_fewest_sites_that_hold_the_cell(tmp_path):
    # cbspal_bufd needs 20 sites; at 18 its nMOS row with the F clamps runs past a side
    cells = recipe_copy(tmp_path, "cbspal_bufd", "range(4, 81, 2)")
    assert draw("cbspal_bufd", cells, tmp_path / "devices").sites == 20
    cells = recipe_copy(tmp_path / "from20", "cbspal_bufd", "range(20, 81, 2)")
    assert draw("cbspal_bufd", cells, tmp_path / "devices").sites == 20


def test_no_site_count_that_holds_the_cell_fails(tmp_path):
    cells = recipe_copy(tmp_path, "cbspal_bufd", "range(4, 19, 2)")
    with pytest.raises(FitError, match=r"fits in none of 4 to 18 sites \(cbspal_bufd: XN1 lies outside the cell\)"):
        draw("cbspal_bufd", cells, tmp_path / "devices")


def test_a_fixed_count_is_drawn_as_given(tmp_path):
    cells = recipe_copy(tmp_path, "cbspal_bufd", "22")
    assert draw("cbspal_bufd", cells, tmp_path / "devices").sites == 22


def test_an_error_other_than_fit_is_not_retried(tmp_path):
    text = re.sub(r"^(XM3 F PC3 VSS VSS sg13_hv_nmos) w=\S+ l=0.45u ng=2", r"\1 w=1.5u l=0.45u ng=3",
                  Path("cells/cbspal_bufd/cbspal_bufd.spice").read_text(), flags=re.M)
    assert "ng=3" in text
    cells = recipe_copy(tmp_path, "cbspal_bufd", "range(4, 81, 2)", text)
    with pytest.raises(LayoutError, match="XM3 has 3 fingers, and only an even count is its own mirror image") as error:
        draw("cbspal_bufd", cells, tmp_path / "devices")
    assert not isinstance(error.value, FitError)


@pytest.mark.parametrize("fingers, strips", [(1, ("F", "VSS")), (2, ("F", "VSS", "F")), (4, ("F", "VSS", "F", "VSS", "F"))])
def test_strips_alternate_over_the_fingers(tmp_path, fingers, strips):
    schematic = read(Path("cells/cbspal_bufd/cbspal_bufd.spice"), "cbspal_bufd")
    schematic.devices["XM3"].ng = fingers
    layout = CellLayout("cbspal_bufd", 20, "cbspal", schematic, tmp_path / "devices")
    assert layout.fingers("XM3", "F", "VSS") == strips


@pytest.mark.parametrize("finger, top", [(0.3, 3.56), (0.65, 3.56), (0.7, 3.56), (0.75, 3.61), (1.0, 3.86)])
def test_a_narrow_latch_finger_ends_at_the_latch_top(tmp_path, finger, top):
    text = re.sub(r"w=\S+ l=0.4u ng=2", f"w={2 * finger:.2f}u l=0.4u ng=2",
                  Path("cells/cbspal_bufd/cbspal_bufd.spice").read_text())
    cells = recipe_copy(tmp_path, "cbspal_bufd", "range(4, 81, 2)", text)
    layout = draw("cbspal_bufd", cells, tmp_path / "devices")
    for name in ("XM1", "XM2"):
        activ = layout.placed[name].activ
        assert activ.y1 == pytest.approx(top)
        assert activ.y1 - activ.y0 == pytest.approx(finger)


def test_a_pmos_that_would_start_below_its_row_is_refused(latch):
    layout = latch()
    with pytest.raises(LayoutError, match="starts below 2.86 um"):
        layout.place("XM1", 2.5, ("PC1", "Y", "PC1"), gate="top", top=3.5)
