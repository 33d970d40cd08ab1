import pytest

from besize import charlib as C
from besize import cli
from besize import constraints as K
from besize import libparse as P
from besize import liberty as L
from besize import setuphold as S
from besize import verilog as V
from besize.cell import CellError, Corner

TT = Corner("tt", "tt", 3.3, 25)


def arcs_result(scale, loads=C.LOADS_PF):
    return {f"s{slew:g}_c{load * 1e3:g}": {
        "rise_delay": scale * 1e-10, "rise_slew": scale * 2e-10, "fall_delay": scale * 3e-10,
        "fall_slew": scale * 4e-10, "rise_energy": -scale * 1e-14, "fall_energy": scale * 2e-14,
        "clock_rise_charge": scale * 3.3e-14, "clock_fall_charge": -scale * 1.65e-14}
        for slew in C.SLEWS_NS for load in loads}


def bufd_found(first, second):
    found = {C.Job("cbspal_bufd", "tt", "leakage"): {"leakage": {"A&!A_N&PC1&PC3&!DIS": 2e-12,
                                                                "!A&A_N&PC1&PC3&!DIS": 4e-12}},
             C.Job("cbspal_bufd", "tt", "pins"): {"pins": {"DIS/first": 4e-15, "DIS/second": 5e-15,
                                                           "PC3/first": 4.5e-15, "PC3/second": 5e-15,
                                                           "A/rise": 2e-15, "A/fall": 2.2e-15,
                                                           "A_N/rise": 2.4e-15, "A_N/fall": 2.6e-15}}}
    for rail in ("Y", "Y_N"):
        for other, scale in ((0.0, first), (2e-15, second)):
            found[C.Job("cbspal_bufd", "tt", "arcs", rail, (("A", 1), ("A_N", 0)), other)] = arcs_result(scale)
    return found


def bufd_constraints():
    return {(pin, edge, kind, pc1, data): -(0.1 if edge == "rise" else 0.2) * (1 if kind == "setup" else 10) * 1e-9
            for pin in ("A",) for edge in ("rise", "fall") for kind in ("setup", "hold")
            for pc1 in K.PC1_SLEWS_NS for data in K.DATA_SLEWS_NS}


@pytest.fixture(params=[(1, 2), (2, 1)], ids=["slower second", "slower first"])
def library(request):
    text = L.write_library(TT, {"cbspal_bufd": 48.384}, {"cbspal_bufd": bufd_found(*request.param)},
                           {"cbspal_bufd": bufd_constraints()})
    return P.parse(text)


def test_cbspal_cell_model(library):
    cell = library.one("cell", "cbspal_bufd")
    assert cell.number("area") == 48.384
    ff = cell.one("ff", "IQ")
    assert ff.attributes["clear"] == "!PC1" and ff.attributes["clocked_on"] == "PC1"
    assert cell.one("ff", "IQ_N").attributes["next_state"] == "A_N"
    assert cell.one("pin", "PC1").attributes["clock"] == "true"
    y = cell.one("pin", "Y")
    types = sorted(timing.attributes["timing_type"] for timing in y.find("timing"))
    assert types == ["clear", "rising_edge"]
    assert all(timing.attributes["when"] == "PC3&!DIS" for timing in y.find("timing"))


def test_slowest_side_state_and_mean_energy(library):
    templates = P.templates(library)
    y = library.one("cell", "cbspal_bufd").one("pin", "Y")
    rising = next(t for t in y.find("timing") if t.attributes["timing_type"] == "rising_edge")
    assert P.table(rising.one("cell_rise"), templates).values[0][0] == pytest.approx(0.2)
    assert P.table(y.one("internal_power").one("rise_power"), templates).values[0][0] == pytest.approx(-1.5e-2)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_pc1_capacitance_from_the_loaded_side(first, second):
    text = L.write_library(TT, {"cbspal_bufd": 48.384}, {"cbspal_bufd": bufd_found(first, second)},
                           {"cbspal_bufd": bufd_constraints()})
    pin = P.parse(text).one("cell", "cbspal_bufd").one("pin", "PC1")
    assert pin.number("rise_capacitance") == pytest.approx(0.01 * second)
    assert pin.number("fall_capacitance") == pytest.approx(0.005 * second)


def test_complement_pin_takes_the_other_edge(library):
    templates = P.templates(library)
    cell = library.one("cell", "cbspal_bufd")
    for pin, rise in (("A", -0.1), ("A_N", -0.2)):
        setup = next(t for t in cell.one("pin", pin).find("timing") if t.attributes["timing_type"] == "setup_rising")
        assert P.table(setup.one("rise_constraint"), templates).values[0][0] == pytest.approx(rise)


def test_leakage_states_and_mean(library):
    cell = library.one("cell", "cbspal_bufd")
    assert cell.number("cell_leakage_power") == pytest.approx(3)
    assert len(cell.find("leakage_power")) == 2


def test_setuphold_reads_the_125_mhz_column(tmp_path):
    text = L.write_library(TT, {"cbspal_bufd": 48.384}, {"cbspal_bufd": bufd_found(1, 2)},
                           {"cbspal_bufd": bufd_constraints()})
    path = tmp_path / "tt.lib"
    path.write_text(text)
    values = S.liberty_values(path, "cbspal_bufd", "tt")
    assert len(values) == 2 * 2 * len(K.DATA_SLEWS_NS)
    case = K.Case("cbspal_bufd", "tt", "A", "fall", "hold", 1.2, K.DATA_SLEWS_NS[-1])
    assert values[case] == pytest.approx(-2e-9)


def test_setuphold_garbled_liberty_fails(tmp_path):
    path = tmp_path / "tt.lib"
    path.write_text("library (x) { cell (cbspal_bufd) { area : 1 ")
    with pytest.raises(P.LibertyError):
        S.liberty_values(path, "cbspal_bufd", "tt")


def test_listed_misses(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("cbspal:logic  something\nproject:setuphold:cbspal_bufd/ss/setup_A_fall_s1.2_d0.06  why\n")
    assert S.listed(pending) == {"cbspal_bufd/ss/setup_A_fall_s1.2_d0.06"}
    with pytest.raises(CellError):
        S.listed(tmp_path / "missing")


def test_verilog_clears_on_pc1_and_dis():
    text = V.cbspal("cbspal_and2d", {(rail, arc): 0.25 for rail in ("Y", "Y_N") for arc in ("rise", "clear")},
                    {(pin, kind): [-0.1, -0.3] for pin in ("A", "A_N", "B", "B_N") for kind in ("setup", "hold")})
    assert "always @(negedge PC1 or posedge DIS)" in text
    assert "y <= A & B;" in text and "y_n <= A_N | B_N;" in text
    assert "$setup(B_N, posedge PC1, -0.1);" in text
    assert "(posedge PC1 => (Y +: A)) = (0.25, 0.25);" in text


@pytest.mark.parametrize("argv", [
    ["lib", "--corners", "nokit"],
    ["lib", "--corners", ","],
    ["lib", "--jobs", "0", "cbspal_bufd"],
    ["lib", "no_such_cell"],
    ["setuphold", "--corners", "nokit"],
])
def test_bad_arguments_exit_2(argv, capsys):
    assert cli.main(argv) == 2
    assert capsys.readouterr().err.startswith("besize:")


def test_setuphold_without_liberty_exits_1(tmp_path, capsys):
    assert cli.main(["setuphold", "--corners", "tt", "--lib-dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
