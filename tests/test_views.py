import re
import tomllib
from pathlib import Path

import pytest

from besize import charlib as C
from besize import cli
from besize import constraints as K
from besize import libparse as P
from besize import liberty as L
from besize import setuphold as S
from besize import template as T
from besize import verilog as V
from besize.cell import CellError, Corner, corners

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt", "tt", 3.3, 25)
SS = Corner("ss", "ss", 3.0, 125)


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
            found[C.Job("cbspal_bufd", "tt", "arcs", rail, (("A", 1), ("A_N", 0)), other)] = \
                arcs_result(scale, C.loads("cbspal_bufd"))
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


# DIS SWING

@pytest.mark.parametrize("swing, corner, level", [(1.2, TT, 1.2), (3.3, SS, 3.0)])
def test_dis_input_voltage(monkeypatch, swing, corner, level):
    monkeypatch.setattr(C.T, "DIS_SWING", swing)
    text = L.write_library(corner, {"cbspal_bufd": 48.384}, {"cbspal_bufd": bufd_found(1, 2)},
                           {"cbspal_bufd": bufd_constraints()})
    library = P.parse(text)
    dis, full = library.one("input_voltage", L.DIS_INPUT), library.one("input_voltage", L.FULL_INPUT)
    assert (dis.number("vil"), dis.number("vih"), dis.number("vimin"), dis.number("vimax")) == (0, level, 0, level)
    assert (full.number("vih"), full.number("vimax")) == (corner.vdd, corner.vdd)
    cell = library.one("cell", "cbspal_bufd")
    inputs = [pin for pin in cell.find("pin") if pin.attributes["direction"] == "input"]
    assert sorted(pin.args[0] for pin in inputs) == ["A", "A_N", "DIS", "PC1", "PC3"]
    assert {pin.args[0]: pin.attributes["input_voltage"] for pin in inputs} == {
        "A": L.FULL_INPUT, "A_N": L.FULL_INPUT, "DIS": L.DIS_INPUT, "PC1": L.FULL_INPUT, "PC3": L.FULL_INPUT}
    assert cell.one("pin", "DIS").number("rise_capacitance") == pytest.approx(0.005)


def test_verilog_header_names_the_swing(monkeypatch):
    monkeypatch.setattr(V.T, "DIS_SWING", 1.2)
    text = V.cbspal("cbspal_bufd", {(rail, arc): 0.25 for rail in ("Y", "Y_N") for arc in ("rise", "clear")},
                    {(pin, kind): [-0.1] for pin in ("A", "A_N") for kind in ("setup", "hold")})
    assert text.splitlines()[0] == ("// cbspal_bufd: CBSPAL bufd for a DIS swing of 1.2 V, generated by besize lib "
                                    "from the Liberty file; do not edit.")


def volts(level, vdd):
    """A level of signoff's levels key: a number, or sums and products of numbers and vdd."""
    if isinstance(level, (int, float)) and not isinstance(level, bool):
        return float(level)
    text = re.sub(r"\bvdd\b", f"({vdd})", str(level))
    if not isinstance(level, str) or not re.fullmatch(r"[-+*/().\deE\s]+", text) or "**" in text:
        raise ValueError(f"{level!r} is no level")
    try:
        return float(eval(text, {"__builtins__": {}}))
    except SyntaxError as error:
        raise ValueError(f"{level!r} is no level") from error


def dis_mismatches(config, table, swing):
    """Each CBSPAL cell whose DIS level in the signoff configuration is not [0, the pulse] at some corner."""
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    wrong = []
    for name, spec in C.CELLS.items():
        if not isinstance(spec, C.Cbspal):
            continue
        level = cells.get(name, {}).get("levels", {}).get("DIS")
        if not isinstance(level, list) or len(level) != 2:
            wrong.append(f"{name}: DIS level {level!r}")
            continue
        for corner in table.values():
            stated = [volts(value, corner.vdd) for value in level]
            if stated != pytest.approx([0, min(swing, corner.vdd)], abs=1e-9):
                wrong.append(f"{name} at {corner.name}: DIS level {stated}")
    return wrong


def test_signoff_drives_dis_to_the_library_swing():
    config = tomllib.loads((ROOT / "signoff/cbspal.toml").read_text())
    table = corners(ROOT / "signoff/cbspal.limits.toml")
    assert set(table) >= {"tt", "ss"}
    assert dis_mismatches(config, table, T.DIS_SWING) == []


def dis_config(*levels):
    return {"cell": [{"name": name, "levels": {"Y": [0.8, "vdd - 0.3"], "DIS": level}}
                     for name, level in zip(("cbspal_bufd", "cbspal_and2d", "cbspal_xor2d"), levels)]}


@pytest.mark.parametrize("level, swing, wrong", [
    ([0, 1.2], 1.2, False),
    ([0, 1.21], 1.2, True),
    ([0, 1.2], 1.21, True),
    ([0, "vdd"], 3.3, False),
    ([0, "vdd"], 2.5, True),
    ([0, 2.5], 3.3, True),
    ([0, 3.3], 3.3, True),
])
def test_dis_level_check_catches_drift(level, swing, wrong):
    table = {"tt": TT, "ss": SS}
    assert bool(dis_mismatches(dis_config(level, level, level), table, swing)) == wrong


def test_dis_level_check_fails_on_a_missing_or_garbled_level():
    table = {"tt": TT, "ss": SS}
    assert dis_mismatches(dis_config([0, 1.2], [0, 1.2]), table, 1.2) == ["cbspal_xor2d: DIS level None"]
    assert dis_mismatches(dis_config([0, 1.2], [1.2], [0, 1.2]), table, 1.2) == ["cbspal_and2d: DIS level [1.2]"]
    with pytest.raises(ValueError, match="no level"):
        dis_mismatches(dis_config([0, 1.2], [0, "vdd +"], [0, 1.2]), table, 1.2)
    with pytest.raises(ValueError, match="no level"):
        dis_mismatches(dis_config([0, "__import__('os')"], [0, 1.2], [0, 1.2]), table, 1.2)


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
