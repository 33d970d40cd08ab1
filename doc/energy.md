# Energy, balance and delay of the CBSPAL cells

## Benches

Each CBSPAL cell has one deck, benches/energy_CELL.sp, that signoff runs once per corner as a [[bench]]. In one ngspice session the deck runs a transient at 1.25, 12.5 and 125 MHz (T = 800, 80 and 8 ns) with a maximum step of T/4000. Every transient holds three circuits on the same power clock:

| instance | inputs | energy counted |
| --- | --- | --- |
| x_r, the cell | return to zero, as from a previous stage: a 1 rail rises in T1, is high in T2 and falls in T3 (the shape of that stage's clock, pc0) | PC1, PC3, DIS and VNW |
| x_s, the cell | static, as from hv_inv_x1: both rails change in the first 0.2 ns of T1 and are held | PC1, PC3, DIS and VNW |
| x_x, hv_xor2_x1 | steps in the first 0.2 ns of each period | VNW |

Each instance has its own 0 V sense source in every supply, so its energy is read apart from the others, and 10 fF loads each output rail. The input sources are behavioural and are left out of every figure. Cycle k applies bit k of an integer pattern, so a deck holds its whole sequence in two parameters. Cycle 0 is the warm-up, and cycles 1 to 16 run every ordered pair of vectors: the de Bruijn sequence of AB for the two-input cells and the reference, and 0 0 1 1 four times over for cbspal_bufd, whose four transitions each run four times and are averaged.

Per cycle the deck measures E_clock (v times i of PC1 and PC3), the charge that DIS delivers while it rises (the first T/16), E_vnw, both rails in mid T3 and the delay from PC1 to the rising rail, both at 50 % of VDD. It prints one line per cycle. The post step, `python -m besize.energy`, forms E = E_clock + VDD x Q_DIS + E_vnw and the figures of the specification:

- NED and NSD on E and on E - E_dis, the larger of the two, and the worse of the two drives.
- The mean E and E_dis of the drive with the larger mean.
- NED ratio and energy ratio against hv_xor2_x1 in the same transient.
- The delay, the largest over the transitions of both drives.

A cycle whose high rail is not above half of VDD, or whose low rail is not below it, is a wrong output. The post step then prints nothing else at that frequency, so its rows fail as not measured. It also prints the lowest high level and the highest low level in mid T3 (high_v_F, low_v_F), which the Liberty issue needs for `levels`. A garbled line, a missing cycle or transition, an ngspice error or a failed measure fails the whole run.

`besize cell CELL --corner tt --pc 12.5MHz --load 10f` builds the cell, runs the kit's run_drc.py on it between two taps, extracts it with `signoff extract` and runs the same deck at the one frequency and load, in build/run/cell/CELL/CORNER. It prints each transition and writes build/cell/CELL/report.json.

## Static reference

hv_xor2_x1 is a schematic only (cells/hv_xor2_x1/hv_xor2_x1.spice), not drawn. It is a NOR2 into an AOI21, with no input inverters, ten hv devices, the NOR2 at 1.0 um pMOS and 0.5 um nMOS and the AOI21 at 1.2 um and 0.6 um, as hv_inv_x1. Its mean E is 58.6 to 59.5 fJ at tt and 46.5 to 47.1 fJ at ss. Its NED is 1.20 to 1.24, above 1, because AB = 11 after 00 returns 38 to 45 fJ to VNW: the rising inputs charge the gates of the five pMOS, whose channel charge leaves through VNW. The reference's E excludes its input sources, as the definitions say.

## Results

<!-- energy table: written by benches/energy_report.py, do not edit by hand -->

Made from the signoff run in a clean clone of commit ff721b0 (2026-12-19, 8 cores, 679 s). E is the mean over the transitions of the worse drive, in fJ.

| cell | corner | frequency | mean E | E_dis | NED | NSD | NED ratio | energy ratio | delay ns |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cbspal_bufd | tt | 1.25 MHz | 74.9 | 52.9 | 0.119 | 0.0455 | 0.098 | 1.26 | 0.145 |
| cbspal_bufd | tt | 12.5 MHz | 81.9 | 53.0 | 0.107 | 0.0410 | 0.086 | 1.39 | 0.403 |
| cbspal_bufd | tt | 125 MHz | 108.0 | 53.0 | 0.077 | 0.0305 | 0.062 | 1.84 | 0.372 |
| cbspal_bufd | ss | 1.25 MHz | 62.7 | 42.8 | 0.107 | 0.0406 | 0.088 | 1.33 | 0.243 |
| cbspal_bufd | ss | 12.5 MHz | 70.3 | 42.8 | 0.099 | 0.0380 | 0.080 | 1.50 | 0.995 |
| cbspal_bufd | ss | 125 MHz | 100.6 | 42.7 | 0.065 | 0.0260 | 0.052 | 2.16 | 0.509 |
| cbspal_and2d | tt | 1.25 MHz | 211.3 | 135.6 | 0.333 | 0.1790 | 0.277 | 3.57 | 0.219 |
| cbspal_and2d | tt | 12.5 MHz | 220.5 | 135.5 | 0.303 | 0.1479 | 0.245 | 3.74 | 0.830 |
| cbspal_and2d | tt | 125 MHz | 270.3 | 135.6 | 0.190 | 0.0768 | 0.153 | 4.61 | 0.537 |
| cbspal_and2d | ss | 1.25 MHz | 171.9 | 109.3 | 0.340 | 0.1674 | 0.280 | 3.65 | 0.368 |
| cbspal_and2d | ss | 12.5 MHz | 183.2 | 109.3 | 0.291 | 0.1322 | 0.236 | 3.91 | 1.550 |
| cbspal_and2d | ss | 125 MHz | 258.8 | 110.4 | 0.141 | 0.0558 | 0.114 | 5.56 | 0.761 |
| cbspal_xor2d | tt | 1.25 MHz | 224.9 | 140.9 | 0.159 | 0.0570 | 0.132 | 3.80 | 0.221 |
| cbspal_xor2d | tt | 12.5 MHz | 232.4 | 140.8 | 0.110 | 0.0396 | 0.089 | 3.94 | 0.838 |
| cbspal_xor2d | tt | 125 MHz | 279.4 | 140.7 | 0.062 | 0.0227 | 0.050 | 4.77 | 0.542 |
| cbspal_xor2d | ss | 1.25 MHz | 181.3 | 113.7 | 0.141 | 0.0514 | 0.116 | 3.86 | 0.371 |
| cbspal_xor2d | ss | 12.5 MHz | 191.5 | 113.6 | 0.092 | 0.0330 | 0.075 | 4.09 | 1.560 |
| cbspal_xor2d | ss | 125 MHz | 264.9 | 115.4 | 0.072 | 0.0269 | 0.059 | 5.69 | 0.751 |

| hv_xor2_x1 | corner | frequency | mean E | NED |
| --- | --- | --- | --- | --- |
| | tt | 1.25 MHz | 59.5 | 1.206 |
| | tt | 12.5 MHz | 58.9 | 1.237 |
| | tt | 125 MHz | 58.6 | 1.242 |
| | ss | 1.25 MHz | 47.1 | 1.212 |
| | ss | 12.5 MHz | 46.8 | 1.230 |
| | ss | 125 MHz | 46.5 | 1.237 |

<!-- end of energy table -->

![E - E_dis of each transition at tt and 12.5 MHz](energy_transitions.png)

## Findings

- DIS dominates the energy. At VDD it costs 52.9 fJ a cycle in cbspal_bufd and 135 to 141 fJ in the two-input cells, which have six M6 and a longer DIS track. That alone is 0.9 and 2.3 of the reference's mean, so no energy-ratio row can be met with DIS at VDD. The DIS study is not run yet.
- cbspal_bufd meets its NED-ratio rows with little margin (0.098 at 1.25 MHz and tt). Its NED of 0.065 to 0.12 is E - E_dis, and it comes from a difference between its rails. Y_N has 0.275 fF more wiring to VNW than Y, from its run over the NWell to the gate of XM1, so E_vnw is +1.17 fJ when the high rail moves from Y_N to Y and -1.15 fJ the other way. Y has 0.50 fF more to F, from its level-7 run beside F's wire, and 0.27 fF more in all, so Y costs about 0.7 fJ more clock energy when it rises. The capacitances are read from the extracted netlist, and setting Y-VNW equal to Y_N-VNW there takes E_vnw below 0.03 fJ.
- cbspal_and2d fails its NED-ratio rows (0.11 to 0.28) because of the return-to-zero drive. With static inputs E_clock is 57 to 61 fJ for every vector. With return-to-zero inputs it is 74 to 106 fJ, most for AB = 01. Nearly all of the extra is PC1 in T3, while the inputs fall with PC1 at VDD, and it has two causes.
  - The A_N and B straps cross the latch on Metal2 levels 8 and 10, 0.22 um either side of the PC1 track (1.22 and 1.79 fF), while A and B_N have almost none. A falling input on such a strap takes C VDD^2 from PC1, and AB = 01 is the only vector where both fall. Without those capacitors the probe gave 63.7, 73.5, 73.8 and 62.4 fJ for AB = 00, 01, 10 and 11. The energy goes to the input sources, so the power clock's current carries the data. cbspal_xor2d has the same coupling, but on B and B_N alike, so it is balanced.
  - In T3 the footer is off, and the falling gates of the conducting path push F and the low inner nodes to about -0.44 V. For AB = 01 and 10 an inner node under the high rail is tied to F through an on device, and the off device above it (XN3A or XN4A) leaks about 2.7 fC from the high rail, which PC1 refills. AB = 00 and 11 have no such path. The schematic alone shows it (E_clock 50.7, 59.3, 59.3 and 50.7 fJ), so moving the straps would not meet the row. symcheck's three rules do not see it, because it is the off-on pattern under the rising output. This contradicts the rule of the power clock that a closing path disturbs nothing from T3 on. The leak shrinks when the inputs fall only to 1.2 V in T3, as a real previous stage's rail does, and disappears when they fall in T4.
- cbspal_xor2d meets its NED-ratio rows at 12.5 and 125 MHz and misses at 1.25 MHz (0.13 tt, 0.12 ss). The loop has not run on it.
- No cell meets the 0.5 ns delay at both corners. cbspal_bufd is at 0.372 ns at tt and 0.509 ns at ss, and the two-input cells at 0.54 and 0.76 ns. Their latch is still the first 2.0 um, and the loop is to widen it.
- At 125 MHz and ss the low rail of the two-input cells with static inputs is at 0.82 to 0.83 V in mid T3, a quarter of VDD. It is below half of VDD, so it counts as a 0, but signoff's logic check asks for 10 % of the rail.
- ngspice's noise is small beside these figures. The four repeats of each cbspal_bufd transition differ by at most 0.065 fJ, under 1e-3 of E.

The causes above come from probe decks that were run once on 2026-12-19 and are not committed. They ran the extracted netlists of commit ff721b0 at tt and 12.5 MHz only, with ideal input shapes, split E_clock by source and quarter, and changed capacitors in the netlist rather than the layout.

## Checks of the energy integral and the delay

tests/test_energy.py runs three decks of ideal elements (tests/cases/energy) through ngspice with the same sense-source integral and delay measure as the benches, and compares them with a hand calculation within 5 %.

| case | hand | ngspice |
| --- | --- | --- |
| 10 kOhm and 10 fF on a power-clock period, two 20 ns ramps to 3.3 V, 2 (RC/T) C V^2 | 1.089 fJ | 1.081 fJ |
| the same charged by a 1 ps step to 3.3 V, drawn, C V^2 | 108.9 fJ | 108.7 fJ |
| dissipated in the resistor, C V^2 / 2 | 54.45 fJ | 54.27 fJ |
| V times the charge drawn, as E_dis is counted | 108.9 fJ | 108.9 fJ |
| the same RC behind a 2 ns ramp beside a rail held at 0, PC1 to the higher rail at 50 %, RC | 0.100 ns | 0.100 ns |

The NED, NSD, ratio and worst-drive code is tested on synthetic bench output with hand-calculated results, with each worst picked in both orders.

## Faults

The faults check of the same signoff run gave:

| fault | row | clean, tt / ss | with the fault, tt / ss | verdict |
| --- | --- | --- | --- | --- |
| no_m6_bufd | bufd_ned_ratio_12m5 | 0.086 / 0.080 | 0.744 / 0.740 | caught |
| no_m6_xor2d | xor2d_ned_ratio_12m5 | 0.089 / 0.075 | 0.193 / 0.182 | caught |
| ecrl_and2d_ned | and2d_ned_ratio_12m5 | 0.245 / 0.236, fails already | not run | listed |

The M6 on Y of cbspal_xor2d was expected to be backed up by an inner node's M6, but its loss still doubles NED at tt. ecrl_and2d_ned stays listed until cbspal_and2d meets its row.
