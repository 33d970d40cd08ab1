"""besize cell: build one CBSPAL cell, check it, extract it and run its energy bench."""

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from . import energy
from . import template as T
from .layout import build
from .output import write_text

LIMITS = Path("signoff/cbspal.limits.toml")
CONFIG = Path("signoff/cbspal.toml")
BENCHES = Path("benches")
EXTRACTED = Path("build/extracted")
STAGE = "cbspal_bufd"  # drives the return-to-zero inputs of every energy bench
NUMBER = r"(\d+\.?\d*|\.\d+)(?:[eE]([-+]?\d+))?"
HERTZ = {"": 1.0, "k": 1e3, "m": 1e6, "g": 1e9}
FARAD = {"f": 1e-15, "p": 1e-12}
NGSPICE_MINUTES = 30
DRC_MINUTES = 10


class CellError(Exception):
    """A run that could not give a figure: exit 1."""


class UsageError(Exception):
    """A bad argument: exit 2."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"cannot read the corners in {limits}: {error}") from error
    return {row["name"]: Corner(row["name"], row["process"], row["vdd"], row["temp"])
            for row in table.get("corner", [])}


def _number(match):
    value = float(match[1])
    if match[2]:
        value *= 10 ** int(match[2])
    return value


def frequency(text):
    match = re.fullmatch(rf"{NUMBER}\s*([kKmMgG]?)Hz", text.strip())
    if not match:
        raise UsageError(f"frequency {text!r} needs a unit, as in 12.5MHz")
    value = _number(match) * HERTZ[match[3].lower()]
    if value <= 0:
        raise UsageError(f"frequency {text!r} must be above zero")
    return value


def load(text):
    text = text.strip()
    if text.startswith("-"):
        raise UsageError(f"load {text!r} is negative")
    match = re.fullmatch(rf"{NUMBER}\s*([fFpP])F?", text)
    if not match:
        raise UsageError(f"load {text!r} needs a unit, as in 10f")
    return _number(match) * FARAD[match[3].lower()]


def bench_deck(cell):
    if not cell.startswith("cbspal_"):
        raise UsageError(f"{cell} is not a CBSPAL cell")
    deck = BENCHES / f"energy_{cell.removeprefix('cbspal_')}.sp"
    if not deck.is_file():
        raise UsageError(f"{cell} has no bench {deck}")
    return deck


# DECK

def models(corner, pdk_root):
    """The kit's hv models and the temperature of a corner, as deck lines."""
    return [f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_{corner.process}",
            f".temp {corner.temp}"]


def bench_header(title, corner, netlist, pdk_root, stage=None):
    """Deck lines in place of a bench's title: the corner's models, VDD, the cell's netlist and the
    previous stage's, where it has one of its own."""
    lines = [f"* {title}", *models(corner, pdk_root), f".param vdd={corner.vdd}", f".include {Path(netlist).resolve()}"]
    if stage is not None:
        lines.append(f".include {Path(stage).resolve()}")
    return lines


def defines(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError:
        return False
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.M | re.I) is not None


def previous_stage(text, netlist, extracted=EXTRACTED):
    """The netlist of the cbspal_bufd that drives a deck's return-to-zero inputs: none where the deck
    has no such stage or the cell's own netlist defines it, else the extracted one."""
    if not re.search(rf"^x\S*\s.*\s{STAGE}\s*$", text, re.M | re.I) or defines(netlist, STAGE):
        return None
    path = Path(extracted) / f"{STAGE}.spice"
    if not path.is_file():
        raise CellError(f"the previous stage {STAGE} has no extracted netlist {path} (make extracted)")
    return path


def absolute_include(line, root="."):
    """An .include of a path relative to `root`, made absolute for a deck run in its own folder."""
    include = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
    if include and not Path(include[1]).is_absolute():
        return f".include {(Path(root) / include[1]).resolve()}"
    return line


def assemble(deck, corner, netlist, period, cload, pdk_root):
    """The bench as ngspice runs it: our header in place of the title, our load, and one frequency or,
    with a sequence of periods, each of them in turn in one session."""
    periods = tuple(period) if isinstance(period, (list, tuple)) else (period,)
    text = Path(deck).read_text()
    lines = text.splitlines()
    header = bench_header(f"{Path(deck).stem} at {corner.name}, {corner.vdd} V, {corner.temp} C", corner, netlist,
                          pdk_root, previous_stage(text, netlist))
    body = []
    loops = 0
    for line in lines[1:]:
        line = absolute_include(line)
        if re.match(r"^\s*foreach per\s", line):
            line = re.sub(r"foreach per\s.*$", "foreach per " + " ".join(f"{each:.6g}" for each in periods), line)
            loops += 1
        if line.strip().lower() == ".end":
            body.append(f".param cload={cload:.6g}")
        body.append(line)
    if loops != 1:
        raise CellError(f"{deck}: expected one 'foreach per' line, found {loops}")
    if not any(line.strip().lower() == ".end" for line in body):
        raise CellError(f"{deck}: no .end line")
    return "\n".join(header + body) + "\n"


def ngspice(text, run_dir, deck_name, pdk_root, minutes=NGSPICE_MINUTES):
    """Run a deck in its own folder with the kit's .spiceinit; returns the log's path."""
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    (run_dir / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    log = run_dir / "run.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=environment, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise CellError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise CellError(f"{deck_name}: ngspice ran past {minutes} minutes, see {log}") from error
    if result.returncode:
        raise CellError(f"{deck_name}: ngspice exited {result.returncode}, see {log}")
    return log


def simulate(text, run_dir, deck_name, pdk_root):
    log = ngspice(text, run_dir, deck_name, pdk_root)
    try:
        return energy.read(log)
    except energy.BenchError as error:
        raise CellError(f"{deck_name}: {error} (see {log})") from error


# DRC

def row_layout(cell, gds_dir, out):
    """The cell between two taps, as signoff places a row cell for DRC."""
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    for name in ("tap", cell):
        layout.read(str(Path(gds_dir) / f"{name}.gds"), options)
    tap, body = layout.cell("tap"), layout.cell(cell)
    if tap is None or body is None:
        raise CellError(f"{gds_dir}: no tap or {cell} in the drawn layouts")
    boundary = layout.layer(*T.BOUNDARY)
    width = body.bbox_per_layer(boundary).width()
    site = tap.bbox_per_layer(boundary).width()
    top = layout.create_cell(f"{cell}_row")
    for x in (0, site, site + width):
        top.insert(db.CellInstArray((body if x == site else tap).cell_index(), db.Trans(x, 0)))
    layout.write(str(out))
    return top.name


def drc(cell, gds_dir, run_dir, pdk_root):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / f"{cell}_row.gds"
    return run_drc(gds, row_layout(cell, gds_dir, gds), run_dir, pdk_root)


def run_drc(gds, top, run_dir, pdk_root):
    """The kit's run_drc.py on cell `top` of `gds`, in run_dir/drc; returns {rule: count} of violations."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not script.is_file():
        raise CellError(f"missing kit file {script}")
    results = run_dir / "drc"
    shutil.rmtree(results, ignore_errors=True)
    command = [sys.executable, str(script), f"--path={gds}", f"--topcell={top}", f"--run_dir={results}",
               "--no_density", "--mp=1"]
    log = run_dir / "drc.log"
    try:
        with open(log, "w") as output:
            subprocess.run(command, cwd=run_dir, stdout=output, stderr=subprocess.STDOUT, timeout=DRC_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise CellError(f"run_drc.py ran past {DRC_MINUTES} minutes on {gds}") from error
    # run_drc.py exits non-zero on violations too, so the report decides
    return drc_counts(results, log)


def drc_counts(results, log):
    """{rule: count} from the one report of run_drc.py in `results`."""
    reports = sorted(Path(results).glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise CellError(f"run_drc.py left no report in {results}, see {log}")
    database = rdb.ReportDatabase()
    database.load(str(reports[0]))
    counts = {}
    for category in database.each_category():
        if category.num_items():
            counts[category.name()] = category.num_items()
    return counts


# AREA AND REPORT

def area(cell, gds_dir):
    layout = db.Layout()
    layout.read(str(Path(gds_dir) / f"{cell}.gds"))
    box = layout.cell(cell).bbox_per_layer(layout.layer(*T.BOUNDARY))
    return round(box.width() * layout.dbu * box.height() * layout.dbu, 4)


def run(cell, corner_name, hertz, cload, pdk_root=None, out=print):
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    table = corners()
    if corner_name not in table:
        raise UsageError(f"unknown corner {corner_name}, the specification has {', '.join(table)}")
    corner = table[corner_name]
    if not (Path("cells") / cell / "layout.py").is_file():
        raise UsageError(f"unknown cell {cell}")
    deck = bench_deck(cell)
    period = 1 / hertz
    run_dir = Path("build/run/cell") / cell / corner.name

    # BUILD AND CHECK
    for name in ("tap", cell):
        build(name, device_dir=Path("build/run") / name / "devices")
    violations = drc(cell, "build/gds", run_dir, pdk_root)
    if shutil.which("signoff") is None:
        raise CellError("signoff is not on PATH")
    extract = subprocess.run(["signoff", "extract", str(CONFIG), cell], capture_output=True, text=True)
    netlist = Path("build/extracted") / f"{cell}.spice"
    if extract.returncode or not netlist.is_file():
        raise CellError(f"signoff extract failed for {cell}: {(extract.stdout + extract.stderr).strip()[-400:]}")

    # BENCH
    text = assemble(deck, corner, netlist, period, cload, pdk_root)
    bench = simulate(text, run_dir, deck.name, pdk_root)
    if len(bench.periods) != 1 or abs(bench.periods[0] - period) > 1e-5 * period:
        raise CellError(f"{deck.name}: ran the periods {bench.periods}, not {period:g} s alone")
    try:
        figures = energy.figures(bench, bench.periods[0])
        rows = {drive: energy.transitions(bench, bench.periods[0], drive) for drive in energy.DRIVES}
    except energy.BenchError as error:
        raise CellError(f"{deck.name}: {error} (see {run_dir / 'run.log'})") from error

    tag = energy.label(period)
    report = {
        "cell": cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "dis_v": bench.dis_swing,
        "frequency_hz": hertz, "period_s": period, "load_f": cload,
        "area_um2": area(cell, "build/gds"),
        "drc": violations,
        "figures": {name.removesuffix(f"_{tag}"): value for name, value in figures.items()},
        "transitions": [
            {"drive": energy.DRIVES[drive], "previous": list(row.previous[:bench.inputs]),
             "current": list(row.current[:bench.inputs]), "e_fj": row.energy * 1e15,
             "e_clock_fj": row.clock * 1e15, "e_dis_fj": row.dis * 1e15, "e_vnw_fj": row.vnw * 1e15,
             "delay_ns": row.delay * 1e9, "repeats": row.repeats}
            for drive in energy.DRIVES for row in rows[drive]],
    }
    write_text(Path("build/cell") / cell / "report.json", json.dumps(report, indent=1) + "\n")
    print_report(report, out)
    return report


def print_report(report, out=print):
    out(f"{report['cell']} at {report['corner']}, {report['frequency_hz'] / 1e6:g} MHz, "
        f"{report['load_f'] * 1e15:g} fF per rail")
    out(f"{'drive':<15} {'p':<5} {'c':<5} {'E fJ':>8} {'clock':>8} {'DIS':>8} {'VNW':>7} {'delay ns':>9}")
    for row in report["transitions"]:
        previous = "".join(map(str, row["previous"]))
        current = "".join(map(str, row["current"]))
        out(f"{row['drive']:<15} {previous:<5} {current:<5} {row['e_fj']:8.2f} {row['e_clock_fj']:8.2f} "
            f"{row['e_dis_fj']:8.2f} {row['e_vnw_fj']:7.2f} {row['delay_ns']:9.3f}")
    figures = report["figures"]
    out(f"NED {figures['ned']:.4f}  NSD {figures['nsd']:.4f}  mean E {figures['e_mean_fj']:.2f} fJ  "
        f"E_dis {figures['e_dis_fj']:.2f} fJ at DIS {report['dis_v']:g} V  delay {figures['delay_ns']:.3f} ns")
    out(f"against hv_xor2_x1: NED ratio {figures['ned_ratio']:.4f}  energy ratio {figures['e_ratio']:.3f}")
    out(f"forward bias: rail over its PC1 island {figures['fwd_v']:.3f} V  n+ node below VSS {figures['nfwd_v']:.3f} V")
    drc_text = "clean" if not report["drc"] else ", ".join(f"{rule} {count}" for rule, count in report["drc"].items())
    out(f"area {report['area_um2']:g} um2  DRC between taps: {drc_text}")
