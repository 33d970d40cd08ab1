import importlib.util
import os
import re
from pathlib import Path

import pytest

from besize import cell, energy
from besize.netlist import Mosfet, parse, read
from test_energy import BUFD_R, write_log

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "benches" / "study" / "dis_swing.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SWINGS = (3.3, 2.5, 1.8, 1.5, 1.2)
ALL_CELLS = ("cbspal_bufd", "cbspal_and2d", "cbspal_xor2d")


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("dis_swing", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def tt():
    return cell.corners(REPO / cell.LIMITS)["tt"]


def schematic(name):
    return (REPO / "cells" / name / f"{name}.spice").read_text()


def read_text(text, name):
    return parse(text, name)[name]


def widths(text, name):
    return {device.name: device.w for device in read_text(text, name).devices.values()}


# SCHEMATIC EDIT

def test_every_m6_narrowed_and_nothing_else(study):
    text = schematic("cbspal_and2d")
    edited = study.edit_schematic(text, "cbspal_and2d", 0.35)
    before, after = widths(text, "cbspal_and2d"), widths(edited, "cbspal_and2d")
    narrowed = ["XM4Y", "XM4YN", "XM6Y", "XM6YN", "XM6N1", "XM6N2", "XM6N3", "XM6N4"]
    assert 0.35 not in before.values()
    assert {name: after[name] for name in narrowed} == dict.fromkeys(narrowed, 0.35)
    assert {name: width for name, width in after.items() if name not in narrowed} == \
        {name: width for name, width in before.items() if name not in narrowed}
    changed = [old.split()[0] for old, new in zip(text.splitlines(), edited.splitlines(), strict=True) if old != new]
    assert changed == narrowed


def test_clamps_are_the_nmos_gated_by_an_output_on_vss(study):
    for name in ALL_CELLS:
        assert study.clamp_devices(read_text(schematic(name), name)) == {"XM4Y", "XM4YN"}
    # the footer of this earlier cbspal_bufd is gated by PC3 and its PDN by the inputs, so none is a clamp
    earlier = (REPO / "tests" / "cases" / "symcheck" / "review_bufd_half_footer.spice").read_text()
    assert study.clamp_devices(read_text(earlier, "cbspal_bufd")) == set()


def test_inner_m6_removed(study):
    edited = study.edit_schematic(schematic("cbspal_xor2d"), "cbspal_xor2d", 0.3, inner=False)
    subckt = read_text(edited, "cbspal_xor2d")
    assert study.discharge_devices(subckt) == {"XM6Y": "Y", "XM6YN": "Y_N"}
    assert {subckt.devices[name].w for name in ("XM6Y", "XM6YN")} == {0.3}
    assert len(subckt.devices) == len(read_text(schematic("cbspal_xor2d"), "cbspal_xor2d").devices) - 4


def test_inner_m6_removed_at_the_drawn_width(study):
    edited = study.edit_schematic(schematic("cbspal_and2d"), "cbspal_and2d", None, inner=False)
    subckt = read_text(edited, "cbspal_and2d")
    assert sorted(study.discharge_devices(subckt)) == ["XM6Y", "XM6YN"]
    assert subckt.devices["XM6Y"].w == widths(schematic("cbspal_and2d"), "cbspal_and2d")["XM6Y"]


def test_schematic_without_m6_fails(study, cases):
    with pytest.raises(study.StudyError, match="has no M6"):
        study.edit_schematic((cases / "dis" / "no_m6.spice").read_text(), "cbspal_bufd", 0.3)


def test_bufd_has_no_inner_m6_to_remove(study):
    with pytest.raises(study.StudyError, match="no M6 on an inner node"):
        study.edit_schematic(schematic("cbspal_bufd"), "cbspal_bufd", 0.3, inner=False)


def test_m6_without_its_width_on_the_line_fails(study):
    text, count = re.subn(r"^(XM6Y Y DIS VSS VSS sg13_hv_nmos) (w=\S+) (l=0.45u)", r"\1 \3\n+ \2",
                          schematic("cbspal_bufd"), flags=re.M)
    assert count == 1
    with pytest.raises(study.StudyError, match="XM6Y has no single w="):
        study.edit_schematic(text, "cbspal_bufd", 0.3)


def test_schematic_of_another_cell_fails(study):
    with pytest.raises(study.StudyError, match="no .subckt cbspal_and2d"):
        study.edit_schematic(schematic("cbspal_bufd"), "cbspal_and2d", 0.3)


def test_variants_of_each_cell(study):
    names = [variant.name for variant in study.variants(ALL_CELLS, study.FAMILIES, 0.3, 0.3)]
    assert names == ["cbspal_bufd_drawn", "cbspal_bufd_m6_0.30",
                     "cbspal_and2d_drawn", "cbspal_and2d_m6_0.30", "cbspal_and2d_outer_m6_0.30",
                     "cbspal_xor2d_drawn", "cbspal_xor2d_m6_0.30", "cbspal_xor2d_outer_m6_0.30"]


def test_extraction_without_the_schematics_m6_fails(study, cases):
    drawn = read_text(schematic("cbspal_bufd"), "cbspal_bufd")
    widened = read_text(study.edit_schematic(schematic("cbspal_bufd"), "cbspal_bufd", 0.45), "cbspal_bufd")
    study.check_extracted(drawn, drawn, "same")
    total = 2 * drawn.devices["XM6Y"].w
    with pytest.raises(study.StudyError, match=f"M6 of 0.9 um in all against {total:g} um"):
        study.check_extracted(drawn, widened, "widened")
    with pytest.raises(study.StudyError, match="M6 of 0 um"):
        study.check_extracted(drawn, read(cases / "dis" / "no_m6.spice", "cbspal_bufd"), "none")


def test_variant_config_points_at_its_folder(study, tmp_path):
    import tomllib
    config = tomllib.loads(study.extract_config("cbspal_bufd", tmp_path))
    assert config["include"] == str(REPO / "signoff" / "cbspal.limits.toml")
    assert config["library"]["cells"] == ["cbspal_bufd"]
    assert config["library"]["layout"] == str(tmp_path / "gds" / "{cell}.gds")
    assert config["library"]["schematic"] == str(tmp_path / "cells" / "{cell}" / "{cell}.spice")
    assert config["library"]["lef"] == [str(REPO / "lib" / "lef" / "cbspal_hv.lef")]


# DECK EDIT

DECK = """cell energy
.include cells/hv_xor2_x1/hv_xor2_x1.spice
.param per=80n
.param dis_swing=3.3
vdis dis 0 pulse(0 {min(dis_swing, vdd)} 0 {per/16} {per/16} {per/8} {per})
.end
"""


def test_deck_takes_the_swing_and_our_header(study, tt, tmp_path):
    netlist = tmp_path / "cbspal_bufd.spice"
    text = study.swing_deck(DECK, "benches/energy_bufd.sp", tt, netlist, 1.2, PDK_ROOT)
    lines = text.splitlines()
    assert lines[0] == "* energy_bufd at tt, 3.3 V, 25 C, DIS swing 1.2 V"
    assert lines[1] == f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt"
    assert ".param vdd=3.3" in lines
    assert f".include {netlist}" in lines
    assert f".include {REPO}/cells/hv_xor2_x1/hv_xor2_x1.spice" in lines
    assert ".param dis_swing=1.2" in lines
    assert "cell energy" not in lines and ".param dis_swing=3.3" not in lines


@pytest.mark.parametrize("deck, found", [
    (DECK.replace(".param dis_swing=3.3\n", ""), 0),
    (DECK.replace(".param dis_swing=3.3\n", ".param dis_swing=3.3\n.param dis_swing=2.5\n"), 2),
])
def test_deck_without_one_swing_line_fails(study, tt, tmp_path, deck, found):
    with pytest.raises(study.StudyError, match=f"expected one '.param dis_swing=' line, found {found}"):
        study.swing_deck(deck, "nokit.sp", tt, tmp_path / "cell.spice", 1.2, PDK_ROOT)


def test_deck_without_end_fails(study, tt, tmp_path):
    with pytest.raises(study.StudyError, match="no .end"):
        study.swing_deck(DECK.replace(".end\n", ""), "nokit.sp", tt, tmp_path / "cell.spice", 1.2, PDK_ROOT)


@pytest.mark.parametrize("name", ALL_CELLS)
def test_each_energy_deck_takes_a_swing(study, tt, tmp_path, name):
    deck = REPO / "benches" / f"energy_{name.removeprefix('cbspal_')}.sp"
    text = study.swing_deck(deck.read_text(), deck, tt, tmp_path / "cell.spice", 1.5, PDK_ROOT)
    assert text.count(".param dis_swing=1.5\n") == 1


@pytest.mark.parametrize("argv, message", [
    (["--swings", "3.3,x"], "--swings '3.3,x' is not a list of volts"),
    (["--swings", "3.3,0"], "--swings '3.3,0' needs volts above zero"),
    (["--cells", "nokit_bufd"], "unknown cell 'nokit_bufd'"),
    (["--variants", "wide"], "unknown variant 'wide'"),
    (["--corners", "ff"], "unknown corner 'ff'"),
    (["--narrow", "0"], "--narrow 0 must be a width above zero"),
    (["--jobs", "0"], "--jobs 0 must be at least 1"),
])
def test_bad_argument_exits_2(study, capsys, tmp_path, argv, message):
    assert study.main([*argv, "--out", str(tmp_path)]) == 2
    assert capsys.readouterr().err.strip().startswith(f"dis_swing: {message}")
    assert not list(tmp_path.iterdir())


# RUNS

def bench_log(dis=1.2, vdd=3.3, periods=("800n", "80n", "8n")):
    return write_log(BUFD_R, BUFD_R, vdd=vdd, dis=dis, periods=periods)


def test_measured_run_gives_every_figure(study):
    figures, wrong = study.measured(energy.parse(bench_log()), "cbspal_test", 1.2)
    assert wrong == {}
    assert figures["dis_v_12m5"] == 1.2
    assert figures["t1_v_125m"] == pytest.approx(0.05)
    assert "delay_ns_125m" in figures


@pytest.mark.parametrize("text, cell_name, level, message", [
    (bench_log(dis=2.5), "cbspal_test", 1.2, "DIS pulsed to 2.5 V, not 1.2 V"),
    (bench_log(), "cbspal_bufd", 1.2, "ran cbspal_test, not cbspal_bufd"),
    (bench_log(periods=("800n", "80n")), "cbspal_test", 1.2, "ran 1m25, 12m5, not 1m25, 12m5, 125m"),
])
def test_run_that_is_not_the_one_asked_for_fails(study, text, cell_name, level, message):
    with pytest.raises(study.StudyError, match=message):
        study.measured(energy.parse(text), cell_name, level)


def test_unreadable_log_is_a_failed_run(study, tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("bench cbspal_test inputs 1 vdd 3.3 dis 1.2 cycles 17\ngarbage\n")
    monkeypatch.setattr(study.bench, "ngspice", lambda *args: tmp_path / "run.log")
    figures, wrong, error = study.run_bench("", tmp_path, "cbspal_test", 1.2, PDK_ROOT)
    assert (figures, wrong) == ({}, {})
    assert "no cycle line" in error


def test_wrong_cycles_name_the_drive(study):
    error = energy.WrongOutput("cbspal_bufd at 125m, drive r: wrong output in cycles [3, 7]", [3, 7])
    assert study.wrong_cycles(error) == "cycles 3 7 (drive r)"


GATES = "q0 = 1\ngates 0 q=7.91957E-15\ngates 1 q=2.29147E-15\n"


def test_gate_charges_in_order(study):
    assert study.gate_charges(GATES, 2) == [7.91957e-15, 2.29147e-15]


@pytest.mark.parametrize("text, message", [
    (GATES.replace("gates 1 q=2.29147E-15\n", ""), r"no gate charge for heights \[1\]"),
    (GATES.replace("2.29147E-15", "2.29147E-1x5"), "unparsed gates line 3"),
    (GATES + "gates 1 q=2e-15\n", "unparsed gates line 4"),
    (GATES.replace("2.29147E-15", "-2.29147E-15"), "not all above zero"),
    (GATES + "Error: no such vector q1\n", "ngspice reported an error on line 4"),
])
def test_garbled_gate_charges_fail(study, text, message):
    with pytest.raises(study.StudyError, match=message):
        study.gate_charges(text, 2)


def test_gate_deck_drives_one_copy_per_height(study, tt):
    devices = [Mosfet("XM6Y", "nmos", "Y", "DIS", "VSS", "VSS", 0.3, 0.45)]
    text = study.gate_deck("cbspal_bufd_m6_0.30", devices, tt, [3.3, 1.2], PDK_ROOT)
    assert "vdis1 dis1 0 pulse(0 1.2 0 {per/16} {per/16} {per/8} {per})" in text
    assert "x1_XM6Y 0 g1 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1" in text
    assert "meas tran q1 integ i(vq1) from=0 to=5e-09" in text


def test_gate_charge_in_ngspice_grows_with_count_and_height(study, tt, tmp_path):
    one = [Mosfet("XM6Y", "nmos", "Y", "DIS", "VSS", "VSS", 0.5, 0.45)]
    two = one + [Mosfet("XM6YN", "nmos", "Y_N", "DIS", "VSS", "VSS", 0.5, 0.45)]
    found = []
    for name, devices in (("one", one), ("two", two)):
        log = cell.ngspice(study.gate_deck(name, devices, tt, [3.3, 1.2], PDK_ROOT), tmp_path / name, name, PDK_ROOT)
        found.append(study.gate_charges(log.read_text(), 2))
    assert [charge * 2 for charge in found[0]] == pytest.approx(found[1], rel=1e-3)
    assert found[0][0] > 2 * found[0][1] > 0


# SPLIT

def test_wiring_is_the_dis_load_times_the_pulse(study, cases):
    from besize.pairs import dis_load
    load = dis_load(read(cases / "dis" / "load.spice", "cbspal_bufd"))
    assert study.wiring_charge(load, 1.2) == pytest.approx(1.66e-15 * 1.2)
    assert study.wiring_charge(load, 3.0) == pytest.approx(4.98e-15)


def test_split_against_the_bench(study):
    assert study.split_difference(2e-15, 1.992e-15, 4e-15) == pytest.approx(-0.2)
    assert study.split_difference(3e-15, 2e-15, 4e-15) == pytest.approx(25.0)
    with pytest.raises(study.StudyError):
        study.split_difference(1e-15, 1e-15, 0.0)


def test_bench_charge_is_e_dis_over_vdd(study):
    result = study.Result("v", "cbspal_bufd", "drawn", "ss", 3.0, 3.3, 3.0, figures={"e_dis_fj_12m5": 45.0})
    assert study.bench_charge(result) == pytest.approx(15e-15)


def test_split_lines(study):
    result = study.Result("cbspal_bufd_drawn", "cbspal_bufd", "drawn", "tt", 3.3, 1.2, 1.2,
                          figures={"e_dis_fj_12m5": 13.2}, gates=2e-15, wiring=2.4e-15)
    failed = study.Result("cbspal_bufd_drawn", "cbspal_bufd", "drawn", "tt", 3.3, 3.3, 3.3, error="ngspice exited 1")
    elsewhere = study.Result("cbspal_bufd_drawn", "cbspal_bufd", "drawn", "ss", 3.0, 1.2, 1.2, error="x")
    assert study.split_lines([result, failed, elsewhere]) == [
        "cbspal_bufd_drawn tt 3.3 V at 12.5 MHz: no Q_DIS, the run failed",
        "cbspal_bufd_drawn tt 1.2 V at 12.5 MHz: gates 2.00 fC + wiring 2.40 fC = 4.40 fC against Q_DIS 4.00 fC, +10.0 %",
    ]


# LIBRARY SWING

def result(study, cell_name, corner, swing, ned_ratio=0.05, delay=0.3, wrong=(), error=None, family="drawn",
           ratios=None):
    figures = {}
    for tag in study.TAGS:
        figures[f"ned_ratio_{tag}"] = (ratios or {}).get(tag, ned_ratio)
    figures["delay_ns_125m"] = delay
    return study.Result(f"{cell_name}_{family}", cell_name, family, corner, 3.3, swing, swing, figures=figures,
                        wrong={tag: "cycles 3" for tag in wrong}, error=error)


def passing(study, swings=SWINGS, cells=ALL_CELLS, family="drawn"):
    return {(name, corner, swing): result(study, name, corner, swing, family=family)
            for name in cells for corner in ("tt", "ss") for swing in swings}


def choose(study, table, swings=SWINGS):
    return study.choose(list(table.values()), "drawn", ALL_CELLS, ["tt", "ss"], swings)


@pytest.mark.parametrize("swings", [SWINGS, tuple(reversed(SWINGS)), (1.8, 3.3, 1.2, 2.5, 1.5)])
def test_every_row_holds_so_the_lowest_swing(study, swings):
    choice = choose(study, passing(study), swings)
    assert choice.swing == 1.2
    assert choice.excused == [] and choice.blocked == {}


@pytest.mark.parametrize("swings", [(3.3, 1.8, 1.2), (1.2, 1.8, 3.3)])
def test_unequal_swings_in_both_orders(study, swings):
    table = passing(study, swings)
    table[("cbspal_xor2d", "tt", 1.2)] = result(study, "cbspal_xor2d", "tt", 1.2, ned_ratio=0.2)
    choice = choose(study, table, swings)
    assert choice.swing == 1.8
    assert choice.blocked == {1.2: [f"cbspal_xor2d tt ned_ratio_{tag}" for tag in study.TAGS]}


@pytest.mark.parametrize("row, expected", [
    ({"ned_ratio": 0.1}, 1.2),
    ({"ned_ratio": 0.1000001}, 1.5),
    ({"delay": 0.5}, 1.2),
    ({"delay": 0.5000001}, 1.5),
    ({"wrong": ("1m25",)}, 1.5),
    ({"error": "ngspice exited 1"}, 1.5),
])
def test_each_limit_at_and_just_past(study, row, expected):
    table = passing(study)
    table[("cbspal_and2d", "ss", 1.2)] = result(study, "cbspal_and2d", "ss", 1.2, **row)
    assert choose(study, table).swing == expected


def test_wrong_outputs_fail_their_frequency_rows(study):
    held = study.held_rows(result(study, "cbspal_bufd", "tt", 1.2, wrong=("125m",)))
    assert [row for row, ok in held.items() if not ok] == ["outputs_125m", "ned_ratio_125m", "delay_125m"]
    assert study.held_rows(result(study, "cbspal_bufd", "tt", 1.2, error="x")) is None


def test_row_failed_at_the_highest_swing_blocks_none(study):
    table = passing(study)
    for swing in SWINGS:
        table[("cbspal_and2d", "ss", swing)] = result(study, "cbspal_and2d", "ss", swing, ratios={"125m": 0.3})
    choice = choose(study, table)
    assert choice.swing == 1.2
    assert choice.excused == ["cbspal_and2d ss ned_ratio_125m"]
    assert choice_text(study, choice)[1] == ("Rows that fail already at 3.3 V and block no swing: "
                                             "cbspal_and2d ss ned_ratio_125m.")


def test_excused_row_does_not_excuse_another(study):
    table = passing(study)
    for swing in SWINGS:
        table[("cbspal_and2d", "ss", swing)] = result(study, "cbspal_and2d", "ss", swing, ratios={"125m": 0.3})
    table[("cbspal_and2d", "ss", 1.2)] = result(study, "cbspal_and2d", "ss", 1.2, ratios={"125m": 0.3, "12m5": 0.2})
    table[("cbspal_and2d", "tt", 1.5)] = result(study, "cbspal_and2d", "tt", 1.5, ratios={"125m": 0.3})
    choice = choose(study, table)
    assert choice.swing == 1.8
    assert choice.blocked == {1.2: ["cbspal_and2d ss ned_ratio_12m5"], 1.5: ["cbspal_and2d tt ned_ratio_125m"]}


def test_failed_run_at_the_highest_swing_excuses_nothing(study):
    table = passing(study)
    table[("cbspal_bufd", "tt", 3.3)] = result(study, "cbspal_bufd", "tt", 3.3, error="ngspice exited 1")
    table[("cbspal_bufd", "tt", 1.2)] = result(study, "cbspal_bufd", "tt", 1.2, delay=0.6)
    choice = choose(study, table)
    assert choice.excused == []
    assert choice.swing == 1.5
    assert choice.blocked == {1.2: ["cbspal_bufd tt delay_125m"]}


def test_missing_run_blocks_its_swing(study):
    table = passing(study)
    del table[("cbspal_xor2d", "ss", 1.2)]
    choice = choose(study, table)
    assert choice.swing == 1.5
    assert choice.blocked == {1.2: ["cbspal_xor2d ss not run"]}


def test_other_family_does_not_count(study):
    table = passing(study)
    narrow = result(study, "cbspal_bufd", "tt", 1.2, ned_ratio=0.9, family="narrow")
    assert study.choose([*table.values(), narrow], "drawn", ALL_CELLS, ["tt", "ss"], SWINGS).swing == 1.2
    assert study.choose([*table.values(), narrow], "narrow", ALL_CELLS, ["tt", "ss"], SWINGS).swing is None


def test_no_swing_keeps_every_row(study):
    table = passing(study)
    for swing in SWINGS[1:]:
        table[("cbspal_bufd", "ss", swing)] = result(study, "cbspal_bufd", "ss", swing, wrong=("125m",))
    table[("cbspal_bufd", "tt", 3.3)] = result(study, "cbspal_bufd", "tt", 3.3, error="ngspice exited 1")
    choice = choose(study, table)
    assert choice.swing is None
    lines = choice_text(study, choice)
    assert lines[0].startswith("Library swing, M6 as drawn: none, no swing keeps every row of cbspal_bufd")
    assert "At 3.3 V these fail: cbspal_bufd tt run failed." in lines


def choice_text(study, choice):
    return study.choice_lines(choice, "M6 as drawn")


# TABLES

def test_table_rows_of_a_failed_run_and_wrong_outputs(study):
    failed = study.Result("cbspal_bufd_drawn", "cbspal_bufd", "drawn", "tt", 3.3, 1.2, 1.2, error="x",
                          wiring=2e-15)
    figures = {f"{name}_{tag}": 0.5 for name in study.FIGURES for tag in study.TAGS}
    figures.update({"e_dis_fj_1m25": 33.0, "delay_ns_125m": 0.25})
    wrong = study.Result("cbspal_bufd_drawn", "cbspal_bufd", "drawn", "tt", 3.3, 3.3, 3.3, figures=figures,
                         wrong={"125m": "cycles 3 (drive r)"}, gates=7.9e-15, wiring=11.6e-15)
    rows = study.table_rows([failed, wrong])
    assert [(row["swing_v"], row["frequency_mhz"], row["outputs"]) for row in rows] == [
        ("3.3", "1.25", "yes"), ("3.3", "12.5", "yes"), ("3.3", "125", "no, cycles 3 (drive r)"),
        ("1.2", "1.25", "run failed"), ("1.2", "12.5", "run failed"), ("1.2", "125", "run failed")]
    assert rows[0]["q_dis_fc"] == pytest.approx(10.0)
    assert "delay_ns" not in rows[0] and "delay_ns" not in rows[2]
    assert "q_dis_fc" not in rows[3] and "ned_ratio" not in rows[3]
    assert rows[3]["q_wiring_fc"] == pytest.approx(2.0)
    text = study.csv_text(rows)
    assert text.splitlines()[0].startswith("variant,corner,swing_v,dis_v,frequency_mhz,q_dis_fc,e_dis_fj")
    assert text.splitlines()[4] == "cbspal_bufd_drawn,tt,1.2,1.2,1.25,,,,2,run failed,,,,,"


def test_markdown_lists_variants_choice_split_and_failures(study):
    notes = {"variants": [("cbspal_bufd_drawn", "M6 as drawn", 2, 3.5207, REPO / "build/extracted/cbspal_bufd.spice")],
             "choice": ["Library swing, M6 as drawn: 1.2 V, over cbspal_bufd at tt.", "", "No row fails at 3.3 V."],
             "split": []}
    text = study.markdown([], notes, ["cbspal_and2d_m6_0.30: devices of a chain differ"])
    lines = text.splitlines()
    assert "| cbspal_bufd_drawn | M6 as drawn | 2 | 3.521 | build/extracted/cbspal_bufd.spice |" in lines
    assert lines[lines.index("## Library swing") + 2:lines.index("## Library swing") + 4] == [
        "- Library swing, M6 as drawn: 1.2 V, over cbspal_bufd at tt.", "- No row fails at 3.3 V."]
    assert "No run at tt, 12.5 MHz and 3.3 or 1.2 V." in lines
    assert lines[-2:] == ["", "- cbspal_and2d_m6_0.30: devices of a chain differ"]


# LIMITS OF THE SPECIFICATION

def test_limits_are_the_specifications(study):
    assert study.spec_limit("cbspal_and2d", "ned_ratio_12m5") == 0.1
    assert study.spec_limit("cbspal_xor2d", "delay_125m") == 0.5


def test_row_missing_from_the_specification_fails(study):
    with pytest.raises(study.StudyError, match="no row nokit_ned_ratio_12m5"):
        study.spec_limit("cbspal_nokit", "ned_ratio_12m5")


def test_garbled_limits_file_fails(study, tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 1\n")
    with pytest.raises(study.StudyError, match="cannot read the rows"):
        study.spec_limits(path)
    with pytest.raises(study.StudyError, match="cannot read the rows"):
        study.spec_limits(tmp_path / "missing.toml")
