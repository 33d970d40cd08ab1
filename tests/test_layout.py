import pytest

from besize import template as T
from besize.layout import CellLayout, LayoutError
from besize.netlist import read


@pytest.fixture
def cell(cases, tmp_path):
    def make(sites=8, kind="cbspal"):
        schematic = read(cases / "layout" / "pair.spice", "pair")
        return CellLayout("pair", sites, kind, schematic, tmp_path / "devices")
    return make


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
    layout.place("XP", 0.15, ("VNW", "Y"))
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
    layout.place("XP", 0.15, ("VNW", "Y"))
    layout.pin("A", 1, 2)
    with pytest.raises(LayoutError, match="without a pin: B, Y"):
        layout.check()
