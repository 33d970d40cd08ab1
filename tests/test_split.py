import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))
import fatview  # noqa: E402
import split  # noqa: E402

CELLS = ROOT / "tests/cases/block/cells.lef"  # the LEF that the split cases were drawn over


def run(cases, name, text=None):
    source = (cases / "block" / name).read_text() if text is None else text
    return split.split(source, (cases / "block/split.v").read_text(), CELLS.read_text())


def routed(out):
    """{net: (terminals, wires, vias)} of a split DEF, wires as (layer, x0, y0, x1, y1)."""
    body = re.search(r"^NETS \d+ ;(.*?)^END NETS", out, re.M | re.S)[1]
    found = {}
    for entry in body.split(";"):
        words = entry.split()
        if not words:
            continue
        terminals = re.findall(r"\( (\S+) (\S+) \)", entry.split("+")[0])
        wires = [(layer, *map(int, numbers)) for layer, *numbers in
                 re.findall(r"(Metal\d) \( (-?\d+) (-?\d+) \d+ \) \( (-?\d+) (-?\d+) \d+ \)", entry)]
        vias = [(name, int(x), int(y)) for x, y, name in re.findall(r"Metal\d \( (-?\d+) (-?\d+) \) (Via\w+)", entry)]
        found[words[1]] = (terminals, wires, vias)
    return found


def moved(cases, x):
    """split_east.def with the corner of q, and its landing on the XOR, at x."""
    return (cases / "block/split_east.def").read_text().replace("24000", str(x))


# SPLIT

def test_straight_segment_gives_two_rails_over_the_straps(cases):
    out, outcomes = run(cases, "split_east.def")
    nets = routed(out)
    assert nets["s"][1] == [("Metal3", 27920, 4200, 44000, 4200)]
    assert nets["s_N"][1] == [("Metal3", 27920, 4620, 44000, 4620)]
    assert "- s + NET s " in out and "( 44500 4200 ) N" in out
    assert "- s_N + NET s_N " in out and "( 44500 4620 ) N" in out
    pair = next(outcome for outcome in outcomes if outcome.pair == ("s", "s_N"))
    assert pair.rails[0].length == pair.rails[1].length == 16080


@pytest.mark.parametrize("name, centre, before, after", [
    ("split_east.def", (24000, 4410), ("Metal3", 4350, 4200, 23790, 4200), ("Metal4", 23790, 4200, 23790, 5040)),
    ("split_west.def", (6000, 4410), ("Metal3", 33150, 4200, 6210, 4200), ("Metal4", 6210, 4200, 6210, 9240)),
])
def test_l_bend_swaps_the_rails(cases, name, centre, before, after):
    out, outcomes = run(cases, name)
    assert routed(out)["q"][1] == [before, after]
    eastward = before[3] > before[1]
    on_right_before = before[2] < centre[1] if eastward else before[2] > centre[1]
    on_right_after = after[1] > centre[0]
    assert on_right_before != on_right_after
    pair = next(outcome for outcome in outcomes if outcome.pair == ("q", "q_N"))
    assert (pair.turns, pair.kept) == (1, 0)
    assert pair.rails[0].length == pair.rails[1].length


def test_via_at_a_pin_lands_each_rail_on_its_own_strap(cases):
    nets = routed(run(cases, "split_east.def")[0])
    assert ("Via2_rail", 23790, 5040) in nets["q"][2] and ("Via2_rail", 24210, 5460) in nets["q_N"][2]
    assert ("Via2_rail", 4350, 4200) in nets["q"][2] and ("Via2_rail", 4770, 4620) in nets["q_N"][2]
    assert ("Via3_rail", 23790, 5040) in nets["q"][2] and ("Via3_rail", 24210, 5460) in nets["q_N"][2]


def test_each_rail_takes_the_pins_of_its_net(cases):
    out, _ = run(cases, "split_east.def")
    nets = routed(out)
    assert sorted(nets["q"][0]) == [("u_d", "Y"), ("u_x", "A")]
    assert sorted(nets["q_N"][0]) == [("u_d", "Y_N"), ("u_x", "A_N")]
    assert nets["s_N"][0] == [("PIN", "s_N"), ("u_x", "Y_N")]
    assert "NONDEFAULTRULE" not in out and "Via2_fat" not in out
    assert re.search(r"^NETS 5 ;", out, re.M) and re.search(r"^PINS 2 ;", out, re.M)


def test_landing_just_inside_the_strap_keeps_the_swap(cases):
    _, outcomes = run(cases, "x", moved(cases, 23385))
    pair = next(outcome for outcome in outcomes if outcome.pair == ("q", "q_N"))
    assert (pair.turns, pair.kept) == (1, 0)


def test_landing_just_past_the_strap_fails(cases):
    with pytest.raises(split.SplitError, match=r"net q can't be split: at u_x A the cuts at .*\(23\.17, 5\.04\)"):
        run(cases, "x", moved(cases, 23380))


def test_rails_that_would_land_crossed_keep_their_sides_at_one_turn(cases):
    out, outcomes = run(cases, "split_kept.def")
    pair = next(outcome for outcome in outcomes if outcome.pair == ("q", "q_N"))
    assert (pair.turns, pair.kept) == (2, 1)
    assert ("Via2_rail", 23790, 9240) in routed(out)["q"][2] or ("Via2_rail", 24210, 9240) in routed(out)["q"][2]


def test_rails_that_would_land_crossed_with_no_turn_cross_in_the_via_stack(cases):
    out, outcomes = run(cases, "split_stack.def")
    pair = next(outcome for outcome in outcomes if outcome.pair == ("q", "q_N"))
    assert (pair.turns, pair.kept, pair.crossed) == (0, 0, "u_x A")
    nets = routed(out)
    assert {("Via3_rail", 23310, 8820), ("Via2_rail", 23310, 9240)} <= set(nets["q"][2])
    assert {("Via3_rail", 23730, 9240), ("Via2_rail", 23730, 8820)} <= set(nets["q_N"][2])
    for name in ("q", "q_N"):
        entry = re.search(rf"- {name} \(.*?;", out, re.S)[0]
        pad = re.search(r"Metal3 \( (\d+) (\d+) \) RECT \( (-?\d+) (-?\d+) (-?\d+) (-?\d+) \)", entry)
        x, y, *box = map(int, pad.groups())
        assert 23520 - 370 <= x + box[0] and x + box[2] <= 23520 + 370
        assert (y + box[1], y + box[3]) == (9030 - 355, 9030 + 355)


def test_via_close_behind_a_turn_takes_its_cuts_in_the_other_order(cases):
    # From the routed addround4: a 0.42 um wrong-way jog on Metal3 and then Via3, where the first
    # order puts one rail's cut within 0.21 um of the other rail's corner
    out, outcomes = run(cases, "split_stagger.def")
    pair = next(outcome for outcome in outcomes if outcome.pair == ("q", "q_N"))
    assert pair.staggered and not pair.crossed
    assert set(routed(out)) >= {"q", "q_N"}
    assert not any(outcome.staggered for outcome in run(cases, "split_east.def")[1])


def test_rails_that_land_otherwise_keep_their_via_stack(cases):
    assert not any(outcome.crossed for outcome in run(cases, "split_east.def")[1])


def test_t_junction_fails(cases):
    with pytest.raises(split.SplitError, match=r"net q: T junction at \(12, 4\.41\) on Metal3"):
        run(cases, "split_tee.def")


def test_patch_on_a_pair_fails(cases):
    text = (cases / "block/split_east.def").read_text().replace(
        "NEW Metal3 ( 24000 4410 ) Via3_fat", "NEW Metal3 ( 24000 4410 ) Via3_fat\n      NEW Metal3 ( 9000 4410 ) RECT ( -100 -310 100 310 )")
    with pytest.raises(split.SplitError, match=r"net q: RECT on Metal3 at \(9, 4\.41\) is a shape the split does not read"):
        run(cases, "x", text)


def test_route_off_the_pins_fails(cases):
    text = (cases / "block/split_east.def").read_text().replace("( 27920 4410 310 )", "( 26000 4410 310 )").replace(
        "( 27920 4410 ) Via2_fat", "( 26000 4410 ) Via2_fat")
    with pytest.raises(split.SplitError, match=r"net s: the route ends at \(26, 4\.41\) on Metal2 on no pin"):
        run(cases, "x", text)


@pytest.mark.parametrize("cut, message", [
    (lambda text: text[:len(text) // 2], "cut off"),
    (lambda text: re.sub(r"^NETS.*?^END NETS\n", "", text, flags=re.M | re.S), "no NETS section"),
    (lambda text: text.replace("( 24000 * 310 )", "( 24000 4500 310 )"), "diagonal wire"),
])
def test_garbled_def_fails(cases, cut, message):
    with pytest.raises(split.SplitError, match=message):
        run(cases, "x", cut((cases / "block/split_east.def").read_text()))


def test_command_writes_the_def_or_fails(cases, tmp_path, capsys):
    common = ["--netlist", str(cases / "block/split.v"), "--lef", str(CELLS)]
    assert split.main([str(cases / "block/split_east.def"), str(tmp_path / "out.def"), *common]) == 0
    assert "q / q_N: 20.28, 20.28, +0.00; 1 of 1; 0\n" in capsys.readouterr().out
    assert split.main([str(cases / "block/split_stack.def"), str(tmp_path / "stack.def"), *common]) == 0
    assert "q / q_N: 23.58, 23.58, +0.00; 0 of 0; 2; crossed in the via stack at u_x A" in capsys.readouterr().out
    assert split.main([str(tmp_path / "missing.def"), str(tmp_path / "out2.def"), *common]) == 1
    assert "missing.def" in capsys.readouterr().err
    assert not (tmp_path / "out2.def").exists()


@pytest.mark.parametrize("length, grown", [(430, False), (425, True)])
def test_short_rail_piece_is_lengthened_to_the_minimum_area(length, grown):
    run_ = split.Run("Metal4", (0, 0), (0, length))
    start, end = split.lengthen(run_, (210, 0), (210, length))
    assert (start, end) != (split.CUT_END, split.CUT_END) if grown else (start, end) == (split.CUT_END, split.CUT_END)
    assert (length + start + end) * split.WIDTH >= split.AREA
    assert start <= split.PAD_REACH and end <= split.PAD_REACH


# ROUTING VIEW

def test_view_routes_each_pair_as_one_net(cases):
    netlist = fatview.read_netlist((cases / "block/split.v").read_text())
    found = fatview.pairs(netlist)
    assert found == [fatview.Pair("q", "q_N"), fatview.Pair("s", "s_N")]
    fat = fatview.write_netlist(fatview.fat_netlist(netlist, found))
    assert "q_N" not in fat and "s_N" not in fat
    assert ".A(q), .B(b), .B_N(b_N), .Y(s)" in fat
    assert "cbspal_bufd u_d (.A(a), .A_N(a_N), .Y(q)," in fat


def test_view_pin_spans_both_straps_where_they_lie_one_level_apart():
    by_master = {"cbspal_xor2d": {"Y"}}
    lef = fatview.fat_lef(CELLS.read_text(), by_master)
    pins = fatview.read_pins(lef)["cbspal_xor2d"]
    assert "Y_N" not in pins and "A_N" in pins
    assert pins["Y"] == [(7295, 4100, 8545, 4720), (9215, 4100, 9985, 4720)]


def test_view_of_a_pin_on_two_pairs_fails(cases):
    text = (cases / "block/split.v").read_text().replace(".A_N(q_N), .B(b)", ".A_N(s_N), .B(b)")
    with pytest.raises(fatview.ViewError, match="u_x A and A_N are on q and s_N"):
        netlist = fatview.read_netlist(text)
        fatview.fat_pins(netlist, fatview.pairs(netlist))


def test_view_of_an_unread_netlist_fails():
    with pytest.raises(fatview.ViewError, match="no module"):
        fatview.read_netlist("cbspal_bufd u_d (.A(a));")


@pytest.mark.parametrize("end, passes", [(145, True), (140, False)])
def test_rail_must_run_past_its_cut(end, passes):
    rails = [split.Rail("a", [("Metal3", (0, 0, 0), (1000, 0, end)), ("Metal4", (1000, 0, 145), (1000, 1000, 0))],
                        [(3, (1000, 0))]),
             split.Rail("b", [("Metal3", (0, 5000, 0), (1000, 5000, 0))])]
    if passes:
        split.check("x", rails)
    else:
        with pytest.raises(split.SplitError, match=r"rail a does not run 0\.05 um past its Via3 at \(1, 0\) on Metal3"):
            split.check("x", rails)
