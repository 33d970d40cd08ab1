import pytest

from besize.netlist import NetlistError, parse, read, spice_number


def test_numbers():
    assert spice_number("2.0u") == pytest.approx(2e-6)
    assert spice_number("450n") == pytest.approx(4.5e-7)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("3") == 3
    with pytest.raises(NetlistError):
        spice_number("two")


def test_reads_a_cell(cases):
    cell = read(cases / "netlist" / "inverter.spice", "inverter")
    assert cell.ports == ["A", "Y", "VNW", "VSS"]
    assert cell.device("XP").kind == "pmos"
    assert cell.device("XP").w == pytest.approx(1.2)
    assert cell.device("XN").l == pytest.approx(0.45)
    assert cell.device("XN").finger_w == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["garbled.spice", "no_width.spice", "no_ends.spice", "other_model.spice"])
def test_bad_netlists_fail(cases, name):
    with pytest.raises(NetlistError):
        parse((cases / "netlist" / name).read_text(), name)


def test_missing_cell_fails(cases):
    with pytest.raises(NetlistError, match="no .subckt"):
        read(cases / "netlist" / "inverter.spice", "nand")
