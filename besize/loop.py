import concurrent.futures
import datetime
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from scipy.optimize import Bounds, minimize

from . import cell as cellrun
from . import energy
from . import template as T
from .devices import WIDTH_GRID, WIDTH_MAX, WIDTH_MIN
from .layout import LayoutError, build
from .netlist import read
from .output import write_text

CELLS_DIR = Path("cells")
DOC_DIR = Path("doc/loop")
RUN_DIR = Path("build/run/loop")
VARIABLES = ("latch", "pdn", "footer", "discharge")
OBJECTIVES = ("area", "energy")
PERIODS = (800e-9, 80e-9, 8e-9)
TAGS = tuple(energy.label(period) for period in PERIODS)
ENERGY_CORNER = "tt"
ENERGY_TAG = "12m5"
RHOBEG = 0.5  # um
RHOEND = 0.05  # um, the width grid
CLOAD = 10e-15
MAX_FINGERS = 4
CALLS_PER_EVALUATION = 20  # COBYLA calls allowed per budgeted evaluation, most of them cache hits
NO_FIGURE = -1.0  # margin of every row on a step that gave no figures


class BudgetSpent(Exception):
    pass


def floor_to_grid(value):
    return round(math.floor(value / WIDTH_GRID + 1e-6) * WIDTH_GRID, 4)


# A finger runs up the row, so the row's height caps it well below WIDTH_MAX: nMOS Activ between
# NMOS_FLOOR and NMOS_TOP, pMOS Activ from PMOS_BOTTOM to NW.c1 below the island's top.
ROW_FINGER = {"nmos": floor_to_grid(T.NMOS_TOP - T.NMOS_FLOOR),
              "pmos": floor_to_grid(T.ISLAND_TOP - T.WELL_ENCLOSURE - T.PMOS_BOTTOM)}


def snap(value, high=WIDTH_MAX):
    """A finger width on the grid, within WIDTH_MIN and the lower of `high` and WIDTH_MAX."""
    high = min(high, WIDTH_MAX)
    value = round(round(value / WIDTH_GRID) * WIDTH_GRID, 4)
    return min(max(value, WIDTH_MIN), floor_to_grid(high))


def role(name):
    if name in ("XM1", "XM2"):
        return "latch"
    if name.startswith("XN"):
        return "pdn"
    if name == "XM3":
        return "footer"
    if name.startswith(("XM6", "XM4")):  # an F clamp shares its diffusion with the output's M6
        return "discharge"
    return None


def spice_um(value):
    text = f"{value:.2f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


# DESIGN

@dataclass(frozen=True)
class Sizing:
    widths: tuple  # finger width of each variable, um
    fingers: tuple  # finger count of each variable

    def total(self, variable):
        index = VARIABLES.index(variable)
        return round(self.widths[index] * self.fingers[index], 4)

    def label(self):
        return "  ".join(f"{variable} {width:.2f}x{count}"
                         for variable, width, count in zip(VARIABLES, self.widths, self.fingers))


@dataclass
class Design:
    """A cell's schematic and the devices behind each loop variable."""
    cell: str
    text: str
    schematic: object
    groups: dict
    kinds: dict
    topology: str
    dis_swing: float

    @classmethod
    def load(cls, cell, cells_dir=CELLS_DIR, dis_swing=None):
        path = Path(cells_dir) / cell / f"{cell}.spice"
        if not path.is_file():
            raise cellrun.UsageError(f"unknown cell {cell}")
        text = path.read_text()
        schematic = read(path, cell)
        groups = {variable: [] for variable in VARIABLES}
        for name in schematic.devices:
            if role(name):
                groups[role(name)].append(name)
        kinds = {}
        for variable, names in groups.items():
            if not names:
                raise cellrun.CellError(f"{path}: no {variable} device")
            devices = [schematic.devices[name] for name in names]
            if len({(device.kind, device.w, device.ng) for device in devices}) != 1:
                raise cellrun.CellError(f"{path}: the {variable} devices {', '.join(names)} differ in kind or size")
            kinds[variable] = devices[0].kind
        outputs = {"Y", "Y_N"}
        inner = any(schematic.devices[name].drain not in outputs for name in groups["discharge"])
        clamps = any(name.startswith("XM4") for name in schematic.devices)
        topology = ("M6 on every node" if inner else "M6 on the outputs") + (", F clamps" if clamps else "")
        if dis_swing is None:
            dis_swing = deck_swing(cellrun.bench_deck(cell))
        return cls(cell, text, schematic, groups, kinds, topology, dis_swing)

    def committed(self):
        first = {variable: self.schematic.devices[names[0]] for variable, names in self.groups.items()}
        return {variable: (device.w, device.ng) for variable, device in first.items()}

    def high(self, variable):
        return min(WIDTH_MAX, ROW_FINGER[self.kinds[variable]])

    def start(self, fingers):
        """The committed total widths spread over `fingers`, snapped."""
        committed = self.committed()
        widths = tuple(snap(committed[variable][0] / count, self.high(variable))
                       for variable, count in zip(VARIABLES, fingers))
        return Sizing(widths, tuple(fingers))

    def finger_counts(self):
        """Finger counts whose fingers can hold the committed total width within the row."""
        options = []
        for variable in VARIABLES:
            total = self.committed()[variable][0]
            low = max(1, math.ceil(total / self.high(variable) - 1e-6))
            high = min(MAX_FINGERS, math.floor(total / WIDTH_MIN + 1e-6))
            options.append(range(low, max(low, high) + 1))
        return [tuple(counts) for counts in itertools.product(*options)]

    def devices(self, sizing):
        """{device: (total width, fingers, length)} of every device at `sizing`."""
        sized = {}
        for name, device in self.schematic.devices.items():
            variable = role(name)
            if variable:
                sized[name] = (sizing.total(variable), sizing.fingers[VARIABLES.index(variable)], device.l)
            else:
                sized[name] = (device.w, device.ng, device.l)
        return sized

    def gate_area(self, sizing):
        return round(sum(width * length for width, _, length in self.devices(sizing).values()), 4)

    def netlist(self, sizing):
        """The schematic's text with the widths and finger counts of `sizing`, every other byte kept."""
        sized = self.devices(sizing)
        lines = []
        for line in self.text.splitlines(keepends=True):
            name = line.split()[0] if line.strip() else ""
            if role(name):
                width, count, _ = sized[name]
                line = re.sub(r"\bw=\S+", f"w={spice_um(width)}u", line, count=1)
                line = re.sub(r"\bng=\S+", f"ng={count}", line, count=1)
            lines.append(line)
        return "".join(lines)


def deck_swing(deck):
    match = re.search(r"^\.param\s+dis_swing\s*=\s*([0-9.]+)", Path(deck).read_text(), re.M)
    if not match:
        raise cellrun.CellError(f"{deck}: no .param dis_swing")
    return float(match[1])


# LIMITS

@dataclass
class Limits:
    ned_ratio: float
    delay: float  # ns at 125 MHz, from the delay row
    e_ratio: float = None  # a constraint only when given
    e_ratio_row: float = None  # the specification's row, for the report
    fwd_v: float = None  # V, both forward biases, a constraint only when given

    @classmethod
    def load(cls, cell, ned_ratio, e_ratio=None, path=cellrun.LIMITS, fwd_v=None):
        try:
            rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise cellrun.CellError(f"cannot read the limits in {path}: {error}") from error
        short = cell.removeprefix("cbspal_")
        wanted = [f"{short}_ned_ratio_{tag}" for tag in TAGS] + [f"{short}_e_ratio_{tag}" for tag in TAGS]
        wanted.append(f"{short}_delay_125m")
        missing = [name for name in wanted if "max" not in rows.get(name, {})]
        if missing:
            raise cellrun.CellError(f"{path}: no max in the row {missing[0]}")
        return cls(ned_ratio, rows[f"{short}_delay_125m"]["max"], e_ratio,
                   max(rows[f"{short}_e_ratio_{tag}"]["max"] for tag in TAGS), fwd_v)

    def rows(self, corners):
        """(corner, figure, limit) of every row the loop must meet."""
        found = [(corner, f"ned_ratio_{tag}", self.ned_ratio) for corner in corners for tag in TAGS]
        found += [(corner, "delay_ns_125m", self.delay) for corner in corners]
        if self.e_ratio is not None:
            found += [(corner, f"e_ratio_{tag}", self.e_ratio) for corner in corners for tag in TAGS]
        if self.fwd_v is not None:
            found += [(corner, f"{name}_{tag}", self.fwd_v) for corner in corners for name in ("fwd_v", "nfwd_v")
                      for tag in TAGS]
        return found


# STEP

@dataclass
class Step:
    sizing: Sizing
    gate_area: float  # um2, sum of W L
    drawn_area: float = None  # um2, the boundary
    figures: dict = field(default_factory=dict)  # {corner: {figure: value}}
    drc: dict = None  # {rule: count}, None where DRC did not run
    failure: str = ""  # what stopped the step short of its figures
    index: int = 0
    seconds: float = 0.0
    feasible: bool = False
    reason: str = ""
    violation: float = math.inf
    recalled: bool = False  # read back from the folder of an earlier run

    def figure(self, corner, name):
        return self.figures.get(corner, {}).get(name)


def judge(step, limits, corners):
    """Feasible where DRC is clean and every row holds. The violation sums each row's excess over its limit."""
    if step.failure:
        step.feasible, step.reason, step.violation = False, step.failure, math.inf
        return step
    if step.drc:
        rules = ", ".join(f"{rule} {count}" for rule, count in sorted(step.drc.items()))
        step.feasible, step.reason, step.violation = False, f"DRC: {rules}", math.inf
        return step
    misses, violation = [], 0.0
    for corner, name, limit in limits.rows(corners):
        value = step.figure(corner, name)
        if value is None:
            step.feasible, step.reason, step.violation = False, f"no {name} at {corner}", math.inf
            return step
        if value > limit:
            misses.append(f"{name} {value:.4g} > {limit:g} at {corner}")
            violation += value / limit - 1
    step.feasible = not misses
    step.reason = "; ".join(misses)
    step.violation = violation
    return step


def margins(step, limits, corners):
    """Each row's margin over its limit, positive where it holds, as COBYLA's constraints."""
    rows = limits.rows(corners)
    if step.failure or step.drc:
        return [NO_FIGURE] * len(rows)
    found = []
    for corner, name, limit in rows:
        value = step.figure(corner, name)
        found.append(NO_FIGURE if value is None else (limit - value) / limit)
    return found


def mean_energy(step):
    return step.figure(ENERGY_CORNER, f"e_mean_fj_{ENERGY_TAG}")


def best(steps, objective):
    """The feasible step of least drawn area (gate area breaking ties) or least mean E, or None."""
    feasible = [step for step in steps if step.feasible]
    if not feasible:
        return None
    if objective == "area":
        return min(feasible, key=lambda step: (step.drawn_area, step.gate_area, step.index))
    return min(feasible, key=lambda step: (mean_energy(step), step.gate_area, step.index))


def least_violation(steps):
    return min(steps, key=lambda step: (step.violation, step.index)) if steps else None


# LOOP

class Cache:
    """Steps by cell, topology, DIS swing, corners and snapped sizing. Only a new entry costs budget."""

    def __init__(self):
        self.entries = {}
        self.steps = []

    def __len__(self):
        return len(self.entries)


class Loop:
    def __init__(self, design, evaluate, limits, objective="area", corners=("tt", "ss"), budget=40,
                 cache=None, out=print):
        self.design = design
        self.evaluate = evaluate
        self.limits = limits
        self.objective = objective
        self.corners = tuple(corners)
        self.budget = budget
        self.cache = cache if cache is not None else Cache()
        self.out = out
        self.spent = False

    def key(self, sizing):
        design = self.design
        return (design.cell, design.topology, design.dis_swing, self.corners, sizing.fingers, sizing.widths)

    def recalled(self, sizing):
        recall = getattr(self.evaluate, "recall", None)
        return recall(sizing) if recall else None

    def snapped(self, widths, fingers):
        return Sizing(tuple(snap(float(width), self.design.high(variable))
                            for variable, width in zip(VARIABLES, widths)), tuple(fingers))

    def step(self, sizing):
        key = self.key(sizing)
        if key in self.cache.entries:
            return self.cache.entries[key]
        if len(self.cache) >= self.budget:
            self.spent = True
            raise BudgetSpent()

        step = self.recalled(sizing)
        if step is None:
            began = time.monotonic()
            step = self.evaluate(sizing)
            step.seconds = round(time.monotonic() - began, 1)
        step.index = len(self.cache) + 1
        judge(step, self.limits, self.corners)
        self.cache.entries[key] = step
        self.cache.steps.append(step)
        verdict = "feasible" if step.feasible else f"infeasible ({step.reason})"
        again = ", read back from its folder" if step.recalled else ""
        self.out(f"step {step.index}/{self.budget}  {sizing.label()}  {verdict}{again}")
        return step

    def cost(self, step):
        if self.objective == "area":
            return step.gate_area
        value = mean_energy(step)
        if value is not None and not step.failure and not step.drc:
            return value
        # No figure to minimise, so take the worst seen and let the constraints push COBYLA away
        seen = [mean_energy(other) for other in self.cache.steps if mean_energy(other) is not None]
        return max(seen, default=0.0)

    def optimise(self, fingers):
        """COBYLA from the start of this set of finger counts, then again from the best feasible step
        with half the first step each time, down to the width grid. A run can end at its start
        where every first step of its simplex misses a row, and a shorter step from there may hold."""
        start = self.design.start(fingers)
        self.step(start)
        rhobeg = RHOBEG
        while rhobeg >= RHOEND - 1e-9:
            self.descend(start, fingers, rhobeg)
            found = best([step for step in self.cache.steps if step.sizing.fingers == fingers], self.objective)
            if found is None:
                return
            start, rhobeg = found.sizing, rhobeg / 2

    def descend(self, start, fingers, rhobeg):
        highs = [floor_to_grid(self.design.high(variable)) for variable in VARIABLES]
        # COBYLA's first simplex steps each width up by rhobeg, past its bounds. A width within rhobeg
        # of its top is optimised with its sign turned, so that the step goes inward and is not clipped
        # back onto the start.
        signs = [1.0 if width + rhobeg <= high + 1e-9 else -1.0 for width, high in zip(start.widths, highs)]
        lows = [min(sign * WIDTH_MIN, sign * high) for sign, high in zip(signs, highs)]
        tops = [max(sign * WIDTH_MIN, sign * high) for sign, high in zip(signs, highs)]

        def sizing(y):
            return self.snapped([sign * value for sign, value in zip(signs, y)], fingers)

        minimize(lambda y: self.cost(self.step(sizing(y))), [sign * width for sign, width in zip(signs, start.widths)],
                 method="COBYLA",
                 constraints=[{"type": "ineq", "fun": lambda y: margins(self.step(sizing(y)), self.limits, self.corners)}],
                 bounds=Bounds(lows, tops),
                 options={"rhobeg": rhobeg, "tol": RHOEND, "maxiter": CALLS_PER_EVALUATION * max(self.budget, 1)})

    def run(self, finger_counts, drawn=None):
        """COBYLA on each set of finger counts in turn. With the drawn area of each set, `drawn`, an
        area run passes over a set drawn larger than its best feasible step, which no width can
        make smaller."""
        for fingers in finger_counts:
            found = best(self.cache.steps, self.objective)
            if (self.objective == "area" and drawn and found
                    and drawn[fingers] > found.drawn_area + 1e-6):
                self.out(f"finger counts {fingers} passed over: {drawn[fingers]:g} um2 drawn against "
                         f"{found.drawn_area:g} um2 feasible")
                continue
            try:
                self.optimise(fingers)
            except BudgetSpent:
                break
        return best(self.cache.steps, self.objective)


# FINGER COUNTS

def draw(design, sizing, folder):
    """The cell at `sizing`, its schematic and a copy of its recipe in `folder`, drawn into
    folder/gds. Returns the schematic's path; a recipe that can't draw it raises LayoutError."""
    cell = design.cell
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "cells" / cell).mkdir(parents=True)
    shutil.copy(CELLS_DIR / cell / "layout.py", folder / "cells" / cell / "layout.py")
    schematic = write_text(folder / "cells" / cell / f"{cell}.spice", design.netlist(sizing))
    build(cell, cells_dir=folder / "cells", out_dir=folder / "gds", device_dir=Path("build/run") / cell / "devices")
    return schematic


def screen(design, counts, root=RUN_DIR, out=print):
    """Draw each set of finger counts at its start widths. Returns the sets the recipe draws, least
    drawn area first, with {set: drawn area} and {set: the recipe's reason} of the others."""
    drawn, refused = {}, {}
    for fingers in counts:
        folder = Path(root) / design.cell / "fingers" / "_".join(str(count) for count in fingers)
        try:
            draw(design, design.start(fingers), folder)
        except LayoutError as error:
            refused[fingers] = str(error).removeprefix(f"{design.cell}: ")
            continue
        drawn[fingers] = cellrun.area(design.cell, folder / "gds")
    order = sorted(drawn, key=lambda fingers: (drawn[fingers], sum(fingers), fingers))
    out(f"finger counts: {len(order)} of {len(counts)} drawn" +
        (f", least area {order[0]} at {drawn[order[0]]:g} um2" if order else ""))
    return order, drawn, refused


# FLOW STEP

class FlowStep:
    """Draw, check, extract and bench one sizing in its own run folder."""

    def __init__(self, design, corners, jobs=None, pdk_root=None, run_root=RUN_DIR):
        self.design = design
        self.corners = tuple(corners)
        self.jobs = jobs or len(self.corners) * len(PERIODS)
        self.pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.table = cellrun.corners()
        self.deck = cellrun.bench_deck(design.cell)
        self.run_root = Path(run_root) / design.cell

    def folder(self, sizing):
        name = "_".join(f"{variable}{width:.2f}x{count}".replace(".", "p")
                        for variable, width, count in zip(VARIABLES, sizing.widths, sizing.fingers))
        return self.run_root / name

    def __call__(self, sizing):
        design, cell = self.design, self.design.cell
        run_dir = self.folder(sizing)
        gds_dir = run_dir / "gds"
        step = Step(sizing, design.gate_area(sizing))

        # SCHEMATIC AND LAYOUT
        try:
            schematic = draw(design, sizing, run_dir)
        except LayoutError as error:
            step.failure = f"not drawn: {error}"
            return step
        build("tap", out_dir=gds_dir, device_dir=Path("build/run/tap/devices"))
        step.drawn_area = cellrun.area(cell, gds_dir)

        # DRC
        step.drc = cellrun.drc(cell, gds_dir, run_dir, self.pdk_root)
        if step.drc:
            return step

        # EXTRACTION
        netlist = self.extract(run_dir, gds_dir, schematic)

        # BENCH, one ngspice session per corner and frequency
        runs = [(corner, period) for corner in self.corners for period in PERIODS]
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            benches = list(pool.map(lambda run: self.bench(*run, netlist, run_dir), runs))
        wrong = []
        for (corner, period), (figures, errors) in zip(runs, benches):
            step.figures.setdefault(corner, {}).update(figures)
            wrong += [f"{tag} at {corner}" for tag in errors]
        if wrong:
            step.failure = f"wrong output at {', '.join(wrong)}"
        return step

    def extract(self, run_dir, gds_dir, schematic):
        """signoff extract on a copy of the configuration that reads this step's layout and schematic."""
        text = cellrun.CONFIG.read_text()
        text, layouts = re.subn(r'^layout = ".*"$', f'layout = "{gds_dir}/{{cell}}.gds"', text, flags=re.M)
        text, schematics = re.subn(r'^schematic = ".*"$', f'schematic = "{schematic.parent.parent}/{{cell}}/{{cell}}.spice"',
                                   text, flags=re.M)
        if layouts != 1 or schematics != 1:
            raise cellrun.CellError(f"{cellrun.CONFIG}: expected one layout and one schematic line in [library]")
        config = write_text(run_dir / "signoff.toml", text)
        if shutil.which("signoff") is None:
            raise cellrun.CellError("signoff is not on PATH")
        cell = self.design.cell
        result = subprocess.run(["signoff", "extract", str(config), cell, "--to", str(run_dir / "extracted"),
                                 "--out", str(run_dir / "signoff")], capture_output=True, text=True)
        netlist = run_dir / "extracted" / f"{cell}.spice"
        if result.returncode or not netlist.is_file():
            raise cellrun.CellError(f"signoff extract failed for {cell} in {run_dir}: "
                                    f"{(result.stdout + result.stderr).strip()[-400:]}")
        return netlist

    def bench(self, corner_name, period, netlist, run_dir):
        corner = self.table[corner_name]
        text = cellrun.assemble(self.deck, corner, netlist, period, CLOAD, self.pdk_root)
        log = cellrun.ngspice(text, run_dir / corner_name / energy.label(period), self.deck.name, self.pdk_root)
        return self.read_bench(corner_name, period, log)

    def read_bench(self, corner_name, period, log):
        wrong = {}
        try:
            bench = energy.read(log)
            if len(bench.periods) != 1 or abs(bench.periods[0] - period) > 1e-5 * period:
                raise energy.BenchError(f"ran the periods {bench.periods}, not {period:g}")
            if abs(bench.dis_swing - min(self.design.dis_swing, bench.vdd)) > 1e-6:
                raise energy.BenchError(f"DIS pulsed to {bench.dis_swing:g} V, not {self.design.dis_swing:g} V")
            figures = energy.all_figures(bench, wrong)
        except energy.BenchError as error:
            raise cellrun.CellError(f"{self.deck.name} at {corner_name}: {error} (see {log})") from error
        return figures, wrong

    def recall(self, sizing):
        """The step that an earlier run left whole in this sizing's folder, or None. The folder must
        hold this schematic byte for byte, the DRC report and, where DRC is clean, the deck that this
        run would write and its log for every corner and frequency, read back without error. A step
        that was not drawn is run again, which costs only the drawing."""
        design, cell = self.design, self.design.cell
        run_dir = self.folder(sizing)
        schematic = run_dir / "cells" / cell / f"{cell}.spice"
        gds_dir = run_dir / "gds"
        try:
            if schematic.read_text() != design.netlist(sizing) or not (gds_dir / f"{cell}.gds").is_file():
                return None
            step = Step(sizing, design.gate_area(sizing), cellrun.area(cell, gds_dir), recalled=True)
            step.drc = cellrun.drc_counts(run_dir / "drc", run_dir / "drc.log")
            if step.drc:
                return step
            wrong = []
            for corner in self.corners:
                for period in PERIODS:
                    folder = run_dir / corner / energy.label(period)
                    deck = cellrun.assemble(self.deck, self.table[corner], run_dir / "extracted" / f"{cell}.spice",
                                            period, CLOAD, self.pdk_root)
                    if (folder / "run.sp").read_text() != deck:
                        return None
                    figures, errors = self.read_bench(corner, period, folder / "run.log")
                    step.figures.setdefault(corner, {}).update(figures)
                    wrong += [f"{tag} at {corner}" for tag in errors]
            files = [path.stat().st_mtime for path in run_dir.rglob("*") if path.is_file()]
            step.seconds = round(max(files) - schematic.stat().st_mtime, 1)
        except (OSError, cellrun.CellError):
            return None
        if wrong:
            step.failure = f"wrong output at {', '.join(wrong)}"
        return step


# REPORT

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


def worst(step, corner, stem):
    values = [step.figure(corner, f"{stem}_{tag}") for tag in TAGS]
    values = [value for value in values if value is not None]
    return max(values) if values else None


def report(loop, chosen, settings):
    design, limits = loop.design, loop.limits
    steps = loop.cache.steps
    lines = [f"# {design.cell} sizing loop", ""]
    e_text = (f"an energy ratio of at most {limits.e_ratio:g}" if limits.e_ratio is not None
              else "the energy ratio recorded but not constrained")
    lines += [f"This run of {datetime.date.today().isoformat()} on commit {settings['commit']} sized {design.cell} "
              f"({design.topology}, DIS at {design.dis_swing:g} V) for the least "
              f"{'drawn area' if loop.objective == 'area' else f'mean E at {ENERGY_TAG} and {ENERGY_CORNER}'} "
              f"at {', '.join(loop.corners)}, with a NED ratio of at most {limits.ned_ratio:g}, a delay of at most "
              f"{limits.delay:g} ns at 125 MHz and {e_text}. It took {len(steps)} of a budget of "
              f"{loop.budget} evaluations.", ""]
    again = sum(step.recalled for step in steps)
    if again:
        lines += [f"{again} of its steps were read back from the folders that an earlier run of the same "
                  "schematic, swing and corners left whole under build/run/loop, and are marked so in the table. "
                  "Their seconds are those of the earlier run.", ""]
    drawn, refused = settings["drawn"], settings["refused"]
    lines += ["The widths are per finger. A finger runs up the row, so the drawn area follows the finger counts "
              "and not the widths. The loop drew every set of finger counts at its start widths first, and "
              "ran COBYLA on the sets the recipe draws, least drawn area first, passing over any set drawn "
              "larger than a feasible step already found.", "",
              "| fingers (latch, pdn, footer, discharge) | drawn area um2 | recipe |", "| --- | --- | --- |"]
    for fingers in sorted(set(drawn) | set(refused), key=lambda each: (each not in drawn, drawn.get(each, 0), each)):
        area = number(drawn.get(fingers), 6)
        lines.append(f"| {', '.join(map(str, fingers))} | {area} | {'draws' if fingers in drawn else refused[fingers]} |")
    lines.append("")
    if chosen:
        lines += [f"Step {chosen.index} is the result and its widths are now in the schematic: "
                  f"{chosen.sizing.label()}.", ""]
    else:
        least = least_violation(steps)
        named = f"Step {least.index} missed least ({least.reason})." if least else "No step was run."
        lines += [f"No step was feasible, so the schematic was left as it was. {named}", ""]

    lines += ["## Steps", "",
              "| step | " + " | ".join(VARIABLES) + " | drawn area um2 | gate area um2 | DRC | seconds | feasible |",
              "| --- |" + " --- |" * (len(VARIABLES) + 5)]
    for step in steps:
        drc = "not run" if step.drc is None else ("clean" if not step.drc else
                                                   ", ".join(f"{rule} {count}" for rule, count in step.drc.items()))
        sizes = " | ".join(f"{width:.2f} x {count}" for width, count in zip(step.sizing.widths, step.sizing.fingers))
        verdict = "yes" if step.feasible else f"no, {step.reason}"
        verdict += ", read back" if step.recalled else ""
        lines.append(f"| {step.index} | {sizes} | {number(step.drawn_area, 6)} | {step.gate_area:.3f} | {drc} | "
                     f"{step.seconds:g} | {verdict} |")
    lines.append("")

    heads = [f"NED ratio {tag}" for tag in TAGS] + [f"energy ratio {tag}" for tag in TAGS]
    heads += ["delay ns", "mean E fJ 12m5", "fwd V", "nfwd V"]
    lines += ["## Figures", "", "Forward biases are the highest over the three frequencies.", "",
              "| step | corner | " + " | ".join(heads) + " |", "| --- | --- |" + " --- |" * len(heads)]
    for step in steps:
        for corner in loop.corners:
            if corner not in step.figures:
                continue
            values = [step.figure(corner, f"ned_ratio_{tag}") for tag in TAGS]
            values += [step.figure(corner, f"e_ratio_{tag}") for tag in TAGS]
            values += [step.figure(corner, "delay_ns_125m"), step.figure(corner, f"e_mean_fj_{ENERGY_TAG}"),
                       worst(step, corner, "fwd_v"), worst(step, corner, "nfwd_v")]
            lines.append(f"| {step.index} | {corner} | " + " | ".join(number(value) for value in values) + " |")
    lines.append("")

    feasible = [step for step in steps if step.feasible]
    lines += ["## Energy ratio rows", "",
              f"Each row's least value over the feasible steps, against the specification's {limits.e_ratio_row:g}.",
              "", "| corner | " + " | ".join(TAGS) + " |", "| --- |" + " --- |" * len(TAGS)]
    for corner in loop.corners:
        least = []
        for tag in TAGS:
            values = [step.figure(corner, f"e_ratio_{tag}") for step in feasible]
            values = [value for value in values if value is not None]
            least.append(number(min(values)) if values else "none feasible")
        lines.append(f"| {corner} | " + " | ".join(least) + " |")
    return "\n".join(lines) + "\n"


def record(loop):
    """Every step in full, beside the report."""
    steps = []
    for step in loop.cache.steps:
        entry = asdict(step)
        entry["sizing"] = {variable: {"finger_um": width, "fingers": count}
                           for variable, width, count in zip(VARIABLES, step.sizing.widths, step.sizing.fingers)}
        entry["violation"] = None if math.isinf(step.violation) else step.violation
        steps.append(entry)
    return json.dumps({"cell": loop.design.cell, "topology": loop.design.topology, "corners": list(loop.corners),
                       "steps": steps}, indent=1) + "\n"


# COMMAND

def parse_number(text, name, low=None, integer=False):
    try:
        value = int(text) if integer else float(text)
    except (TypeError, ValueError):
        raise cellrun.UsageError(f"{name} {text!r} is not a{'n integer' if integer else ' number'}") from None
    if low is not None and value < low:
        raise cellrun.UsageError(f"{name} {text} must be at least {low}")
    return value


def flow_evaluator(design, corners, jobs):
    return FlowStep(design, corners, jobs)


def run(args, cells_dir=CELLS_DIR, doc_dir=DOC_DIR, out=None):
    out = out or (lambda text: print(text, flush=True))
    if args.objective not in OBJECTIVES:
        raise cellrun.UsageError(f"unknown objective {args.objective}, use {' or '.join(OBJECTIVES)}")
    budget = parse_number(args.budget, "--budget", 0, integer=True)
    ned_ratio = parse_number(args.max_ned_ratio, "--max-ned-ratio")
    e_ratio = None if args.max_e_ratio is None else parse_number(args.max_e_ratio, "--max-e-ratio")
    if ned_ratio <= 0 or (e_ratio is not None and e_ratio <= 0):
        raise cellrun.UsageError("--max-ned-ratio and --max-e-ratio must be above zero")
    jobs = None if args.jobs is None else parse_number(args.jobs, "--jobs", 1, integer=True)
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    known = cellrun.corners()
    if not corners or any(name not in known for name in corners):
        raise cellrun.UsageError(f"corners {args.corners!r} are not among {', '.join(known)}")
    fwd_v = None if args.max_fwd_v is None else parse_number(args.max_fwd_v, "--max-fwd-v")
    if fwd_v is not None and fwd_v <= 0:
        raise cellrun.UsageError("--max-fwd-v must be above zero")
    if args.objective == "energy" and ENERGY_CORNER not in corners:
        raise cellrun.UsageError(f"--objective energy needs {ENERGY_CORNER} among the corners")
    if not (Path(cells_dir) / args.cell / "layout.py").is_file():
        raise cellrun.UsageError(f"unknown cell {args.cell}")
    cellrun.bench_deck(args.cell)

    design = Design.load(args.cell, cells_dir)
    limits = Limits.load(args.cell, ned_ratio, e_ratio, fwd_v=fwd_v)
    loop = Loop(design, flow_evaluator(design, corners, jobs), limits, args.objective, corners, budget, out=out)

    version = commit()
    counts, drawn, refused = screen(design, design.finger_counts(), out=out)
    if not counts:
        raise cellrun.CellError(f"{args.cell}: the recipe draws none of the finger counts "
                                f"({'; '.join(sorted(set(refused.values())))})")
    chosen = loop.run(counts, drawn)

    write_text(RUN_DIR / args.cell / "steps.json", record(loop))
    if chosen:
        write_text(Path(cells_dir) / args.cell / f"{args.cell}.spice", design.netlist(chosen.sizing))
    path = write_text(Path(doc_dir) / f"{args.cell}.md", report(loop, chosen, {"drawn": drawn, "refused": refused, "commit": version}))
    if chosen:
        out(f"step {chosen.index} chosen: {chosen.sizing.label()}, {chosen.drawn_area:g} um2 drawn, "
            f"{chosen.gate_area:g} um2 of gate; wrote {path}")
        return 0
    least = least_violation(loop.cache.steps)
    named = f"step {least.index} missed least: {least.reason}" if least else "no step ran"
    print(f"besize: no feasible step for {args.cell} in {len(loop.cache)} evaluations, {named}; "
          f"schematic unchanged, wrote {path}", file=sys.stderr)
    return 1
