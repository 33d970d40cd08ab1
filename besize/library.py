"""besize lib: extract, characterise and write the Liberty, LEF and Verilog views."""

import json
import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import charlib as C
from . import constraints as K
from . import lef
from . import libparse as P
from . import liberty as L
from . import verilog as V
from .cell import CONFIG, CellError, UsageError, area, corners
from .output import write_text

LIB_DIR = Path("build/lib")
VERILOG_DIR = Path("build/verilog")
LEF_PATH = Path("build/lef/cbspal_hv.lef")


def extract(cells):
    if shutil.which("signoff") is None:
        raise CellError("signoff is not on PATH")
    result = subprocess.run(["signoff", "extract", str(CONFIG), *cells], capture_output=True, text=True)
    missing = [cell for cell in cells if not (C.EXTRACTED / f"{cell}.spice").is_file()]
    if result.returncode or missing:
        raise CellError(f"signoff extract failed: {(result.stdout + result.stderr).strip()[-400:]}")


def means(cases, pool, pdk_root):
    """One mean energy for each group of cases that share it, in parallel."""
    groups = sorted({K.group(case) for case in cases}, key=lambda case: case.name + case.cell + case.corner)
    futures = [pool.submit(K.group_mean, case, pdk_root) for case in groups]
    return dict(future.result() for future in futures)


def search_all(cells, corner_names, workers, pdk_root, out):
    work = [case for cell in cells if isinstance(C.CELLS[cell], C.Cbspal)
            for name in corner_names for case in K.cases(cell, name)]
    found = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        mean = means(work, pool, pdk_root)
        futures = [pool.submit(K.search, case, pdk_root, mean[K.group(case)]) for case in work]
        for case, future in zip(work, futures):
            boundary, energy, steps = future.result()
            found[case] = {"value": boundary, "mean": energy, "steps": steps}
            out(f"searched {case.cell} {case.corner} {case.name}: {boundary * 1e9:.4f} ns")
    return found


def run(cells, corner_names, workers=None, pdk_root=None, out=print):
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    table = corners()
    unknown = [name for name in corner_names if name not in table]
    if unknown:
        raise UsageError(f"unknown corner {unknown[0]}, the specification has {', '.join(table)}")
    workers = workers or C.cores()

    extract(cells)
    areas = {cell: area(cell, "build/gds") for cell in cells}
    found = C.characterise(cells, corner_names, workers, pdk_root, out)
    searched = search_all(cells, corner_names, workers, pdk_root, out)

    written = []
    for name in corner_names:
        corner = table[name]
        per_cell = {cell: found[(cell, name)] for cell in cells}
        constraints = {cell: {(case.pin, case.edge, case.kind, case.pc1_slew, case.data_slew): result["value"]
                              for case, result in searched.items() if case.cell == cell and case.corner == name}
                       for cell in cells}
        path = LIB_DIR / f"{L.library_name(corner)}.lib"
        write_text(path, L.write_library(corner, areas, per_cell, constraints))
        written.append(path)
    write_text(LIB_DIR / "constraints.json", json.dumps(
        [{"cell": case.cell, "corner": case.corner, "case": case.name, "value_ns": result["value"] * 1e9,
          "mean_fj": result["mean"] * 1e15,
          "steps": [{"offset_ns": step[0] * 1e9, "e_fj": step[1] * 1e15, "right": step[2], "pass": step[3]}
                    for step in result["steps"]]}
         for case, result in searched.items()], indent=1) + "\n")

    nominal = "tt" if "tt" in corner_names else corner_names[0]
    for cell in cells:
        write_text(VERILOG_DIR / f"{cell}.v", verilog_model(cell, found[(cell, nominal)], searched, nominal))
        written.append(VERILOG_DIR / f"{cell}.v")
    written.append(lef.write(cells, LEF_PATH))
    for path in written:
        out(f"wrote {path}")
    return written


def lookup(cell, results, key, pick=max):
    table = P.Table(list(C.SLEWS_NS), list(C.loads(cell)), L.grid(results, key, 1e9, pick, C.loads(cell)))
    return table.lookup(V.PC1_SLEW_NS, V.LOAD_PF)


def verilog_model(cell, found, searched, corner):
    spec = C.CELLS[cell]
    if spec is None:
        return V.physical(cell)
    if isinstance(spec, C.Static):
        arcs = [results for job, results in found.items() if job.kind == "static"]
        return V.static(cell, {"rise": lookup(cell, arcs, "rise_delay"), "fall": lookup(cell, arcs, "fall_delay")})
    delays = {}
    for rail in ("Y", "Y_N"):
        arcs = [results for job, results in found.items() if job.kind == "arcs" and job.rail == rail]
        delays[(rail, "rise")] = lookup(cell, arcs, "rise_delay")
        delays[(rail, "clear")] = lookup(cell, arcs, "fall_delay")
    limits = {}
    for case, result in searched.items():
        if case.cell != cell or case.corner != corner or case.pc1_slew != V.PC1_SLEW_NS \
                or case.data_slew != V.DATA_SLEW_NS:
            continue
        # a pair's rise is its true rail's rise and its complement's fall, so both pins share the cases
        for pin in (case.pin, f"{case.pin}_N"):
            limits.setdefault((pin, case.kind), []).append(result["value"] * 1e9)
    return V.cbspal(cell, delays, limits)
