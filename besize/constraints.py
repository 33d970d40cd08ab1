"""Setup and hold of the CBSPAL data pins, judged by the energy criterion of the power clock rules.

A data rail that rises while PC1 is above |Vtp| flips the latch or dumps the high rail. A case is a
violation when an output is wrong in mid T3 or at its end, or when the cycle costs more than twice the
mean energy of the same cycle with the data in time.
"""

import itertools
from dataclasses import dataclass
from pathlib import Path

from . import charlib as C
from . import waveform as W
from .cell import CellError

# GRID
# PC1 slews of the three specification frequencies (2, 20 and 200 ns ramps), and two data slews.
PC1_SLEWS_NS = (1.2, 12.0, 120.0)
DATA_SLEWS_NS = (0.06, 0.6)
LOAD_F = 10e-15
STEPS = 7            # bisection steps
ENERGY_LIMIT = 2.0   # a cycle above this many times the mean is a violation
# Brackets in PC1 ramps, as (passing, failing) offsets from the reference. A hold is searched from
# the start of T3, where a changed rail still meets the held outputs.
BRACKETS = {"setup": (0.5, -0.5), "hold": (0.5, -1.5)}


@dataclass(frozen=True)
class Case:
    cell: str
    corner: str
    pin: str             # the true rail of the pair
    edge: str            # rise: the true rail rises and the complement falls
    kind: str            # setup or hold
    pc1_slew: float      # ns
    data_slew: float     # ns

    @property
    def name(self):
        return f"{self.kind}_{self.pin}_{self.edge}_s{self.pc1_slew:g}_d{self.data_slew:g}"


def side_vector(cell, pin):
    """A legal vector in which the output depends on pin, with pin at 0."""
    spec = C.CELLS[cell]
    for vector in spec.vectors():
        if vector[pin]:
            continue
        flipped = dict(vector, **{pin: 1, f"{pin}_N": 0})
        if spec.value("Y", vector) != spec.value("Y", flipped):
            return vector
    raise CellError(f"{cell}: no vector makes Y depend on {pin}")


def cycle(corner, period):
    """Four-phase waveforms of one stage for one period from the start of T1."""
    vdd, dis, quarter = corner.vdd, C.dis_level(corner), period / 4
    return {
        "PC1": [(0, 0), (quarter, 0), (2 * quarter, vdd), (3 * quarter, vdd), (period, 0)],
        "PC3": [(0, vdd), (quarter, vdd), (2 * quarter, 0), (3 * quarter, 0), (period, vdd)],
        "DIS": [(0, 0), (period / 16, dis), (3 * period / 16, dis), (quarter, 0)],
    }


def data_edge(start, stop, middle, length, vdd):
    """A pair's PWL points, switching from bit start to bit stop with its 50 % point at middle."""
    if start == stop:
        return [(0, vdd * start)]
    first = max(middle - length / 2, 0)
    return [(0, vdd * start), (first, vdd * start), (first + length, vdd * stop)]


def case_point(case, corner, offset, name):
    """The cycle with the pair's edge offset from its reference; offset None puts the edge in T1 at once."""
    length = case.pc1_slew * 1e-9 / C.SHARE
    period = 4 * length
    data_length = case.data_slew * 1e-9 / C.SHARE
    sources = cycle(corner, period)
    vector = side_vector(case.cell, case.pin)
    new = 1 if case.edge == "rise" else 0
    if case.kind == "setup":
        start, stop = 1 - new, new
        middle = data_length / 2 if offset is None else 1.5 * length - offset
    else:
        start, stop = new, 1 - new
        middle = 2 * period if offset is None else 3.5 * length + offset
    for pin in C.CELLS[case.cell].pairs:
        bit = vector[pin]
        if pin == case.pin:
            sources[pin] = data_edge(start, stop, middle, data_length, corner.vdd)
            sources[f"{pin}_N"] = data_edge(1 - start, 1 - stop, middle, data_length, corner.vdd)
        else:
            sources[pin] = [(0, corner.vdd * bit)]
            sources[f"{pin}_N"] = [(0, corner.vdd * (1 - bit))]
    marks = {"period": period, "length": length, "middle": middle, "value": stop if case.kind == "setup" else start}
    return C.Point(name, sources, {"Y": LOAD_F, "Y_N": LOAD_F}, period, period / 2000, marks)


def cycle_energy(case, corner, point, data):
    time, period = data["time"], point.marks["period"]
    vdd = corner.vdd
    clocks = sum(W.integral(time, -data[f"v({pin})"] * data[f"i(v{pin})"], 0, period) for pin in ("pc1", "pc3"))
    # A lower DIS swing is made from the same supply, so its charge is lost at VDD, not at the swing.
    dis = vdd * C.charge(data, "DIS", 0, 3 * period / 16)
    vnw = C.supply_energy(data, vdd, 0, period)
    return clocks + dis + vnw


def judge(case, corner, point, data):
    """Energy of the cycle and whether the output in mid T3 is right."""
    spec = C.CELLS[case.cell]
    vector = dict(side_vector(case.cell, case.pin))
    bit = point.marks["value"]
    vector[case.pin], vector[f"{case.pin}_N"] = bit, 1 - bit
    right = True
    for moment in (5 * point.marks["period"] / 8, 3 * point.marks["period"] / 4):
        for rail in ("Y", "Y_N"):
            level = W.at(data["time"], data[f"v({rail.lower()})"], moment)
            if (level > corner.vdd / 2) != bool(spec.value(rail, vector)):
                right = False
    return cycle_energy(case, corner, point, data), right


def run_points(case, corner, points, netlist, run_dir, pdk_root):
    text, columns = C.deck(case.cell, corner, netlist, points, pdk_root)
    C.simulate(text, run_dir, pdk_root)
    found = []
    for point in points:
        try:
            data = W.read(run_dir / f"{point.name}.txt", columns)
            found.append(judge(case, corner, point, data))
        except W.MeasureError as error:
            raise CellError(f"{run_dir / 'run.sp'}, point {point.name}: {error}") from error
    return found


def group(case):
    """The case that stands for both edges of its pin, kind and slews, which share one mean energy."""
    return Case(case.cell, case.corner, case.pin, "rise", case.kind, case.pc1_slew, case.data_slew)


def group_mean(case, pdk_root):
    """Mean energy of the case's group, in a run folder of the group's own."""
    corner = C.corners()[case.corner]
    netlist = C.EXTRACTED / f"{case.cell}.spice"
    if not netlist.is_file():
        raise CellError(f"missing {netlist}, run `signoff extract signoff/cbspal.toml {case.cell}`")
    case = group(case)
    name = f"mean_{case.kind}_{case.pin}_s{case.pc1_slew:g}_d{case.data_slew:g}"
    return case, mean_energy(case, corner, netlist, C.RUN_DIR / case.corner / case.cell / name, pdk_root)


def mean_energy(case, corner, netlist, run_dir, pdk_root):
    """Mean energy of the pair's two directions with the data in time."""
    points, cases = [], []
    for edge in ("rise", "fall"):
        other = Case(case.cell, case.corner, case.pin, edge, case.kind, case.pc1_slew, case.data_slew)
        points.append(case_point(other, corner, None, f"mean_{edge}"))
        cases.append(other)
    energies = []
    for other, point in zip(cases, points):
        (energy, right), = run_points(other, corner, [point], netlist, run_dir / f"mean_{other.edge}", pdk_root)
        if not right:
            raise CellError(f"{case.cell} at {case.corner}: wrong output with the data in time ({point.name})")
        energies.append(energy)
    return sum(energies) / len(energies)


def search(case, pdk_root, mean=None):
    """The least offset at which the cycle passes, found by bisection; returns (boundary, mean, steps)."""
    corner = C.corners()[case.corner]
    netlist = C.EXTRACTED / f"{case.cell}.spice"
    if not netlist.is_file():
        raise CellError(f"missing {netlist}, run `signoff extract signoff/cbspal.toml {case.cell}`")
    run_dir = C.RUN_DIR / case.corner / case.cell / case.name
    if mean is None:
        mean = mean_energy(case, corner, netlist, run_dir, pdk_root)
    length = case.pc1_slew * 1e-9 / C.SHARE
    passing, failing = (share * length for share in BRACKETS[case.kind])
    steps = []
    for _ in range(STEPS):
        offset = (passing + failing) / 2
        point = case_point(case, corner, offset, "step")
        (energy, right), = run_points(case, corner, [point], netlist, run_dir / "step", pdk_root)
        good = right and energy <= ENERGY_LIMIT * mean
        steps.append((offset, energy, right, good))
        if good:
            passing = offset
        else:
            failing = offset
    return passing, mean, steps


def verify(case, value, pdk_root, short=0.3, mean=None):
    """Energy and output at the Liberty value and at the value cut short by the given share."""
    corner = C.corners()[case.corner]
    netlist = C.EXTRACTED / f"{case.cell}.spice"
    run_dir = C.RUN_DIR / "verify" / case.corner / case.cell / case.name
    if mean is None:
        mean = mean_energy(case, corner, netlist, run_dir, pdk_root)
    points = [case_point(case, corner, value, "at"), case_point(case, corner, value - short * abs(value), "short")]
    (at_energy, at_right), (short_energy, short_right) = run_points(case, corner, points, netlist, run_dir, pdk_root)
    return {"mean": mean, "at": (at_energy, at_right, at_right and at_energy <= ENERGY_LIMIT * mean),
            "short": (short_energy, short_right, short_right and short_energy <= ENERGY_LIMIT * mean)}


def cases(cell, corner):
    spec = C.CELLS[cell]
    return [Case(cell, corner, pin, edge, kind, pc1, data)
            for pin in spec.pairs for edge in ("rise", "fall") for kind in ("setup", "hold")
            for pc1, data in itertools.product(PC1_SLEWS_NS, DATA_SLEWS_NS)]
