import os
import re
import shutil
from pathlib import Path

import pytest

from besize import cell
from besize.cli import main
from besize.netlist import read
from besize.pairs import PairsError, capacitances, check_file, dis_load, femtofarads, floating_wells

REPO = Path(__file__).parents[1]
FIXTURES = Path(__file__).parent / "fixtures" / "pairs"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(REPO)


def run(cases, name, cell_name="cbspal_xor2d"):
    return main(["pairs", cell_name, "--netlist", str(cases / "pairs" / f"{name}.spice")])


def report(cases, name, cell_name="cbspal_xor2d"):
    return check_file(cases / "pairs" / f"{name}.spice", cell_name, REPO / "cells" / cell_name / f"{cell_name}.spice")


def total(report, rail, net):
    pair = next(pair for pair in report.pairs if rail in (pair.first, pair.second))
    return pair.totals[rail][net] / 1e6


# SUMS

def test_lines_between_the_same_nets_add_up(cases):
    table = capacitances(read(cases / "pairs" / "balanced.spice", "cbspal_xor2d"))
    assert table[("A", "VSS")] == pytest.approx(1.6257e-16)
    assert table[("VSS", "A")] == table[("A", "VSS")]
    assert table[("A", "PC1")] == pytest.approx(1.456e-17)
    assert ("A", "VNW") not in table


def test_balanced_cell_passes(cases, capsys):
    assert run(cases, "balanced") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "PASS"
    assert "    A                0.1626   0.0000   0.0146   0.0098   0.0175" in out
    assert "    A - A_N          0.0000   0.0000   0.0000   0.0000   0.0000" in out
    assert "    A to PC1 + PC3: 0.0244 fF" in out
    assert "    B_N to PC1 + PC3: 0.0000 fF" in out
    assert not [line for line in out if line.startswith("    Y to PC1")]


def test_bufd_has_no_b_pair(cases, capsys):
    assert run(cases, "floating_well", "cbspal_bufd") == 0
    out = capsys.readouterr().out
    assert "A, A_N (fF)" in out and "Y, Y_N (fF)" in out
    assert "B, B_N" not in out
    assert "summed over 2 pairs" in out


def test_input_to_output_coupling_is_reported_without_a_limit(cases, capsys):
    assert run(cases, "input_to_output") == 0
    out = capsys.readouterr().out.splitlines()
    assert "    A to Y, Y_N: 0.3100, 0.2700 fF" in out
    assert "    A_N to Y, Y_N: 0.0000, 0.0480 fF" in out
    assert "    B to Y, Y_N: 0.0000, 0.0000 fF" in out
    assert not [line for line in out if line.startswith("    Y to Y")]


# LIMITS

def test_exactly_at_the_limits_passes(cases, capsys):
    # Summed as floats in line order these come to 0.020000000000000004 and 0.10000000000000005 fF.
    assert run(cases, "at_limits") == 0
    out = capsys.readouterr().out.splitlines()
    assert "  VNW, PC1 and PC3 differences summed over 3 pairs: 0.020000 fF, limit 0.02 fF" in out
    assert "  largest VSS difference of a pair: 0.100000 fF, limit 0.1 fF" in out
    assert "  largest DIS difference of a pair: 0.100000 fF, limit 0.1 fF" in out
    assert out[-1] == "PASS"


@pytest.mark.parametrize("name", ["sum_past_first", "sum_past_second"])
def test_sum_just_past_its_limit_fails(cases, capsys, name):
    assert run(cases, name) == 1
    out = capsys.readouterr().out.splitlines()
    assert "  fail: VNW, PC1 and PC3 differences sum to 0.020100 fF over the pairs, above 0.02 fF" in out
    assert len([line for line in out if line.startswith("  fail:")]) == 1
    assert out[-1] == "FAIL"


@pytest.mark.parametrize("name, difference", [("vss_past_first", "0.100100"), ("vss_past_second", "-0.100100")])
def test_vss_just_past_its_limit_fails(cases, capsys, name, difference):
    assert run(cases, name) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == [f"  fail: pair Y, Y_N differs by {difference} fF to VSS, above 0.1 fF", "FAIL"]


def test_dis_just_past_its_limit_fails(cases, capsys):
    assert run(cases, "dis_past") == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["  fail: pair B, B_N differs by -0.100100 fF to DIS, above 0.1 fF", "FAIL"]


# DIS LOAD

def test_dis_load_sums_each_neighbour_largest_first(cases):
    load = dis_load(read(cases / "dis" / "load.spice", "cbspal_bufd"))
    assert list(load) == ["PC3", "f", "VSS", "Y_N", "Y", "VNW"]
    assert [femtofarads(value) for value in load.values()] == pytest.approx([0.75, 0.33, 0.3, 0.13, 0.12, 0.03])


def test_dis_load_in_the_pairs_report(cases, capsys):
    assert main(["pairs", "cbspal_bufd", "--netlist", str(cases / "dis" / "load.spice")]) == 0
    out = capsys.readouterr().out.splitlines()
    start = out.index("  DIS load (fF)")
    assert out[start + 1:start + 8] == [
        "    PC3              0.7500",
        "    f                0.3300",
        "    VSS              0.3000",
        "    Y_N              0.1300",
        "    Y                0.1200",
        "    VNW              0.0300",
        "    total            1.6600",
    ]
    assert out[-1] == "PASS"


def test_dis_load_without_dis_fails_and_the_report_says_so(cases, capsys):
    with pytest.raises(PairsError, match="no C line on DIS"):
        dis_load(read(cases / "dis" / "no_dis.spice", "cbspal_bufd"))
    assert main(["pairs", "cbspal_bufd", "--netlist", str(cases / "dis" / "no_dis.spice")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert "  DIS load: no C line on DIS" in out
    assert out[-1] == "FAIL"


def test_dis_load_of_a_garbled_line_fails(cases, capsys):
    assert main(["pairs", "cbspal_bufd", "--netlist", str(cases / "dis" / "garbled_dis.spice")]) == 1
    assert "Cw4 has no value: Cw4 DIS PC3 7.93,89e-16" in capsys.readouterr().err


# FLOATING WELL

def test_floating_well_counts_as_vnw(cases, capsys):
    assert run(cases, "floating_well", "cbspal_bufd") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1] == "  note: floating well well_0_6_37 counted as VNW"
    assert "    A - A_N          0.0000   0.0000   0.0000   0.0000   0.0000" in out

    tied = report(cases, "tied_well", "cbspal_bufd")
    assert tied.floating == []
    assert total(tied, "A_N", "VNW") == pytest.approx(0.01)
    assert tied.pairs[0].difference("VNW") == 10_000


def test_extracted_well_is_floating():
    assert floating_wells(read(FIXTURES / "cbspal_bufd.spice", "cbspal_bufd")) == ["well_0_6_37"]


# NETLISTS THAT CANNOT BE CHECKED

@pytest.mark.parametrize("name, message", [
    ("missing_rail", "missing_rail.spice: rail B_N of the pair B, B_N has no capacitance"),
    ("garbled_value", "garbled_value.spice: Cw3 has no value: Cw3 A PC1 4.0e-1x7"),
    ("missing_node", "missing_node.spice: Cw3 is not two nodes and a value: Cw3 A 1.456e-17"),
])
def test_unreadable_netlist_fails(cases, capsys, name, message):
    assert run(cases, name) == 1
    output = capsys.readouterr()
    assert message in output.err
    assert "PASS" not in output.out


def test_missing_netlist_fails(cases, capsys):
    assert run(cases, "nokit") == 1
    assert capsys.readouterr().err.strip() == f"besize: missing netlist {cases / 'pairs' / 'nokit.spice'}"


def test_missing_extracted_netlist_names_the_extraction(tmp_path, capsys, monkeypatch):
    shutil.copytree(REPO / "cells" / "cbspal_bufd", tmp_path / "cells" / "cbspal_bufd")
    monkeypatch.chdir(tmp_path)
    assert main(["pairs", "cbspal_bufd"]) == 1
    assert capsys.readouterr().err.strip() == ("besize: missing netlist build/extracted/cbspal_bufd.spice, "
                                               "run `signoff extract signoff/cbspal.toml cbspal_bufd`")


def test_missing_subckt_fails(cases, capsys):
    assert run(cases, "balanced", "cbspal_bufd") == 1
    assert "balanced.spice: no .subckt cbspal_bufd" in capsys.readouterr().err


def test_unknown_cell(capsys):
    assert main(["pairs", "nokit_cell"]) == 2
    assert capsys.readouterr().err.strip() == "besize: unknown cell nokit_cell"


def test_cell_without_pairs(capsys):
    assert main(["pairs", "tap"]) == 2
    assert capsys.readouterr().err.strip() == "besize: tap is not a CBSPAL cell"


# AC CROSS-CHECK

def ac_deck(netlist, pdk_root, hertz):
    return f"""* C(A, PC1) of cbspal_bufd from the current into A
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include {netlist}
x1 a a_n y y_n pc1 pc3 dis vnw 0 cbspal_bufd

* PORTS
va a 0 dc 0 ac 0
van a_n 0 dc 3.3 ac 0
vy y 0 dc 0 ac 0
vyn y_n 0 dc 3.3 ac 0
vpc1 pc1 0 dc 3.3 ac 1
vpc3 pc3 0 dc 3.3 ac 0
vdis dis 0 dc 0 ac 0
vnw vnw 0 dc 3.3 ac 0

.control
set num_threads=1
set numdgt=8
ac lin 1 {hertz:g} {hertz:g}
let c_a_pc1 = mag(i(va))/(2*pi*frequency)
print c_a_pc1
.endc
.end
"""


def test_ac_current_into_a_matches_the_summed_coupling():
    # Only Cw2 joins A and PC1 and no device has both as terminals, so the devices, kept in,
    # must add nothing to this coupling.
    netlist = (FIXTURES / "cbspal_bufd.spice").resolve()
    hertz = 1e6
    run_dir = REPO / "build" / "run" / "pairs" / "cbspal_bufd_ac"
    log = cell.ngspice(ac_deck(netlist, PDK_ROOT, hertz), run_dir, "cbspal_bufd_ac", PDK_ROOT).read_text()
    match = re.search(r"^c_a_pc1 = ([-+0-9.eE]+)", log, re.M)
    assert match, log
    simulated = float(match[1])

    summed = check_file(netlist, "cbspal_bufd", REPO / "cells" / "cbspal_bufd" / "cbspal_bufd.spice")
    tool = total(summed, "A", "PC1") * 1e-15
    assert tool == pytest.approx(1.456e-17)
    assert simulated == pytest.approx(tool, rel=0.02)

