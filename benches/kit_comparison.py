"""Rewrite the table of doc/kit_comparison.md from our Liberty files and the kit's."""

import argparse
import os
import re
import sys
from pathlib import Path

from besize import libparse as P

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
OURS = Path("lib/liberty")
PAIRS = (("tt", "cbspal_hv_tt_3p30V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
         ("ss", "cbspal_hv_ss_3p00V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"))
CELLS = ("hv_inv_x1", "sg13g2_inv_1")
BEGIN, END = "<!-- table: benches/kit_comparison.py -->", "<!-- end of table -->"
FANOUT = 4
ROUNDS = 20


class ComparisonError(Exception):
    pass


def inverter(path, cell):
    """FO4 figures of an inverter: the load is four of its own inputs, the input slew its own output's."""
    library = P.read(path)
    templates = P.templates(library)
    group = library.one("cell", cell)
    vdd = float(library.one("operating_conditions").number("voltage"))
    pin_in = next(pin for pin in group.find("pin") if pin.attributes.get("direction") == "input")
    pin_out = next(pin for pin in group.find("pin") if pin.attributes.get("direction") == "output")
    timing = pin_out.one("timing")
    power = pin_out.one("internal_power")
    tables = {kind: P.table(timing.one(kind), templates)
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    tables.update({kind: P.table(power.one(kind), templates) for kind in ("rise_power", "fall_power")})
    load = FANOUT * pin_in.number("capacitance")
    slew = tables["rise_transition"].index_1[0]
    for _ in range(ROUNDS):
        slew = (tables["rise_transition"].lookup(slew, load) + tables["fall_transition"].lookup(slew, load)) / 2
    internal = (tables["rise_power"].lookup(slew, load) + tables["fall_power"].lookup(slew, load)) / 2
    return {
        "vdd": vdd,
        "area": group.number("area"),
        "load_ff": load * 1e3,
        "slew_ps": slew * 1e3,
        "rise_ps": tables["cell_rise"].lookup(slew, load) * 1e3,
        "fall_ps": tables["cell_fall"].lookup(slew, load) * 1e3,
        "rise_transition_ps": tables["rise_transition"].lookup(slew, load) * 1e3,
        "fall_transition_ps": tables["fall_transition"].lookup(slew, load) * 1e3,
        "energy_fj": (internal + load * vdd ** 2 / 2) * 1e3,
        "leakage_pw": group.number("cell_leakage_power"),
    }


def table(ours=None, kit=None):
    lines = ["| corner | cell | VDD V | area um2 | FO4 load fF | input slew ps | delay rise / fall ps "
             "| transition rise / fall ps | energy per transition fJ | leakage pW |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner, our_file, kit_file in PAIRS:
        for cell, path in zip(CELLS, (Path(ours or OURS) / our_file, Path(kit or KIT) / kit_file)):
            try:
                row = inverter(path, cell)
            except (P.LibertyError, StopIteration) as error:
                raise ComparisonError(f"{path}: {cell}: {error or 'no input or output pin'}") from error
            lines.append(f"| {corner} | {cell} | {row['vdd']:g} | {row['area']:.3f} | {row['load_ff']:.2f} "
                         f"| {row['slew_ps']:.1f} | {row['rise_ps']:.1f} / {row['fall_ps']:.1f} "
                         f"| {row['rise_transition_ps']:.1f} / {row['fall_transition_ps']:.1f} "
                         f"| {row['energy_fj']:.2f} | {row['leakage_pw']:.3g} |")
    return "\n".join(lines)


def rewrite(doc, text):
    content = Path(doc).read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(content)) != 1:
        raise ComparisonError(f"{doc}: expected one table between the markers")
    Path(doc).write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", content))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default="doc/kit_comparison.md")
    args = parser.parse_args(argv)
    try:
        rewrite(args.doc, table())
    except (ComparisonError, P.LibertyError, OSError) as error:
        print(f"kit_comparison: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
