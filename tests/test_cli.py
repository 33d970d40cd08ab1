import shutil
from pathlib import Path

from besize.cli import main


def test_unknown_cell_is_a_bad_argument(capsys):
    assert main(["draw", "nokit_cell"]) == 2
    assert capsys.readouterr().err.strip() == "besize: unknown cell nokit_cell"


def test_draw_and_lef(tmp_path, capsys):
    out = tmp_path / "cbspal_hv.lef"
    assert main(["draw", "tap"]) == 0
    assert main(["lef", "tap", "--out", str(out)]) == 0
    assert "MACRO tap" in out.read_text()
    assert "CLASS CORE WELLTAP" in out.read_text()


def test_missing_gds_is_a_failure(tmp_path, capsys, monkeypatch):
    shutil.copytree(Path("cells") / "tap", tmp_path / "cells" / "tap")
    monkeypatch.chdir(tmp_path)
    assert main(["lef", "tap"]) == 1
    assert capsys.readouterr().err.strip() == "besize: missing layout build/gds/tap.gds"
