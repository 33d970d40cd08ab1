import pytest

from besize.devices import DeviceError, DeviceSpec, magic_tcl


def tcl(w, kit="ihp-sg13g2", kind="nmos"):
    return magic_tcl([DeviceSpec(kind, w)], "/out", kit)


@pytest.mark.parametrize("w", [0.30, 0.35, 1.00, 4.00])
def test_widths_on_the_grid_within_limits(w):
    assert f"w {w:.2f} l 0.45" in tcl(w)


@pytest.mark.parametrize("w", [0.32, 1.01, 2.475])
def test_width_off_grid_is_refused(w):
    with pytest.raises(DeviceError, match="grid"):
        tcl(w)


@pytest.mark.parametrize("w", [0.25, 0.0, 4.05, -1.0])
def test_width_past_a_limit_is_refused(w):
    with pytest.raises(DeviceError, match="outside"):
        tcl(w)


def test_other_kit_is_refused():
    with pytest.raises(DeviceError, match="nokit"):
        tcl(1.0, kit="nokit")


def test_lengths_are_the_thick_oxide_minimum():
    assert "sg13g2::sg13_hv_pmos_draw" in tcl(1.0, kind="pmos")
    assert "l 0.40" in tcl(1.0, kind="pmos")
    assert "l 0.45" in tcl(1.0, kind="nmos")


def test_gate_side_and_fingers():
    text = magic_tcl([DeviceSpec("pmos", 1.0, 2, "bottom")], "/out")
    assert "nf 2" in text and "topc 0 botc 1" in text and "conn_gates 1" in text
    with pytest.raises(DeviceError):
        magic_tcl([DeviceSpec("pmos", 1.0, 1, "left")], "/out")
    with pytest.raises(DeviceError):
        magic_tcl([DeviceSpec("pmos", 1.0, 0)], "/out")
    with pytest.raises(DeviceError):
        magic_tcl([DeviceSpec("jfet", 1.0)], "/out")


def test_each_device_is_drawn_once():
    text = magic_tcl([DeviceSpec("nmos", 1.0), DeviceSpec("nmos", 1.0)], "/out")
    assert text.count("cellname create") == 1


def test_split_fingers_keep_their_gates():
    split = DeviceSpec("nmos", 0.5, 4, split=True)
    assert split.cell.endswith("_split")
    text = magic_tcl([split], "/out")
    assert "nf 4" in text and "conn_gates 0" in text
    assert "conn_gates 1" in magic_tcl([DeviceSpec("nmos", 0.5, 2)], "/out")


def test_split_and_joined_fingers_are_two_cells():
    split, joined = DeviceSpec("nmos", 0.5, 2, split=True), DeviceSpec("nmos", 0.5, 2)
    assert split.cell != joined.cell
    text = magic_tcl([split, joined], "/out")
    assert text.count("cellname create") == 2
    for spec in (split, joined):
        assert f"cellname create {spec.cell}\n" in text
        assert f"gds write {{/out/{spec.cell}.gds}}" in text
