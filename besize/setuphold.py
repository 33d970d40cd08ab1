"""besize setuphold: each CBSPAL cell works at its Liberty setup and hold and fails 30 % short of them."""

import json
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import charlib as C
from . import constraints as K
from . import libparse as P
from . import liberty as L
from .cell import CellError, UsageError, corners
from .library import means
from .output import write_text

SHORT = 0.3
PENDING = Path("signoff/pending")
PC1_SLEW_NS = 1.2  # the 125 MHz column of the constraint tables
TIMING = {"setup": "setup_rising", "hold": "hold_falling"}


def liberty_values(path, cell, corner_name):
    """{Case: value in s} of the cell's true rails at the 125 MHz column, from a Liberty file."""
    library = P.read(path)
    templates = P.templates(library)
    group = library.one("cell", cell)
    found = {}
    for pair in C.CELLS[cell].pairs:
        pin = group.one("pin", pair)
        for kind, timing_type in TIMING.items():
            arcs = [timing for timing in pin.find("timing") if timing.attributes.get("timing_type") == timing_type]
            if len(arcs) != 1:
                raise P.LibertyError(f"{path}: {cell}/{pair} has {len(arcs)} {timing_type} arcs")
            for edge in ("rise", "fall"):
                table = P.table(arcs[0].one(f"{edge}_constraint"), templates)
                if PC1_SLEW_NS not in table.index_1:
                    raise P.LibertyError(f"{path}: {cell}/{pair} {timing_type} has no {PC1_SLEW_NS} ns column")
                row = table.values[table.index_1.index(PC1_SLEW_NS)]
                for data_slew, value in zip(table.index_2, row):
                    case = K.Case(cell, corner_name, pair, edge, kind, PC1_SLEW_NS, data_slew)
                    found[case] = value * 1e-9
    return found


def listed(path=PENDING):
    """Cases that signoff/pending lists as known misses, keyed CELL/CORNER/CASE."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CellError(f"cannot read {path}: {error}") from error
    prefix = "project:setuphold:"
    return {line.split()[0].removeprefix(prefix) for line in lines if line.startswith(prefix)}


def check(case, value, pdk_root, mean):
    return case, value, K.verify(case, value, pdk_root, SHORT, mean)


def run(corner_names, lib_dir="lib/liberty", workers=None, pdk_root=None, out=print, pending=PENDING):
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    table = corners()
    unknown = [name for name in corner_names if name not in table]
    if unknown:
        raise UsageError(f"unknown corner {unknown[0]}, the specification has {', '.join(table)}")
    values = {}
    for name in corner_names:
        path = Path(lib_dir) / f"{L.library_name(table[name])}.lib"
        for cell, spec in C.CELLS.items():
            if isinstance(spec, C.Cbspal):
                try:
                    values.update(liberty_values(path, cell, name))
                except P.LibertyError as error:
                    raise CellError(str(error)) from error
    misses = listed(pending)
    rows, failures = [], 0
    with ProcessPoolExecutor(max_workers=workers or C.cores()) as pool:
        mean = means(values, pool, pdk_root)
        futures = [pool.submit(check, case, value, pdk_root, mean[K.group(case)]) for case, value in values.items()]
        for future in futures:
            case, value, result = future.result()
            works, disturbed = result["at"][2], not result["short"][2]
            key = f"{case.cell}/{case.corner}/{case.name}"
            if key in misses:
                note = "listed miss" if not (works and disturbed) else "listed but holds: remove the row"
                failures += works and disturbed
            else:
                note = "" if works and disturbed else "miss"
                failures += not (works and disturbed)
            rows.append({"cell": case.cell, "corner": case.corner, "case": case.name, "value_ns": value * 1e9,
                         "mean_fj": result["mean"] * 1e15, "at_fj": result["at"][0] * 1e15,
                         "at_right": result["at"][1], "works": works, "short_fj": result["short"][0] * 1e15,
                         "short_right": result["short"][1], "disturbed": disturbed, "note": note})
            out(f"{case.cell:<13} {case.corner:<3} {case.name:<26} {value * 1e9:8.4f} ns  "
                f"at {result['at'][0] * 1e15:7.1f} fJ {'works' if works else 'FAILS'}  "
                f"30 % short {result['short'][0] * 1e15:7.1f} fJ {'disturbed' if disturbed else 'NOT DISTURBED'}  "
                f"mean {result['mean'] * 1e15:6.1f} fJ  {note}")
    stale = misses - {f"{row['cell']}/{row['corner']}/{row['case']}" for row in rows}
    for key in sorted(stale):
        out(f"{key}: listed in {pending} but not run: remove the row")
    failures += len(stale)
    write_text(Path("build/lib/setuphold.json"), json.dumps(rows, indent=1) + "\n")
    out(f"{len(rows)} cases, {sum(1 for row in rows if row['note'] == 'listed miss')} listed misses, "
        f"{failures} failures")
    return failures
