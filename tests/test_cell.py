import json
import os
from pathlib import Path

import pytest

from besize import cell, cli
from besize import template
from besize.cell import CellError, Corner, UsageError
from besize.layout import draw

ROOT = Path(__file__).parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TT = Corner("tt", "tt", 3.3, 25)


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ARGUMENTS

@pytest.mark.parametrize("text, hertz", [("12.5MHz", 12.5e6), ("125MHz", 125e6), ("1.25 MHz", 1.25e6),
                                         ("800kHz", 8e5), ("1e6Hz", 1e6)])
def test_frequency_with_unit(text, hertz):
    assert cell.frequency(text) == pytest.approx(hertz)


@pytest.mark.parametrize("text", ["12.5", "12.5M", "-12.5MHz", "0MHz", "fastMHz"])
def test_frequency_without_unit_or_above_zero_fails(text):
    with pytest.raises(UsageError):
        cell.frequency(text)


@pytest.mark.parametrize("text, farad", [("10f", 10e-15), ("10fF", 10e-15), ("0.02p", 20e-15), ("0f", 0.0)])
def test_load_with_unit(text, farad):
    assert cell.load(text) == pytest.approx(farad)


@pytest.mark.parametrize("text", ["-1f", "-0.5pF", "10", "10n", "ten f"])
def test_negative_or_unitless_load_fails(text):
    with pytest.raises(UsageError):
        cell.load(text)


@pytest.mark.parametrize("argv", [
    ["cell", "nokit_inv"],
    ["cell", "cbspal_bufd", "--corner", "ff"],
    ["cell", "cbspal_bufd", "--pc", "12.5"],
    ["cell", "cbspal_bufd", "--load=-10f"],
    ["cell", "hv_inv_x1"],
], ids=["unknown cell", "unknown corner", "frequency without unit", "negative load", "no bench"])
def test_bad_argument_exits_2_with_one_line(argv, capsys):
    assert cli.main(argv) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("besize:") and "\n" not in error


def test_corners_come_from_the_specification():
    table = cell.corners()
    assert (table["tt"].process, table["tt"].vdd, table["tt"].temp) == ("tt", 3.3, 25)
    assert (table["ss"].process, table["ss"].vdd, table["ss"].temp) == ("ss", 3.0, 125)


def test_unreadable_specification_fails(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text("[[corner]\nname =")
    with pytest.raises(CellError):
        cell.corners(broken)


# DECK

def test_assembled_deck_runs_one_frequency_at_the_asked_load():
    text = cell.assemble("benches/energy_bufd.sp", TT, "build/extracted/cbspal_bufd.spice", 8e-9, 20e-15,
                         PDK_ROOT)
    lines = text.splitlines()
    assert lines[0].startswith("* energy_bufd at tt")
    assert f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt" in lines
    assert ".param vdd=3.3" in lines and ".temp 25" in lines
    assert [line.strip() for line in lines if "foreach per" in line] == ["foreach per 8e-09"]
    assert lines.index(".param cload=2e-14") == len(lines) - 2 and lines[-1] == ".end"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert all(Path(path).is_absolute() for path in includes)
    assert str(ROOT / "cells/hv_xor2_x1/hv_xor2_x1.spice") in includes


def test_two_input_deck_includes_the_previous_stage():
    text = cell.assemble("benches/energy_and2d.sp", TT, "build/extracted/cbspal_and2d.spice", 8e-9, 10e-15, PDK_ROOT)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == [str(ROOT / "build/extracted/cbspal_and2d.spice"), str(ROOT / "build/extracted/cbspal_bufd.spice")]


STAGE_DECK = "title\nxa_d a_d an_d a_r an_r pc0 pc2 dis0 vnw 0 cbspal_bufd\nx_r a_r an_r y yn pc1 pc3 dis vnw 0 {cell}\n"


def test_previous_stage_is_the_extracted_bufd(tmp_path):
    (tmp_path / "cbspal_bufd.spice").write_text(".subckt cbspal_bufd A A_N Y Y_N PC1 PC3 DIS VNW VSS\n.ends\n")
    netlist = tmp_path / "cbspal_xor2d.spice"
    netlist.write_text(".subckt cbspal_xor2d A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS\n.ends\n")
    found = cell.previous_stage(STAGE_DECK.format(cell="cbspal_xor2d"), netlist, tmp_path)
    assert found == tmp_path / "cbspal_bufd.spice"


def test_a_bufd_drives_itself(tmp_path):
    netlist = tmp_path / "step.spice"
    netlist.write_text("* a loop step\n.SUBCKT cbspal_bufd A A_N Y Y_N PC1 PC3 DIS VNW VSS\n.ends\n")
    assert cell.previous_stage(STAGE_DECK.format(cell="cbspal_bufd"), netlist, tmp_path / "none") is None


def test_deck_without_a_previous_stage_includes_none(tmp_path):
    assert cell.previous_stage("title\nx_r a y pc1 vnw 0 cbspal_xor2d\n", tmp_path / "x.spice", tmp_path) is None


def test_missing_previous_stage_fails(tmp_path):
    with pytest.raises(CellError, match="cbspal_bufd"):
        cell.previous_stage(STAGE_DECK.format(cell="cbspal_and2d"), tmp_path / "cbspal_and2d.spice", tmp_path)


def test_deck_without_its_frequency_loop_fails(tmp_path):
    deck = tmp_path / "energy_nokit.sp"
    deck.write_text("title\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(CellError, match="foreach per"):
        cell.assemble(deck, TT, "netlist.spice", 8e-9, 10e-15, PDK_ROOT)


def test_ngspice_error_names_the_deck(cases, tmp_path):
    text = (cases / "cell" / "broken.sp").read_text()
    with pytest.raises(CellError, match="broken.sp"):
        cell.simulate(text, tmp_path, "broken.sp", PDK_ROOT)


def test_deck_that_prints_no_cycle_fails(cases, tmp_path):
    text = (cases / "cell" / "silent.sp").read_text()
    with pytest.raises(CellError, match="silent.sp: .*no cycle line"):
        cell.simulate(text, tmp_path, "silent.sp", PDK_ROOT)


# REPORT

def test_report_prints_the_dis_height_beside_e_dis():
    report = {
        "cell": "cbspal_bufd", "corner": "tt", "frequency_hz": 12.5e6, "load_f": 10e-15, "dis_v": 1.2,
        "area_um2": 10.28, "drc": {},
        "transitions": [{"drive": "static", "previous": [0], "current": [1], "e_fj": 30.0, "e_clock_fj": 12.0,
                         "e_dis_fj": 14.52, "e_vnw_fj": 3.48, "delay_ns": 0.3}],
        "figures": {"ned": 0.1, "nsd": 0.05, "e_mean_fj": 30.0, "e_dis_fj": 14.52, "delay_ns": 0.3,
                    "ned_ratio": 0.4, "e_ratio": 0.5, "fwd_v": 0.426, "nfwd_v": 0.013},
    }
    lines = []
    cell.print_report(report, lines.append)
    assert "E_dis 14.52 fJ at DIS 1.2 V" in "\n".join(lines)
    assert "rail over its PC1 island 0.426 V  n+ node below VSS 0.013 V" in "\n".join(lines)


# WHOLE RUN

def test_cell_run_writes_its_report(capsys):
    status = cli.main(["cell", "cbspal_bufd", "--pc", "125MHz"])
    printed = capsys.readouterr().out
    assert status == 0, printed
    report = json.loads(Path("build/cell/cbspal_bufd/report.json").read_text())
    assert report["corner"] == "tt" and report["frequency_hz"] == pytest.approx(125e6)
    assert report["load_f"] == pytest.approx(10e-15)
    assert report["dis_v"] == pytest.approx(min(template.DIS_SWING, 3.3))
    assert report["figures"]["dis_v"] == report["dis_v"]
    assert report["figures"]["nfwd_v"] >= 0.0
    assert report["area_um2"] == pytest.approx(draw("cbspal_bufd").width * 7.14)
    assert report["drc"] == {}
    assert len(report["transitions"]) == 8
    assert {tuple(row["current"]) for row in report["transitions"]} == {(0,), (1,)}
    energies = [row["e_fj"] for row in report["transitions"]]
    assert all(row["repeats"] == 4 for row in report["transitions"])
    assert 0 < report["figures"]["ned"] < 1
    assert report["figures"]["e_mean_fj"] <= max(energies)
    assert "NED ratio" in printed
