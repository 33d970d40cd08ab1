import itertools
import os
import subprocess
from pathlib import Path

import pytest

from besize import charlib, libparse, resolve
from besize.resolve import Cycle, Point, ResolveError

ROOT = Path(__file__).parent.parent
FEMTO = 1e-15


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# SEQUENCE

@pytest.mark.parametrize("cell, transitions", [("cbspal_bufd", 2), ("cbspal_and2d", 6), ("cbspal_xor2d", 8)])
def test_sequence_runs_every_opposite_transition_once(cell, transitions):
    spec = charlib.CELLS[cell]
    sequence = resolve.opposite_sequence(spec)
    pairs = [(tuple(sorted(a.items())), tuple(sorted(b.items()))) for a, b in zip(sequence, sequence[1:])]
    assert len(pairs) == transitions == len(set(pairs))
    assert all(spec.value("Y", dict(a)) != spec.value("Y", dict(b)) for a, b in pairs)
    vectors = list(spec.vectors())
    wanted = {(tuple(sorted(a.items())), tuple(sorted(b.items()))) for a, b in itertools.product(vectors, repeat=2)
              if spec.value("Y", a) != spec.value("Y", b)}
    assert set(pairs) == wanted


def test_patterns_hold_each_cycle_in_its_bit():
    spec = charlib.CELLS["cbspal_and2d"]
    sequence = [{"A": 1, "A_N": 0, "B": 1, "B_N": 0}, {"A": 0, "A_N": 1, "B": 1, "B_N": 0},
                {"A": 1, "A_N": 0, "B": 0, "B_N": 1}]
    assert resolve.patterns(spec, sequence) == {"A": 0b101, "B": 0b011}


# LOADS

def test_loads_are_the_tables_up_to_each_rails_limit(cases):
    loads = resolve.admitted(libparse.read(cases / "resolve" / "loads.lib"), "cbspal_bufd")
    assert loads["Y"] == pytest.approx([2e-15, 10e-15, 50e-15])  # the default limit, the clear table left out
    assert loads["Y_N"] == pytest.approx([2e-15, 10e-15, 30e-15])  # its own limit, added as a point


def test_cell_without_rising_tables_fails(cases):
    with pytest.raises(ResolveError, match="no rising_edge table"):
        resolve.admitted(libparse.read(cases / "resolve" / "loads.lib"), "cbspal_and2d")


def test_cell_missing_from_the_liberty_fails(cases):
    with pytest.raises(ResolveError, match="0 cells cbspal_xor2d"):
        resolve.admitted(libparse.read(cases / "resolve" / "loads.lib"), "cbspal_xor2d")


def test_garbled_liberty_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (x) { cell (cbspal_bufd) { pin (Y) { max_capacitance : 0.05; ")
    with pytest.raises(libparse.LibertyError):
        resolve.admitted(libparse.read(broken), "cbspal_bufd")


def test_points_put_each_load_against_both_side_states():
    found = resolve.points({"Y": [2e-15, 50e-15], "Y_N": [2e-15, 30e-15]})
    assert set(found) == {Point(2e-15, 0.0), Point(2e-15, 2e-15), Point(50e-15, 0.0), Point(50e-15, 2e-15),
                          Point(0.0, 2e-15), Point(0.0, 30e-15), Point(2e-15, 30e-15)}
    assert len(found) == len(set(found))


def test_one_liberty_file_per_corner(tmp_path):
    (tmp_path / "cbspal_hv_ss_3p00V_125C.lib").write_text("")
    assert resolve.liberty_file("ss", tmp_path).name == "cbspal_hv_ss_3p00V_125C.lib"
    with pytest.raises(ResolveError, match="found 0"):
        resolve.liberty_file("tt", tmp_path)


# JUDGEMENT

def cycle(y, y_n, function=1):
    return Cycle(Point(50e-15, 0.0), 1, {}, {}, y, y_n, function)


def test_rails_either_side_of_half_vdd_are_right():
    figures, wrong = resolve.judge([cycle(1.651, 1.649), cycle(1.649, 1.651, 0)], 3.3)
    assert figures["wrong"] == 0 and not wrong


@pytest.mark.parametrize("rails", [(1.65, 0.0), (3.3, 1.65), (1.0, 3.0)])
def test_a_rail_at_or_past_half_vdd_is_wrong(rails):
    figures, wrong = resolve.judge([cycle(*rails)], 3.3)
    assert figures["wrong"] == 1 and wrong


def test_shares_are_the_lowest_high_and_highest_low_in_both_orders():
    first, second = cycle(3.0, 0.3), cycle(2.4, 0.6)
    for cycles in ([first, second], [second, first]):
        figures, _ = resolve.judge(cycles, 3.0)
        assert figures["high_share"] == pytest.approx(0.8)
        assert figures["low_share"] == pytest.approx(0.2)


def test_no_cycles_fail():
    with pytest.raises(ResolveError, match="no cycle"):
        resolve.judge([], 3.3)


# LOG

SEQUENCE = [{"A": 1, "A_N": 0}, {"A": 0, "A_N": 1}, {"A": 1, "A_N": 0}]


def test_log_gives_each_cycle_with_its_function():
    text = "Circuit\ncycle 1 0.1 3.2\ncycle 2 3.2 1.0e-1\n"
    cycles = resolve.read(text, "cbspal_bufd", Point(1e-14, 0.0), SEQUENCE)
    assert [(c.index, c.function, c.high, c.low) for c in cycles] == [(1, 0, 3.2, 0.1), (2, 1, 3.2, 0.1)]


@pytest.mark.parametrize("text, message", [
    ("cycle 1 0.1 3.2\n", "no cycle"),
    ("cycle 1 0.1 3.2\ncycle 1 0.1 3.2\ncycle 2 3.2 0.1\n", "again"),
    ("cycle 1 0.1 3.2\ncycle 2 3.2 nan\n", "unparsed"),
    ("cycle 1 0.1 3.2\ncycle 3 3.2 0.1\n", "out of the sequence"),
    ("Error: measure vy2 failed\ncycle 1 0.1 3.2\ncycle 2 3.2 0.1\n", "error"),
])
def test_garbled_or_short_log_fails(text, message):
    with pytest.raises(ResolveError, match=message):
        resolve.read(text, "cbspal_bufd", Point(1e-14, 0.0), SEQUENCE)


# DECK AGAINST IDEAL RAILS

IDEAL = """.subckt cbspal_bufd A A_N Y Y_N PC1 PC3 DIS VNW VSS
by Y VSS v = v({clock})*v({true})/{{vdd}}
byn Y_N VSS v = v({clock})*v({false})/{{vdd}}
.ends cbspal_bufd
"""


def run_ideal(tmp_path, clock, true, false):
    netlist = tmp_path / "ideal.spice"
    netlist.write_text(IDEAL.format(clock=clock, true=true, false=false))
    spec = charlib.CELLS["cbspal_bufd"]
    sequence = resolve.opposite_sequence(spec)
    header = ["* ideal rails", ".param vdd=3.3", f".include {netlist}"]
    point = Point(50e-15, 0.0)
    (tmp_path / "run.sp").write_text(resolve.deck("cbspal_bufd", header, point, sequence, 8e-9, 3.3, 1.2))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    return resolve.judge(resolve.read(result.stdout, "cbspal_bufd", point, sequence), 3.3)


def test_rails_that_follow_pc1_and_their_input_resolve_right(tmp_path):
    figures, _ = run_ideal(tmp_path, "PC1", "A", "A_N")
    assert figures == {"wrong": 0, "high_share": pytest.approx(1.0, abs=1e-3), "low_share": pytest.approx(0, abs=1e-3)}


def test_swapped_rails_are_wrong_in_every_cycle(tmp_path):
    figures, wrong = run_ideal(tmp_path, "PC1", "A_N", "A")
    assert figures["wrong"] == len(wrong) == 2


def test_rails_read_in_t3_not_t1(tmp_path):
    # PC3 is high in T1 and low in T3, so rails that follow it read low in mid T3
    figures, _ = run_ideal(tmp_path, "PC3", "A", "A_N")
    assert figures["wrong"] == 2 and figures["high_share"] == pytest.approx(0, abs=1e-3)


# SIGNOFF'S ENVIRONMENT

SIGNOFF_ENV = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "125",
               "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run"}


def test_signoff_setup_takes_its_corner_and_files(monkeypatch):
    for name, value in SIGNOFF_ENV.items():
        monkeypatch.setenv(name, value)
    setup = resolve.signoff_setup("cbspal_bufd", 8e-9, Path("/opt/pdk"))
    assert (setup.corner, setup.vdd, setup.dis, setup.run_dir) == ("ss", 3.0, 1.2, Path("run"))
    assert setup.header[1:] == [f".include {ROOT / 'header.spice'}", f".include {ROOT / 'cells.spice'}"]


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_HEADER"])
def test_signoff_setup_without_a_variable_fails(monkeypatch, missing):
    for name, value in SIGNOFF_ENV.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(ResolveError, match=missing):
        resolve.signoff_setup("cbspal_bufd", 8e-9, Path("/opt/pdk"))
