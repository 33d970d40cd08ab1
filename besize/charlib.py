"""besize lib: characterise the cells on the netlists that `signoff extract` writes."""

import itertools
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import template as T
from . import waveform as W
from .cell import CellError, corners, ngspice

EXTRACTED = Path("build/extracted")
RUN_DIR = Path("build/run/lib")
NGSPICE_MINUTES = 20

# GRID
# Slews are 20 % to 80 % times of a straight ramp, so a ramp lasts slew / SHARE.
SHARE = 0.6
SLEWS_NS = (0.06, 0.24, 1.2, 6.0, 24.0, 120.0)
LOADS_PF = (0.002, 0.005, 0.01, 0.02, 0.05)
# On the four-phase clock PC3 turns the footer off while PC1 rises. At ss a rail loaded past these
# with the other rail bare is still low when that happens, and the bare rail takes the latch
# (python -m besize.resolve), so the CBSPAL tables stop here.
LOADS_BUFD_PF = (0.002, 0.005, 0.01, 0.02, 0.03)
LOADS_PAIR_PF = (0.002, 0.005, 0.01, 0.02, 0.025)
EDGE_NS = 0.1  # DIS, PC3 and data edges of the CBSPAL benches
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17"

# The rail after recovery creeps down towards |Vtp| for microseconds, so its fall slew depends on
# where the swing is taken to end. We end it one vector step and half a ramp after PC1 reaches 0, as
# signoff's arcs do with the step_ns of signoff/cbspal.toml.
STEP_NS = 2.0


@dataclass(frozen=True)
class Cbspal:
    pairs: tuple
    y: str   # Liberty next state of Y, on the true and complement rails
    y_n: str
    verilog_y: str
    verilog_y_n: str

    @property
    def inputs(self):
        return tuple(itertools.chain.from_iterable((pin, f"{pin}_N") for pin in self.pairs))

    def vectors(self):
        """Legal input vectors, as {pin: 0 or 1} over both rails of every pair."""
        for bits in itertools.product((0, 1), repeat=len(self.pairs)):
            vector = {}
            for pin, bit in zip(self.pairs, bits):
                vector[pin], vector[f"{pin}_N"] = bit, 1 - bit
            yield vector

    def value(self, rail, vector):
        return evaluate(self.y if rail == "Y" else self.y_n, vector)


@dataclass(frozen=True)
class Static:
    inputs: tuple
    output: str
    function: str
    verilog: str


CELLS = {
    "cbspal_bufd": Cbspal(("A",), "A", "A_N", "A", "A_N"),
    "cbspal_and2d": Cbspal(("A", "B"), "A&B", "A_N|B_N", "A & B", "A_N | B_N"),
    "cbspal_xor2d": Cbspal(("A", "B"), "(A&B_N)|(A_N&B)", "(A&B)|(A_N&B_N)",
                           "(A & B_N) | (A_N & B)", "(A & B) | (A_N & B_N)"),
    "hv_inv_x1": Static(("A",), "Y", "!A", "~A"),
    "tap": None,
    "fill_2": None,
    "fill_3": None,
}


def cores():
    """Cores this process may run on, which taskset narrows."""
    return len(os.sched_getaffinity(0)) or 1


def loads(cell):
    spec = CELLS[cell]
    if not isinstance(spec, Cbspal):
        return LOADS_PF
    return LOADS_PAIR_PF if len(spec.pairs) > 1 else LOADS_BUFD_PF


def evaluate(expression, vector):
    text = expression.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    for pin in sorted(vector, key=len, reverse=True):
        text = re.sub(rf"\b{pin}\b", str(bool(vector[pin])), text)
    return int(eval(text, {"__builtins__": {}}))


def dis_level(corner):
    """Height of the DIS pulse, the library's swing or the corner's supply where that is lower."""
    swing = T.DIS_SWING
    if isinstance(swing, bool) or not isinstance(swing, (int, float)) or not swing > 0:
        raise CellError(f"besize.template.DIS_SWING is {swing!r}, not a voltage above 0")
    return min(swing, corner.vdd)


def pin_high(pin, corner):
    return dis_level(corner) if pin == "DIS" else corner.vdd


def ports(cell):
    text = (Path("cells") / cell / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CellError(f"cells/{cell}/{cell}.spice has no .subckt {cell}")
    return match[1].split()


# DECKS

def header(corner, netlist, pdk_root):
    return [
        f"* {netlist.stem} characterisation at {corner.name}, {corner.vdd} V, {corner.temp} C",
        f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp}",
        f".include {netlist.resolve()}",
        OPTIONS,
    ]


def pwl(points):
    return "[ " + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + " ]"


def ramp(level, t, length, start, stop):
    """PWL points of one edge from start to stop at time t."""
    return [(t, start), (t + length, stop)] if level is None else [(t, level)]


@dataclass
class Point:
    """One transient of a job, with its stimulus and the times that its measures need."""
    name: str
    sources: dict
    loads: dict
    stop: float
    step: float
    marks: dict = field(default_factory=dict)


def cbspal_points(cell, corner, rail, vector, other_load):
    vdd, dis = corner.vdd, dis_level(corner)
    edge = EDGE_NS * 1e-9
    points = []
    for slew, load in itertools.product(SLEWS_NS, loads(cell)):
        length = slew * 1e-9 / SHARE
        t_dis, t_up = 3.6e-9, 7.2e-9
        t_down = t_up + length + max(4e-9, length)
        stop = t_down + 1.5 * length + STEP_NS * 1e-9
        sources = {
            "PC1": [(0, 0), (t_up, 0), (t_up + length, vdd), (t_down, vdd), (t_down + length, 0)],
            "PC3": [(0, vdd)],
            "DIS": [(0, dis), (t_dis, dis), (t_dis + edge, 0)],
        }
        for pin in CELLS[cell].inputs:
            sources[pin] = [(0, vdd * vector[pin])]
        other = "Y_N" if rail == "Y" else "Y"
        points.append(Point(f"s{slew:g}_c{load * 1e3:g}", sources, {rail: load * 1e-12, other: other_load}, stop,
                            min(length / 50, 0.5e-9), {"slew": slew, "load": load, "up": t_up, "down": t_down,
                                                      "length": length}))
    return points


def pin_points(cell, corner):
    """Edges of DIS, PC3 and each data pair with PC1 low, for the pin capacitances."""
    vdd = corner.vdd
    edge = EDGE_NS * 1e-9
    gap = 2e-9
    sources = {"PC1": [(0, 0)]}
    marks = {}
    t = gap
    for pin in ("DIS", "PC3"):
        level = pin_high(pin, corner)
        sources[pin] = [(0, level), (t, level), (t + edge, 0)]
        marks[f"{pin}/first"] = t
        t += gap
        sources[pin] += [(t, 0), (t + edge, level)]
        marks[f"{pin}/second"] = t
        t += gap
    for pin in CELLS[cell].pairs:
        sources[pin] = [(0, 0)]
        sources[f"{pin}_N"] = [(0, vdd)]
        for level in (vdd, 0):
            sources[pin] += [(t, vdd - level), (t + edge, level)]
            sources[f"{pin}_N"] += [(t, level), (t + edge, vdd - level)]
            marks[f"{pin}/{'rise' if level else 'fall'}"] = t
            t += gap
    for pin in CELLS[cell].inputs:
        sources.setdefault(pin, [(0, 0)])
    loads = {"Y": LOADS_PF[0] * 1e-12, "Y_N": LOADS_PF[0] * 1e-12}
    return [Point("pins", sources, loads, t, 5e-12, marks)]


def static_points(cell, corner):
    vdd = corner.vdd
    spec = CELLS[cell]
    points = []
    for slew, load in itertools.product(SLEWS_NS, loads(cell)):
        length = slew * 1e-9 / SHARE
        settle = max(3e-9, 2 * length)
        t_up = 1e-9
        t_down = t_up + length + settle
        stop = t_down + length + settle
        sources = {"A": [(0, 0), (t_up, 0), (t_up + length, vdd), (t_down, vdd), (t_down + length, 0)]}
        points.append(Point(f"s{slew:g}_c{load * 1e3:g}", sources, {spec.output: load * 1e-12}, stop,
                            max(length / 50, 2e-12), {"slew": slew, "load": load, "up": t_up, "down": t_down,
                                                      "length": length}))
    return points


def deck(cell, corner, netlist, points, pdk_root):
    pins = ports(cell)
    lines = header(corner, netlist, pdk_root)
    nodes = [pin.lower() for pin in pins]
    lines.append(f"xdut {' '.join(nodes)} {cell}")
    lines.append(f"vvnw vnw 0 {corner.vdd}")
    lines.append("vvss vss 0 0")
    driven = [pin for pin in pins if pin not in ("VNW", "VSS") and pin in points[0].sources]
    for pin in driven:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    loads = sorted({name for point in points for name in point.loads})
    for name in loads:
        lines.append(f"cload_{name.lower()} {name.lower()} 0 1f")
    saved = [f"v({pin.lower()})" for pin in pins if pin not in ("VNW", "VSS")]
    saved += [f"i(v{pin.lower()})" for pin in driven] + ["i(vvnw)", "i(vvss)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"save {' '.join(saved)}"]
    for point in points:
        for pin in driven:
            lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(point.sources[pin] + [(point.stop * 2 + 1e-6, point.sources[pin][-1][1])])}")
        for name in loads:
            lines.append(f"alter cload_{name.lower()} = {point.loads.get(name, 0):.6g}")
        lines.append(f"tran {point.step / 10:.6g} {point.stop + 2 * point.step:.9g} 0 {point.step:.6g}")
        lines.append(f"wrdata {point.name}.txt {' '.join(saved)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    columns = saved
    return "\n".join(lines) + "\n", columns


def leakage_deck(cell, corner, netlist, states, pdk_root):
    pins = ports(cell)
    lines = header(corner, netlist, pdk_root)
    lines.append(f"xdut {' '.join(pin.lower() for pin in pins)} {cell}")
    lines.append(f"vvnw vnw 0 {corner.vdd}")
    lines.append("vvss vss 0 0")
    driven = [pin for pin in pins if pin not in ("VNW", "VSS")]
    sources = [pin for pin in driven if pin in states[0][1]]
    for pin in sources:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 dc 0")
    lines += [".control", "set num_threads=1"]
    for name, state in states:
        for pin in sources:
            lines.append(f"alter v{pin.lower()} dc = {pin_high(pin, corner) * state[pin]:.6g}")
        lines.append("op")
        terms = [f"v({pin.lower()})*v{pin.lower()}#branch" for pin in sources] + [f"{corner.vdd}*vvnw#branch"]
        lines.append(f"let power = -({' + '.join(terms)})")
        lines.append(f'echo "leakage {name} $&power"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def simulate(text, run_dir, pdk_root):
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.txt"):
        old.unlink()
    log = ngspice(text, run_dir, run_dir / "run.sp", pdk_root, NGSPICE_MINUTES)
    text = log.read_text(errors="replace")
    if re.search(r"^\s*Error\b|simulation\(s\) aborted|doAnalyses", text, re.M):
        raise CellError(f"{run_dir / 'run.sp'}: ngspice failed, see {log}")
    return text


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    kind: str            # arcs, pins, static or leakage
    rail: str = ""
    vector: tuple = ()   # sorted (pin, bit) pairs
    other_load: float = 0.0

    @property
    def name(self):
        parts = [self.kind]
        if self.rail:
            parts.append(self.rail)
        if self.vector:
            parts.append("".join(f"{pin}{bit}" for pin, bit in self.vector if not pin.endswith("_N")))
        if self.kind == "arcs":
            parts.append(f"o{self.other_load * 1e15:g}")
        return "_".join(parts)


def leakage_states(cell):
    spec = CELLS[cell]
    if isinstance(spec, Static):
        return [("&".join(pin if bit else f"!{pin}" for pin, bit in zip(spec.inputs, bits)),
                 dict(zip(spec.inputs, bits)))
                for bits in itertools.product((1, 0), repeat=len(spec.inputs))]
    states = []
    for clock in (1, 0):
        for vector in spec.vectors():
            state = dict(vector, PC1=clock, PC3=1, DIS=0)
            name = "&".join(pin if state[pin] else f"!{pin}" for pin in spec.inputs + ("PC1", "PC3", "DIS"))
            states.append((name, state))
    return states


def jobs(cell, corner):
    spec = CELLS[cell]
    if spec is None:
        return []
    found = [Job(cell, corner, "leakage")]
    if isinstance(spec, Static):
        return found + [Job(cell, corner, "static")]
    found.append(Job(cell, corner, "pins"))
    for rail in ("Y", "Y_N"):
        for vector in spec.vectors():
            if spec.value(rail, vector):
                for other in (0.0, LOADS_PF[0] * 1e-12):
                    found.append(Job(cell, corner, "arcs", rail, tuple(sorted(vector.items())), other))
    return found


def run_job(job, pdk_root):
    corner = corners()[job.corner]
    netlist = EXTRACTED / f"{job.cell}.spice"
    if not netlist.is_file():
        raise CellError(f"missing {netlist}, run `signoff extract signoff/cbspal.toml {job.cell}`")
    run_dir = RUN_DIR / job.corner / job.cell / job.name
    if job.kind == "leakage":
        log = simulate(leakage_deck(job.cell, corner, netlist, leakage_states(job.cell), pdk_root), run_dir, pdk_root)
        return job, {"leakage": read_leakage(log, [name for name, _ in leakage_states(job.cell)], run_dir)}
    if job.kind == "static":
        points = static_points(job.cell, corner)
    elif job.kind == "pins":
        points = pin_points(job.cell, corner)
    else:
        points = cbspal_points(job.cell, corner, job.rail, dict(job.vector), job.other_load)
    text, columns = deck(job.cell, corner, netlist, points, pdk_root)
    simulate(text, run_dir, pdk_root)
    measure = {"static": measure_static, "pins": measure_pins, "arcs": measure_cbspal}[job.kind]
    results = {}
    for point in points:
        try:
            data = W.read(run_dir / f"{point.name}.txt", columns)
            results[point.name] = measure(job, corner, point, data)
        except W.MeasureError as error:
            raise CellError(f"{run_dir / 'run.sp'}, point {point.name}: {error}") from error
    return job, results


def read_leakage(log, names, run_dir):
    found = {}
    for match in re.finditer(r"^leakage (\S+) (\S+)\s*$", log, re.M):
        try:
            found[match[1]] = float(match[2])
        except ValueError as error:
            raise CellError(f"{run_dir / 'run.log'}: garbled leakage line {match[0]!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise CellError(f"{run_dir / 'run.log'}: no leakage for {', '.join(missing)}")
    return found


# MEASURES

def supply_energy(data, vdd, start, stop):
    return -vdd * W.integral(data["time"], data["i(vvnw)"], start, stop)


def charge(data, pin, start, stop):
    return -W.integral(data["time"], data[f"i(v{pin.lower()})"], start, stop)


def measure_cbspal(job, corner, point, data):
    vdd, half = corner.vdd, corner.vdd / 2
    time, clock = data["time"], data["v(pc1)"]
    rail = data[f"v({job.rail.lower()})"]
    up, down, length = point.marks["up"], point.marks["down"], point.marks["length"]
    before = up - 0.1e-9
    first = W.at(time, rail, up)
    high = W.at(time, rail, down)
    last = W.at(time, rail, point.stop)
    return {
        "rise_delay": W.delay(time, clock, rail, "rise", "rise", half, half, before, down),
        "rise_slew": W.slew(time, rail, "rise", first, high, before, down),
        "fall_delay": W.delay(time, clock, rail, "fall", "fall", half, half, down, point.stop),
        "fall_slew": W.slew(time, rail, "fall", high, last, down, point.stop),
        "rise_energy": supply_energy(data, vdd, before, down),
        "fall_energy": supply_energy(data, vdd, down, point.stop),
        "clock_rise_charge": charge(data, "PC1", before, down),
        "clock_fall_charge": charge(data, "PC1", down, point.stop),
        "high": high,
        "low_after": last,
    }


def measure_pins(job, corner, point, data):
    found = {}
    edge = EDGE_NS * 1e-9
    for mark, moment in point.marks.items():
        pin, _ = mark.split("/")
        window = (moment - 0.2e-9, moment + edge + 1.5e-9)
        found[mark] = abs(charge(data, pin, *window)) / pin_high(pin, corner)
        if pin in CELLS[job.cell].pairs:
            found[mark.replace(pin, f"{pin}_N", 1)] = abs(charge(data, f"{pin}_N", *window)) / corner.vdd
    return found


def measure_static(job, corner, point, data):
    vdd, half = corner.vdd, corner.vdd / 2
    spec = CELLS[job.cell]
    time, stimulus = data["time"], data[f"v({spec.inputs[0].lower()})"]
    output = data[f"v({spec.output.lower()})"]
    up, down = point.marks["up"], point.marks["down"]
    before_up, before_down = up - 0.05e-9, down - 0.05e-9
    load = point.marks["load"] * 1e-12
    first, middle, last = W.at(time, output, before_up), W.at(time, output, before_down), W.at(time, output, point.stop)
    return {
        "fall_delay": W.delay(time, stimulus, output, "rise", "fall", half, half, before_up, before_down),
        "fall_slew": W.slew(time, output, "fall", first, middle, before_up, before_down),
        "rise_delay": W.delay(time, stimulus, output, "fall", "rise", half, half, before_down, point.stop),
        "rise_slew": W.slew(time, output, "rise", middle, last, before_down, point.stop),
        "fall_energy": supply_energy(data, vdd, before_up, before_down),
        "rise_energy": supply_energy(data, vdd, before_down, point.stop) - load * vdd ** 2,
        "rise_charge": charge(data, spec.inputs[0], before_up, before_down) / vdd,
        "fall_charge": -charge(data, spec.inputs[0], before_down, point.stop) / vdd,
        "window_up": before_down - before_up,
        "window_down": point.stop - before_down,
    }


def characterise(cells, corner_names, workers=None, pdk_root=None, out=print):
    """Every job of every cell and corner, in parallel; returns {(cell, corner): {job: results}}."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    table = corners()
    for name in corner_names:
        if name not in table:
            raise CellError(f"unknown corner {name}")
    work = [job for cell in cells for name in corner_names for job in jobs(cell, name)]
    found = {(cell, name): {} for cell in cells for name in corner_names}
    workers = workers or cores()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, pdk_root) for job in work]
        for future in futures:
            job, results = future.result()
            found[(job.cell, job.corner)][job] = results
            out(f"characterised {job.cell} {job.corner} {job.name}")
    return found
