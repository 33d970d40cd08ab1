import numpy as np
import pytest

from besize import charlib as C
from besize import constraints as K
from besize.cell import CellError, Corner

TT = Corner("tt", "tt", 3.3, 25)
SS = Corner("ss", "ss", 3.0, 125)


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


def test_cbspal_cells_stop_at_the_load_they_resolve_at_ss():
    assert C.loads("cbspal_xor2d")[-1] == C.loads("cbspal_and2d")[-1] == 0.025
    assert C.loads("cbspal_bufd")[-1] == 0.03
    assert C.loads("hv_inv_x1") == C.LOADS_PF


def test_leakage_lines_missing_or_garbled_fail(tmp_path):
    log = "leakage A 1e-12\nleakage !A 2e-12\n"
    assert C.read_leakage(log, ["A", "!A"], tmp_path) == {"A": 1e-12, "!A": 2e-12}
    with pytest.raises(CellError, match="no leakage for !A"):
        C.read_leakage("leakage A 1e-12\n", ["A", "!A"], tmp_path)
    with pytest.raises(CellError, match="garbled"):
        C.read_leakage("leakage A 1e-1x2\nleakage !A 2e-12\n", ["A", "!A"], tmp_path)


# DIS SWING

def peak(points):
    return max(level for _, level in points)


@pytest.mark.parametrize("swing, corner, level", [
    (1.2, TT, 1.2),
    (3.3, SS, 3.0),
    (3.29, TT, 3.29),
    (3.31, TT, 3.3),
])
def test_dis_pulses_to_the_swing_or_the_supply(monkeypatch, swing, corner, level):
    monkeypatch.setattr(C.T, "DIS_SWING", swing)
    assert C.dis_level(corner) == level
    for point in C.cbspal_points("cbspal_bufd", corner, "Y", {"A": 1, "A_N": 0}, 0.0):
        assert peak(point.sources["DIS"]) == level
        assert point.sources["DIS"][-1][1] == 0
        assert peak(point.sources["PC1"]) == peak(point.sources["PC3"]) == corner.vdd
        assert peak(point.sources["A"]) == corner.vdd
    (pins,) = C.pin_points("cbspal_and2d", corner)
    assert peak(pins.sources["DIS"]) == level and pins.sources["DIS"][0][1] == level
    assert peak(pins.sources["PC3"]) == peak(pins.sources["B_N"]) == corner.vdd
    assert peak(K.cycle(corner, 8e-9)["DIS"]) == level


@pytest.mark.parametrize("swing", [0, -1.2, "1.2", None, float("nan")])
def test_garbled_swing_fails(monkeypatch, swing):
    monkeypatch.setattr(C.T, "DIS_SWING", swing)
    with pytest.raises(CellError, match="DIS_SWING"):
        C.dis_level(TT)


def test_leakage_holds_dis_low_whatever_the_swing(monkeypatch):
    monkeypatch.setattr(C.T, "DIS_SWING", 1.2)
    monkeypatch.setattr(C, "ports", lambda cell: ["Y", "Y_N", "A", "A_N", "PC1", "PC3", "DIS", "VNW", "VSS"])
    text = C.leakage_deck("cbspal_bufd", TT, C.Path("x.spice"), C.leakage_states("cbspal_bufd"), "/opt/pdk")
    assert "alter vdis dc = 0" in text and "alter vdis dc = 1.2" not in text
    assert "alter vpc3 dc = 3.3" in text


def pulses(marks, amounts, time):
    """Currents of the pin sources, each a triangle over one edge that moves the given charge at its mark."""
    width = C.EDGE_NS * 1e-9
    data = {"time": time}
    for mark, moment in marks.items():
        pin = mark.split("/")[0]
        current = data.setdefault(f"i(v{pin.lower()})", np.zeros_like(time))
        current -= np.interp(time, [moment, moment + width / 2, moment + width], [0, 2 * amounts[pin] / width, 0])
    return data


def test_pin_capacitance_is_charge_over_swing(monkeypatch):
    # 6 fC into DIS over a 1.2 V swing is 5 fF, and 3.3 fC into PC3 over 3.3 V is 1 fF
    monkeypatch.setattr(C.T, "DIS_SWING", 1.2)
    (point,) = C.pin_points("cbspal_bufd", TT)
    time = np.arange(0, point.stop + 1e-12, 1e-12)
    data = pulses(point.marks, {"DIS": 6e-15, "PC3": 3.3e-15, "A": 6.6e-15}, time)
    data["i(va_n)"] = data["i(va)"] / 2
    found = C.measure_pins(C.Job("cbspal_bufd", "tt", "pins"), TT, point, data)
    assert found["DIS/first"] == pytest.approx(5e-15, rel=1e-3, abs=0)
    assert found["DIS/second"] == pytest.approx(5e-15, rel=1e-3, abs=0)
    assert found["PC3/first"] == pytest.approx(1e-15, rel=1e-3, abs=0)
    assert found["A/rise"] == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert found["A_N/fall"] == pytest.approx(1e-15, rel=1e-3, abs=0)


def test_pin_capacitance_without_a_dis_current_fails(monkeypatch):
    monkeypatch.setattr(C.T, "DIS_SWING", 1.2)
    (point,) = C.pin_points("cbspal_bufd", TT)
    time = np.arange(0, point.stop + 1e-12, 1e-12)
    data = pulses(point.marks, {"DIS": 6e-15, "PC3": 3.3e-15, "A": 6.6e-15}, time)
    data["i(va_n)"] = data["i(va)"]
    del data["i(vdis)"]
    with pytest.raises(KeyError):
        C.measure_pins(C.Job("cbspal_bufd", "tt", "pins"), TT, point, data)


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

@pytest.mark.parametrize("swing, corner", [(1.2, TT), (3.3, SS)], ids=["swing below vdd", "vdd below swing"])
def test_dis_energy_is_vdd_times_charge(monkeypatch, swing, corner):
    # 10 fC drawn in a triangle while DIS rises, nothing from the clocks or VNW
    monkeypatch.setattr(C.T, "DIS_SWING", swing)
    period = 8e-9
    time = np.linspace(0, period, 8001)
    rise = period / 16
    current = -np.interp(time, [0, rise / 2, rise], [0, 2 * 10e-15 / rise, 0])
    zero = np.zeros_like(time)
    data = {"time": time, "i(vdis)": current, "i(vvnw)": zero,
            "v(pc1)": zero, "i(vpc1)": zero, "v(pc3)": zero + corner.vdd, "i(vpc3)": zero}
    case = K.Case("cbspal_bufd", corner.name, "A", "rise", "setup", 1.2, 0.06)
    point = C.Point("p", K.cycle(corner, period), {}, period, period / 2000, {"period": period})
    energy = K.cycle_energy(case, corner, point, data)
    assert energy == pytest.approx(corner.vdd * 10e-15, rel=1e-6, abs=0)
    assert energy != pytest.approx(swing * 10e-15, rel=1e-3, abs=0)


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
