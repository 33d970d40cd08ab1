from pathlib import Path

import klayout.db as db
import pytest

from besize import template as T
from besize.dualrail import Network, _pin_columns, discharge_of, footer, inner_discharge, inner_nodes, network_chain
from besize.layout import CellLayout, LayoutError, draw
from besize.netlist import read


@pytest.fixture
def cell(cases, tmp_path):
    def make(name="network"):
        schematic = read(cases / "layout" / "network.spice", name)
        return CellLayout(name, 12, "cbspal", schematic, tmp_path / "devices")
    return make


DBU = 0.001


def metal2(layout, net):
    return layout.net_shapes[T.METAL2][net].merged()


def mirrored(region, centre):
    return region.transformed(db.Trans(db.Trans.M90, db.Vector(round(2 * centre / DBU), 0)))


@pytest.fixture(scope="module")
def xor2d(tmp_path_factory):
    directory = tmp_path_factory.mktemp("xor2d")
    return draw("cbspal_xor2d", device_dir=directory / "devices")


@pytest.mark.parametrize("first, second", [("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")])
def test_pair_metal2_mirrors_but_for_the_crossing(xor2d, first, second):
    centre = xor2d.width / 2
    window = db.Region(db.Box(round((centre - 1.5) / DBU), -10000, round((centre + 1.5) / DBU), 20000))
    one = metal2(xor2d, first) - window
    other = mirrored(metal2(xor2d, second), centre) - window
    assert not one.is_empty()
    assert (one ^ other).is_empty()


@pytest.mark.parametrize("first, second", [("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")])
def test_pair_pins_on_adjacent_columns(xor2d, first, second):
    (x0, y0), (x1, y1) = xor2d.pins[first], xor2d.pins[second]
    assert y0 == y1
    assert x1 - x0 == pytest.approx(T.SITE_WIDTH)
    assert (x0 + x1) / 2 == pytest.approx(xor2d.width / 2)


def test_odd_cell_takes_no_pair(cell):
    with pytest.raises(LayoutError, match="even number of sites"):
        _pin_columns(CellLayout("network", 11, "cbspal", cell().schematic, cell().device_dir))


def test_inner_nodes(cell):
    layout = cell()
    assert inner_nodes(layout, ("XN1A", "XN1B")) == ["N1"]
    assert inner_nodes(layout, ("XN3",)) == []
    with pytest.raises(LayoutError, match="XN1A and XM3 share no single node"):
        inner_nodes(layout, ("XN1A", "XM3"))
    with pytest.raises(LayoutError, match="XN3 and XN4 share no single node"):
        inner_nodes(layout, ("XN3", "XN4"))


def test_discharge_of(cell):
    layout = cell()
    assert discharge_of(layout, "N1") == "XM6N1"
    with pytest.raises(LayoutError, match="no M6 on N2"):
        discharge_of(layout, "N2")


def test_inner_discharge_on_every_node_or_none(cell):
    layout = cell()
    assert inner_discharge(layout, ["N1"]) == ["XM6N1"]
    assert inner_discharge(layout, []) == []
    with pytest.raises(LayoutError, match="no M6 on N2, though other inner nodes have one"):
        inner_discharge(layout, ["N1", "N2"])
    with pytest.raises(LayoutError, match="no M6 on N2, though"):
        inner_discharge(layout, ["N2", "N1"])


def test_inner_discharge_of_a_network_without_any(cell):
    layout = cell()
    del layout.schematic.devices["XM6N1"]
    assert inner_discharge(layout, ["N1", "N2"]) == []


def test_footer(cell):
    assert footer(cell()) == ("XM3", "F")


@pytest.mark.parametrize("name, count", [("no_footer", 0), ("two_footers", 2)])
def test_one_footer_is_needed(cell, name, count):
    with pytest.raises(LayoutError, match=f"one footer gated by PC3, found {count}"):
        footer(cell(name))


def test_chain_of_two_deep_paths(cell):
    network = Network("Y", [("XN1A", "XN1B"), ("XN2A", "XN2B")])
    names, strips, inner = network_chain(cell(), network, "F")
    assert names == ["XN1A", "XN1B", "XN2B", "XN2A"]
    assert strips == ["Y", "N1", "F", "N2", "Y"]
    assert inner == ["N1", "N2"]


def test_chain_of_two_single_devices(cell):
    names, strips, inner = network_chain(cell(), Network("Y_N", [("XN3",), ("XN4",)]), "F")
    assert names == ["XN3", "XN4"]
    assert strips == ["Y_N", "F", "Y_N"]
    assert inner == []


@pytest.mark.parametrize("paths", [
    [("XN1A", "XN1B")],
    [("XN1A", "XN1B"), ("XN3",)],
])
def test_network_takes_two_paths_of_one_depth(cell, paths):
    with pytest.raises(LayoutError, match="two paths of one depth"):
        network_chain(cell(), Network("Y", paths), "F")
