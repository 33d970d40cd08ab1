import json
import math
import shutil
from pathlib import Path

import pytest

from besize import cell as cellrun
from besize import energy, loop
from besize.cli import main

CELL = "cbspal_bufd"
SITE_AREA = 0.48 * 7.14
START = Path(__file__).parent / "cases" / "loop"  # cbspal_bufd as first drawn, so that the cases keep their start


def figures(ned_ratio=0.05, delay=0.3, e_ratio=0.8, e_mean=40.0, fwd_v=0.1, nfwd_v=0.1):
    values = {f"ned_ratio_{tag}": ned_ratio for tag in loop.TAGS}
    values.update({f"e_ratio_{tag}": e_ratio for tag in loop.TAGS})
    values.update({f"fwd_v_{tag}": fwd_v for tag in loop.TAGS})
    values.update({f"nfwd_v_{tag}": nfwd_v for tag in loop.TAGS})
    values.update({"delay_ns_125m": delay, f"e_mean_fj_{loop.ENERGY_TAG}": e_mean})
    return values


def stepped_area(sizing):
    """A drawn area that moves only when a finger crosses a 0.45 um step, as a row cell's would."""
    return round(SITE_AREA * (10 + sum(math.ceil(width / 0.45 - 1e-9) for width in sizing.widths)), 4)


def area_model(design, corners=("tt",)):
    """NED ratio holds while the PDN keeps 0.6 um, delay holds everywhere."""
    def evaluate(sizing):
        pdn = sizing.widths[loop.VARIABLES.index("pdn")]
        ned_ratio = 0.02 + 0.4 * max(0.0, 0.8 - pdn)
        return loop.Step(sizing, design.gate_area(sizing), stepped_area(sizing),
                         {corner: figures(ned_ratio) for corner in corners}, drc={})
    return evaluate


def hopeless_model(design):
    """No width meets the NED ratio. The miss shrinks as the latch grows."""
    def evaluate(sizing):
        latch = sizing.widths[loop.VARIABLES.index("latch")]
        return loop.Step(sizing, design.gate_area(sizing), stepped_area(sizing),
                         {"tt": figures(ned_ratio=0.5 - 0.1 * latch)}, drc={})
    return evaluate


@pytest.fixture
def design():
    return loop.Design.load(CELL, START)


@pytest.fixture
def limits():
    return loop.Limits.load(CELL, 0.1)


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of what the loop reads, so the schematic it rewrites is the copy's."""
    shutil.copytree(Path("cells") / CELL, tmp_path / "cells" / CELL)
    shutil.copy(START / CELL / f"{CELL}.spice", tmp_path / "cells" / CELL)
    for path in (cellrun.LIMITS, Path("benches") / "energy_bufd.sp"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, tmp_path / path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def use_model(monkeypatch, factory, drawn=None):
    drawn = drawn or {(2, 1, 2, 1): 20 * SITE_AREA}
    monkeypatch.setattr(loop, "flow_evaluator", lambda design, corners, jobs: factory(design))
    monkeypatch.setattr(loop, "screen", lambda design, counts, **options: (sorted(drawn, key=drawn.get), drawn, {}))


def schematic():
    return (Path("cells") / CELL / f"{CELL}.spice").read_text()


def sized(design, widths, fingers=(2, 1, 2, 1)):
    return loop.Sizing(tuple(widths), tuple(fingers))


# STEP-SHAPED AREA

def test_step_shaped_area_ends_below_its_start(project, monkeypatch, capsys):
    use_model(monkeypatch, area_model)
    before = schematic()
    start = loop.Design.load(CELL).start((2, 1, 2, 1))

    assert main(["loop", CELL, "--corners", "tt", "--budget", "40"]) == 0

    after = loop.Design.load(CELL)
    result = after.start((2, 1, 2, 1))
    assert stepped_area(result) < stepped_area(start)
    assert after.gate_area(result) < after.gate_area(start)
    assert 0.6 - 1e-9 <= result.widths[loop.VARIABLES.index("pdn")]
    assert schematic() != before
    progress = capsys.readouterr().out.splitlines()
    assert progress[0].startswith("step 1/40  latch 1.00x2  pdn 1.00x1  footer 0.50x2  discharge 0.30x1  feasible")
    report = (Path("doc/loop") / f"{CELL}.md").read_text()
    assert "is the result" in report and "| 1 | 1.00 x 2 |" in report


def test_only_widths_change_in_the_schematic(design):
    text = design.netlist(sized(design, (0.5, 0.6, 0.35, 0.4)))
    old, new = design.text.splitlines(), text.splitlines()
    assert len(old) == len(new)
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert {a.split()[0] for a, _ in changed} == {"XM1", "XM2", "XN1", "XN2", "XM3", "XM6Y", "XM6YN"}
    for a, b in changed:
        assert [word for word in a.split() if not word.startswith("w=")] == \
               [word for word in b.split() if not word.startswith("w=")]
    assert "XM1 Y Y_N PC1 PC1 sg13_hv_pmos w=1.0u l=0.4u ng=2 m=1" in new
    assert "XM3 F PC3 VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=2 m=1" in new


def test_committed_sizes_give_back_the_schematic(design):
    assert design.netlist(design.start((2, 1, 2, 1))) == design.text


# NO FEASIBLE STEP

def test_no_feasible_step_exits_1_and_keeps_the_schematic(project, monkeypatch, capsys):
    use_model(monkeypatch, hopeless_model)
    before = schematic()

    assert main(["loop", CELL, "--corners", "tt", "--budget", "6"]) == 1

    assert schematic() == before
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no feasible step" in error[0] and "schematic unchanged" in error[0]
    report = (Path("doc/loop") / f"{CELL}.md").read_text()
    assert "No step was feasible, so the schematic was left as it was." in report
    steps = json.loads((loop.RUN_DIR / CELL / "steps.json").read_text())["steps"]
    widest = max(steps, key=lambda step: step["sizing"]["latch"]["finger_um"])
    assert f"Step {widest['index']} missed least (ned_ratio_1m25" in report


def test_budget_of_nothing_is_no_result(project, monkeypatch, capsys):
    use_model(monkeypatch, area_model)
    before = schematic()
    assert main(["loop", CELL, "--corners", "tt", "--budget", "0"]) == 1
    assert schematic() == before
    assert "no step ran" in capsys.readouterr().err


# CHOICE

def made(index, drawn, gate, e_mean=40.0, feasible=True, violation=0.0):
    step = loop.Step(loop.Sizing((0.3,) * 4, (1,) * 4), gate, drawn, {"tt": figures(e_mean=e_mean)}, drc={})
    step.index, step.feasible, step.violation = index, feasible, violation
    return step


def test_least_drawn_area_in_both_orders():
    small, large = made(1, 20.0, 5.0), made(2, 24.0, 2.0)
    assert loop.best([small, large], "area") is small
    assert loop.best([large, small], "area") is small


def test_gate_area_breaks_a_tie_in_both_orders():
    first, second = made(1, 20.0, 3.0), made(2, 20.0, 2.5)
    assert loop.best([first, second], "area") is second
    assert loop.best([second, first], "area") is second


def test_least_mean_energy_in_both_orders():
    low, high = made(1, 30.0, 5.0, e_mean=38.0), made(2, 20.0, 2.0, e_mean=41.0)
    assert loop.best([low, high], "energy") is low
    assert loop.best([high, low], "energy") is low


def test_infeasible_steps_are_never_chosen():
    assert loop.best([made(1, 10.0, 1.0, feasible=False), made(2, 30.0, 3.0)], "area").index == 2
    assert loop.best([made(1, 10.0, 1.0, feasible=False)], "area") is None


def test_least_violation_in_both_orders():
    near, far = made(1, 20.0, 2.0, feasible=False, violation=0.2), made(2, 20.0, 2.0, feasible=False, violation=1.5)
    assert loop.least_violation([near, far]) is near
    assert loop.least_violation([far, near]) is near


# CACHE AND BUDGET

def counting(design):
    calls = []

    def evaluate(sizing):
        calls.append(sizing)
        return loop.Step(sizing, design.gate_area(sizing), 30.0, {"tt": figures()}, drc={})
    return evaluate, calls


def test_cache_hit_does_not_count(design, limits):
    evaluate, calls = counting(design)
    run = loop.Loop(design, evaluate, limits, corners=("tt",), budget=5, out=lambda text: None)
    first = run.step(run.snapped((1.0, 1.0, 0.5, 0.3), (2, 1, 2, 1)))
    again = run.step(run.snapped((1.01, 0.99, 0.51, 0.3), (2, 1, 2, 1)))
    assert again is first
    assert len(calls) == 1 and len(run.cache) == 1


def test_budget_just_reached_and_just_past(design, limits):
    evaluate, calls = counting(design)
    run = loop.Loop(design, evaluate, limits, corners=("tt",), budget=2, out=lambda text: None)
    run.step(sized(design, (1.0, 1.0, 0.5, 0.3)))
    run.step(sized(design, (0.9, 1.0, 0.5, 0.3)))
    assert len(run.cache) == 2 and not run.spent
    assert run.step(sized(design, (1.0, 1.0, 0.5, 0.3))).index == 1
    with pytest.raises(loop.BudgetSpent):
        run.step(sized(design, (0.8, 1.0, 0.5, 0.3)))
    assert run.spent and len(calls) == 2


def test_loop_stops_at_its_budget(design, limits):
    evaluate, calls = counting(design)
    run = loop.Loop(design, evaluate, limits, corners=("tt",), budget=3, out=lambda text: None)
    run.run([(2, 1, 2, 1), (2, 1, 1, 1)])
    assert len(calls) == 3 and run.spent
    assert {sizing.fingers for sizing in calls} == {(2, 1, 2, 1)}


def test_every_finger_count_is_tried_within_budget(design, limits):
    evaluate, calls = counting(design)
    run = loop.Loop(design, evaluate, limits, corners=("tt",), budget=200, out=lambda text: None)
    run.run([(2, 1, 2, 1), (2, 1, 1, 1)])
    assert {sizing.fingers for sizing in calls} == {(2, 1, 2, 1), (2, 1, 1, 1)}
    assert not run.spent


def test_a_set_drawn_larger_than_a_feasible_step_is_passed_over(design, limits):
    evaluate, calls = counting(design)  # every step feasible, 30 um2 drawn
    run = loop.Loop(design, evaluate, limits, corners=("tt",), budget=200, out=lambda text: None)
    run.run([(2, 1, 2, 1), (2, 1, 4, 1)], {(2, 1, 2, 1): 30.0, (2, 1, 4, 1): 30.001})
    assert {sizing.fingers for sizing in calls} == {(2, 1, 2, 1)}


def test_a_set_drawn_as_small_is_still_tried(design, limits):
    evaluate, calls = counting(design)
    run = loop.Loop(design, evaluate, limits, corners=("tt",), budget=200, out=lambda text: None)
    run.run([(2, 1, 2, 1), (2, 1, 4, 1)], {(2, 1, 2, 1): 30.0, (2, 1, 4, 1): 30.0})
    assert {sizing.fingers for sizing in calls} == {(2, 1, 2, 1), (2, 1, 4, 1)}


def test_an_energy_run_tries_every_set(design, limits):
    evaluate, calls = counting(design)
    run = loop.Loop(design, evaluate, limits, objective="energy", corners=("tt",), budget=200, out=lambda text: None)
    run.run([(2, 1, 2, 1), (2, 1, 4, 1)], {(2, 1, 2, 1): 30.0, (2, 1, 4, 1): 40.0})
    assert {sizing.fingers for sizing in calls} == {(2, 1, 2, 1), (2, 1, 4, 1)}


def test_screen_draws_the_recipe_and_orders_by_area(design, tmp_path):
    order, drawn, refused = loop.screen(design, [(2, 1, 4, 1), (2, 1, 3, 1), (1, 1, 2, 1), (2, 1, 2, 1)],
                                        root=tmp_path, out=lambda text: None)
    assert order == [(2, 1, 2, 1), (2, 1, 4, 1)]
    assert drawn[(2, 1, 2, 1)] == pytest.approx(20 * SITE_AREA)
    assert drawn[(2, 1, 4, 1)] == pytest.approx(20 * SITE_AREA)
    assert "XM3 has 3 fingers" in refused[(2, 1, 3, 1)]
    assert "misses the gate bar" in refused[(1, 1, 2, 1)]


def test_two_topologies_at_equal_widths_are_two_entries(design, limits):
    evaluate, calls = counting(design)
    other = loop.Design(design.cell, design.text, design.schematic, design.groups, design.kinds,
                        "M6 on every node", design.dis_swing)
    cache = loop.Cache()
    sizing = sized(design, (1.0, 1.0, 0.5, 0.3))
    for each in (design, other):
        loop.Loop(each, evaluate, limits, corners=("tt",), budget=5, cache=cache, out=lambda text: None).step(sizing)
    assert len(cache) == 2 and len(calls) == 2


def test_corners_and_swing_are_part_of_the_key(design, limits):
    evaluate, calls = counting(design)
    cache = loop.Cache()
    sizing = sized(design, (1.0, 1.0, 0.5, 0.3))
    lower = loop.Design(design.cell, design.text, design.schematic, design.groups, design.kinds,
                        design.topology, 1.5)
    for each, corners in ((design, ("tt",)), (design, ("tt", "ss")), (lower, ("tt",))):
        loop.Loop(each, evaluate, limits, corners=corners, budget=5, cache=cache, out=lambda text: None).step(sizing)
    assert len(cache) == 3


# ARGUMENTS

@pytest.mark.parametrize("argv, message", [
    (["loop", CELL, "--objective", "speed"], "besize: unknown objective speed, use area or energy"),
    (["loop", CELL, "--budget", "-1"], "besize: --budget -1 must be at least 0"),
    (["loop", CELL, "--budget", "ten"], "besize: --budget 'ten' is not an integer"),
    (["loop", "nokit_cell"], "besize: unknown cell nokit_cell"),
    (["loop", "tap"], "besize: tap is not a CBSPAL cell"),
    (["loop", CELL, "--corners", "tt,ff"], "besize: corners 'tt,ff' are not among tt, ss"),
    (["loop", CELL, "--objective", "energy", "--corners", "ss"], "besize: --objective energy needs tt among the corners"),
    (["loop", CELL, "--max-ned-ratio", "0"], "besize: --max-ned-ratio and --max-e-ratio must be above zero"),
    (["loop", CELL, "--jobs", "0"], "besize: --jobs 0 must be at least 1"),
    (["loop", CELL, "--max-fwd-v", "0"], "besize: --max-fwd-v must be above zero"),
    (["loop", CELL, "--max-fwd-v", "high"], "besize: --max-fwd-v 'high' is not a number"),
])
def test_bad_argument_exits_2_with_one_line(argv, message, capsys, monkeypatch):
    monkeypatch.setattr(loop, "flow_evaluator", lambda *args: pytest.fail("a bad argument ran a step"))
    assert main(argv) == 2
    assert capsys.readouterr().err.strip() == message


# SNAPPING AND LIMITS

@pytest.mark.parametrize("value, high, snapped", [
    (0.30, 4.0, 0.30), (0.29, 4.0, 0.30), (0.1, 4.0, 0.30), (0.324, 4.0, 0.30), (0.326, 4.0, 0.35),
    (1.0, 4.0, 1.0), (4.00, 4.0, 4.00), (4.05, 4.0, 4.00), (9.0, 9.0, 4.00), (1.2, 1.04, 1.0), (1.04, 1.04, 1.0),
])
def test_snap_to_grid_and_limits(value, high, snapped):
    assert loop.snap(value, high) == pytest.approx(snapped)


def test_row_caps_a_finger(design):
    assert loop.ROW_FINGER == {"nmos": 1.0, "pmos": 1.05}
    assert design.high("latch") == 1.05 and design.high("pdn") == 1.0


def test_finger_counts_hold_the_committed_width(design):
    counts = design.finger_counts()
    assert (2, 1, 2, 1) in counts
    assert all(fingers[0] >= 2 for fingers in counts)  # 2.0 um of latch over 1.05 um fingers
    assert all(fingers[3] == 1 for fingers in counts)  # 0.3 um of M6 takes one finger


def judged(limits, corners=("tt",), **values):
    step = loop.Step(loop.Sizing((0.3,) * 4, (1,) * 4), 1.0, 30.0, {"tt": figures(**values)}, drc={})
    return loop.judge(step, limits, corners)


def test_rows_just_at_and_just_past_their_limits(limits):
    assert judged(limits, ned_ratio=0.1).feasible
    assert not judged(limits, ned_ratio=0.1001).feasible
    assert judged(limits, delay=0.5).feasible
    assert not judged(limits, delay=0.5001).feasible
    assert "delay_ns_125m" in judged(limits, delay=0.5001).reason


def test_forward_bias_binds_only_when_asked(limits):
    assert judged(limits, fwd_v=0.9).feasible
    bound = loop.Limits.load(CELL, 0.1, fwd_v=0.4)
    assert judged(bound, fwd_v=0.4, nfwd_v=0.4).feasible
    assert not judged(bound, fwd_v=0.4001, nfwd_v=0.1).feasible
    assert "nfwd_v_125m 0.4001 > 0.4 at tt" in judged(bound, fwd_v=0.1, nfwd_v=0.4001).reason


def test_energy_ratio_binds_only_when_asked(limits):
    assert judged(limits, e_ratio=2.0).feasible
    bound = loop.Limits.load(CELL, 0.1, e_ratio=0.5)
    assert judged(bound, e_ratio=0.5).feasible
    assert not judged(bound, e_ratio=0.5001).feasible


def test_missing_corner_or_figure_is_infeasible(limits):
    assert judged(limits, corners=("tt", "ss")).reason == "no ned_ratio_1m25 at ss"
    step = loop.Step(loop.Sizing((0.3,) * 4, (1,) * 4), 1.0, 30.0, {"tt": {"ned_ratio_1m25": 0.01}}, drc={})
    assert not loop.judge(step, limits, ("tt",)).feasible
    assert math.isinf(step.violation)


def test_drc_that_is_not_clean_is_infeasible(limits):
    step = loop.Step(loop.Sizing((0.3,) * 4, (1,) * 4), 1.0, 30.0, {"tt": figures()}, drc={"M1.b": 2})
    assert not loop.judge(step, limits, ("tt",)).feasible
    assert step.reason == "DRC: M1.b 2"
    assert loop.margins(step, limits, ("tt",)) == [loop.NO_FIGURE] * 4


def test_missing_limit_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    text = cellrun.LIMITS.read_text().replace('name = "bufd_delay_125m"', 'name = "bufd_delay_nokit"')
    path.write_text(text)
    with pytest.raises(cellrun.CellError, match="bufd_delay_125m"):
        loop.Limits.load(CELL, 0.1, path=path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(cellrun.CellError, match="cannot read the limits"):
        loop.Limits.load(CELL, 0.1, path=path)


def test_schematic_without_a_footer_fails(tmp_path):
    (tmp_path / CELL).mkdir()
    text = (START / CELL / f"{CELL}.spice").read_text()
    (tmp_path / CELL / f"{CELL}.spice").write_text("\n".join(line for line in text.splitlines()
                                                            if not line.startswith("XM3")) + "\n")
    with pytest.raises(cellrun.CellError, match="no footer device"):
        loop.Design.load(CELL, tmp_path)


def test_f_clamps_take_the_width_of_the_m6_beside_them():
    design = loop.Design.load("cbspal_and2d")
    assert sorted(design.groups["discharge"]) == ["XM4Y", "XM4YN", "XM6N1", "XM6N2", "XM6N3", "XM6N4", "XM6Y", "XM6YN"]
    text = design.netlist(loop.Sizing((1.0, 1.0, 0.5, 0.45), (2, 1, 2, 1)))
    assert "XM4Y F Y VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1" in text
    assert "XM6N3 N3 DIS VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1" in text


# READ BACK FROM A FOLDER

CASES = Path(__file__).parent / "cases" / "loop"
RESULT = loop.Sizing((0.4, 0.3, 0.3, 0.3), (2, 1, 2, 1))  # bufd_step.spice, whose logs are in tests/cases/loop


def drc_report(path, violations=()):
    import klayout.rdb as rdb
    database = rdb.ReportDatabase("drc")
    top = database.create_cell("cbspal_bufd_row")
    for rule in ("M1.b", "Act.b"):
        category = database.create_category(rule)
        for _ in range(violations.count(rule)):
            database.create_item(top.rdb_id(), category.rdb_id())
    path.parent.mkdir(parents=True, exist_ok=True)
    database.save(str(path))


@pytest.fixture
def folder(tmp_path):
    """A step folder as a run leaves it, with the bench lines of the run that chose these widths."""
    (tmp_path / "cells" / CELL).mkdir(parents=True)
    shutil.copy(CASES / "bufd_step.spice", tmp_path / "cells" / CELL / f"{CELL}.spice")
    design = loop.Design.load(CELL, tmp_path / "cells")
    flow = loop.FlowStep(design, ("tt", "ss"), run_root=tmp_path / "run")
    run_dir = flow.folder(RESULT)
    (run_dir / "cells" / CELL).mkdir(parents=True)
    (run_dir / "cells" / CELL / f"{CELL}.spice").write_text(design.netlist(RESULT))
    shutil.copy(Path("cells") / CELL / "layout.py", run_dir / "cells" / CELL / "layout.py")
    loop.build(CELL, cells_dir=run_dir / "cells", out_dir=run_dir / "gds", device_dir=tmp_path / "devices")
    drc_report(run_dir / "drc" / "row_full.lyrdb")
    for corner in ("tt", "ss"):
        for period, tag in zip(loop.PERIODS, loop.TAGS):
            (run_dir / corner / tag).mkdir(parents=True)
            shutil.copy(CASES / f"bufd_{corner}_{tag}.txt", run_dir / corner / tag / "run.log")
            deck = cellrun.assemble(flow.deck, flow.table[corner], run_dir / "extracted" / f"{CELL}.spice", period,
                                    loop.CLOAD, flow.pdk_root)
            (run_dir / corner / tag / "run.sp").write_text(deck)
    return flow, run_dir


def test_a_whole_folder_reads_back_as_its_step(folder):
    flow, run_dir = folder
    step = flow.recall(RESULT)
    assert step.recalled and step.drc == {} and not step.failure
    assert step.drawn_area == pytest.approx(20 * SITE_AREA)
    for corner in ("tt", "ss"):
        for tag in loop.TAGS:
            bench = energy.parse((CASES / f"bufd_{corner}_{tag}.txt").read_text())
            assert step.figure(corner, f"ned_ratio_{tag}") == energy.figures(bench, bench.periods[0])[f"ned_ratio_{tag}"]
    assert step.figure("ss", "delay_ns_125m") == pytest.approx(0.473, abs=5e-4)


def test_a_folder_of_other_widths_is_not_read_back(folder):
    flow, run_dir = folder
    other = loop.Sizing((0.45, 0.3, 0.3, 0.3), (2, 1, 2, 1))
    shutil.copytree(run_dir, flow.folder(other))
    assert flow.recall(other) is None


def test_a_folder_run_with_another_deck_is_run_again(folder):
    flow, run_dir = folder
    deck = run_dir / "tt" / "12m5" / "run.sp"
    deck.write_text(deck.read_text().replace(".param cload=1e-14", ".param cload=1.1e-14"))
    assert flow.recall(RESULT) is None


@pytest.mark.parametrize("spoil", ["missing", "cut", "swing"])
def test_a_spoilt_log_is_run_again(folder, spoil):
    flow, run_dir = folder
    log = run_dir / "ss" / "125m" / "run.log"
    lines = log.read_text().splitlines(keepends=True)
    if spoil == "missing":
        log.unlink()
    elif spoil == "cut":
        log.write_text("".join(lines[:30]))
    else:
        log.write_text("".join(lines).replace(" dis 1.2 ", " dis 1.5 "))
    assert flow.recall(RESULT) is None


def test_drc_that_was_not_clean_reads_back_without_figures(folder):
    flow, run_dir = folder
    drc_report(run_dir / "drc" / "row_full.lyrdb", ["M1.b", "M1.b"])
    step = flow.recall(RESULT)
    assert step.drc == {"M1.b": 2} and step.figures == {}


def test_a_folder_without_its_drc_report_is_run_again(folder):
    flow, run_dir = folder
    (run_dir / "drc" / "row_full.lyrdb").unlink()
    assert flow.recall(RESULT) is None


def test_a_step_read_back_costs_budget_but_no_run(design, limits):
    evaluate, calls = counting(design)
    evaluate.recall = lambda sizing: loop.Step(sizing, 1.0, 30.0, {"tt": figures()}, drc={}, recalled=True)
    run = loop.Loop(design, evaluate, limits, corners=("tt",), budget=1, out=lambda text: None)
    assert run.step(sized(design, (1.0, 1.0, 0.5, 0.3))).recalled
    assert calls == [] and len(run.cache) == 1
    with pytest.raises(loop.BudgetSpent):
        run.step(sized(design, (0.9, 1.0, 0.5, 0.3)))


# RESTARTS

def delay_model(design):
    """Only a latch of 0.70 um or more meets the delay row, and no other width matters to it."""
    def evaluate(sizing):
        latch = sizing.widths[loop.VARIABLES.index("latch")]
        delay = 0.5 * 0.7 / latch
        return loop.Step(sizing, design.gate_area(sizing), 30.0, {"tt": figures(delay=delay)}, drc={})
    return evaluate


def test_restarts_halve_the_step_from_the_best_feasible(design, limits, monkeypatch):
    run = loop.Loop(design, delay_model(design), limits, corners=("tt",), budget=200, out=lambda text: None)
    starts = []
    descend = run.descend
    monkeypatch.setattr(run, "descend", lambda start, fingers, rhobeg: starts.append((start, rhobeg)) or
                        descend(start, fingers, rhobeg))
    chosen = run.run([(2, 1, 2, 1)])
    assert [rhobeg for _, rhobeg in starts] == [0.5, 0.25, 0.125, 0.0625]
    assert starts[0][0] == design.start((2, 1, 2, 1))
    assert chosen.gate_area < design.gate_area(design.start((2, 1, 2, 1)))
    assert 0.7 - 1e-9 <= chosen.sizing.widths[0]


def test_no_restart_without_a_feasible_step(design, limits, monkeypatch):
    run = loop.Loop(design, hopeless_model(design), limits, corners=("tt",), budget=200, out=lambda text: None)
    rhobegs = []
    descend = run.descend
    monkeypatch.setattr(run, "descend", lambda start, fingers, rhobeg: rhobegs.append(rhobeg) or
                        descend(start, fingers, rhobeg))
    assert run.run([(2, 1, 2, 1)]) is None
    assert rhobegs == [0.5]
