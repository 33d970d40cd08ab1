import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import kit_comparison as K  # noqa: E402
from besize import libparse as P  # noqa: E402

LIBRARY = """library (lib) {
  operating_conditions (lib) { voltage : 2; }
  lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); }
  cell (inv) {
    area : 4;
    cell_leakage_power : 5;
    pin (A) { direction : input; capacitance : 0.005; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (t) { values ("0.1, 0.3", "0.2, 0.4"); }
        cell_fall (t) { values ("0.05, 0.15", "0.1, 0.2"); }
        rise_transition (t) { values ("0.2, 0.2", "0.2, 0.2"); }
        fall_transition (t) { values ("0.2, 0.2", "0.2, 0.2"); }
      }
      internal_power () { related_pin : "A";
        rise_power (t) { values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (t) { values ("0.003, 0.003", "0.003, 0.003"); }
      }
    }
  }
}
"""


def test_fanout_of_four_by_hand(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text(LIBRARY)
    row = K.inverter(path, "inv")
    # load 4 x 5 fF = 20 fF, halfway along index_2; slew settles at 0.2 ns, halfway along index_1
    assert row["load_ff"] == pytest.approx(20)
    assert row["slew_ps"] == pytest.approx(200)
    assert row["rise_ps"] == pytest.approx(250)
    assert row["fall_ps"] == pytest.approx(125)
    assert row["energy_fj"] == pytest.approx(2 + 0.02 * 4 / 2 * 1e3)
    assert row["leakage_pw"] == 5


def test_missing_cell_or_marker_fails(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text(LIBRARY)
    with pytest.raises(P.LibertyError):
        K.inverter(path, "no_such_cell")
    doc = tmp_path / "doc.md"
    doc.write_text("no markers here\n")
    with pytest.raises(K.ComparisonError):
        K.rewrite(doc, "table")


def test_garbled_liberty_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "ours").mkdir()
    for _, ours, _ in K.PAIRS:
        (tmp_path / "ours" / ours).write_text("library (x) { cell (hv_inv_x1) { area : 1 ")
    doc = tmp_path / "doc.md"
    doc.write_text(f"{K.BEGIN}\n{K.END}\n")
    monkeypatch.setattr(K, "OURS", tmp_path / "ours")
    monkeypatch.chdir(tmp_path)
    assert K.main(["--doc", str(doc)]) == 1
    assert "Liberty ends inside a group" in capsys.readouterr().err
