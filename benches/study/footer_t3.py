"""Lowest footer node F and inner node in T3, and the power-clock energy of each vector, of an
extracted two-input CBSPAL cell with return-to-zero inputs."""
import argparse
import os
import re
from pathlib import Path

from besize import cell
from besize import template

VECTORS = [(0, 0), (0, 0), (0, 1), (1, 0), (1, 1)]  # the first cycle is the warm-up

DECK = """{cell} footer node in T3
{models}
.include {netlist}
.param vdd={vdd} per={per} ph={{per/4}}
vpc0 pc0 0 pulse(0 {vdd} 0 {{ph}} {{ph}} {{ph}} {{per}})
vpc1 pc1 0 pulse(0 {vdd} {{ph}} {{ph}} {{ph}} {{ph}} {{per}})
vpc3 pc3 0 pulse({vdd} 0 {{ph}} {{ph}} {{ph}} {{ph}} {{per}})
vdis dis 0 pulse(0 {dis} 0 {{per/16}} {{per/16}} {{per/8}} {{per}})
vnw vnw 0 {vdd}
{drive}
vpc1_x pc1 pc1_x 0
vpc3_x pc3 pc3_x 0
x a an b bn y yn pc1_x pc3_x dis vnw 0 {cell}
cy y 0 10f
cyn yn 0 10f
.control
set num_threads=1
tran {step} {stop} 0 {step}
let pclk = v(pc1)*i(vpc1_x) + v(pc3)*i(vpc3_x)
let lowest = min(min(v(x.n1), v(x.n2)), min(v(x.n3), v(x.n4)))
{measures}
.endc
.end
"""


def deck(cell_name, netlist, corner, per, pdk_root):
    cycles = len(VECTORS)
    drive = []
    for name, index, invert in (("a", 0, False), ("an", 0, True), ("b", 1, False), ("bn", 1, True)):
        bits = [vector[index] ^ invert for vector in VECTORS]
        # One source per rail: the previous stage's clock, gated by the bit of each cycle
        terms = " + ".join(f"{bit}*(time >= {k}*per)*(time < {k + 1}*per)" for k, bit in enumerate(bits) if bit)
        drive.append(f"b{name} {name} 0 v = v(pc0)*({terms or '0'})")
    measures = []
    for k, (a, b) in enumerate(VECTORS):
        t0 = k * per
        measures += [
            f"meas tran floor min v(x.f) from={t0 + per / 2:.6g} to={t0 + 3 * per / 4:.6g}",
            f"meas tran inner min lowest from={t0 + per / 2:.6g} to={t0 + 3 * per / 4:.6g}",
            f"meas tran eclk integ pclk from={t0:.6g} to={t0 + per:.6g}",
            f'echo "cycle {k} a={a} b={b} floor=$&floor inner=$&inner eclk=$&eclk"',
        ]
    return DECK.format(cell=cell_name, models="\n".join(cell.models(corner, pdk_root)), netlist=Path(netlist).resolve(),
                       vdd=corner.vdd, dis=min(template.DIS_SWING, corner.vdd), per=per, drive="\n".join(drive),
                       step=per / 4000, stop=cycles * per, measures="\n".join(measures))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pc", default="12.5MHz")
    parser.add_argument("--cell", default="cbspal_and2d", choices=("cbspal_and2d", "cbspal_xor2d"))
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    args = parser.parse_args(argv)
    corner = cell.corners()[args.corner]
    per = 1 / cell.frequency(args.pc)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    netlist = args.netlist or f"build/extracted/{args.cell}.spice"
    run_dir = Path("build/run/study_t3") / f"{args.cell}_{args.corner}_{args.pc}"
    log = cell.ngspice(deck(args.cell, netlist, corner, per, pdk_root), run_dir, "t3", pdk_root).read_text()
    rows = re.findall(r"cycle (\d+) a=(\d) b=(\d) floor=(\S+) inner=(\S+) eclk=(\S+)", log)
    if len(rows) != len(VECTORS):
        raise SystemExit(f"t3: {len(rows)} of {len(VECTORS)} cycles in {run_dir}")
    print(f"{args.cell}, {args.corner}, {args.pc}, return-to-zero inputs")
    print("| AB | lowest F in T3 (V) | lowest inner node in T3 (V) | E_clock (fJ) |")
    print("| --- | --- | --- | --- |")
    for k, a, b, floor, inner, eclk in rows[1:]:
        print(f"| {a}{b} | {float(floor):.3f} | {float(inner):.3f} | {float(eclk) * 1e15:.1f} |")


if __name__ == "__main__":
    main()
