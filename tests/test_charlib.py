import numpy as np
import pytest

from besize import charlib as C
from besize import constraints as K
from besize.cell import CellError, Corner

TT = Corner("tt", "tt", 3.3, 25)


# FUNCTIONS AND JOBS

@pytest.mark.parametrize("cell, vector, y", [
    ("cbspal_and2d", {"A": 1, "A_N": 0, "B": 1, "B_N": 0}, 1),
    ("cbspal_and2d", {"A": 1, "A_N": 0, "B": 0, "B_N": 1}, 0),
    ("cbspal_xor2d", {"A": 1, "A_N": 0, "B": 0, "B_N": 1}, 1),
    ("cbspal_xor2d", {"A": 0, "A_N": 1, "B": 0, "B_N": 1}, 0),
    ("cbspal_bufd", {"A": 0, "A_N": 1}, 0),
])
def test_rails_are_complementary(cell, vector, y):
    spec = C.CELLS[cell]
    assert spec.value("Y", vector) == y
    assert spec.value("Y_N", vector) == 1 - y


def test_every_rising_rail_of_every_vector_is_a_job():
    arcs = [job for job in C.jobs("cbspal_and2d", "tt") if job.kind == "arcs"]
    rails = sorted((job.rail, dict(job.vector)["A"], dict(job.vector)["B"]) for job in arcs if job.other_load == 0)
    assert rails == [("Y", 1, 1), ("Y_N", 0, 0), ("Y_N", 0, 1), ("Y_N", 1, 0)]
    assert sorted({job.other_load for job in arcs}) == [0.0, C.LOADS_PF[0] * 1e-12]
    assert len({job.name for job in arcs}) == len(arcs)


def test_leakage_states_name_every_pin():
    names = [name for name, _ in C.leakage_states("cbspal_bufd")]
    assert "A&!A_N&PC1&PC3&!DIS" in names
    assert "!A&A_N&!PC1&PC3&!DIS" in names and len(names) == 4
    assert [name for name, _ in C.leakage_states("hv_inv_x1")] == ["A", "!A"]


def test_two_input_cells_stop_at_their_load():
    assert C.loads("cbspal_xor2d")[-1] == 0.03
    assert C.loads("cbspal_bufd")[-1] == 0.05
    assert C.loads("hv_inv_x1") == C.LOADS_PF


def test_leakage_lines_missing_or_garbled_fail(tmp_path):
    log = "leakage A 1e-12\nleakage !A 2e-12\n"
    assert C.read_leakage(log, ["A", "!A"], tmp_path) == {"A": 1e-12, "!A": 2e-12}
    with pytest.raises(CellError, match="no leakage for !A"):
        C.read_leakage("leakage A 1e-12\n", ["A", "!A"], tmp_path)
    with pytest.raises(CellError, match="garbled"):
        C.read_leakage("leakage A 1e-1x2\nleakage !A 2e-12\n", ["A", "!A"], tmp_path)


# MEASURES ON STRAIGHT-LINE WAVEFORMS

def test_cbspal_measure_on_straight_lines():
    # PC1 ramps 0 to 3.3 V over 1 ns from 7.2 ns, the rail follows 0.1 ns later and recovers to 1.2 V
    point = C.Point("p", {}, {}, 20e-9, 1e-12, {"up": 7.2e-9, "down": 12e-9, "length": 1e-9})
    time = np.array([0, 7.2, 8.2, 12, 13, 20]) * 1e-9
    clock = np.array([0, 0, 3.3, 3.3, 0, 0])
    rail_time = np.array([0, 7.3, 8.3, 12.1, 13.1, 20]) * 1e-9
    dense = np.linspace(0, 20e-9, 20001)
    data = {"time": dense, "v(pc1)": np.interp(dense, time, clock), "v(y)": np.interp(dense, rail_time,
            [0, 0, 3.3, 3.3, 1.2, 1.2]), "i(vvnw)": np.zeros_like(dense), "i(vpc1)": np.zeros_like(dense)}
    job = C.Job("cbspal_bufd", "tt", "arcs", "Y", (("A", 1), ("A_N", 0)), 0.0)
    found = C.measure_cbspal(job, TT, point, data)
    assert found["rise_delay"] == pytest.approx(0.1e-9, abs=1e-13)
    assert found["rise_slew"] == pytest.approx(0.6e-9, abs=1e-13)
    # the rail falls 2.1 V in 1 ns, so it crosses 1.65 V at 12.1 + 1.65/2.1 ns and PC1 at 12.5 ns
    assert found["fall_delay"] == pytest.approx((12.1 + 1.65 / 2.1 - 12.5) * 1e-9, abs=2e-12)
    assert found["fall_slew"] == pytest.approx(0.6e-9, abs=2e-12)
    assert found["low_after"] == pytest.approx(1.2)


# CONSTRAINTS

def test_side_vector_sensitises_the_pin():
    assert K.side_vector("cbspal_and2d", "A")["B"] == 1
    assert K.side_vector("cbspal_and2d", "B")["A"] == 1
    assert K.side_vector("cbspal_bufd", "A") == {"A": 0, "A_N": 1}


def test_setup_offset_places_the_data_before_pc1():
    case = K.Case("cbspal_bufd", "tt", "A", "rise", "setup", 1.2, 0.06)
    point = K.case_point(case, TT, 0.25e-9, "p")
    length = 2e-9
    assert point.marks["middle"] == pytest.approx(1.5 * length - 0.25e-9)
    (t0, v0), (t1, v1), (t2, v2) = point.sources["A"]
    assert (v0, v1, v2) == (0, 0, 3.3)
    assert (t1 + t2) / 2 == pytest.approx(1.5 * length - 0.25e-9)
    assert [v for _, v in point.sources["A_N"]] == [3.3, 3.3, 0]


def test_hold_offset_places_the_change_after_pc1_falls():
    case = K.Case("cbspal_bufd", "tt", "A", "fall", "hold", 1.2, 0.06)
    point = K.case_point(case, TT, -0.5e-9, "p")
    assert point.marks["middle"] == pytest.approx(3.5 * 2e-9 - 0.5e-9)
    assert [v for _, v in point.sources["A"]] == [0, 0, 3.3]


def fake_search(monkeypatch, boundary, mean=100e-15, energy=lambda offset: 150e-15):
    monkeypatch.setattr(K, "mean_energy", lambda *args: mean)
    monkeypatch.setattr(K, "run_points", lambda case, corner, points, *args: [
        (energy(point.marks["offset"]), point.marks["offset"] >= boundary) for point in points])
    original = K.case_point

    def marked(case, corner, offset, name):
        point = original(case, corner, offset, name)
        point.marks["offset"] = offset
        return point
    monkeypatch.setattr(K, "case_point", marked)


@pytest.mark.parametrize("boundary", [-0.3e-9, 0.2e-9])
def test_search_ends_at_the_least_passing_offset(monkeypatch, tmp_path, boundary):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted/cbspal_bufd.spice").write_text("")
    monkeypatch.setattr(K.C, "corners", lambda: {"tt": TT})
    fake_search(monkeypatch, boundary)
    case = K.Case("cbspal_bufd", "tt", "A", "rise", "setup", 1.2, 0.06)
    value, mean, steps = K.search(case, "/opt/pdk")
    resolution = 2e-9 / 2 ** K.STEPS
    assert boundary <= value <= boundary + resolution
    assert all(step[3] == (step[0] >= boundary) for step in steps)


def test_energy_just_past_twice_the_mean_is_a_violation(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted/cbspal_bufd.spice").write_text("")
    monkeypatch.setattr(K.C, "corners", lambda: {"tt": TT})
    # right everywhere, but above twice the mean for offsets under 0.1 ns
    fake_search(monkeypatch, -1, energy=lambda offset: 200.01e-15 if offset < 0.1e-9 else 200e-15)
    case = K.Case("cbspal_bufd", "tt", "A", "rise", "setup", 1.2, 0.06)
    value, _, _ = K.search(case, "/opt/pdk")
    assert 0.1e-9 <= value <= 0.1e-9 + 2e-9 / 2 ** K.STEPS


def test_search_without_a_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(K.C, "corners", lambda: {"tt": TT})
    with pytest.raises(CellError, match="missing build/extracted/cbspal_bufd.spice"):
        K.search(K.Case("cbspal_bufd", "tt", "A", "rise", "setup", 1.2, 0.06), "/opt/pdk")
