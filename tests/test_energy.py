import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from besize import energy
from besize import template
from besize.energy import BenchError

SEQUENCE_TWO = [(1, 1), (0, 0), (0, 0), (0, 1), (0, 0), (1, 0), (0, 0), (1, 1), (0, 1),
                (0, 1), (1, 0), (0, 1), (1, 1), (1, 0), (1, 0), (1, 1), (1, 1)]
SEQUENCE_ONE = [(1, 0)] + [(0, 0), (0, 0), (1, 0), (1, 0)] * 4
FEMTO = 1e-15
BENCHES = Path(__file__).parent.parent / "benches"


def cbspal_line(period, drive, index, vector, vdd, eclk, qdis, evnw=0.0, delay=0.3e-9, function=None,
                rails=None, fwd=0.2, t1=0.05, nfwd=0.1):
    a, b = vector
    y = function(a, b) if function else a
    high, low = rails or (vdd, 0.0)
    vy, vyn = (high, low) if y else (low, high)
    return (f"cycle {period} {drive} {index} a={a} b={b} y={y} eclk={eclk:.6E} qdis={qdis:.6E} "
            f"evnw={evnw:.6E} vy={vy} vyn={vyn} delay={delay:.6E} fwd={fwd:.6E} t1={t1:.6E} nfwd={nfwd:.6E}")


def reference_line(period, index, vector, vdd, evnw):
    a, b = vector
    y = a ^ b
    return (f"cycle {period} x {index} a={a} b={b} y={y} eclk=0 qdis=0 evnw={evnw:.6E} vy={y * vdd} vyn=0 "
            f"delay=0 fwd=0 t1=0 nfwd=0")


def write_log(clock_r, clock_s, inputs=1, vdd=2.0, qdis=5 * FEMTO, reference=None, delays=None,
              periods=("80n",), function=None, extra=(), rails=None, fwd=0.2, fwds=None, dis=None, t1s=None,
              nfwd=0.1, nfwds=None):
    """clock_r and clock_s map (previous, current) to E_clock in fJ; reference maps to the
    reference's energy in fJ (default 50 fJ, 100 fJ for 11 after 00). fwds, nfwds and t1s map (drive, cycle)
    to a forward bias or a T1 level in V other than fwd, nfwd and 0.05 V. DIS pulses to vdd unless dis is given."""
    sequence = SEQUENCE_ONE if inputs == 1 else SEQUENCE_TWO
    reference = reference or {((0, 0), (1, 1)): 100.0}
    delays = delays or {}
    fwds = fwds or {}
    nfwds = nfwds or {}
    t1s = t1s or {}
    dis = vdd if dis is None else dis
    lines = ["Circuit: test", f"bench cbspal_test inputs {inputs} vdd {vdd} dis {dis} cycles 17"]
    for period in periods:
        for index, vector in enumerate(sequence):
            pair = (sequence[index - 1], vector) if index else None
            for drive, clock in (("r", clock_r), ("s", clock_s)):
                eclk = clock.get(pair, 20.0) * FEMTO
                delay = delays.get((drive, pair), 0.3e-9)
                lines.append(cbspal_line(period, drive, index, vector, vdd, eclk, qdis, delay=delay,
                                         function=function, rails=(rails or {}).get(drive),
                                         fwd=fwds.get((drive, index), fwd), t1=t1s.get((drive, index), 0.05),
                                         nfwd=nfwds.get((drive, index), nfwd)))
            if index:
                evnw = reference.get((SEQUENCE_TWO[index - 1], SEQUENCE_TWO[index]), 50.0) * FEMTO
            else:
                evnw = 50.0 * FEMTO
            lines.append(reference_line(period, index, SEQUENCE_TWO[index], vdd, evnw))
    lines.extend(extra)
    return "\n".join(lines) + "\n"


# hand-calculated case: vdd 2 V and 5 fC of DIS charge, so E_dis is 10 fJ in every transition
BUFD_R = {((0, 0), (0, 0)): 20.0, ((0, 0), (1, 0)): 22.0, ((1, 0), (0, 0)): 24.0, ((1, 0), (1, 0)): 26.0}
FLAT = {}


# NED AND NSD

@pytest.mark.parametrize("values", [[10.0, 8.0, 5.0], [5.0, 8.0, 10.0], [8.0, 10.0, 5.0]])
def test_ned_by_hand(values):
    assert energy.ned(values) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])
def test_nsd_by_hand(values):
    # population deviation sqrt(2/3) over the mean 2
    assert energy.nsd(values) == pytest.approx(0.408248, rel=1e-5)


def test_ned_of_a_negative_least_exceeds_one():
    assert energy.ned([100.0, -45.0, 50.0]) == pytest.approx(1.45)


@pytest.mark.parametrize("values", [[], [-1.0, -2.0], [0.0, 0.0]])
def test_ned_without_a_positive_largest_fails(values):
    with pytest.raises(BenchError):
        energy.ned(values)


@pytest.mark.parametrize("values", [[], [-3.0, 1.0], [0.0]])
def test_nsd_without_a_positive_mean_fails(values):
    with pytest.raises(BenchError):
        energy.nsd(values)


@pytest.mark.parametrize("period, tag", [(800e-9, "1m25"), (80e-9, "12m5"), (8e-9, "125m"), (50e-9, "20m")])
def test_labels_of_the_specification(period, tag):
    assert energy.label(period) == tag


@pytest.mark.parametrize("text, value", [("800n", 800e-9), ("8e-09", 8e-9), ("80ns", 80e-9), ("1.25u", 1.25e-6)])
def test_periods_as_ngspice_prints_them(text, value):
    assert energy.seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["eighty", "80x", ""])
def test_garbled_period_fails(text):
    with pytest.raises(BenchError):
        energy.seconds(text)


# FIGURES FROM A LOG

def test_bufd_figures_by_hand():
    result = energy.all_figures(energy.parse(write_log(BUFD_R, {}, inputs=1)))
    # drive r: E = 30, 32, 34, 36 fJ and E - E_dis = 20, 22, 24, 26 fJ
    assert result["ned_12m5"] == pytest.approx(6 / 26)
    assert result["nsd_12m5"] == pytest.approx(5 ** 0.5 / 23)
    # drive s: 30 fJ everywhere, so drive r has the larger mean
    assert result["e_mean_fj_12m5"] == pytest.approx(33.0)
    assert result["e_dis_fj_12m5"] == pytest.approx(10.0)
    # reference: fifteen transitions of 50 fJ and one of 100 fJ
    assert result["reference_ned_12m5"] == pytest.approx(0.5)
    assert result["reference_e_mean_fj_12m5"] == pytest.approx(53.125)
    assert result["ned_ratio_12m5"] == pytest.approx((6 / 26) / 0.5)
    assert result["delay_ns_12m5"] == pytest.approx(0.3)
    assert result["repeat_spread_fj_12m5"] == pytest.approx(0.0, abs=1e-9)


def test_energy_ratio_takes_the_drive_of_larger_mean_in_both_orders():
    high = {pair: 31.0 for pair in BUFD_R}
    for clock_r, clock_s in ((BUFD_R, high), (high, BUFD_R)):
        result = energy.all_figures(energy.parse(write_log(clock_r, clock_s, inputs=1)))
        assert result["e_mean_fj_12m5"] == pytest.approx(41.0)
        assert result["e_dis_fj_12m5"] == pytest.approx(10.0)
        assert result["e_ratio_12m5"] == pytest.approx(41.0 / 53.125)
        assert result["ned_12m5"] == pytest.approx(6 / 26)


def test_ned_takes_the_larger_of_e_and_e_less_dis_in_both_orders():
    # E - E_dis has the larger NED with a positive DIS charge, E with a negative one
    clock = {((0, 0), (0, 0)): 40.0, ((0, 0), (1, 0)): 44.0, ((1, 0), (0, 0)): 40.0, ((1, 0), (1, 0)): 40.0}
    result = energy.all_figures(energy.parse(write_log(clock, clock, inputs=1, qdis=5 * FEMTO)))
    assert result["ned_12m5"] == pytest.approx(4 / 44)  # E - E_dis: 40 to 44
    result = energy.all_figures(energy.parse(write_log(clock, clock, inputs=1, qdis=-5 * FEMTO)))
    assert result["ned_12m5"] == pytest.approx(4 / 34)  # E: 30 to 34


def test_delay_is_the_largest_in_both_orders():
    slow = ((0, 0), (1, 0))
    for drive in ("r", "s"):
        delays = {(drive, slow): 0.45e-9}
        result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, inputs=1, delays=delays)))
        assert result["delay_ns_12m5"] == pytest.approx(0.45)


def test_repeats_are_averaged_and_their_spread_reported():
    text = write_log(BUFD_R, BUFD_R, inputs=1)
    # cycles 1 and 5 both run 0 after 1 (24 fJ): one 2 fJ up, the other 2 fJ down
    text = text.replace("cycle 80n r 1 a=0 b=0 y=0 eclk=2.400000E-14", "cycle 80n r 1 a=0 b=0 y=0 eclk=2.600000E-14")
    text = text.replace("cycle 80n r 5 a=0 b=0 y=0 eclk=2.400000E-14", "cycle 80n r 5 a=0 b=0 y=0 eclk=2.200000E-14")
    result = energy.all_figures(energy.parse(text))
    assert result["repeat_spread_fj_12m5"] == pytest.approx(4.0)
    assert result["ned_12m5"] == pytest.approx(6 / 26)


def test_two_input_cell_by_hand():
    clock = {((1, 1), (0, 0)): 30.0}
    result = energy.all_figures(energy.parse(write_log(clock, clock, inputs=2, function=lambda a, b: a & b)))
    # fifteen transitions of 20 + 10 fJ and one of 30 + 10 fJ
    assert result["ned_12m5"] == pytest.approx(10 / 30)
    assert result["e_mean_fj_12m5"] == pytest.approx((15 * 30 + 40) / 16)
    assert "repeat_spread_fj_12m5" not in result


def test_every_frequency_gets_its_figures():
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, periods=("800n", "80n", "8n"))))
    for tag in ("1m25", "12m5", "125m"):
        assert f"ned_ratio_{tag}" in result and f"e_ratio_{tag}" in result and f"delay_ns_{tag}" in result


# FORWARD BIAS OF A RAIL OVER ITS PC1 ISLAND

@pytest.mark.parametrize("fwds", [{("r", 5): 0.31, ("s", 9): 0.27}, {("r", 5): 0.27, ("s", 9): 0.31},
                                  {("r", 3): 0.31, ("r", 12): 0.27}, {("s", 3): 0.27, ("s", 12): 0.31}],
                         ids=["largest in r", "largest in s", "earlier cycle larger", "later cycle larger"])
def test_forward_bias_is_the_largest_in_both_orders(fwds):
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, fwds=fwds)))
    assert result["fwd_v_12m5"] == pytest.approx(0.31)


@pytest.mark.parametrize("bias, figure", [(-0.001, 0.0), (0.0, 0.0), (0.001, 0.001)],
                         ids=["just below PC1", "at PC1", "just above PC1"])
def test_forward_bias_against_zero(bias, figure):
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, fwd=-0.4, fwds={("s", 4): bias})))
    assert result["fwd_v_12m5"] == pytest.approx(figure, abs=1e-12)


def test_rails_always_below_pc1_give_a_measured_zero():
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, fwd=-0.4)))
    assert result["fwd_v_12m5"] == 0.0


@pytest.mark.parametrize("cycle, figure", [(0, 0.2), (1, 0.9)], ids=["warm-up", "first steady cycle"])
def test_forward_bias_leaves_out_the_warm_up(cycle, figure):
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, fwds={("r", cycle): 0.9})))
    assert result["fwd_v_12m5"] == pytest.approx(figure)


def test_forward_bias_of_each_frequency_stays_apart():
    text = write_log(BUFD_R, BUFD_R, periods=("800n", "8n"))
    text = re.sub(r"^(cycle 8n s 6 .* fwd=)\S+", r"\g<1>0.35", text, flags=re.M)
    result = energy.all_figures(energy.parse(text))
    assert result["fwd_v_125m"] == pytest.approx(0.35)
    assert result["fwd_v_1m25"] == pytest.approx(0.2)


def test_forward_bias_of_no_cycles_fails():
    with pytest.raises(BenchError):
        energy.forward_bias([])


# FORWARD BIAS OF AN N+ NODE OVER VSS

@pytest.mark.parametrize("nfwds", [{("r", 5): 0.43, ("s", 9): 0.41}, {("r", 5): 0.41, ("s", 9): 0.43},
                                   {("s", 3): 0.43, ("s", 12): 0.41}, {("r", 3): 0.41, ("r", 12): 0.43}],
                         ids=["largest in r", "largest in s", "earlier cycle larger", "later cycle larger"])
def test_n_plus_bias_is_the_largest_in_both_orders(nfwds):
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, nfwds=nfwds)))
    assert result["nfwd_v_12m5"] == pytest.approx(0.43)


@pytest.mark.parametrize("bias, figure", [(-0.001, 0.0), (0.0, 0.0), (0.001, 0.001)],
                         ids=["just above VSS", "at VSS", "just below VSS"])
def test_n_plus_bias_against_zero(bias, figure):
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, nfwd=-0.2, nfwds={("r", 7): bias})))
    assert result["nfwd_v_12m5"] == pytest.approx(figure, abs=1e-12)


def test_nodes_always_above_vss_give_a_measured_zero():
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, nfwd=-0.05)))
    assert result["nfwd_v_12m5"] == 0.0


@pytest.mark.parametrize("cycle, figure", [(0, 0.1), (1, 0.6)], ids=["warm-up", "first steady cycle"])
def test_n_plus_bias_leaves_out_the_warm_up(cycle, figure):
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, nfwds={("s", cycle): 0.6})))
    assert result["nfwd_v_12m5"] == pytest.approx(figure)


def test_both_forward_biases_stay_apart():
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, fwd=0.55, nfwd=0.12)))
    assert result["fwd_v_12m5"] == pytest.approx(0.55)
    assert result["nfwd_v_12m5"] == pytest.approx(0.12)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(" nfwd=1.000000E-01", "", 1),
    lambda text: re.sub(r"^(cycle 80n r 8 .*) nfwd=\S+$", r"\1", text, flags=re.M),
    lambda text: text.replace(" t1=0 nfwd=0", " t1=0", 1),
    lambda text: text.replace("nfwd=1.000000E-01", "nfwd=nan", 1),
    lambda text: text.replace("nfwd=1.000000E-01", "nfwd=0.1V", 1),
    lambda text: text.replace("nfwd=1.000000E-01", "nfwd=", 1),
    lambda text: text.replace("nfwd=1.000000E-01", "nfwd=low", 1),
], ids=["no nfwd in the warm-up", "no nfwd in a steady cycle", "no nfwd on the reference", "nfwd nan",
        "nfwd with unit", "empty nfwd", "nfwd as a word"])
def test_garbled_n_plus_bias_fails(garble):
    text = write_log(BUFD_R, BUFD_R)
    assert garble(text) != text
    with pytest.raises(BenchError):
        energy.all_figures(energy.parse(garble(text)))


def n_plus_nodes(cell):
    """Every net on a drain or source of an nMOS of the schematic but VSS."""
    nodes = set()
    for line in (BENCHES.parent / "cells" / cell / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and "sg13_hv_nmos" in fields:
            nodes.update(fields[1:4:2])
    return nodes - {"VSS"}


N_PLUS_BLOCK = """  foreach drive r s
    let nfwd_{$drive} = -min(v(y_{$drive}), v(yn_{$drive}))
    foreach node $nplus
      let nfwd_{$drive} = max(nfwd_{$drive}, -v(x_{$drive}.{$node}))
    end
  end
"""


@pytest.mark.parametrize("cell", ["cbspal_bufd", "cbspal_and2d", "cbspal_xor2d"])
def test_benches_take_the_lowest_of_every_n_plus_node(cell):
    text = (BENCHES / f"energy_{cell.removeprefix('cbspal_')}.sp").read_text()
    listed = re.findall(r"^set nplus = \( (.*) \)$", text, re.M)
    assert len(listed) == 1
    assert sorted(listed[0].split()) == sorted(node.lower() for node in n_plus_nodes(cell) - {"Y", "Y_N"})
    assert text.count(N_PLUS_BLOCK) == 1
    assert "      meas tran nfwd max nfwd_{$drive} from=$&t0 to=$&t1\n" in text


def n_plus_deck(cases, bench, lows):
    """The hand deck with the bench's own node list and nfwd lines and the lowest level of each node."""
    text = (BENCHES / bench).read_text()
    lines = re.findall(r"^set nplus = .*\n", text, re.M) + [N_PLUS_BLOCK]
    assert N_PLUS_BLOCK in text
    text = (cases / "energy" / "nplus_bias.sp").read_text().replace("* BENCH LINES\n", "".join(lines))
    for drive, found in lows.items():
        for node, value in found.items():
            text, count = re.subn(rf"\blow_{node}_{drive}=\S+", f"low_{node}_{drive}={value}", text)
            assert count == 1, f"no low_{node}_{drive} in the hand deck"
    return text


N_PLUS_CASES = {
    "footer lowest": ({"f": -0.43, "n1": -0.20, "y": -0.10}, {"f": -0.20, "n1": -0.43, "yn": -0.10}, 0.43, 0.43),
    "inner nodes in both orders": ({"n2": -0.31, "n4": -0.12}, {"n2": -0.12, "n4": -0.31}, 0.31, 0.31),
    "rail lowest": ({"yn": -0.27, "f": -0.05}, {"y": -0.27, "n3": -0.05}, 0.27, 0.27),
    "none below VSS": ({"f": 0.02}, {"y": 0.03}, -0.02, -0.03),
}


@pytest.mark.parametrize("case", N_PLUS_CASES, ids=list(N_PLUS_CASES))
def test_n_plus_bias_of_ideal_nodes_by_hand(cases, tmp_path, case):
    low_r, low_s, want_r, want_s = N_PLUS_CASES[case]
    deck = tmp_path / "nplus_bias.sp"
    deck.write_text(n_plus_deck(cases, "energy_xor2d.sp", {"r": low_r, "s": low_s}))
    figures = run_deck(deck, tmp_path)
    assert figures["nfwd_r_v"] == pytest.approx(want_r, abs=1e-3)
    assert figures["nfwd_s_v"] == pytest.approx(want_s, abs=1e-3)
    assert energy.forward_bias([figures["nfwd_r_v"], figures["nfwd_s_v"]]) == pytest.approx(max(0, want_r, want_s),
                                                                                           abs=1e-3)


def test_bufd_bench_reads_its_rails_and_footer_by_hand(cases, tmp_path):
    # the inner nodes that cbspal_bufd doesn't have are lowest here, and its bench must not see them
    deck = tmp_path / "nplus_bias.sp"
    deck.write_text(n_plus_deck(cases, "energy_bufd.sp", {"r": {"f": -0.22, "n1": -0.5}, "s": {"yn": -0.18, "n4": -0.5}}))
    figures = run_deck(deck, tmp_path)
    assert figures["nfwd_r_v"] == pytest.approx(0.22, abs=1e-3)
    assert figures["nfwd_s_v"] == pytest.approx(0.18, abs=1e-3)


@pytest.mark.parametrize("deck", ["energy_bufd.sp", "energy_and2d.sp", "energy_xor2d.sp"])
def test_benches_measure_the_higher_rail_over_pc1(deck):
    text = (BENCHES / deck).read_text()
    for drive in ("r", "s"):
        assert f"bhigh_{drive} high_{drive} 0 v = max(v(y_{drive}), v(yn_{drive}))" in text
        assert f"let fwd_{drive} = v(high_{drive}) - v(pc1)" in text
    assert "meas tran fwd max fwd_{$drive} from=$&t0 to=$&t1" in text
    assert len(re.findall(r'^\s*echo "cycle .* delay=\$&delay fwd=\$&fwd t1=\$&vt1 nfwd=\$&nfwd"$', text, re.M)) == 1
    assert len(re.findall(r'^\s*echo "cycle .* delay=0 fwd=0 t1=0 nfwd=0"$', text, re.M)) == 1


# PREVIOUS STAGE

def sources_only(deck, period):
    """The deck's clocks and input sources with no cell, read every 10 ps over its cycles."""
    kept = []
    for line in (BENCHES / deck).read_text().splitlines():
        if line.strip().lower() == ".control":
            break
        if re.match(r"^(x|c|bhigh|\.include)", line.strip(), re.I):
            continue
        kept.append(line)
    columns = ["pc0", "pc1", "pc2", "pc3", "dis0", "dis", "a_d", "an_d", "b_d", "bn_d"]
    return "\n".join(kept + [f".param vdd=3.3", f".param per={period:g}", ".control", "set wr_singlescale",
                             "tran 10p {}".format(17 * period),
                             f"wrdata sources.txt {' '.join(f'v({name})' for name in columns)}",
                             ".endc", ".end"]) + "\n", columns


@pytest.mark.parametrize("deck", ["energy_bufd.sp", "energy_and2d.sp", "energy_xor2d.sp"])
def test_previous_stage_runs_a_quarter_period_ahead(deck, tmp_path):
    # its PC1, PC3 and DIS lead ours by T/4, and it takes cycle k's bit at the start of its own T1
    period = 8e-9
    text, columns = sources_only(deck, period)
    if "bb_d" not in text:
        columns = columns[:-2]
        text = text.replace(" v(b_d) v(bn_d)", "")
    (tmp_path / "sources.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "sources.txt")
    time, wave = data[:, 0], {name: data[:, index + 1] for index, name in enumerate(columns)}
    later = np.arange(period, 16 * period, period / 40)
    for ahead, ours in (("pc0", "pc1"), ("pc2", "pc3"), ("dis0", "dis")):
        assert np.interp(later, time, wave[ahead]) == pytest.approx(np.interp(later + period / 4, time, wave[ours]),
                                                                    abs=1e-3), ahead

    patterns = dict(re.findall(r"\b(pat_[ab])=(\d+)", (BENCHES / deck).read_text()))
    for rail in [name for name in ("a", "b") if f"{name}_d" in wave]:
        pattern = int(patterns[f"pat_{rail}"])
        for k in range(1, 17):
            held = np.arange(k * period - period / 4 + 0.3e-9, (k + 1) * period - period / 4, period / 20)
            bit = (pattern >> k) & 1
            assert np.interp(held, time, wave[f"{rail}_d"]) == pytest.approx(3.3 * bit, abs=1e-3), (rail, k)
            assert np.interp(held, time, wave[f"{rail}n_d"]) == pytest.approx(3.3 * (1 - bit), abs=1e-3), (rail, k)


# DIS SWING

def test_e_dis_at_a_low_swing_is_vdd_times_the_charge():
    # 4.4 fC at a 1.2 V swing from the 3.3 V supply: 3.3 x 4.4 = 14.52 fJ, where 1.2 x 4.4 would be 5.28 fJ
    text = write_log(FLAT, FLAT, vdd=3.3, dis=1.2, qdis=4.4 * FEMTO)
    bench = energy.parse(text)
    result = energy.all_figures(bench)
    assert result["dis_v_12m5"] == pytest.approx(1.2)
    assert result["e_dis_fj_12m5"] == pytest.approx(14.52)
    assert result["e_dis_fj_12m5"] != pytest.approx(5.28)
    assert result["e_mean_fj_12m5"] == pytest.approx(20.0 + 14.52)
    for drive in energy.DRIVES:
        assert {round(row.dis / FEMTO, 6) for row in energy.transitions(bench, 80e-9, drive)} == {14.52}


def test_dis_at_vdd_is_reported_as_vdd():
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, vdd=3.0)))
    assert result["dis_v_12m5"] == pytest.approx(3.0)
    assert result["e_dis_fj_12m5"] == pytest.approx(15.0)


@pytest.mark.parametrize("dis", [3.001, 0.0, -1.2], ids=["just above vdd", "zero", "negative"])
def test_dis_outside_zero_to_vdd_fails(dis):
    with pytest.raises(BenchError, match="DIS pulses to"):
        energy.parse(write_log(BUFD_R, BUFD_R, vdd=3.0, dis=dis))


@pytest.mark.parametrize("deck", ["energy_bufd.sp", "energy_and2d.sp", "energy_xor2d.sp"])
def test_benches_pulse_dis_to_the_library_swing(deck):
    text = (BENCHES / deck).read_text()
    swings = re.findall(r"^\.param dis_swing=(\S+)$", text, re.M)
    assert len(swings) == 1 and float(swings[0]) == template.DIS_SWING
    assert ".csparam dis_swing={dis_swing}" in text.splitlines()
    sources = re.findall(r"^vdis dis 0 pulse\((.*)\)$", text, re.M)
    assert sources == ["0 {min(dis_swing, vdd)} 0 {per/16} {per/16} {per/8} {per}"]
    assert "let dis_v = min(dis_swing, vdd)" in text
    assert len(re.findall(r'^echo "bench \S+ inputs [12] vdd \$&vdd dis \$&dis_v cycles \$&cycles"$', text, re.M)) == 1


# T1 LEVEL

@pytest.mark.parametrize("t1s", [{("r", 5): 0.12, ("s", 9): 0.08}, {("r", 5): 0.08, ("s", 9): 0.12},
                                 {("s", 1): 0.12, ("s", 16): 0.08}, {("r", 1): 0.08, ("r", 16): 0.12}],
                         ids=["largest in r", "largest in s", "first steady cycle larger", "last cycle larger"])
def test_t1_level_is_the_largest_in_both_orders(t1s):
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, t1s=t1s)))
    assert result["t1_v_12m5"] == pytest.approx(0.12)


@pytest.mark.parametrize("drive, cycle, figure", [("r", 0, 0.05), ("s", 0, 0.05), ("s", 1, 0.9)],
                         ids=["warm-up of r", "warm-up of s", "first steady cycle"])
def test_t1_level_leaves_out_the_warm_up(drive, cycle, figure):
    result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, t1s={(drive, cycle): 0.9})))
    assert result["t1_v_12m5"] == pytest.approx(figure)


def test_t1_level_of_each_frequency_stays_apart():
    text = write_log(BUFD_R, BUFD_R, periods=("800n", "8n"))
    text = re.sub(r"^(cycle 8n r 4 .* t1=)\S+", r"\g<1>0.21", text, flags=re.M)
    result = energy.all_figures(energy.parse(text))
    assert result["t1_v_125m"] == pytest.approx(0.21)
    assert result["t1_v_1m25"] == pytest.approx(0.05)


def test_t1_level_of_no_cycles_fails():
    with pytest.raises(BenchError):
        energy.t1_level([])


@pytest.mark.parametrize("deck", ["energy_bufd.sp", "energy_and2d.sp", "energy_xor2d.sp"])
def test_benches_read_the_higher_rail_at_the_end_of_t1(deck):
    text = (BENCHES / deck).read_text()
    assert "    let tramp = t0 + period/4\n" in text
    assert "      meas tran vt1 find v(high_{$drive}) at=$&tramp\n" in text


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(" dis 2.0 cycles", " cycles"),
    lambda text: text.replace(" dis 2.0 cycles", " dis 1.2V cycles"),
    lambda text: text.replace(" dis 2.0 cycles", " dis high cycles"),
    lambda text: text.replace(" dis 2.0 cycles", " dis  cycles"),
    lambda text: text.replace(" dis 2.0 cycles", " dis nan cycles"),
    lambda text: text.replace(" t1=5.000000E-02", "", 1),
    lambda text: re.sub(r"^(cycle 80n r 6 .*) t1=\S+ (nfwd=\S+)$", r"\1 \2", text, flags=re.M),
    lambda text: text.replace(" fwd=0 t1=0", " fwd=0", 1),
    lambda text: text.replace("t1=5.000000E-02", "t1=0.05V", 1),
    lambda text: text.replace("t1=5.000000E-02", "t1=", 1),
], ids=["no dis", "dis with unit", "dis as a word", "empty dis", "dis nan", "no t1 in the warm-up",
        "no t1 in a steady cycle", "no t1 on the reference", "t1 with unit", "empty t1"])
def test_garbled_dis_or_t1_fails(garble):
    text = write_log(BUFD_R, BUFD_R)
    assert garble(text) != text
    with pytest.raises(BenchError):
        energy.all_figures(energy.parse(garble(text)))


# FAILURES

def test_wrong_output_fails():
    text = write_log(BUFD_R, BUFD_R).replace("cycle 80n s 3 a=1 b=0 y=1", "cycle 80n s 3 a=1 b=0 y=0", 1)
    with pytest.raises(BenchError, match="wrong output in cycles \\[3\\]"):
        energy.all_figures(energy.parse(text))


def test_levels_are_the_worst_of_both_drives_in_both_orders():
    for rails in ({"r": (1.9, 0.3), "s": (1.7, 0.1)}, {"r": (1.7, 0.1), "s": (1.9, 0.3)}):
        result = energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, rails=rails)))
        assert result["high_v_12m5"] == pytest.approx(1.7)
        assert result["low_v_12m5"] == pytest.approx(0.3)


@pytest.mark.parametrize("rails", [(1.2, 0.99), (1.01, 0.8), (0.99, 0.2)],
                         ids=["low rail just below half", "high rail just above half", "high rail just below half"])
def test_rails_against_half_of_vdd(rails):
    # vdd is 2 V, so 1 V tells a 1 from a 0
    text = write_log(BUFD_R, BUFD_R, rails={"s": rails})
    if rails[0] > 1.0 > rails[1]:
        assert energy.all_figures(energy.parse(text))["low_v_12m5"] == pytest.approx(rails[1])
    else:
        with pytest.raises(BenchError, match="wrong output"):
            energy.all_figures(energy.parse(text))


def test_low_rail_just_above_half_fails():
    with pytest.raises(BenchError, match="drive r: wrong output"):
        energy.all_figures(energy.parse(write_log(BUFD_R, BUFD_R, rails={"r": (2.0, 1.01)})))


def test_reference_with_wrong_output_fails():
    text = write_log(BUFD_R, BUFD_R)
    text = re.sub(r"(cycle 80n x 3 a=0 b=1 y=1 .*?) vy=\S+", r"\1 vy=0.99", text)
    with pytest.raises(BenchError, match="drive x"):
        energy.all_figures(energy.parse(text))


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("bench cbspal_test inputs 1 vdd 2.0 dis 2.0 cycles 17", ""),
    lambda text: text.replace("eclk=", "eclk =", 1),
    lambda text: text.replace("qdis=5.000000E-15", "qdis=five", 1),
    lambda text: text.replace("delay=3.000000E-10", "delay=", 1),
    lambda text: text + "Error: measure  delay  trig(TRIG) : out of interval\n",
    lambda text: text + " meas tran delay trig v(pc1) val=1.65 rise=1 failed!\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cycle 80n s 7 ")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cycle 80n x ")),
    lambda text: text + "bench cbspal_test inputs 1 vdd 2.0 dis 2.0 cycles 17\n",
    lambda text: text.replace(" fwd=2.000000E-01", "", 1),
    lambda text: re.sub(r"^(cycle 80n s 9 .*) fwd=\S+", r"\1", text, flags=re.M),
    lambda text: text.replace(" delay=0 fwd=0", " delay=0", 1),
    lambda text: text.replace("fwd=2.000000E-01", "fwd=nan", 1),
    lambda text: text.replace("fwd=2.000000E-01", "fwd=0.2V", 1),
    lambda text: text.replace("fwd=2.000000E-01", "fwd=", 1),
], ids=["empty", "no bench line", "spaced field", "word for number", "empty field", "ngspice error",
        "failed measure", "missing cycle", "no reference", "two bench lines", "no fwd in the warm-up",
        "no fwd in a steady cycle", "no fwd on the reference", "fwd nan", "fwd with unit", "empty fwd"])
def test_garbled_output_fails(garble):
    with pytest.raises(BenchError):
        energy.all_figures(energy.parse(garble(write_log(BUFD_R, BUFD_R))))


def test_missing_transition_fails():
    # AB = 11 never follows 11 when the last cycle is cut
    text = write_log(FLAT, FLAT, inputs=2).replace("cycles 17", "cycles 16")
    text = "\n".join(line for line in text.splitlines() if " 16 a=" not in line)
    with pytest.raises(BenchError, match="missing"):
        energy.all_figures(energy.parse(text))


def test_post_step_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(write_log(BUFD_R, BUFD_R))
    assert energy.main([str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ned_12m5"]) == pytest.approx(6 / 26, rel=1e-5)


def test_post_step_withholds_a_frequency_with_wrong_output(tmp_path, capsys):
    text = write_log(BUFD_R, BUFD_R, periods=("800n", "8n"))
    text = text.replace("cycle 8n s 3 a=1 b=0 y=1", "cycle 8n s 3 a=1 b=0 y=0", 1)
    log = tmp_path / "run.log"
    log.write_text(text)
    assert energy.main([str(log)]) == 0
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert "ned_ratio_1m25" in printed
    assert not [name for name in printed if name.endswith("_125m") and name != "wrong_cycles_125m"]
    assert printed["wrong_cycles_125m"] == "1"
    assert "wrong output in cycles [3]" in output.err


def test_post_step_fails_on_a_missing_log(tmp_path, capsys):
    assert energy.main([str(tmp_path / "run.log")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_post_step_without_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert energy.main([]) == 1


# HAND CALCULATIONS IN NGSPICE

def run_deck(deck, tmp_path):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+_(?:fj|ns|v)) = (\S+)$", result.stdout, re.M)}


def test_ramp_into_rc_dissipates_rc_over_t_of_cv2(cases, tmp_path):
    figures = run_deck(cases / "energy" / "rc_ramp.sp", tmp_path)
    hand = 2 * (10e3 * 10e-15 / 20e-9) * 10e-15 * 3.3 ** 2 / FEMTO  # two ramps
    assert figures["e_cycle_fj"] == pytest.approx(hand, rel=0.05)


def test_step_into_rc_draws_cv2_and_dissipates_half(cases, tmp_path):
    figures = run_deck(cases / "energy" / "rc_step.sp", tmp_path)
    cv2 = 10e-15 * 3.3 ** 2 / FEMTO
    assert figures["e_drawn_fj"] == pytest.approx(cv2, rel=0.05)
    assert figures["e_resistor_fj"] == pytest.approx(cv2 / 2, rel=0.05)
    assert figures["e_vq_fj"] == pytest.approx(cv2, rel=0.05)


def test_rail_lags_a_slow_ramp_by_rc(cases, tmp_path):
    # the bench's own measure: PC1 rising to the higher rail rising, both at half of VDD
    figures = run_deck(cases / "energy" / "rc_delay.sp", tmp_path)
    assert figures["delay_ns"] == pytest.approx(10e3 * 10e-15 * 1e9, rel=0.05)


def test_forward_bias_of_ideal_rails_by_hand(cases, tmp_path):
    # the high rail stops at 0.25 V as PC1 falls to 0, first on Y, then on Y_N
    figures = run_deck(cases / "energy" / "fwd_bias.sp", tmp_path)
    assert figures["fwd_y_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["fwd_yn_v"] == pytest.approx(0.25, abs=1e-3)
    assert energy.forward_bias([figures["fwd_y_v"], figures["fwd_yn_v"]]) == pytest.approx(0.25, abs=1e-3)


def test_rails_below_pc1_by_hand_give_zero(cases, tmp_path):
    figures = run_deck(cases / "energy" / "fwd_bias.sp", tmp_path)
    assert figures["fwd_low_v"] == pytest.approx(-0.1, abs=1e-3)
    assert energy.forward_bias([figures["fwd_low_v"]]) == 0.0


def test_t1_level_of_ideal_rails_by_hand(cases, tmp_path):
    # the higher rail halfway down its DIS ramp, on Y in one case and on Y_N in the other
    figures = run_deck(cases / "energy" / "t1_level.sp", tmp_path)
    assert figures["t1_y_v"] == pytest.approx(0.15, abs=1e-3)
    assert figures["t1_yn_v"] == pytest.approx(0.2, abs=1e-3)
    assert energy.t1_level([figures["t1_y_v"], figures["t1_yn_v"]]) == pytest.approx(0.2, abs=1e-3)
