# Energy, balance and delay of the CBSPAL cells

## Benches

Each CBSPAL cell has one deck, benches/energy_CELL.sp, that signoff runs once per corner as a [[bench]]. In one ngspice session the deck runs a transient at 1.25, 12.5 and 125 MHz (T = 800, 80 and 8 ns) with a maximum step of T/4000. Every transient holds three circuits on the same power clock:

| instance | inputs | energy counted |
| --- | --- | --- |
| x_r, the cell | return to zero, as from a previous stage: a 1 rail rises in T1, is high in T2 and falls in T3 (the shape of that stage's clock, pc0) | PC1, PC3, DIS and VNW |
| x_s, the cell | static, as from hv_inv_x1: both rails change in the first 0.2 ns of T1 and are held | PC1, PC3, DIS and VNW |
| x_x, hv_xor2_x1 | steps in the first 0.2 ns of each period | VNW |

Each instance has its own 0 V sense source in every supply, so its energy is read apart from the others, and 10 fF loads each output rail. The input sources are behavioural and are left out of every figure. Cycle k applies bit k of an integer pattern, so a deck holds its whole sequence in two parameters. Cycle 0 is the warm-up, and cycles 1 to 16 run every ordered pair of vectors: the de Bruijn sequence of AB for the two-input cells and the reference, and 0 0 1 1 four times over for cbspal_bufd, whose four transitions each run four times and are averaged.

Per cycle the deck measures E_clock (v times i of PC1 and PC3), the charge that DIS delivers while it rises (the first T/16), E_vnw, both rails in mid T3, the delay from PC1 to the rising rail, both at 50 % of VDD, and the largest forward bias of a rail over its latch island, the higher rail less PC1. It prints one line per cycle. The post step, `python -m besize.energy`, forms E = E_clock + VDD x Q_DIS + E_vnw and the figures of the specification:

- NED and NSD on E and on E - E_dis, the larger of the two, and the worse of the two drives.
- The mean E and E_dis of the drive with the larger mean.
- NED ratio and energy ratio against hv_xor2_x1 in the same transient.
- The delay, the largest over the transitions of both drives.
- The forward bias fwd_v_F, the largest over both drives and the cycles after the warm-up, or 0 V where no rail rises above PC1.

A cycle whose high rail is not above half of VDD, or whose low rail is not below it, is a wrong output. The post step then prints nothing else at that frequency, so its rows fail as not measured. It also prints the lowest high level and the highest low level in mid T3 (high_v_F, low_v_F), which the Liberty issue needs for `levels`. A garbled line, a missing cycle or transition, an ngspice error or a failed measure fails the whole run.

`besize cell CELL --corner tt --pc 12.5MHz --load 10f` builds the cell, runs the kit's run_drc.py on it between two taps, extracts it with `signoff extract` and runs the same deck at the one frequency and load, in build/run/cell/CELL/CORNER. It prints each transition and writes build/cell/CELL/report.json.

## Static reference

hv_xor2_x1 is a schematic only (cells/hv_xor2_x1/hv_xor2_x1.spice), not drawn. It is a NOR2 into an AOI21, with no input inverters, ten hv devices, the NOR2 at 1.0 um pMOS and 0.5 um nMOS and the AOI21 at 1.2 um and 0.6 um, as hv_inv_x1. Its mean E is 58.6 to 59.5 fJ at tt and 46.5 to 47.1 fJ at ss. Its NED is 1.20 to 1.24, above 1, because AB = 11 after 00 returns 38 to 45 fJ to VNW: the rising inputs charge the gates of the five pMOS, whose channel charge leaves through VNW. The reference's E excludes its input sources, as the definitions say.

## Results

<!-- energy table: written by benches/energy_report.py, do not edit by hand -->

Made from the signoff run of .ci/run in a clean clone of commit 3230886 (2026-12-20, 8 cores, 1437 s in all). E is the mean over the transitions of the worse drive, in fJ.

| cell | corner | frequency | mean E | E_dis | E - E_dis | NED | NSD | NED ratio | energy ratio | delay ns | forward bias V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cbspal_bufd | tt | 1.25 MHz | 70.7 | 60.4 | 10.2 | 0.017 | 0.0072 | 0.014 | 1.20 | 0.056 | 0.346 |
| cbspal_bufd | tt | 12.5 MHz | 74.5 | 60.4 | 14.1 | 0.009 | 0.0042 | 0.008 | 1.26 | 0.056 | 0.427 |
| cbspal_bufd | tt | 125 MHz | 89.9 | 60.2 | 29.7 | 0.003 | 0.0013 | 0.002 | 1.53 | 0.105 | 0.559 |
| cbspal_bufd | ss | 1.25 MHz | 57.3 | 49.0 | 8.3 | 0.018 | 0.0090 | 0.015 | 1.22 | 0.086 | 0.289 |
| cbspal_bufd | ss | 12.5 MHz | 61.4 | 48.9 | 12.5 | 0.007 | 0.0031 | 0.005 | 1.31 | 0.087 | 0.380 |
| cbspal_bufd | ss | 125 MHz | 79.2 | 48.6 | 30.6 | 0.002 | 0.0009 | 0.002 | 1.70 | 0.209 | 0.537 |
| cbspal_and2d | tt | 1.25 MHz | 192.0 | 161.2 | 30.8 | 0.094 | 0.0376 | 0.077 | 3.25 | 0.090 | 0.361 |
| cbspal_and2d | tt | 12.5 MHz | 199.3 | 160.8 | 38.5 | 0.077 | 0.0319 | 0.063 | 3.38 | 0.092 | 0.448 |
| cbspal_and2d | tt | 125 MHz | 238.8 | 159.9 | 78.9 | 0.067 | 0.0277 | 0.054 | 4.08 | 0.252 | 0.628 |
| cbspal_and2d | ss | 1.25 MHz | 155.6 | 130.5 | 25.1 | 0.099 | 0.0376 | 0.080 | 3.33 | 0.139 | 0.302 |
| cbspal_and2d | ss | 12.5 MHz | 163.8 | 130.0 | 33.8 | 0.076 | 0.0308 | 0.061 | 3.50 | 0.142 | 0.406 |
| cbspal_and2d | ss | 125 MHz | 213.4 | 128.8 | 84.6 | 0.072 | 0.0309 | 0.058 | 4.58 | 0.432 | 0.609 |
| cbspal_xor2d | tt | 1.25 MHz | 194.6 | 148.4 | 46.1 | 0.098 | 0.0389 | 0.081 | 3.37 | 0.083 | 0.356 |
| cbspal_xor2d | tt | 12.5 MHz | 195.5 | 148.2 | 47.3 | 0.084 | 0.0342 | 0.068 | 3.32 | 0.084 | 0.439 |
| cbspal_xor2d | tt | 125 MHz | 222.3 | 147.6 | 74.7 | 0.076 | 0.0339 | 0.061 | 3.79 | 0.222 | 0.612 |
| cbspal_xor2d | ss | 1.25 MHz | 153.8 | 120.0 | 33.9 | 0.104 | 0.0424 | 0.086 | 3.32 | 0.127 | 0.295 |
| cbspal_xor2d | ss | 12.5 MHz | 157.4 | 119.7 | 37.6 | 0.083 | 0.0351 | 0.067 | 3.36 | 0.130 | 0.397 |
| cbspal_xor2d | ss | 125 MHz | 192.7 | 118.8 | 74.0 | 0.080 | 0.0362 | 0.065 | 4.14 | 0.388 | 0.596 |

| hv_xor2_x1 | corner | frequency | mean E | NED |
| --- | --- | --- | --- | --- |
| | tt | 1.25 MHz | 59.1 | 1.202 |
| | tt | 12.5 MHz | 58.9 | 1.237 |
| | tt | 125 MHz | 58.6 | 1.242 |
| | ss | 1.25 MHz | 47.0 | 1.212 |
| | ss | 12.5 MHz | 46.8 | 1.230 |
| | ss | 125 MHz | 46.5 | 1.237 |

<!-- end of energy table -->

![E - E_dis of each transition at tt and 12.5 MHz](energy_transitions.png)

## Latch well

The latch of every CBSPAL cell now sits in an NWell island tied to PC1, folded into two fingers of 1.0 um per device, on a 17-pitch row ("Row template"). With the well on VNW the conducting pMOS saw up to 3.3 V of source-bulk bias, so the high rail stopped following PC1 near 0.9 V in T4 and DIS dumped that charge every cycle. Every other size is as before.

| cell | corner | frequency | E - E_dis fJ, before / after | NED ratio | delay ns | forward bias V |
| --- | --- | --- | --- | --- | --- | --- |
| cbspal_bufd | tt | 1.25 MHz | 22.0 / 8.8 | 0.098 / 0.026 | 0.145 / 0.056 | 1.13 / 0.34 |
| cbspal_bufd | tt | 12.5 MHz | 28.9 / 12.5 | 0.086 / 0.026 | 0.403 / 0.056 | 1.20 / 0.42 |
| cbspal_bufd | tt | 125 MHz | 55.1 / 27.9 | 0.062 / 0.027 | 0.372 / 0.104 | 1.33 / 0.56 |
| cbspal_bufd | ss | 1.25 MHz | 19.9 / 7.1 | 0.088 / 0.031 | 0.243 / 0.086 | 1.04 / 0.28 |
| cbspal_bufd | ss | 12.5 MHz | 27.5 / 11.2 | 0.080 / 0.026 | 0.995 / 0.087 | 1.13 / 0.38 |
| cbspal_bufd | ss | 125 MHz | 57.9 / 29.1 | 0.052 / 0.028 | 0.509 / 0.209 | 1.28 / 0.54 |
| cbspal_and2d | tt | 1.25 MHz | 75.8 / 36.2 | 0.277 / 0.382 | 0.219 / 0.080 | 1.18 / 0.36 |
| cbspal_and2d | tt | 12.5 MHz | 85.0 / 39.4 | 0.245 / 0.235 | 0.830 / 0.081 | 1.26 / 0.44 |
| cbspal_and2d | tt | 125 MHz | 134.7 / 67.7 | 0.153 / 0.119 | 0.537 / 0.214 | 1.42 / 0.61 |
| cbspal_and2d | ss | 1.25 MHz | 62.6 / 27.3 | 0.280 / 0.364 | 0.368 / 0.123 | 1.09 / 0.30 |
| cbspal_and2d | ss | 12.5 MHz | 73.9 / 32.4 | 0.236 / 0.207 | 1.550 / 0.125 | 1.19 / 0.40 |
| cbspal_and2d | ss | 125 MHz | 148.4 / 68.2 | 0.114 / 0.106 | 0.761 / 0.379 | 1.49 / 0.59 |
| cbspal_xor2d | tt | 1.25 MHz | 84.0 / 43.8 | 0.132 / 0.465 | 0.221 / 0.082 | 1.18 / 0.36 |
| cbspal_xor2d | tt | 12.5 MHz | 91.6 / 44.9 | 0.089 / 0.278 | 0.838 / 0.083 | 1.25 / 0.44 |
| cbspal_xor2d | tt | 125 MHz | 138.6 / 71.3 | 0.050 / 0.124 | 0.542 / 0.222 | 1.42 / 0.61 |
| cbspal_xor2d | ss | 1.25 MHz | 67.7 / 32.0 | 0.116 / 0.442 | 0.371 / 0.127 | 1.09 / 0.34 |
| cbspal_xor2d | ss | 12.5 MHz | 78.0 / 35.7 | 0.075 / 0.237 | 1.560 / 0.129 | 1.18 / 0.42 |
| cbspal_xor2d | ss | 125 MHz | 149.5 / 70.5 | 0.059 / 0.134 | 0.751 / 0.390 | 1.50 / 0.60 |

"Before" is the committed cells of commit baf3235 (well on VNW, N = 15), drawn and extracted again and run through the present decks with `signoff sim` on 2026-12-20, so that the forward-bias column exists for them. Its other figures equal the table of commit ff721b0 to the digits shown. "After" is the table above. E - E_dis and the forward bias are the worse of the two drives, in fJ and V. With the well on VNW no junction sees the forward bias column, which there only records how far the rail stays above PC1 after recovery.

- E - E_dis of cbspal_bufd falls from 22.0 to 8.8 fJ at 1.25 MHz and from 28.9 to 12.5 fJ at 12.5 MHz (tt), as the review run of the bulk change predicted. The two-input cells fall from 75 to 84 fJ to 36 to 44 fJ at 1.25 MHz.
- Every delay row is met. At 125 MHz the delay is 0.10 to 0.22 ns at tt and 0.21 to 0.39 ns at ss, against 0.37 to 0.76 ns before.
- After recovery the high rail now runs down with PC1 until its drain junction into the island conducts, so the forward bias is the residue over PC1 at 0 V. With return-to-zero inputs it stays at 0.09 to 0.33 V. With static inputs the other rail is held at 0 V through T4, the conducting pMOS turns off sooner, and only the junction takes the rail down before DIS fires: 0.28 to 0.36 V at 1.25 MHz, 0.38 to 0.44 V at 12.5 MHz and 0.54 to 0.61 V at 125 MHz. The plan keeps it below 0.4 V, which these figures pass only at 1.25 MHz (``project:review:forward_bias``). The vertical PNP of rail, island and substrate is not in the kit's models.
- The low rail of the two-input cells at 125 MHz and ss is at 0.43 to 0.44 V in mid T3, against 0.82 V before.

## Rail pairs and the F clamp

The two rails of each pair are now drawn as mirror images, with their pins on adjacent columns at the centre of the cell ("Row template", section Rail pairs). `besize pairs` sums the extracted capacitance of each rail to the fixed nets. The table gives the differences, first rail less second, in fF. "Before" is the cells of commit f93ffa3, drawn and extracted again with `signoff extract` on 2026-12-20. "After" is the layout of this commit.

| cell | pair | VSS | VNW | PC1 | PC3 | DIS |
| --- | --- | --- | --- | --- | --- | --- |
| cbspal_bufd | A, A_N | 0.0000 / -0.0014 | 0.0000 / 0.0000 | 0.0000 / -0.0041 | 0.0000 / -0.0004 | 0.0000 / 0.0000 |
| cbspal_bufd | Y, Y_N | -0.1115 / -0.0141 | -0.0290 / -0.0043 | 0.1534 / 0.0086 | 0.0001 / 0.0007 | 0.0000 / 0.0000 |
| cbspal_and2d | A, A_N | 0.1607 / 0.0531 | 0.0627 / 0.0006 | -0.0343 / 0.0053 | 0.0030 / 0.0006 | 0.0133 / 0.0000 |
| cbspal_and2d | B, B_N | 0.4799 / 0.0528 | 0.1540 / 0.0143 | 0.0085 / -0.0021 | 0.0035 / 0.0000 | 0.0134 / 0.0000 |
| cbspal_and2d | Y, Y_N | -0.0601 / -0.0044 | -0.0021 / -0.0075 | 0.2426 / 0.0085 | 0.0001 / 0.0007 | 0.0000 / 0.0000 |
| cbspal_xor2d | A, A_N | 0.6531 / 0.0292 | 0.2730 / -0.0002 | -0.0243 / 0.0074 | 0.0063 / 0.0006 | 0.0267 / 0.0000 |
| cbspal_xor2d | B, B_N | -0.0419 / 0.0366 | -0.0153 / 0.0115 | 0.0394 / 0.0000 | 0.0000 / 0.0000 | 0.0000 / 0.0000 |
| cbspal_xor2d | Y, Y_N | -0.0506 / -0.0042 | -0.0021 / -0.0075 | 0.2426 / 0.0086 | 0.0001 / 0.0007 | 0.0000 / 0.0000 |

Summed over a cell's pairs, the differences to VNW, PC1 and PC3 fell from 0.182 to 0.018 fF (cbspal_bufd), from 0.511 to 0.039 fF (cbspal_and2d) and from 0.603 to 0.036 fF (cbspal_xor2d). cbspal_bufd meets the 0.02 fF of the template; the two-input cells do not and are listed. The crossing of Y and Y_N takes 0.017 fF of it in every cell.

The pairs alone were not enough for cbspal_and2d. A first signoff run on the working tree with the matched pairs and nothing else gave these NED ratios, against the landing of the latch well (commit 0da7852) and this run:

| cell | corner | 1.25 MHz | 12.5 MHz | 125 MHz |
| --- | --- | --- | --- | --- |
| cbspal_bufd | tt | 0.026 / 0.077 / 0.014 | 0.026 / 0.060 / 0.008 | 0.027 / 0.034 / 0.002 |
| cbspal_bufd | ss | 0.031 / 0.077 / 0.015 | 0.026 / 0.057 / 0.005 | 0.028 / 0.029 / 0.002 |
| cbspal_and2d | tt | 0.382 / 0.228 / 0.077 | 0.235 / 0.159 / 0.063 | 0.119 / 0.083 / 0.054 |
| cbspal_and2d | ss | 0.364 / 0.187 / 0.080 | 0.207 / 0.128 / 0.061 | 0.106 / 0.064 / 0.058 |
| cbspal_xor2d | tt | 0.465 / 0.081 / 0.081 | 0.278 / 0.068 / 0.068 | 0.124 / 0.068 / 0.061 |
| cbspal_xor2d | ss | 0.442 / 0.086 / 0.086 | 0.237 / 0.067 / 0.067 | 0.134 / 0.066 / 0.065 |

Three changes came after the first run:

- cbspal_bufd's input pair moved from level 12 to level 14. On level 12 its Metal1 ran beside the Metal1 of the outputs' crossing, and A had 0.317 fF to Y against 0.197 fF from A_N to Y_N. An input falling in T3 beside the high output takes that coupling times VDD^2 from PC1, so the difference showed in NED.
- cbspal_and2d holds F at VSS while either output is high, with an nMOS from F to VSS gated by each output (XM4Y, XM4YN, 0.5 um each, beside the output's M6). In T3 the footer is off and the falling inputs of the conducting path pushed F to -0.42 V, so the off device over an inner node tied to F leaked from the high rail for AB = 01 and 10 only. The cell grew from 36 to 40 sites. cbspal_xor2d has the same dip of F, but in every vector exactly one path under the high rail leaks, so it keeps no clamp. The same clamps added to its extracted netlist (the pairs-only layout, run with `signoff sim`) raised its NED ratio at 1.25 MHz and ss from 0.086 to 0.098.
- The outputs of the two-input cells rise at both ends of each network at mirror positions, so that the gates at the two ends of a chain see the same output beside them. With the inner rise in the gap beside the M6, A of cbspal_and2d had 0.54 fF to Y_N against 0.31 fF for A_N.

The F clamps alone (second run on the working tree) brought cbspal_and2d to 0.142 and 0.145 at 1.25 MHz and 0.118 and 0.113 at 12.5 MHz (tt and ss); the rises at both ends did the rest. benches/study/footer_t3.py runs the extracted cell with return-to-zero inputs and prints the lowest F and inner node in T3 and the power-clock energy of each vector (12.5 MHz, 2026-12-20):

| cell | corner | lowest F, V | lowest inner node, V | E_clock by AB = 00, 01, 10, 11, fJ |
| --- | --- | --- | --- | --- |
| cbspal_and2d, matched pairs only | tt | -0.418 to -0.436 | -0.426 to -0.440 | 38.3, 44.9, 47.7, 39.3 |
| cbspal_and2d, matched pairs only | ss | -0.356 to -0.377 | not measured | 32.4, 35.4, 38.4, 33.6 |
| cbspal_and2d, this commit | tt | -0.004 | -0.123 to -0.155 | 37.4, 37.8, 40.6, 38.1 |
| cbspal_and2d, this commit | ss | -0.005 | -0.112 to -0.137 | 32.9, 33.2, 35.5, 33.5 |
| cbspal_xor2d, this commit | tt | -0.420 to -0.422 | -0.428 to -0.429 | 48.4, 47.0, 48.1, 45.6 |
| cbspal_xor2d, this commit | ss | -0.360 to -0.363 | -0.371 to -0.373 | 38.6, 37.2, 38.5, 36.2 |

With the clamps the inner nodes still fall to about -0.15 V, because the lower device of a path turns off while its gate is still falling, and AB = 10 still costs 2.5 to 3 fJ more than the others. `besize pairs` also prints each input's coupling to Y and Y_N, which has no limit in the template but enters E through the falling inputs. In cbspal_and2d the sums over the inputs that are high with the high output are now 0.595, 0.601, 0.546 and 0.570 fF for AB = 00, 01, 10 and 11, against 0.319, 0.325, 0.545 and 0.507 fF before the rises moved.

## Findings

- Every NED-ratio row is met at tt and ss: 0.002 to 0.015 for cbspal_bufd, 0.054 to 0.080 for cbspal_and2d and 0.061 to 0.086 for cbspal_xor2d. Before the matched pairs the two-input cells stood at 0.106 to 0.465. Section Rail pairs and the F clamp gives the steps.
- Every delay row is met. The slowest is cbspal_and2d at 125 MHz and ss, 0.432 ns, up from 0.379 ns with the F clamps on its outputs.
- DIS dominates the energy even more. At VDD it costs 60.4 fJ a cycle in cbspal_bufd, 148.4 fJ in cbspal_xor2d and 161.2 fJ in cbspal_and2d, against 8.3 to 84.6 fJ for the rest. No energy-ratio row can be met with DIS at VDD. Of the DIS wiring, 2.37 fF (cbspal_bufd), 4.20 fF (cbspal_and2d) and 3.82 fF (cbspal_xor2d) is coupling to PC3 on the level beside it, from the extracted netlists of this run. The DIS study is not run yet.
- ngspice's noise is small beside these figures. The four repeats of each cbspal_bufd transition differ by at most 0.04 fJ.

## Checks of the energy integral and the delay

tests/test_energy.py runs four decks of ideal elements (tests/cases/energy) through ngspice with the same sense-source integral, delay and forward-bias measures as the benches, and compares them with a hand calculation, within 5 % and, for the forward bias, within 1 mV.

| case | hand | ngspice |
| --- | --- | --- |
| 10 kOhm and 10 fF on a power-clock period, two 20 ns ramps to 3.3 V, 2 (RC/T) C V^2 | 1.089 fJ | 1.081 fJ |
| the same charged by a 1 ps step to 3.3 V, drawn, C V^2 | 108.9 fJ | 108.7 fJ |
| dissipated in the resistor, C V^2 / 2 | 54.45 fJ | 54.27 fJ |
| V times the charge drawn, as E_dis is counted | 108.9 fJ | 108.9 fJ |
| the same RC behind a 2 ns ramp beside a rail held at 0, PC1 to the higher rail at 50 %, RC | 0.100 ns | 0.100 ns |
| a rail that stops at 0.25 V as PC1 falls to 0, on Y and then on Y_N, with the other rail at 0.1 V | 0.25 V | 0.250 V |
| both rails 0.1 V below PC1 throughout, taken as 0 V | -0.10 V | -0.100 V |

The NED, NSD, ratio and worst-drive code is tested on synthetic bench output with hand-calculated results, with each worst picked in both orders.

## Faults

The faults check of the same signoff run gave:

| fault | row or command | clean, tt / ss | with the fault, tt / ss | verdict |
| --- | --- | --- | --- | --- |
| no_m6_bufd | bufd_ned_ratio_12m5 | 0.008 / 0.005 | 0.551 / 0.520 | caught |
| no_m6_xor2d | xor2d_ned_ratio_12m5 | 0.068 / 0.067 | 0.084 / 0.083 | missed, listed |
| ecrl_and2d_ned | and2d_ned_ratio_12m5 | 0.063 / 0.061 | 0.421 / 0.398 | caught |
| ecrl_and2d_sym | besize symcheck cbspal_and2d | passes | exits 1 on rule 1 | caught |

Without the M6 on Y, the residue on Y of cbspal_xor2d drains through an on device into an inner node's M6 while the inputs rise in T1, as the plan expects, and NED moves by less than the row allows. The case stays in and is listed (``cbspal:faults:no_m6_xor2d``). symcheck's rule 4 refuses both M6 faults on the schematic.
