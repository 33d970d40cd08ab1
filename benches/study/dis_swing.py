import argparse
import csv
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from besize import cell as bench
from besize import energy, pairs
from besize.layout import LayoutError, build
from besize.netlist import NetlistError, parse, read
from besize.output import write_text

REPO = Path(__file__).resolve().parents[2]
CELLS = ("cbspal_bufd", "cbspal_and2d", "cbspal_xor2d")
FAMILIES = ("drawn", "narrow", "outer")
CORNERS = ("tt", "ss")
SWINGS = (3.3, 2.5, 1.8, 1.5, 1.2)  # V
TAGS = ("1m25", "12m5", "125m")
MEGAHERTZ = {"1m25": 1.25, "12m5": 12.5, "125m": 125.0}
OUTPUTS = ("Y", "Y_N")
NARROW = 0.30  # um

DELAY_TAG = "125m"
FIGURES = ("ned", "ned_ratio", "e_ratio", "e_mean_fj", "e_dis_fj", "t1_v", "dis_v")

GATE_PERIOD = 80e-9  # the gates' charge is taken over the DIS rise at 12.5 MHz
SPLIT_TAG = "12m5"
SPLIT_CORNER = "tt"
SPLIT_SWINGS = (3.3, 1.2)
WIDTH_MATCH = 0.01  # share by which the extracted M6 width may differ from the schematic's

SWING_LINE = re.compile(r"^\.param\s+dis_swing\s*=\s*\S+\s*$", re.I)
GATES_LINE = re.compile(rf"^gates (\d+) q=({energy.NUMBER})$")


class StudyError(Exception):
    pass


class UsageError(Exception):
    pass


# VARIANTS

@dataclass(frozen=True)
class Variant:
    cell: str
    family: str  # drawn, narrow (every M6 at width) or outer (inner-node M6 removed, the rest at width)
    width: float = None  # um

    @property
    def inner(self):
        return self.family != "outer"

    @property
    def name(self):
        if self.family == "drawn":
            return f"{self.cell}_drawn"
        return f"{self.cell}_{'m6' if self.inner else 'outer_m6'}_{self.width:.2f}"

    @property
    def about(self):
        if self.family == "drawn":
            return "M6 as drawn"
        if self.inner:
            return f"every M6 at {self.width:.2f} um"
        return f"no inner-node M6, outer M6 at {self.width:.2f} um"


def variants(cells, families, narrow, outer):
    found = []
    for cell in cells:
        for family in families:
            if family == "outer" and cell == "cbspal_bufd":
                continue
            width = {"drawn": None, "narrow": narrow, "outer": outer}[family]
            found.append(Variant(cell, family, width))
    return found


def discharge_devices(subckt):
    """Each M6 of a cell (gate on DIS, one end on VSS) with the node it discharges."""
    found = {}
    for device in subckt.devices.values():
        ends = {device.drain, device.source}
        if device.kind == "nmos" and device.gate == "DIS" and "VSS" in ends and len(ends) == 2:
            found[device.name] = (ends - {"VSS"}).pop()
    return found


def clamp_devices(subckt):
    """The F clamps: nMOS gated by an output, with one end on VSS."""
    return {device.name for device in subckt.devices.values()
            if device.kind == "nmos" and device.gate in OUTPUTS and "VSS" in {device.drain, device.source}}


def edit_schematic(text, cell, width=None, inner=True):
    """The schematic with every M6 at `width` um, and without the M6 of the inner nodes unless `inner`.
    An F clamp shares its Activ with its output's M6, so it takes the same width."""
    cells = parse(text, cell)
    if cell not in cells:
        raise StudyError(f"the schematic has no .subckt {cell}")
    m6 = discharge_devices(cells[cell])
    clamps = clamp_devices(cells[cell])
    if not m6:
        raise StudyError(f"{cell}: the schematic has no M6 (a device gated by DIS with one end on VSS)")
    removed = set() if inner else {name for name, node in m6.items() if node not in OUTPUTS}
    if not inner and not removed:
        raise StudyError(f"{cell}: no M6 on an inner node to remove")

    lines = []
    for line in text.splitlines():
        words = line.split()
        name = words[0] if words else ""
        if name in removed:
            continue
        if (name in m6 or name in clamps) and width is not None:
            line, count = re.subn(r"(?<=\s)w=\S+", f"w={width:g}u", line, flags=re.I)
            if count != 1:
                raise StudyError(f"{cell}: {name} has no single w= on its line")
        lines.append(line)
    edited = "\n".join(lines) + "\n"

    # CHECK THE EDIT
    kept = discharge_devices(parse(edited, cell)[cell])
    if set(kept) != set(m6) - removed:
        raise StudyError(f"{cell}: the edited schematic holds the M6 {sorted(kept)}, not {sorted(set(m6) - removed)}")
    devices = parse(edited, cell)[cell].devices
    if width is not None and any(abs(devices[name].w - width) > 1e-9 for name in {*kept, *clamps}):
        raise StudyError(f"{cell}: an M6 or F clamp is not {width:g} um wide after the edit")
    return edited


def extract_config(cell, folder):
    """signoff's configuration for one variant: the library's keys with the layout and schematic in `folder`."""
    config = tomllib.loads((REPO / bench.CONFIG).read_text())

    def anchored(value):
        if isinstance(value, list):
            return [anchored(item) for item in value]
        if isinstance(value, str) and "/" in value and not Path(value).is_absolute():
            return str(REPO / value)
        return value

    library = {key: anchored(value) for key, value in config["library"].items()}
    library.update(cells=[cell], layout=str(folder / "gds" / "{cell}.gds"),
                   schematic=str(folder / "cells" / "{cell}" / "{cell}.spice"))
    lines = [f"include = {json.dumps(str(REPO / config['include']))}", "", "[library]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in library.items()]
    return "\n".join(lines) + "\n"


def prepare(variant, out, extracted_dir):
    """The variant's schematic and extracted netlist. The variant as drawn takes the library's extraction,
    every other is drawn from its edited schematic and extracted in its own folder."""
    schematic = REPO / "cells" / variant.cell / f"{variant.cell}.spice"
    if variant.family == "drawn":
        netlist = Path(extracted_dir) / f"{variant.cell}.spice"
        if not netlist.is_file():
            raise StudyError(f"missing netlist {netlist}, run `make extracted`")
        return schematic, netlist

    folder = (out / variant.name).resolve()
    for stale in ("cells", "gds", "build"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    cell_dir = folder / "cells" / variant.cell
    cell_dir.mkdir(parents=True)
    shutil.copy(REPO / "cells" / variant.cell / "layout.py", cell_dir / "layout.py")
    edited = edit_schematic(schematic.read_text(), variant.cell, variant.width, variant.inner)
    (cell_dir / f"{variant.cell}.spice").write_text(edited)
    build(variant.cell, cells_dir=folder / "cells", out_dir=folder / "gds", device_dir=folder / "devices")

    # EXTRACT
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on PATH")
    (folder / "signoff.toml").write_text(extract_config(variant.cell, folder))
    result = subprocess.run(["signoff", "extract", "signoff.toml", variant.cell], cwd=folder,
                            capture_output=True, text=True)
    netlist = folder / "build" / "extracted" / f"{variant.cell}.spice"
    if result.returncode or not netlist.is_file():
        raise StudyError(f"signoff extract failed for {variant.name}: "
                         f"{(result.stdout + result.stderr).strip()[-400:]}")
    return cell_dir / f"{variant.cell}.spice", netlist


def check_extracted(schematic, extracted, source):
    """The extraction holds the schematic's M6, compared by total width and by length."""
    drawn = [schematic.devices[name] for name in discharge_devices(schematic)]
    found = [extracted.devices[name] for name in discharge_devices(extracted)]
    width, found_width = sum(device.w for device in drawn), sum(device.w for device in found)
    if not found or abs(found_width - width) > WIDTH_MATCH * width:
        raise StudyError(f"{source}: M6 of {found_width:g} um in all against {width:g} um in the schematic")
    lengths = {device.l for device in drawn} ^ {device.l for device in found}
    if lengths:
        raise StudyError(f"{source}: M6 lengths {sorted(lengths)} um differ from the schematic's")


# DECKS

def height(swing, corner):
    return min(swing, corner.vdd)


def swing_deck(text, source, corner, netlist, swing, pdk_root):
    """A cell's energy deck as the study runs it: our header in place of its title, DIS at `swing`,
    and the deck's own three frequencies."""
    header = bench.bench_header(f"{Path(source).stem} at {corner.name}, {corner.vdd} V, {corner.temp} C, "
                                f"DIS swing {swing:g} V", corner, netlist, pdk_root,
                                bench.previous_stage(text, netlist, REPO / bench.EXTRACTED))
    body = []
    swings = 0
    for line in text.splitlines()[1:]:
        line = bench.absolute_include(line, REPO)
        if SWING_LINE.match(line):
            line = f".param dis_swing={swing:g}"
            swings += 1
        body.append(line)
    if swings != 1:
        raise StudyError(f"{source}: expected one '.param dis_swing=' line, found {swings}")
    if not any(line.strip().lower() == ".end" for line in body):
        raise StudyError(f"{source}: no .end line")
    return "\n".join(header + body) + "\n"


def gate_deck(name, devices, corner, heights, pdk_root, period=GATE_PERIOD):
    """The M6 gates alone, drains, sources and bulks at 0, one copy of them on each DIS height."""
    lines = [f"* M6 gates of {name} at {corner.name}", *bench.models(corner, pdk_root), f".param per={period:g}"]
    for index, level in enumerate(heights):
        lines.append(f"vdis{index} dis{index} 0 pulse(0 {level:g} 0 {{per/16}} {{per/16}} {{per/8}} {{per}})")
        lines.append(f"vq{index} dis{index} g{index} 0")
        lines += [f"x{index}_{device.name} 0 g{index} 0 0 sg13_hv_nmos w={device.w:g}u l={device.l:g}u ng={device.ng}"
                  for device in devices]
    lines += [".control", "set num_threads=1", f"tran {period / 4000:g} {period / 8:g} 0 {period / 4000:g}"]
    for index in range(len(heights)):
        lines.append(f"meas tran q{index} integ i(vq{index}) from=0 to={period / 16:g}")
        lines.append(f'echo "gates {index} q=$&q{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_charges(text, count):
    """Charge of the gates on each DIS height, in C, in the order of the deck."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if energy.NGSPICE_ERROR.search(line):
            raise StudyError(f"ngspice reported an error on line {number}: {line.strip()}")
        if line.startswith("gates"):
            match = GATES_LINE.match(line.strip())
            if not match or int(match[1]) in found:
                raise StudyError(f"unparsed gates line {number}: {line.strip()}")
            found[int(match[1])] = float(match[2])
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise StudyError(f"no gate charge for heights {missing}")
    charges = [found[index] for index in range(count)]
    if any(not math.isfinite(charge) or charge <= 0 for charge in charges):
        raise StudyError(f"gate charges {charges} are not all above zero")
    return charges


# RUNS

@dataclass
class Result:
    variant: str
    cell: str
    family: str
    corner: str
    vdd: float
    swing: float
    height: float
    figures: dict = field(default_factory=dict)
    wrong: dict = field(default_factory=dict)  # frequency tag -> the wrong cycles
    error: str = None
    gates: float = None  # C of the M6 gates over the rise
    wiring: float = None  # C of the extracted capacitance on DIS


def wrong_cycles(error):
    drive = re.search(r"drive (\w)", str(error))
    return f"cycles {' '.join(map(str, error.cycles))}" + (f" (drive {drive[1]})" if drive else "")


def measured(parsed, cell, level):
    """Figures and wrong outputs of one parsed bench, or StudyError when it is not the run we asked for."""
    if parsed.cell != cell:
        raise StudyError(f"the bench ran {parsed.cell}, not {cell}")
    if abs(parsed.dis_swing - level) > 1e-6:
        raise StudyError(f"DIS pulsed to {parsed.dis_swing:g} V, not {level:g} V")
    tags = [energy.label(period) for period in parsed.periods]
    if sorted(tags) != sorted(TAGS):
        raise StudyError(f"the bench ran {', '.join(tags)}, not {', '.join(TAGS)}")
    wrong = {}
    figures = energy.all_figures(parsed, wrong)
    for tag in TAGS:
        if tag in wrong:
            continue
        names = [f"{name}_{tag}" for name in FIGURES] + ([f"delay_ns_{tag}"] if tag == DELAY_TAG else [])
        missing = [name for name in names if name not in figures]
        if missing:
            raise StudyError(f"no figure {', '.join(missing)}")
    return figures, {tag: wrong_cycles(error) for tag, error in wrong.items()}


def run_bench(text, run_dir, cell, level, pdk_root):
    """One energy deck in its own folder; returns (figures, wrong, error)."""
    try:
        log = bench.ngspice(text, Path(run_dir), f"{cell} in {run_dir}", pdk_root)
        figures, wrong = measured(energy.read(log), cell, level)
    except (bench.CellError, energy.BenchError, StudyError) as error:
        return {}, {}, f"{error} (see {Path(run_dir) / 'run.log'})"
    return figures, wrong, None


def run_gates(text, run_dir, count, pdk_root):
    """The gate deck; returns (charges, error)."""
    try:
        log = bench.ngspice(text, Path(run_dir), f"gates in {run_dir}", pdk_root)
        return gate_charges(log.read_text(), count), None
    except (bench.CellError, StudyError, OSError) as error:
        return None, f"{error} (see {Path(run_dir) / 'run.log'})"


# SPLIT

def wiring_charge(load, level):
    """C that the extracted capacitance on DIS, in zF by neighbour, takes at a pulse of `level` V."""
    return sum(load.values()) * pairs.ZEPTOFARAD * level


def bench_charge(result, tag=SPLIT_TAG):
    """Q_DIS of the bench, in C: E_dis over VDD."""
    return result.figures[f"e_dis_fj_{tag}"] * 1e-15 / result.vdd


def split_difference(gates, wiring, measured_charge):
    """Gates plus wiring against the bench's Q_DIS, in % of the bench."""
    if measured_charge <= 0:
        raise StudyError(f"Q_DIS of {measured_charge:g} C cannot be compared")
    return 100 * (gates + wiring - measured_charge) / measured_charge


def split_lines(results):
    lines = []
    for result in ordered(results):
        if result.corner != SPLIT_CORNER or not any(math.isclose(result.swing, swing) for swing in SPLIT_SWINGS):
            continue
        head = f"{result.variant} {result.corner} {result.swing:g} V at {MEGAHERTZ[SPLIT_TAG]:g} MHz"
        if result.error or SPLIT_TAG in result.wrong:
            lines.append(f"{head}: no Q_DIS, the run {'failed' if result.error else 'gave wrong outputs'}")
            continue
        if result.gates is None or result.wiring is None:
            lines.append(f"{head}: no split, the gate run failed")
            continue
        charge = bench_charge(result)
        lines.append(f"{head}: gates {result.gates * 1e15:.2f} fC + wiring {result.wiring * 1e15:.2f} fC = "
                     f"{(result.gates + result.wiring) * 1e15:.2f} fC against Q_DIS {charge * 1e15:.2f} fC, "
                     f"{split_difference(result.gates, result.wiring, charge):+.1f} %")
    return lines


# LIBRARY SWING

def spec_limit(cell, row, limits=None):
    """The specification's largest value of a cell's row, as bufd_ned_ratio_12m5 for cbspal_bufd."""
    if limits is None:
        limits = spec_limits()
    name = f"{cell.removeprefix('cbspal_')}_{row}"
    if name not in limits:
        raise StudyError(f"the specification has no row {name} with a max")
    return limits[name]


def spec_limits(path=REPO / bench.LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the rows in {path}: {error}") from error
    return {row["name"]: row["max"] for row in table.get("spec", []) if "name" in row and "max" in row}


def held_rows(result, limits=None):
    """Whether each specification row of one run holds, as {row name: held}; None for a run that gave nothing.
    A frequency with wrong outputs fails its NED-ratio row and, at 125 MHz, the delay row, as not measured."""
    if result.error:
        return None
    limits = spec_limits() if limits is None else limits
    held = {}
    for tag in TAGS:
        right = tag not in result.wrong
        held[f"outputs_{tag}"] = right
        held[f"ned_ratio_{tag}"] = right and (
            result.figures[f"ned_ratio_{tag}"] <= spec_limit(result.cell, f"ned_ratio_{tag}", limits))
    held[f"delay_{DELAY_TAG}"] = DELAY_TAG not in result.wrong and (
        result.figures[f"delay_ns_{DELAY_TAG}"] <= spec_limit(result.cell, f"delay_{DELAY_TAG}", limits))
    return held


@dataclass
class Choice:
    family: str
    cells: list
    corners: list
    top: float  # the highest swing, against which rows are excused
    swing: float = None  # the lowest swing that keeps every row, None when none does
    excused: list = field(default_factory=list)  # rows failed at the highest swing
    blocked: dict = field(default_factory=dict)  # swing -> the rows that fail there


def choose(results, family, cells, corners, swings):
    """The lowest swing at which every cell of the family keeps its rows at every corner. A row that
    already fails at the highest swing blocks none."""
    table = {(result.cell, result.corner, result.swing): result for result in results if result.family == family}
    limits = spec_limits()
    top = max(swings)
    choice = Choice(family, list(cells), list(corners), top)
    for cell in cells:
        for corner in corners:
            result = table.get((cell, corner, top))
            held = held_rows(result, limits) if result else None
            if held:
                choice.excused += [f"{cell} {corner} {row}" for row, ok in held.items() if not ok]

    for swing in sorted(swings):
        failing = []
        for cell in cells:
            for corner in corners:
                result = table.get((cell, corner, swing))
                if result is None:
                    failing.append(f"{cell} {corner} not run")
                    continue
                held = held_rows(result, limits)
                if held is None:
                    failing.append(f"{cell} {corner} run failed")
                    continue
                failing += [f"{cell} {corner} {row}" for row, ok in held.items()
                            if not ok and f"{cell} {corner} {row}" not in choice.excused]
        if not failing:
            choice.swing = swing
            return choice
        choice.blocked[swing] = failing
    return choice


def choice_lines(choice, about):
    scope = f"{', '.join(choice.cells)} at {', '.join(choice.corners)}"
    if choice.swing is None:
        lines = [f"Library swing, {about}: none, no swing keeps every row of {scope}."]
    else:
        lines = [f"Library swing, {about}: {choice.swing:g} V, over {scope}."]
    if choice.excused:
        lines.append(f"Rows that fail already at {choice.top:g} V and block no swing: {', '.join(choice.excused)}.")
    else:
        lines.append(f"No row fails at {choice.top:g} V.")
    lines += [f"At {swing:g} V these fail: {', '.join(rows)}." for swing, rows in sorted(choice.blocked.items())]
    return lines


# TABLES

COLUMNS = (
    ("variant", "variant"), ("corner", "corner"), ("swing_v", "swing V"), ("dis_v", "DIS V"),
    ("frequency_mhz", "f MHz"), ("q_dis_fc", "Q_DIS fC"), ("e_dis_fj", "E_dis fJ"), ("q_gates_fc", "Q gates fC"),
    ("q_wiring_fc", "Q wiring fC"), ("outputs", "outputs right"), ("t1_v", "T1 rail V"), ("ned", "NED"),
    ("ned_ratio", "NED ratio"), ("e_ratio", "energy ratio"), ("delay_ns", "delay ns"),
)
DIGITS = {"q_dis_fc": 2, "e_dis_fj": 2, "q_gates_fc": 2, "q_wiring_fc": 2, "t1_v": 3, "ned": 4, "ned_ratio": 4,
          "e_ratio": 3, "delay_ns": 3}


def ordered(results):
    return sorted(results, key=lambda result: (CELLS.index(result.cell) if result.cell in CELLS else len(CELLS),
                                               result.cell, FAMILIES.index(result.family), result.variant,
                                               CORNERS.index(result.corner) if result.corner in CORNERS else 9,
                                               -result.swing))


def table_rows(results):
    rows = []
    for result in ordered(results):
        for tag in TAGS:
            row = {"variant": result.variant, "corner": result.corner, "swing_v": f"{result.swing:g}",
                   "dis_v": f"{result.height:g}", "frequency_mhz": f"{MEGAHERTZ[tag]:g}"}
            if result.gates is not None:
                row["q_gates_fc"] = result.gates * 1e15
            if result.wiring is not None:
                row["q_wiring_fc"] = result.wiring * 1e15
            if result.error:
                row["outputs"] = "run failed"
            elif tag in result.wrong:
                row["outputs"] = f"no, {result.wrong[tag]}"
            else:
                figures = result.figures
                row.update(q_dis_fc=figures[f"e_dis_fj_{tag}"] / result.vdd, e_dis_fj=figures[f"e_dis_fj_{tag}"],
                           outputs="yes", t1_v=figures[f"t1_v_{tag}"], ned=figures[f"ned_{tag}"],
                           ned_ratio=figures[f"ned_ratio_{tag}"], e_ratio=figures[f"e_ratio_{tag}"])
                if tag == DELAY_TAG:
                    row["delay_ns"] = figures[f"delay_ns_{tag}"]
            rows.append(row)
    return rows


def cell_text(key, value, precise=False):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}" if precise else f"{value:.{DIGITS[key]}f}"
    return str(value)


def csv_text(rows):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow([key for key, _ in COLUMNS])
    for row in rows:
        writer.writerow([cell_text(key, row.get(key), precise=True) for key, _ in COLUMNS])
    return buffer.getvalue()


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(REPO.resolve())) if path.is_relative_to(REPO.resolve()) else str(path)


def markdown(rows, notes, failures):
    lines = ["# DIS swing study", "",
             "Written by benches/study/dis_swing.py from its run folders, do not edit by hand.", "",
             "Every run is the cell's energy deck with DIS pulsing to the lower of the swing and the corner's VDD. "
             "Q_DIS is E_dis over VDD. The gates' charge is that of the variant's M6 alone, driven over the "
             f"DIS rise at {MEGAHERTZ[SPLIT_TAG]:g} MHz, and the wiring's is the extracted capacitance on DIS "
             "times the pulse height. The delay is given at 125 MHz.", ""]
    lines += ["| variant | M6 | count | on DIS fF | extracted netlist |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {name} | {about} | {count} | {load:.3f} | {relative(netlist)} |" for name, about, count, load, netlist
              in notes["variants"]]
    lines += ["", "| " + " | ".join(title for _, title in COLUMNS) + " |", "|" + " --- |" * len(COLUMNS)]
    for row in rows:
        lines.append("| " + " | ".join(cell_text(key, row.get(key)) for key, _ in COLUMNS) + " |")
    lines += ["", "## Library swing", ""] + [f"- {line}" for line in notes["choice"] if line]
    lines += ["", "## Split of Q_DIS", ""]
    lines += [f"- {line}" for line in notes["split"]] or ["No run at tt, 12.5 MHz and 3.3 or 1.2 V."]
    if failures:
        lines += ["", "## Failed", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


# STUDY

def swings_option(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise UsageError(f"--swings {text!r} is not a list of volts") from None
    if not values or any(not math.isfinite(value) or value <= 0 for value in values):
        raise UsageError(f"--swings {text!r} needs volts above zero")
    return sorted(set(values), reverse=True)


def names_option(text, known, what):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in known]
    if not names or unknown:
        raise UsageError(f"unknown {what} {(unknown or [text])[0]!r}, choose from {', '.join(known)}")
    return names


def outcome(result):
    if result.error:
        return "failed"
    if result.wrong:
        return f"wrong outputs at {', '.join(result.wrong)}"
    return "outputs right"


def run(args, out=print):
    cells = names_option(args.cells, CELLS, "cell")
    families = names_option(args.variants, FAMILIES, "variant")
    swings = swings_option(args.swings)
    table = bench.corners(REPO / bench.LIMITS)
    corners = [table[name] for name in names_option(args.corners, tuple(table), "corner")]
    for option, width in (("--narrow", args.narrow), ("--outer", args.outer)):
        if not width > 0:
            raise UsageError(f"{option} {width:g} must be a width above zero")
    if args.jobs < 1:
        raise UsageError(f"--jobs {args.jobs} must be at least 1")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    root = Path(args.out)
    failures = []

    # VARIANTS
    ready = {}
    described = []
    for variant in variants(cells, families, args.narrow, args.outer):
        try:
            schematic_path, netlist = prepare(variant, root, args.extracted)
            schematic = read(schematic_path, variant.cell)
            extracted = read(netlist, variant.cell)
            check_extracted(schematic, extracted, netlist)
            m6 = [schematic.devices[name] for name in discharge_devices(schematic)]
            load = pairs.dis_load(extracted)
            ready[variant] = (netlist, m6, load)
            described.append((variant.name, variant.about, len(m6), pairs.femtofarads(sum(load.values())), netlist))
            out(f"{variant.name}: {variant.about}, {len(m6)} M6, {described[-1][3]:.3f} fF on DIS in {netlist}")
        except (StudyError, LayoutError, NetlistError, pairs.PairsError, OSError) as error:
            failures.append(f"{variant.name}: {error}")
            out(f"{variant.name}: failed, {error}")

    # RUNS
    results = []
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        benches, gates = [], []
        for variant, (netlist, m6, load) in ready.items():
            deck = REPO / "benches" / f"energy_{variant.cell.removeprefix('cbspal_')}.sp"
            deck_text = deck.read_text()
            for corner in corners:
                heights = [height(swing, corner) for swing in swings]
                gate_dir = (root / variant.name / corner.name / "gates").resolve()
                gates.append(((variant.name, corner.name), pool.submit(
                    run_gates, gate_deck(variant.name, m6, corner, heights, pdk_root), gate_dir, len(heights), pdk_root)))
                for swing, level in zip(swings, heights):
                    run_dir = (root / variant.name / corner.name / f"{swing:g}").resolve()
                    result = Result(variant.name, variant.cell, variant.family, corner.name, corner.vdd, swing, level,
                                    wiring=wiring_charge(load, level))
                    try:
                        text = swing_deck(deck_text, deck, corner, netlist, swing, pdk_root)
                    except StudyError as error:
                        result.error = str(error)
                        results.append(result)
                        continue
                    benches.append((result, pool.submit(run_bench, text, run_dir, variant.cell, level, pdk_root)))

        charges = {}
        for key, future in gates:
            found, error = future.result()
            if error:
                failures.append(f"{key[0]} {key[1]} gates: {error}")
            charges[key] = found
        for result, future in benches:
            result.figures, result.wrong, result.error = future.result()
            results.append(result)
            out(f"ran {result.variant} {result.corner} {result.swing:g} V: {outcome(result)}")

    # RESULTS
    for result in results:
        if result.error:
            failures.append(f"{result.variant} {result.corner} {result.swing:g} V: {result.error}")
        found = charges.get((result.variant, result.corner))
        if found:
            result.gates = found[swings.index(result.swing)]

    corner_names = [corner.name for corner in corners]
    notes = {"choice": [], "split": split_lines(results), "variants": described}
    for family, about in (("drawn", "M6 as drawn"), ("narrow", f"every M6 at {args.narrow:.2f} um")):
        if family in families:
            choice = choose(results, family, cells, corner_names, swings)
            notes["choice"] += choice_lines(choice, about) + [""]
    notes["choice"] = notes["choice"][:-1] or ["No family of M6 as drawn or narrowed was run."]

    rows = table_rows(results)
    write_text(root / "dis_study.csv", csv_text(rows))
    write_text(root / "dis_study.md", markdown(rows, notes, failures))
    out("")
    out("\n".join(notes["split"]))
    out("")
    out("\n".join(notes["choice"]))
    for failure in failures:
        out(f"failed: {failure}")
    out(f"wrote {root / 'dis_study.md'} and {root / 'dis_study.csv'}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="DIS swing study of the CBSPAL cells: Q_DIS, its split into "
                                                 "M6 gates and wiring, and the rows at each swing.")
    parser.add_argument("--cells", default=",".join(CELLS))
    parser.add_argument("--variants", default=",".join(FAMILIES),
                        help="drawn (M6 as drawn), narrow (every M6 at --narrow), outer (no inner-node M6, "
                             "the rest at --outer)")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--swings", default=",".join(f"{swing:g}" for swing in SWINGS), help="volts, as 3.3,1.2")
    parser.add_argument("--narrow", type=float, default=NARROW, help="um")
    parser.add_argument("--outer", type=float, default=NARROW, help="um")
    parser.add_argument("--extracted", default=str(REPO / "build/extracted"),
                        help="folder of CELL.spice for the variants as drawn")
    parser.add_argument("--out", default=str(REPO / "build/run/study/dis"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1,
                        help="parallel ngspice runs, one thread each")
    args = parser.parse_args(argv)
    try:
        return run(args)
    except UsageError as error:
        print(f"dis_swing: {error}", file=sys.stderr)
        return 2
    except (bench.CellError, OSError) as error:
        print(f"dis_swing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
