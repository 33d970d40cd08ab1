"""The CBSPAL cells on the four-phase power clock at every load pair that their Liberty admits."""

import argparse
import itertools
import os
import re
import sys
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import charlib as C
from . import energy
from . import libparse
from .cell import CellError, Corner, UsageError, bench_header, corners, frequency, ngspice

LIBERTY = Path("lib/liberty")
RUN_DIR = Path("build/run/resolve")
OUTPUTS = ("Y", "Y_N")
EDGE = 0.1e-9  # data edges at the start of T1
STEPS = 4000  # per period, as in every transient bench


class ResolveError(CellError):
    pass


@dataclass(frozen=True)
class Point:
    y: float  # F on Y
    y_n: float  # F on Y_N

    @property
    def name(self):
        return f"y{self.y * 1e15:g}_yn{self.y_n * 1e15:g}"


@dataclass
class Cycle:
    point: Point
    index: int
    previous: dict
    vector: dict
    y: float  # V in mid T3
    y_n: float
    function: int  # the value that Y should hold

    @property
    def high(self):
        return self.y if self.function else self.y_n

    @property
    def low(self):
        return self.y_n if self.function else self.y


# LOADS

def liberty_file(corner_name, folder=LIBERTY):
    found = sorted(Path(folder).glob(f"cbspal_hv_{corner_name}_*.lib"))
    if len(found) != 1:
        raise ResolveError(f"expected one Liberty file of corner {corner_name} in {folder}, found {len(found)}")
    return found[0]


def admitted(library, cell):
    """{output: loads in F} that the Liberty admits on each rail: every load of its rising-edge
    tables up to the rail's max_capacitance, and that limit."""
    found = library.find("cell", cell)
    if len(found) != 1:
        raise ResolveError(f"the Liberty has {len(found)} cells {cell}")
    default = library.attributes.get("default_max_capacitance")
    templates = libparse.templates(library)
    loads = {}
    for output in OUTPUTS:
        pin = found[0].one("pin", output)
        limit = pin.attributes.get("max_capacitance", default)
        try:
            limit = float(limit)
        except (TypeError, ValueError) as error:
            raise ResolveError(f"{cell} pin {output}: no max_capacitance") from error
        index = set()
        for timing in pin.find("timing"):
            if timing.attributes.get("timing_type") != "rising_edge":
                continue
            index.update(libparse.table(timing.one("cell_rise"), templates).index_2)
        if not index:
            raise ResolveError(f"{cell} pin {output}: no rising_edge table")
        loads[output] = sorted({load for load in index if load <= limit} | {limit})
    return {output: [load * 1e-12 for load in values] for output, values in loads.items()}


def points(loads):
    """Each load of each rail against a bare other rail and against the least load of the tables,
    the two side states of the characterisation."""
    sides = (0.0, min(min(values) for values in loads.values()))
    found = [Point(load, side) for load in loads["Y"] for side in sides]
    found += [Point(side, load) for load in loads["Y_N"] for side in sides]
    return list(dict.fromkeys(found))


# VECTORS

def opposite_sequence(spec):
    """Vectors of a warm-up cycle and then every transition between vectors of opposite output
    once: an Euler circuit, which exists because each vector has as many such transitions in as out."""
    vectors = list(spec.vectors())
    out = defaultdict(list)
    for previous, current in itertools.product(range(len(vectors)), repeat=2):
        if spec.value("Y", vectors[previous]) != spec.value("Y", vectors[current]):
            out[previous].append(current)
    start = len(vectors) - 1
    stack, circuit = [start], []
    while stack:
        if out[stack[-1]]:
            stack.append(out[stack[-1]].pop(0))
        else:
            circuit.append(stack.pop())
    return [vectors[index] for index in reversed(circuit)]


def patterns(spec, sequence):
    """One integer per input pair whose bit k is the pair's value in cycle k."""
    return {pin: sum(vector[pin] << k for k, vector in enumerate(sequence)) for pin in spec.pairs}


# DECK

def deck(cell, header, point, sequence, period, vdd, dis):
    spec = C.CELLS[cell]
    bits = patterns(spec, sequence)
    pins = C.ports(cell)
    lines = list(header) + [
        f".param per={period:.6g} ph={{per/4}} edge={EDGE:.6g}",
        ".func bit(pattern, k) {floor(pattern/pow(2, k)) - 2*floor(pattern/pow(2, k + 1))}",
        ".func now(pattern) {bit(pattern, floor(time/per))}",
        ".func before(pattern) {bit(pattern, floor(time/per) - 1)}",
        ".func held(pattern) {before(pattern) + (now(pattern) - before(pattern))*min(1, (time - per*floor(time/per))/edge)}",
        "",
        "* FOUR-PHASE POWER CLOCK",
        "vpc1 pc1 0 pulse(0 {vdd} {ph} {ph} {ph} {ph} {per})",
        "vpc3 pc3 0 pulse({vdd} 0 {ph} {ph} {ph} {ph} {per})",
        f"vdis dis 0 pulse(0 {dis:.6g} 0 {{per/16}} {{per/16}} {{per/8}} {{per}})",
        "vnw vnw 0 {vdd}",
        "vedge edge 0 pulse(0 1 0 {edge} {edge} {ph} {per})",
        "redge edge 0 1meg",
        "",
        "* DATA, set at the start of T1 and held",
    ]
    for pin in spec.pairs:
        lines.append(f"b{pin.lower()} {pin.lower()} 0 v = {{vdd}}*held({bits[pin]})")
        lines.append(f"b{pin.lower()}_n {pin.lower()}_n 0 v = {{vdd}}*(1 - held({bits[pin]}))")
    nodes = {"PC1": "pc1", "PC3": "pc3", "DIS": "dis", "VNW": "vnw", "VSS": "0", "Y": "y", "Y_N": "y_n"}
    lines.append(f"xdut {' '.join(nodes.get(pin, pin.lower()) for pin in pins)} {cell}")
    for rail, load in (("y", point.y), ("y_n", point.y_n)):
        if load > 0:
            lines.append(f"c{rail} {rail} 0 {load:.6g}")
    step = period / STEPS
    lines += ["", ".control", "set num_threads=1", f"tran {step:.6g} {len(sequence) * period:.6g} 0 {step:.6g}"]
    for k in range(1, len(sequence)):
        middle = k * period + 5 * period / 8
        lines += [f"meas tran vy{k} find v(y) at={middle:.9g}", f"meas tran vyn{k} find v(y_n) at={middle:.9g}",
                  f'echo "cycle {k} $&vy{k} $&vyn{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


CYCLE_LINE = re.compile(rf"^cycle (\d+) ({energy.NUMBER}) ({energy.NUMBER})$")


def read(text, cell, point, sequence):
    """The judged cycles of one point's log; a missing, repeated or garbled cycle fails."""
    spec = C.CELLS[cell]
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if energy.NGSPICE_ERROR.search(line):
            raise ResolveError(f"point {point.name}: ngspice reported an error on line {number}: {line.strip()}")
        if not line.startswith("cycle"):
            continue
        match = CYCLE_LINE.match(line.strip())
        if not match:
            raise ResolveError(f"point {point.name}: unparsed line {number}: {line.strip()}")
        index = int(match[1])
        if index in found or not 1 <= index < len(sequence):
            raise ResolveError(f"point {point.name}: cycle {index} again or out of the sequence")
        found[index] = Cycle(point, index, sequence[index - 1], sequence[index], float(match[2]), float(match[3]),
                             spec.value("Y", sequence[index]))
    missing = [index for index in range(1, len(sequence)) if index not in found]
    if missing:
        raise ResolveError(f"point {point.name}: no cycle {missing}")
    return [found[index] for index in sorted(found)]


# RUN

@dataclass
class Setup:
    cell: str
    corner: str
    vdd: float
    dis: float
    period: float
    header: list
    run_dir: Path
    pdk_root: Path


def run_point(setup, point, sequence):
    text = deck(setup.cell, setup.header, point, sequence, setup.period, setup.vdd, setup.dis)
    log = ngspice(text, setup.run_dir / point.name, f"{setup.cell} at {point.name}", setup.pdk_root)
    return read(log.read_text(errors="replace"), setup.cell, point, sequence)


def judge(cycles, vdd):
    if not cycles:
        raise ResolveError("no cycle to judge")
    wrong = [cycle for cycle in cycles if not cycle.high > vdd / 2 > cycle.low]
    return {"wrong": len(wrong), "high_share": min(cycle.high for cycle in cycles) / vdd,
            "low_share": max(cycle.low for cycle in cycles) / vdd}, wrong


def describe(cycle, spec):
    def text(vector):
        return "".join(str(vector[pin]) for pin in spec.pairs)
    rising = "Y" if cycle.function else "Y_N"
    loads = {"Y": cycle.point.y, "Y_N": cycle.point.y_n}
    other = "Y_N" if rising == "Y" else "Y"
    return (f"wrong: {rising} rising with {loads[rising] * 1e15:g} fF, {other} with {loads[other] * 1e15:g} fF, "
            f"{''.join(spec.pairs)} = {text(cycle.vector)} after {text(cycle.previous)}: "
            f"{cycle.high:.3f} / {cycle.low:.3f} V in mid T3")


def resolve(setup, liberty, jobs=None, out=print):
    spec = C.CELLS.get(setup.cell)
    if not isinstance(spec, C.Cbspal):
        raise UsageError(f"{setup.cell} is not a CBSPAL cell")
    found = points(admitted(libparse.read(liberty), setup.cell))
    sequence = opposite_sequence(spec)
    with ProcessPoolExecutor(max_workers=jobs or C.cores()) as pool:
        results = list(pool.map(run_point, [setup] * len(found), found, [sequence] * len(found)))
    cycles = [cycle for result in results for cycle in result]
    figures, wrong = judge(cycles, setup.vdd)
    tag = energy.label(setup.period)
    out(f"{setup.cell} at {setup.corner}, {1e-6 / setup.period:g} MHz, {len(found)} load points from {liberty}, "
        f"{len(cycles)} cycles")
    for cycle in wrong:
        out(describe(cycle, spec))
    for name, value in figures.items():
        out(f"{name}_{tag} = {value:.6g}")
    return figures


def signoff_setup(cell, period, pdk_root):
    """The corner, header and netlist that signoff hands a command bench."""
    try:
        corner = Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                        float(os.environ["SIGNOFF_TEMP"]))
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise ResolveError(f"signoff's environment is incomplete: {error}") from error
    lines = [f"* {cell} on the four-phase clock at {corner.name}", f".include {header.resolve()}",
             f".include {netlist.resolve()}"]
    return Setup(cell, corner.name, corner.vdd, C.dis_level(corner), period, lines, run_dir, pdk_root)


def own_setup(cell, corner_name, period, pdk_root):
    table = corners()
    if corner_name not in table:
        raise UsageError(f"unknown corner {corner_name}, the specification has {', '.join(table)}")
    corner = table[corner_name]
    netlist = C.EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        raise ResolveError(f"missing {netlist}, run `signoff extract signoff/cbspal.toml {cell}`")
    header = bench_header(f"{cell} on the four-phase clock at {corner.name}", corner, netlist, pdk_root)
    return Setup(cell, corner.name, corner.vdd, C.dis_level(corner), period, header,
                 RUN_DIR / cell / corner.name, pdk_root)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m besize.resolve", description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt", help="ignored under signoff, which names the corner")
    parser.add_argument("--pc", default="125MHz", help="power-clock frequency")
    parser.add_argument("--liberty", help="default: the committed Liberty file of the corner")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        period = 1 / frequency(args.pc)
        if "SIGNOFF_DIR" in os.environ:
            setup = signoff_setup(args.cell, period, pdk_root)
        else:
            setup = own_setup(args.cell, args.corner, period, pdk_root)
        liberty = Path(args.liberty) if args.liberty else liberty_file(setup.corner)
        resolve(setup, liberty, args.jobs)
    except UsageError as error:
        print(f"besize: {error}", file=sys.stderr)
        return 2
    except (CellError, libparse.LibertyError) as error:
        print(f"besize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
