import shutil
from pathlib import Path

import pytest

from besize.cli import main
from besize.netlist import NetlistError
from besize.symcheck import check_file

REPO = Path(__file__).parents[1]


def run(cases, name, cell=None):
    return check_file(cases / "symcheck" / f"{name}.spice", cell or name)


def paths(report, output):
    return [path.gates for path in report.networks[output]]


def failed(report, prefix):
    return [failure for failure in report.failures if failure.startswith(prefix)]


# PASSING CELLS

def test_syal_and_passes(cases):
    report = run(cases, "syal_and")
    assert report.symmetric, report.failures
    assert paths(report, "Y") == [("B", "A_N"), ("B_N", "B_N")]
    assert paths(report, "Y_N") == [("A", "B"), ("A_N", "A")]


def test_syal_and_counts_by_hand(cases):
    # AB=11: (B, A_N) on-off, (B_N, B_N) off-off, (A, B) on-on, (A_N, A) off-on.
    # (A, B) pulls Y_N low, Y rises and ties n1 through B.
    report = run(cases, "syal_and")
    vector = report.vector("AB=11")
    assert vector.counts == {"on-on": 1, "on-off": 1, "off-on": 1, "off-off": 1}
    assert vector.tied == 1

    # AB=00: (B_N, B_N) pulls Y low, Y_N rises and ties n4 through A_N
    assert report.vector("AB=00").tied == 1


def test_syal_and_prints_counts(cases, capsys):
    assert main(["symcheck", "syal_and", "--netlist", str(cases / "symcheck" / "syal_and.spice")]) == 0
    out = capsys.readouterr().out
    assert "AB=11  on-on 1  on-off 1  off-on 1  off-off 1  tied 1" in out
    assert out.rstrip().endswith(f"symcheck syal_and ({cases / 'symcheck' / 'syal_and.spice'}): symmetric")


@pytest.mark.parametrize("name, cell", [("xor", "xor"), ("buffer", "buffer"),
                                        ("extracted_bufd", "cbspal_bufd"), ("extracted_and2d", "cbspal_and2d")])
def test_symmetric_cells_pass(cases, name, cell):
    report = run(cases, name, cell)
    assert report.symmetric, report.failures


def test_xor_paths(cases):
    report = run(cases, "xor")
    assert paths(report, "Y") == [("A", "B"), ("A_N", "B_N")]
    assert paths(report, "Y_N") == [("A", "B_N"), ("A_N", "B")]
    assert [vector.tied for vector in report.vectors] == [1, 1, 1, 1]


def test_buffer_counts(cases):
    report = run(cases, "buffer")
    assert [vector.label for vector in report.vectors] == ["A=0", "A=1"]
    assert all(vector.counts == {"on": 1, "off": 1} and vector.tied == 0 for vector in report.vectors)


def test_library_bufd_schematic_passes():
    report = check_file(REPO / "cells" / "cbspal_bufd" / "cbspal_bufd.spice", "cbspal_bufd")
    assert report.symmetric, report.failures
    assert paths(report, "Y") == [("A_N",)]
    assert paths(report, "Y_N") == [("A",)]


def test_extracted_fingers_are_one_step(cases):
    report = run(cases, "extracted_bufd", "cbspal_bufd")
    assert report.footer == "f"
    (path,) = report.networks["Y_N"]
    assert path.elements[0].devices == ("X4", "X8")

    report = run(cases, "extracted_and2d", "cbspal_and2d")
    assert paths(report, "Y") == [("B", "A_N"), ("B_N", "B_N")]
    assert report.networks["Y"][0].elements[0].devices == ("X0", "X4")


# FAILING SPLITS

def test_cbspal_paper_split_fails_rule_3(cases):
    # Y_N rises for AB=00, 01 and 10 and ties the node under A only when A = 1.
    # Y rises for AB=11 and ties the node under B of (B, A_N).
    report = run(cases, "cbspal_paper_and")
    assert paths(report, "Y") == [("A_N", "A"), ("B", "A_N"), ("B_N", "B_N")]
    assert paths(report, "Y_N") == [("A", "B")]
    assert [vector.tied for vector in report.vectors] == [0, 0, 1, 1]
    assert failed(report, "rule 3")
    assert failed(report, "rule 1") == ["rule 1 fails: PDN-1 under Y holds 3 paths, PDN-2 under Y_N 1"]
    assert not failed(report, "rule 2")


def test_ecrl_and_fails_rules_1_and_2(cases):
    report = run(cases, "ecrl_and")
    assert paths(report, "Y") == [("A_N",), ("B_N",)]
    assert paths(report, "Y_N") == [("A", "B")]
    assert failed(report, "rule 1")
    assert len(failed(report, "rule 2")) == 4
    assert failed(report, "path (A, B) under Y_N has depth 2")


@pytest.mark.parametrize("name, counts", [("extra_path_y", "Y holds 3 paths, PDN-2 under Y_N 2"),
                                          ("extra_path_yn", "Y holds 2 paths, PDN-2 under Y_N 3")])
def test_one_path_more_fails_rule_1(cases, name, counts):
    report = run(cases, name)
    assert f"rule 1 fails: PDN-1 under {counts}" in report.failures


def test_conduction_per_vector(cases):
    report = run(cases, "conduction")
    assert "AB=01: neither network conducts" in report.failures
    assert "AB=11: both networks conduct" in report.failures
    assert report.vector("AB=11").tied is None


# DEVICES

def rule_4_only(report):
    assert report.failures
    assert all(failure.startswith("rule 4 fails: ") for failure in report.failures), report.failures


@pytest.mark.parametrize("name, cell, failure", [
    ("review_bufd_weak_n1", "cbspal_bufd",
     "rule 4 fails: PDN devices unequal: XN2 (A) w=1u l=0.45u; XN1 (A_N) w=0.5u l=0.45u"),
    ("review_and2d_no_m6y", "cbspal_and2d", "rule 4 fails: no M6 from Y to VSS"),
])
def test_review_faults_fail_rule_4_alone(cases, name, cell, failure):
    report = run(cases, name, cell)
    rule_4_only(report)
    assert report.failures == [failure]


@pytest.mark.parametrize("name, cell, device", [
    ("pdn1_wide", "cbspal_and2d", "XN1B (A_N) w=1.05u"),
    ("pdn2_wide", "cbspal_and2d", "XN4A (A_N) w=1.05u"),
    ("extracted_and2d_pdn1_wide", "cbspal_and2d", "X0+X4 (B) w=1.05u"),
    ("extracted_bufd_pdn2_wide", "cbspal_bufd", "X4+X8 (A) w=1.05u"),
])
def test_pdn_device_off_by_a_few_percent(cases, name, cell, device):
    report = run(cases, name, cell)
    rule_4_only(report)
    (failure,) = report.failures
    assert failure.startswith("rule 4 fails: PDN devices unequal")
    assert device in failure


@pytest.mark.parametrize("name, failure", [
    ("latch_m1_wide", "rule 4 fails: latch unequal, M1 XM1 w=2.2u l=0.4u against M2 XM2 w=2u l=0.4u"),
    ("latch_m2_wide", "rule 4 fails: latch unequal, M1 XM1 w=2u l=0.4u against M2 XM2 w=2.2u l=0.4u"),
    ("latch_no_m2", "rule 4 fails: no M2, the pMOS from Y_N to PC1 gated by Y"),
    ("latch_third_pmos", "rule 4 fails: pMOS XM7 w=2u l=0.4u gated by Y_N between PC1 and Y_N is neither M1 nor M2"),
])
def test_latch_mismatch(cases, name, failure):
    report = run(cases, name, "cbspal_bufd")
    assert report.failures == [failure]


def test_extracted_latch_fingers(cases):
    report = run(cases, "extracted_bufd_latch_fingers", "cbspal_bufd")
    assert report.symmetric, report.failures

    report = run(cases, "extracted_bufd_latch_narrow", "cbspal_bufd")
    assert report.failures == ["rule 4 fails: latch unequal, M1 X1+X9 w=2u l=0.4u against M2 X2+X10 w=1.9u l=0.4u"]


def test_inner_node_without_m6(cases):
    report = run(cases, "no_m6_n3", "cbspal_and2d")
    assert report.failures == ["rule 4 fails: M6 on inner nodes N1, N2, N4 but none on N3"]


def test_no_inner_m6_passes(cases):
    report = run(cases, "no_inner_m6", "cbspal_and2d")
    assert report.symmetric, report.failures


def test_unequal_m6(cases):
    report = run(cases, "m6_n2_wide", "cbspal_and2d")
    assert report.failures == ["rule 4 fails: M6 unequal, XM6N2 on N2 w=0.6u l=0.45u against w=0.5u l=0.45u "
                               "for the other 5"]


def test_missing_m6_on_y_n(cases):
    report = run(cases, "no_m6yn", "cbspal_xor2d")
    assert report.failures == ["rule 4 fails: no M6 from Y_N to VSS"]


def test_parallel_m6_is_one_wider_device(cases):
    # Extracted fingers look the same, so a second M6 on Y counts as one device of twice the width.
    report = run(cases, "m6_y_parallel", "cbspal_and2d")
    assert report.failures == ["rule 4 fails: M6 unequal, XM6Y+XM6Y2 on Y w=1u l=0.45u against w=0.5u l=0.45u "
                               "for the other 5"]


def test_parallel_m6_under_a_taken_name(cases):
    with pytest.raises(NetlistError, match="two devices named XM6Y"):
        run(cases, "m6_y_parallel_same_name", "cbspal_and2d")


def test_dis_device_off_the_paths(cases):
    report = run(cases, "m6_on_footer", "cbspal_xor2d")
    assert report.failures == ["rule 4 fails: DIS device XM6F w=0.5u l=0.45u between F and VSS "
                               "is no M6 from an output or inner node to VSS"]

    report = run(cases, "floating_node")
    assert failed(report, "rule 4 fails: DIS device XM6D1 w=0.5u l=0.45u between VSS and d1")


def test_nmos_of_no_known_role(cases):
    report = run(cases, "keeper_on_y_n", "cbspal_and2d")
    assert report.failures == ["rule 4 fails: nMOS XK1 w=0.5u l=0.45u gated by Y between VSS and Y_N "
                               "is no PDN device, footer, M6 or F clamp"]


def test_f_clamps_pass(cases):
    assert run(cases, "clamps_on_f", "cbspal_and2d").failures == []


def test_one_f_clamp_fails(cases):
    report = run(cases, "clamp_y_only", "cbspal_and2d")
    assert report.failures == ["rule 4 fails: F clamp XM4Y w=0.5u l=0.45u gated by Y, none gated by Y_N"]


@pytest.mark.parametrize("name, listed", [
    ("clamp_y_wide", "XM4Y (Y) w=0.55u l=0.45u; XM4YN (Y_N) w=0.5u l=0.45u"),
    ("clamp_yn_wide", "XM4Y (Y) w=0.5u l=0.45u; XM4YN (Y_N) w=0.55u l=0.45u"),
])
def test_unequal_f_clamps_fail(cases, name, listed):
    report = run(cases, name, "cbspal_and2d")
    assert report.failures == [f"rule 4 fails: F clamps unequal: {listed}"]


def test_clamp_on_an_inner_node_fails(cases):
    report = run(cases, "clamp_on_n1", "cbspal_and2d")
    assert failed(report, "rule 4 fails: nMOS XM4Y")
    assert failed(report, "rule 4 fails: nMOS XM4YN")


def test_fingers_of_unequal_length(cases):
    report = run(cases, "extracted_bufd_finger_length", "cbspal_bufd")
    rule_4_only(report)
    assert "rule 4 fails: fingers of one device differ in length: X4 l=0.45u, X8 l=0.5u" in report.failures
    assert failed(report, "rule 4 fails: PDN devices unequal")


@pytest.mark.parametrize("cell", ["cbspal_bufd", "cbspal_and2d", "cbspal_xor2d"])
def test_library_schematics_pass(cell):
    report = check_file(REPO / "cells" / cell / f"{cell}.spice", cell)
    assert report.symmetric, report.failures


def test_extracted_swapped_source_and_drain_passes(cases):
    report = run(cases, "extracted_and2d_swapped", "cbspal_and2d")
    assert report.symmetric, report.failures
    assert paths(report, "Y") == [("B", "A_N"), ("B_N", "B_N")]


# STRUCTURE

def test_missing_footer(cases):
    report = run(cases, "no_footer")
    assert report.failures == ["missing footer: no nMOS gated by PC3"]


def test_floating_inner_node(cases):
    report = run(cases, "floating_node")
    assert failed(report, "floating inner node d1")


def test_path_of_another_depth(cases):
    report = run(cases, "deep_path")
    assert failed(report, "path (B_N, B_N, B_N) under Y has depth 3, the others 2")
    assert "rule 1 fails: paths of depth 2 and 3" in report.failures


def test_unread_input(cases):
    report = run(cases, "unread_input")
    assert report.failures == ["input B is read by no path", "input B_N is read by no path"]


def test_missing_output(cases, tmp_path):
    text = (cases / "symcheck" / "buffer.spice").read_text().replace(" Y_N PC1", " PC1", 1)
    (tmp_path / "buffer.spice").write_text(text)
    report = check_file(tmp_path / "buffer.spice", "buffer")
    assert report.failures == ["missing output Y_N: not a port"]

    lines = (cases / "symcheck" / "buffer.spice").read_text().splitlines()
    (tmp_path / "buffer.spice").write_text("\n".join(line for line in lines if not line.startswith("XN2 ")))
    report = check_file(tmp_path / "buffer.spice", "buffer")
    assert "missing output Y_N: no path from Y_N to F" in report.failures
    assert "input A is read by no path" in report.failures


def test_garbled_netlist(cases):
    with pytest.raises(NetlistError, match="Cw0"):
        run(cases, "garbled")


# COMMAND LINE

def test_cli_asymmetric(cases, capsys):
    assert main(["symcheck", "cbspal_paper_and", "--netlist", str(cases / "symcheck" / "cbspal_paper_and.spice")]) == 1
    out = capsys.readouterr().out
    assert "rule 3 fails" in out
    assert "AB=11" in out.splitlines()[-1]


def test_cli_rule_4(cases, capsys):
    path = cases / "symcheck" / "review_bufd_weak_n1.spice"
    assert main(["symcheck", "cbspal_bufd", "--netlist", str(path)]) == 1
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == (f"symcheck cbspal_bufd ({path}): rule 4 fails: PDN devices unequal: "
                                    f"XN2 (A) w=1u l=0.45u; XN1 (A_N) w=0.5u l=0.45u")
    assert "symmetric" not in out


def test_cli_garbled(cases, capsys):
    assert main(["symcheck", "garbled", "--netlist", str(cases / "symcheck" / "garbled.spice")]) == 2
    assert "Cw0" in capsys.readouterr().err


def test_cli_wrong_subckt(cases, capsys):
    assert main(["symcheck", "cbspal_bufd", "--netlist", str(cases / "symcheck" / "buffer.spice")]) == 2
    assert "no .subckt cbspal_bufd" in capsys.readouterr().err


def test_cli_unknown_cell(capsys):
    assert main(["symcheck", "nokit_cell"]) == 2
    assert capsys.readouterr().err.strip() == "besize: unknown cell nokit_cell"


def test_cli_checks_schematic_and_extracted(cases, tmp_path, capsys, monkeypatch):
    shutil.copytree(REPO / "cells" / "cbspal_bufd", tmp_path / "cells" / "cbspal_bufd")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(cases / "symcheck" / "extracted_bufd.spice", tmp_path / "build" / "extracted" / "cbspal_bufd.spice")
    monkeypatch.chdir(tmp_path)
    assert main(["symcheck", "cbspal_bufd"]) == 0
    out = capsys.readouterr().out
    assert "symcheck cbspal_bufd (cells/cbspal_bufd/cbspal_bufd.spice): symmetric" in out
    assert "symcheck cbspal_bufd (build/extracted/cbspal_bufd.spice): symmetric" in out


def test_cli_missing_extracted_netlist(tmp_path, capsys, monkeypatch):
    shutil.copytree(REPO / "cells" / "cbspal_bufd", tmp_path / "cells" / "cbspal_bufd")
    monkeypatch.chdir(tmp_path)
    assert main(["symcheck", "cbspal_bufd"]) == 2
    assert capsys.readouterr().err.strip() == ("besize: missing extracted netlist build/extracted/cbspal_bufd.spice, "
                                               "run `signoff extract signoff/cbspal.toml cbspal_bufd`")
