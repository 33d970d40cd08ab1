import argparse
import sys
from pathlib import Path

from . import cell as cellrun
from . import library, loop, setuphold
from . import lef, pairs, symcheck
from .devices import DeviceError
from .layout import LayoutError, build
from .netlist import NetlistError

CELLS_DIR = Path("cells")
EXTRACTED_DIR = Path("build/extracted")


def all_cells():
    return sorted(path.parent.name for path in CELLS_DIR.glob("*/layout.py"))


def chosen(names):
    known = all_cells()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SystemExit(f"besize: unknown cell {unknown[0]}")
    return names or known


def draw(args):
    for cell in chosen(args.cells):
        path = build(cell, device_dir=Path("build/run") / cell / "devices")
        print(f"drew {path}")


def write_lef(args):
    print(f"wrote {lef.write(chosen(args.cells), args.out)}")


def check_symmetry(args):
    if args.netlist:
        netlists = [Path(args.netlist)]
    else:
        chosen([args.cell])
        netlists = [CELLS_DIR / args.cell / f"{args.cell}.spice", EXTRACTED_DIR / f"{args.cell}.spice"]

    status = 0
    for path in netlists:
        if not path.is_file() and path.parent == EXTRACTED_DIR:
            print(f"besize: missing extracted netlist {path}, run `signoff extract signoff/cbspal.toml {args.cell}`",
                  file=sys.stderr)
            return 2
        if not path.is_file():
            print(f"besize: missing netlist {path}", file=sys.stderr)
            return 2
        try:
            report = symcheck.check_file(path, args.cell)
        except (NetlistError, OSError, UnicodeDecodeError) as error:
            print(f"besize: {error}", file=sys.stderr)
            return 2
        print("\n".join(report.lines()))
        if not report.symmetric:
            status = 1
    return status


def check_pairs(args):
    chosen([args.cell])
    if not args.cell.startswith("cbspal_"):
        print(f"besize: {args.cell} is not a CBSPAL cell", file=sys.stderr)
        return 2

    path = Path(args.netlist) if args.netlist else EXTRACTED_DIR / f"{args.cell}.spice"
    if not path.is_file():
        hint = "" if args.netlist else f", run `signoff extract signoff/cbspal.toml {args.cell}`"
        print(f"besize: missing netlist {path}{hint}", file=sys.stderr)
        return 1
    try:
        report = pairs.check_file(path, args.cell, CELLS_DIR / args.cell / f"{args.cell}.spice")
    except (pairs.PairsError, NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"besize: {error}", file=sys.stderr)
        return 1
    print("\n".join(report.lines()))
    return 0 if report.passed else 1


def corner_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise cellrun.UsageError("no corner given")
    return names


def guarded(action):
    """Exit 2 on a bad argument, 1 on a run that gave no figure."""
    try:
        return action()
    except cellrun.UsageError as error:
        print(f"besize: {error}", file=sys.stderr)
        return 2
    except cellrun.CellError as error:
        print(f"besize: {error}", file=sys.stderr)
        return 1


def measure_cell(args):
    def action():
        report = cellrun.run(args.cell, args.corner, cellrun.frequency(args.pc), cellrun.load(args.load))
        if report["drc"]:
            print(f"besize: {args.cell} is not clean in the kit's DRC between taps", file=sys.stderr)
            return 1
        return 0
    return guarded(action)


def characterise(args):
    def action():
        if args.jobs is not None and args.jobs < 1:
            raise cellrun.UsageError(f"--jobs {args.jobs} must be at least 1")
        library.run(chosen(args.cells), corner_list(args.corners), args.jobs)
        return 0
    return guarded(action)


def size_cell(args):
    return guarded(lambda: loop.run(args))


def check_constraints(args):
    return guarded(lambda: 1 if setuphold.run(corner_list(args.corners), args.lib_dir, args.jobs) else 0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="besize", description="Draw and characterise the cbspal_hv cells.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("draw", help="draw cells from their schematics into build/gds")
    command.add_argument("cells", nargs="*")
    command.set_defaults(run=draw)
    command = commands.add_parser("lef", help="write the library LEF from the drawn cells")
    command.add_argument("cells", nargs="*")
    command.add_argument("--out", default="build/lef/cbspal_hv.lef")
    command.set_defaults(run=write_lef)
    command = commands.add_parser("symcheck", help="check the path patterns of a CBSPAL cell's pull-down networks")
    command.add_argument("cell")
    command.add_argument("--netlist", help="check only this netlist, its .subckt named CELL")
    command.set_defaults(run=check_symmetry)
    command = commands.add_parser("pairs", help="compare the extracted capacitances of a CBSPAL cell's rail pairs")
    command.add_argument("cell")
    command.add_argument("--netlist", help="this netlist in place of build/extracted/CELL.spice, its .subckt named CELL")
    command.set_defaults(run=check_pairs)
    command = commands.add_parser("cell", help="build, check, extract and bench one CBSPAL cell")
    command.add_argument("cell")
    command.add_argument("--corner", default="tt")
    command.add_argument("--pc", default="12.5MHz", help="power-clock frequency, with its unit")
    command.add_argument("--load", default="10f", help="capacitance on each rail, as 10f")
    command.set_defaults(run=measure_cell)
    command = commands.add_parser("lib", help="characterise the cells, write Liberty, LEF and Verilog")
    command.add_argument("cells", nargs="*")
    command.add_argument("--corners", default="tt,ss")
    command.add_argument("--jobs", type=int, help="parallel ngspice runs, one thread each (default: every core)")
    command.set_defaults(run=characterise)
    command = commands.add_parser("loop", help="size a CBSPAL cell's devices under its NED ratio and delay rows")
    command.add_argument("cell")
    command.add_argument("--objective", default="area", help="area or energy")
    command.add_argument("--max-ned-ratio", default="0.1")
    command.add_argument("--max-e-ratio", help="constrain the energy ratio too")
    command.add_argument("--max-fwd-v", help="constrain both forward biases too, in V")
    command.add_argument("--corners", default="tt,ss")
    command.add_argument("--budget", default="40", help="distinct evaluations")
    command.add_argument("--jobs", help="parallel ngspice runs of a step, one thread each (default: one per corner and frequency)")
    command.set_defaults(run=size_cell)
    command = commands.add_parser("setuphold", help="run each CBSPAL cell at its Liberty setup and hold, and 30 %% short")
    command.add_argument("--corners", default="tt,ss")
    command.add_argument("--lib-dir", default="lib/liberty")
    command.add_argument("--jobs", type=int)
    command.set_defaults(run=check_constraints)
    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except SystemExit as error:
        if isinstance(error.code, str):
            print(error.code, file=sys.stderr)
            return 2
        raise
    except (DeviceError, LayoutError, NetlistError, lef.LefError, OSError) as error:
        print(f"besize: {error}", file=sys.stderr)
        return 1
    return status or 0
