from pathlib import Path

import pytest

from besize import libparse as P

KIT = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture
def small(cases):
    return P.read(cases / "liberty" / "small.lib")


@pytest.fixture
def inverter(small):
    return small.one("cell", "inv")


@pytest.fixture
def rise(small, inverter):
    return P.table(inverter.one("pin", "Y").one("timing").one("cell_rise"), P.templates(small))


def test_area(inverter):
    assert inverter.number("area") == pytest.approx(7.2576)


def test_indices_from_template(rise):
    assert rise.index_1 == [0.1, 0.3, 0.7]
    assert rise.index_2 == [0.01, 0.05]
    assert rise.values == [[0.10, 0.30], [0.14, 0.38], [0.22, 0.54]]


def test_lookup_on_grid_point(rise):
    assert rise.lookup(0.3, 0.05) == pytest.approx(0.38)
    assert rise.lookup(0.1, 0.01) == pytest.approx(0.10)


def test_lookup_between_grid_points(rise):
    assert rise.lookup(0.5, 0.02) == pytest.approx(0.25)


@pytest.mark.parametrize("first, second, expected", [
    (0.9, 0.05, 0.62),
    (0.1, 0.09, 0.50),
    (0.9, 0.09, 0.98),
    (0.1, 0.0, 0.05),
])
def test_lookup_beyond_grid(rise, first, second, expected):
    assert rise.lookup(first, second) == pytest.approx(expected)


def test_own_indices_override_template(small, inverter):
    fall = P.table(inverter.one("pin", "Y").one("timing").one("cell_fall"), P.templates(small))
    assert fall.index_1 == [0.2, 0.4]
    assert fall.index_2 == [0.02, 0.04, 0.08]
    assert fall.lookup(0.3, 0.06) == pytest.approx(0.18)


def test_kit_inverter():
    library = P.read(KIT)
    inverter = library.one("cell", "sg13g2_inv_1")
    assert inverter.number("area") == pytest.approx(5.4432)
    rise = P.table(inverter.one("pin", "Y").one("timing").one("cell_rise"), P.templates(library))
    assert rise.lookup(0.0186, 0.001) == pytest.approx(0.0205647)


@pytest.mark.parametrize("text, message", [
    ("library (x) { cell (inv) { area : 7.2576 } }", "expected ';'"),
    ("library (x) { capacitive_load_unit (1, pf) cell (inv) { } }", "expected '{' or ';'"),
    ("library (x) { cell (inv) { area : 7.2576; }", "ends inside a group"),
    ("library (x) { cell (inv) { area : 7.2576; } } cell (buf) { }", "text after the library group"),
])
def test_malformed_text_fails(text, message):
    with pytest.raises(P.LibertyError, match=message):
        P.parse(text)


@pytest.mark.parametrize("values", [
    '"0.10, 0.30", "0.14, 0.38"',
    '"0.10, 0.30", "0.14, 0.38, 0.46", "0.22, 0.54"',
    '"0.10", "0.14", "0.22"',
])
def test_values_off_the_indices_fail(small, values):
    group = P.parse(f"cell_rise (delay_3x2) {{ values ({values}); }}")
    with pytest.raises(P.LibertyError, match="do not fit"):
        P.table(group, P.templates(small))


def test_one_without_match_fails(small):
    with pytest.raises(P.LibertyError, match=r"0 groups cell \(nand2\)"):
        small.one("cell", "nand2")


def test_one_with_two_matches_fails(inverter):
    with pytest.raises(P.LibertyError, match="2 groups pin"):
        inverter.one("pin")


def test_number_of_missing_attribute_fails(inverter):
    with pytest.raises(P.LibertyError, match="no number drive_strength"):
        inverter.number("drive_strength")


def test_number_of_text_attribute_fails(inverter):
    with pytest.raises(P.LibertyError, match="no number function"):
        inverter.one("pin", "Y").number("function")


def test_number_of_complex_attribute_fails(small):
    with pytest.raises(P.LibertyError):
        small.number("capacitive_load_unit")


def test_undecodable_byte_fails(tmp_path):
    path = tmp_path / "latin1.lib"
    path.write_bytes(b"library (x) { /* 25 \xb5m */ cell (inv) { area : 7.2576; } }\n")
    with pytest.raises(P.LibertyError):
        P.read(path)
