import pytest

from besize import template as T
from besize.dualrail import Network, discharge_of, footer, inner_nodes, network_chain, pin_near
from besize.layout import CellLayout, LayoutError
from besize.netlist import read


@pytest.fixture
def cell(cases, tmp_path):
    def make(name="network"):
        schematic = read(cases / "layout" / "network.spice", name)
        return CellLayout(name, 12, "cbspal", schematic, tmp_path / "devices")
    return make


@pytest.mark.parametrize("x, side, column", [
    (1.19, None, 2),
    (1.19, "left", 1),
    (1.19, "right", 2),
    (1.21, None, 2),
    (1.21, "left", 2),
    (1.21, "right", 3),
    (1.20, None, 2),
    (1.20, "left", 2),
    (1.20, "right", 2),
    (4.56, None, 9),
    (4.56, "left", 9),
    (4.56, "right", 9),
])
def test_pin_near(cell, x, side, column):
    assert pin_near(cell(), "A", x, 3, side) == (pytest.approx(0.24 + 0.48 * column), pytest.approx(T.level(3)))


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
