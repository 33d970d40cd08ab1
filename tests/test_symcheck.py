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
