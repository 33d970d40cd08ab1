# Energy, balance and delay of the CBSPAL cells

## Benches

Each CBSPAL cell has one deck, benches/energy_CELL.sp, that signoff runs once per corner as a [[bench]]. In one ngspice session the deck runs a transient at 1.25, 12.5 and 125 MHz (T = 800, 80 and 8 ns) with a maximum step of T/4000. Every transient holds three circuits on the same power clock:

| instance | inputs | energy counted |
| --- | --- | --- |
| x_r, the cell | return to zero, from a cbspal_bufd of the previous stage for each input pair, with 5 fF of wire on each rail: a 1 rail rises in T1, is high in T2 and falls in T3 | PC1, PC3, DIS and VNW |
| x_s, the cell | static, as from hv_inv_x1: both rails change in the first 0.2 ns of T1 and are held | PC1, PC3, DIS and VNW |
| x_x, hv_xor2_x1 | steps in the first 0.2 ns of each period | VNW |

Each instance has its own 0 V sense source in every supply, so its energy is read apart from the others, and 10 fF loads each output rail. The previous stage runs on pc0, pc2 and dis0, the PC1, PC3 and DIS of the stage a quarter period ahead, and takes its own inputs, static and behavioural, at the start of its T1. It and every input source are left out of every figure. Where the cell is cbspal_bufd, the previous stage is the same netlist. Cycle k applies bit k of an integer pattern, so a deck holds its whole sequence in two parameters. Cycle 0 is the warm-up, and cycles 1 to 16 run every ordered pair of vectors: the de Bruijn sequence of AB for the two-input cells and the reference, and 0 0 1 1 four times over for cbspal_bufd, whose four transitions each run four times and are averaged.

DIS pulses to the library's swing of 1.2 V (`.param dis_swing`, section DIS), or to VDD where that is lower. Per cycle the deck measures E_clock (v times i of PC1 and PC3), the charge that DIS delivers while it rises (the first T/16), E_vnw, both rails in mid T3, the delay from PC1 to the rising rail, both at 50 % of VDD, the largest forward bias of a rail over its latch island (the higher rail less PC1), the largest forward bias of an n+ node over the substrate (the lowest of both rails, F and every inner node, negated), and the higher rail at the end of T1, which DIS should have cleared. It prints one line per cycle, and its first line gives VDD and the DIS pulse height. The post step, `python -m besize.energy`, forms E = E_clock + VDD x Q_DIS + E_vnw, with VDD and never the DIS swing in E_dis and the figures of the specification:

- NED and NSD on E and on E - E_dis, the larger of the two, and the worse of the two drives.
- The mean E and E_dis of the drive with the larger mean.
- NED ratio and energy ratio against hv_xor2_x1 in the same transient.
- The delay, the largest over the transitions of both drives.
- The forward bias fwd_v_F, the largest over both drives and the cycles after the warm-up, or 0 V where no rail rises above PC1.
- The forward bias of an n+ node over VSS, nfwd_v_F, taken the same way, or 0 V where no node goes below VSS. The rails, F and the inner nodes are n+ diffusions in the substrate, so a node that a falling input pulls below 0 V in T3 forward-biases its junction. The plan keeps both figures below 0.4 V.
- The rail left at the end of T1, t1_v_F, the largest over both drives and the cycles after the warm-up, and the DIS pulse height dis_v_F.

A cycle whose high rail is not above half of VDD, or whose low rail is not below it, is a wrong output. The post step then prints nothing else at that frequency, so its rows fail as not measured. It also prints the lowest high level and the highest low level in mid T3 (high_v_F, low_v_F), which the Liberty issue needs for `levels`. A garbled line, a missing cycle or transition, an ngspice error or a failed measure fails the whole run.

`besize cell CELL --corner tt --pc 12.5MHz --load 10f` builds the cell, runs the kit's run_drc.py on it between two taps, extracts it with `signoff extract` and runs the same deck at the one frequency and load, in build/run/cell/CELL/CORNER. It prints each transition and writes build/cell/CELL/report.json.

## Static reference

hv_xor2_x1 is a schematic only (cells/hv_xor2_x1/hv_xor2_x1.spice), not drawn. It is a NOR2 into an AOI21, with no input inverters, ten hv devices, the NOR2 at 1.0 um pMOS and 0.5 um nMOS and the AOI21 at 1.2 um and 0.6 um, as hv_inv_x1. Its mean E is 58.6 to 59.5 fJ at tt and 46.5 to 47.1 fJ at ss. Its NED is 1.20 to 1.24, above 1, because AB = 11 after 00 returns 38 to 45 fJ to VNW: the rising inputs charge the gates of the five pMOS, whose channel charge leaves through VNW. The reference's E excludes its input sources, as the definitions say.

## Results

<!-- energy table: written by benches/energy_report.py, do not edit by hand -->

Made from the signoff run of 2026-12-21 on the working tree of this commit (8 cores). E is the mean over the transitions of the worse drive, in fJ.

| cell | corner | frequency | mean E | E_dis | E - E_dis | NED | NSD | NED ratio | energy ratio | delay ns | rail over island V | n+ below VSS V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cbspal_bufd | tt | 1.25 MHz | 20.7 | 11.5 | 9.3 | 0.016 | 0.0070 | 0.013 | 0.35 | 0.059 | 0.346 | 0.406 |
| cbspal_bufd | tt | 12.5 MHz | 24.7 | 11.5 | 13.2 | 0.013 | 0.0047 | 0.011 | 0.42 | 0.060 | 0.424 | 0.481 |
| cbspal_bufd | tt | 125 MHz | 41.4 | 11.5 | 29.9 | 0.029 | 0.0147 | 0.024 | 0.71 | 0.113 | 0.566 | 0.610 |
| cbspal_bufd | ss | 1.25 MHz | 18.0 | 10.4 | 7.6 | 0.019 | 0.0086 | 0.015 | 0.38 | 0.091 | 0.285 | 0.352 |
| cbspal_bufd | ss | 12.5 MHz | 22.4 | 10.4 | 12.0 | 0.012 | 0.0044 | 0.010 | 0.48 | 0.093 | 0.379 | 0.452 |
| cbspal_bufd | ss | 125 MHz | 42.2 | 10.5 | 31.7 | 0.095 | 0.0496 | 0.077 | 0.91 | 0.220 | 0.545 | 0.611 |
| cbspal_and2d | tt | 1.25 MHz | 58.8 | 29.0 | 29.8 | 0.101 | 0.0367 | 0.082 | 0.99 | 0.082 | 0.359 | 0.406 |
| cbspal_and2d | tt | 12.5 MHz | 63.8 | 28.9 | 34.9 | 0.091 | 0.0315 | 0.074 | 1.08 | 0.083 | 0.437 | 0.480 |
| cbspal_and2d | tt | 125 MHz | 84.6 | 27.6 | 57.0 | 0.062 | 0.0187 | 0.050 | 1.44 | 0.198 | 0.608 | 0.606 |
| cbspal_and2d | ss | 1.25 MHz | 50.4 | 26.2 | 24.1 | 0.100 | 0.0369 | 0.082 | 1.08 | 0.126 | 0.296 | 0.349 |
| cbspal_and2d | ss | 12.5 MHz | 56.0 | 26.1 | 29.9 | 0.089 | 0.0303 | 0.072 | 1.20 | 0.128 | 0.394 | 0.448 |
| cbspal_and2d | ss | 125 MHz | 79.0 | 24.8 | 54.2 | 0.067 | 0.0202 | 0.054 | 1.70 | 0.338 | 0.591 | 0.600 |
| cbspal_xor2d | tt | 1.25 MHz | 58.6 | 28.8 | 29.8 | 0.075 | 0.0280 | 0.062 | 0.98 | 0.082 | 0.355 | 0.406 |
| cbspal_xor2d | tt | 12.5 MHz | 63.6 | 28.7 | 34.9 | 0.065 | 0.0223 | 0.053 | 1.08 | 0.083 | 0.437 | 0.480 |
| cbspal_xor2d | tt | 125 MHz | 84.7 | 27.4 | 57.3 | 0.036 | 0.0119 | 0.029 | 1.45 | 0.199 | 0.609 | 0.609 |
| cbspal_xor2d | ss | 1.25 MHz | 50.3 | 26.1 | 24.1 | 0.075 | 0.0286 | 0.062 | 1.07 | 0.126 | 0.293 | 0.349 |
| cbspal_xor2d | ss | 12.5 MHz | 55.8 | 25.9 | 29.9 | 0.062 | 0.0207 | 0.050 | 1.19 | 0.129 | 0.395 | 0.448 |
| cbspal_xor2d | ss | 125 MHz | 79.5 | 24.7 | 54.8 | 0.070 | 0.0214 | 0.057 | 1.71 | 0.341 | 0.592 | 0.604 |

| hv_xor2_x1 | corner | frequency | mean E | NED |
| --- | --- | --- | --- | --- |
| | tt | 1.25 MHz | 59.4 | 1.202 |
| | tt | 12.5 MHz | 59.0 | 1.237 |
| | tt | 125 MHz | 58.6 | 1.242 |
| | ss | 1.25 MHz | 47.1 | 1.211 |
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

"Before" is the committed cells of commit baf3235 (well on VNW, N = 15), drawn and extracted again and run through the present decks with `signoff sim` on 2026-12-20, so that the forward-bias column exists for them. Its other figures equal the table of commit ff721b0 to the digits shown. "After" is the table of .ci/run of commit 0da7852, the landing of the latch well. E - E_dis and the forward bias are the worse of the two drives, in fJ and V. With the well on VNW no junction sees the forward bias column, which there only records how far the rail stays above PC1 after recovery.

- E - E_dis of cbspal_bufd falls from 22.0 to 8.8 fJ at 1.25 MHz and from 28.9 to 12.5 fJ at 12.5 MHz (tt), as the review run of the bulk change predicted. The two-input cells fall from 75 to 84 fJ to 36 to 44 fJ at 1.25 MHz.
- Every delay row is met. At 125 MHz the delay is 0.10 to 0.22 ns at tt and 0.21 to 0.39 ns at ss, against 0.37 to 0.76 ns before.
- After recovery the high rail now runs down with PC1 until its drain junction into the island conducts, so the forward bias is the residue over PC1 at 0 V. With return-to-zero inputs it stays at 0.09 to 0.33 V. With static inputs the other rail is held at 0 V through T4, the conducting pMOS turns off sooner, and only the junction takes the rail down before DIS fires: 0.28 to 0.36 V at 1.25 MHz, 0.38 to 0.44 V at 12.5 MHz and 0.54 to 0.61 V at 125 MHz. The plan keeps it below 0.4 V, which these figures pass only at 1.25 MHz (``project:review:forward_bias``). The vertical PNP of rail, island and substrate is not in the kit's models.
- The low rail of the two-input cells at 125 MHz and ss is at 0.43 to 0.44 V in mid T3, against 0.82 V before.

### n+ nodes below VSS

The rails, F and the inner nodes are n+ diffusions over the substrate on VSS, so a node pulled below 0 V forward-biases its junction. The benches report the deepest of them as nfwd_v_F (the column n+ below VSS in Results). In the signoff run of that table it lies between 0.35 and 0.61 V, and above 0.4 V in every cell at 12.5 and 125 MHz at both corners and at 1.25 MHz at tt. The return-to-zero drive sets it. Its inputs are back at 0 from T3, so the low rail floats, and in T4 it is carried down with the falling PC1 and high rail. In cbspal_bufd at tt and 12.5 MHz it reaches -0.48 V 72 ns into the 80 ns cycle (the same deck with a minimum per node added). We read this as coupling through the gate of the conducting latch pMOS, whose gate the low rail is. The inner nodes tied to the low rail follow it to -0.44 V, while F, held by the F clamps, stays within 0.01 V of VSS in T3 (Rail pairs and the F clamp). With static inputs the low rail is held through its PDN and the footer, and the figure stays between 0.07 and 0.36 V. Each cell and corner above 0.4 V is listed in signoff/pending (``project:n_plus_bias``).

## Rail pairs and the F clamp

The two rails of each pair are now drawn as mirror images, with their pins on adjacent columns at the centre of the cell ("Row template", section Rail pairs). `besize pairs` sums the extracted capacitance of each rail to the fixed nets. The table gives the differences, first rail less second, in fF. "Before" is the cells of commit f93ffa3, drawn and extracted again with `signoff extract` on 2026-12-20. "After" is the layout of this commit.

| cell | pair | VSS | VNW | PC1 | PC3 | DIS |
| --- | --- | --- | --- | --- | --- | --- |
| cbspal_bufd | A, A_N | 0.0000 / -0.0014 | 0.0000 / 0.0000 | 0.0000 / -0.0041 | 0.0000 / -0.0004 | 0.0000 / 0.0000 |
| cbspal_bufd | Y, Y_N | -0.1115 / -0.0142 | -0.0290 / -0.0043 | 0.1534 / 0.0087 | 0.0001 / 0.0007 | 0.0000 / 0.0000 |
| cbspal_and2d | A, A_N | 0.1607 / 0.0531 | 0.0627 / 0.0006 | -0.0343 / 0.0053 | 0.0030 / 0.0006 | 0.0133 / 0.0000 |
| cbspal_and2d | B, B_N | 0.4799 / 0.0528 | 0.1540 / 0.0143 | 0.0085 / -0.0021 | 0.0035 / 0.0000 | 0.0134 / 0.0000 |
| cbspal_and2d | Y, Y_N | -0.0601 / -0.0044 | -0.0021 / -0.0075 | 0.2426 / 0.0085 | 0.0001 / 0.0007 | 0.0000 / 0.0000 |
| cbspal_xor2d | A, A_N | 0.6531 / 0.0317 | 0.2730 / -0.0002 | -0.0243 / 0.0074 | 0.0063 / 0.0006 | 0.0267 / 0.0000 |
| cbspal_xor2d | B, B_N | -0.0419 / 0.0347 | -0.0153 / 0.0114 | 0.0394 / 0.0000 | 0.0000 / 0.0000 | 0.0000 / 0.0000 |
| cbspal_xor2d | Y, Y_N | -0.0506 / -0.0044 | -0.0021 / -0.0075 | 0.2426 / 0.0086 | 0.0001 / 0.0007 | 0.0000 / 0.0000 |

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
- cbspal_and2d holds F at VSS while either output is high, with an nMOS from F to VSS gated by each output (XM4Y, XM4YN, beside the output's M6, 0.5 um each as first drawn and 0.30 um since the DIS study). In T3 the footer is off and the falling inputs of the conducting path pushed F to -0.42 V, so the off device over an inner node tied to F leaked from the high rail for AB = 01 and 10 only. The cell grew from 36 to 40 sites. The other two cells have the same clamps now (F clamps in every cell, below).
- The outputs of the two-input cells rise at both ends of each network at mirror positions, so that the gates at the two ends of a chain see the same output beside them. With the inner rise in the gap beside the M6, A of cbspal_and2d had 0.54 fF to Y_N against 0.31 fF for A_N.

The F clamps alone (second run on the working tree) brought cbspal_and2d to 0.142 and 0.145 at 1.25 MHz and 0.118 and 0.113 at 12.5 MHz (tt and ss); the rises at both ends did the rest. benches/study/footer_t3.py runs the extracted cell with return-to-zero inputs and prints the lowest F and inner node in T3 and the power-clock energy of each vector (12.5 MHz, 2026-12-20, and 2026-12-21 for cbspal_xor2d with its F clamps):

| cell | corner | lowest F, V | lowest inner node, V | E_clock by AB = 00, 01, 10, 11, fJ |
| --- | --- | --- | --- | --- |
| cbspal_and2d, matched pairs only | tt | -0.418 to -0.436 | -0.426 to -0.440 | 38.3, 44.9, 47.7, 39.3 |
| cbspal_and2d, matched pairs only | ss | -0.356 to -0.377 | not measured | 32.4, 35.4, 38.4, 33.6 |
| cbspal_and2d, commit 3230886 | tt | -0.004 | -0.123 to -0.155 | 37.4, 37.8, 40.6, 38.1 |
| cbspal_and2d, commit 3230886 | ss | -0.005 | -0.112 to -0.137 | 32.9, 33.2, 35.5, 33.5 |
| cbspal_xor2d, commit 3230886 | tt | -0.420 to -0.422 | -0.428 to -0.429 | 48.4, 47.0, 48.1, 45.6 |
| cbspal_xor2d, commit 3230886 | ss | -0.360 to -0.363 | -0.371 to -0.373 | 38.6, 37.2, 38.5, 36.2 |
| cbspal_and2d, this commit | tt | -0.006 | -0.142 to -0.166 | 35.7, 36.2, 33.3, 35.1 |
| cbspal_and2d, this commit | ss | -0.007 to -0.008 | -0.129 to -0.146 | 30.6, 31.0, 28.6, 30.1 |
| cbspal_xor2d, this commit | tt | -0.006 | -0.141 to -0.157 | 35.6, 35.0, 35.8, 33.8 |
| cbspal_xor2d, this commit | ss | -0.007 to -0.008 | -0.127 to -0.142 | 30.5, 30.1, 30.6, 29.1 |

With the clamps the inner nodes still fall to about -0.15 V, because the lower device of a path turns off while its gate is still falling. On the cells of commit 3230886 AB = 10 cost 2.5 to 3 fJ more than the others. In this commit (levels beside DIS cleared, M6 and clamps at 0.30 um, DIS at 1.2 V, the deck driving DIS at the library's swing) it costs 1.5 to 2.9 fJ less. `besize pairs` also prints each input's coupling to Y and Y_N, which has no limit in the template but enters E through the falling inputs. In cbspal_and2d the sums over the inputs that are high with the high output are now 0.595, 0.601, 0.546 and 0.570 fF for AB = 00, 01, 10 and 11, against 0.319, 0.325, 0.545 and 0.507 fF before the rises moved.

### F clamps in every cell

Every CBSPAL cell holds F at VSS while either output is high, with an nMOS from F to VSS gated by each output (XM4Y, XM4YN, 0.30 um, sharing a diffusion with the output's M6). Once PC3 has turned the footer off in T2, the low output is held at VSS through its conducting network and the clamp of the rising output. Without a clamp it floats, and the rising PC1 and high rail pull it up through the latch. A cbspal_bufd drawn without clamps, loaded by the inputs of a cbspal_and2d and 5 fF of wire, left its low output at 0.5 to 0.8 V through T2 and T3 at ss and 125 MHz, where the devices of the next stage that it gates partly conduct while that stage's rising rail charges. The energy benches therefore drive their return-to-zero inputs from a real cbspal_bufd (Benches). The clamps cost cbspal_xor2d four sites (36 to 40) and cbspal_bufd none. In cbspal_xor2d they also end the dip of F in T3. benches/study/footer_t3.py gives its power-clock energy at 12.5 MHz as 33.8 to 35.8 fJ at tt and 29.1 to 30.6 fJ at ss with the clamps, against 44.1 to 45.4 and 34.1 to 35.1 fJ without them (2026-12-20).

## Rail capacitance and NED

The router treats the two rails of a pair as separate nets, so their capacitance can differ, and the energy of a cycle follows the load of the rail that rises. The block's pair check therefore holds the relative difference of a pair's capacitance to half the NED row over the sensitivity S of E - E_dis to the rail load:

S = ((E2 - E1) / E1) / ((C2 - C1) / C1)

benches/study/rail_sensitivity.py measures S on the extracted cbspal_bufd and cbspal_xor2d. It runs each cell's energy bench at ss and 125 MHz, once with 10 fF on every rail and once with 10.5 fF on Y of both drives (Y_N stays at 10 fF), as four parallel runs of one ngspice thread each under build/run/rail_sensitivity. S is taken per drive on the mean over the transitions into Y = 1, because only those cycles charge the loaded rail. On the mean over all transitions it is about half as large, since Y rises in half of them. The largest S over cells and drives sets the limit. The NED row is the smaller of the two cells' NED-ratio rows at 125 MHz times the NED of hv_xor2_x1, the smallest of the four runs. The script writes the table below and block/pair_limit.toml, which the block's pair check reads, with the limit rounded down to four digits. `make study` runs it.

<!-- rail sensitivity: written by benches/study/rail_sensitivity.py, do not edit by hand -->

Run of 2026-12-20, working tree of commit 6c90e2c, at ss and 125 MHz. E - E_dis is in fJ, the mean over the transitions into Y = 1 and over all transitions, with 10 fF on every rail and with 10.5 fF on Y.

| cell | drive | Y rising, 10 fF | Y rising, 10.5 fF | S, Y rising | all, 10 fF | all, 10.5 fF | S, all |
| --- | --- | --- | --- | --- | --- | --- | --- |
| cbspal_bufd | return-to-zero | 28.88 | 30.35 | 1.019 | 28.87 | 29.55 | 0.468 |
| cbspal_bufd | static | 24.08 | 25.54 | 1.213 | 24.07 | 24.80 | 0.603 |
| cbspal_xor2d | return-to-zero | 56.26 | 57.91 | 0.587 | 55.94 | 56.70 | 0.273 |
| cbspal_xor2d | static | 47.11 | 49.25 | 0.907 | 46.88 | 47.92 | 0.444 |

The largest S is 1.213 (cbspal_bufd, static drive). With the NED row at 0.1 times the smallest NED of hv_xor2_x1 in the runs, 1.2371, the pair limit is 0.05098, a difference of 5.098 % of a pair's capacitance.

<!-- end of rail sensitivity -->

The extra 0.5 fF costs cbspal_bufd about the same energy with both drives, so S is largest where E - E_dis is smallest, in cbspal_bufd with static inputs. S was measured at 10 fF. By the hand estimate below a heavier rail has a larger S, because the part that grows with C^2 takes a larger share of its energy, so the limit should be measured again if the block's rails end up well above 10 fF.

### Hand estimate

The rising rail follows PC1 through the conducting latch pMOS, which we treat as a resistance R in series with the rail. A ramp of T_r = T/4 = 2 ns loses (RC / T_r) C V^2 in R on the way up and about as much on the way down. The delay of an RC behind a ramp is RC (section Checks of the energy integral and the delay), so the 125 MHz delay of the Results table gives RC, 0.203 ns for cbspal_bufd at ss. For the 10 fF load at 3.0 V the part of that loss that the load brings is 2 (RC / T_r) C V^2 = 18.3 fJ, with RC from the delay, which includes the cell's own capacitance on Y, and C the load alone. It grows with C^2 (S = 2 for it). The non-adiabatic part grows with C (S = 1). After the pMOS turns off at |Vtp| = 0.59 V (a DC sweep of the latch pMOS alone at ss and 125 C, taken where it carries 0.4 uA at 50 mV), the junction into the island carries the rail down over a drop of up to V_res, and DIS dumps the V_res left at the end of T4. That costs C V_res (|Vtp| - V_res / 2), with V_res from the cycle lines of the 10 fF run (0.27 V with return-to-zero inputs, 0.54 V with static inputs).

| cell | drive | E - E_dis, fJ | adiabatic, S = 2 | residue, S = 1 | S, hand | S, run |
| --- | --- | --- | --- | --- | --- | --- |
| cbspal_bufd | return-to-zero | 28.88 | 18.3 fJ (63 %) | 1.2 fJ (4 %) | 1.31 | 1.02 |
| cbspal_bufd | static | 24.08 | 18.3 fJ (76 %) | 1.7 fJ (7 %) | 1.59 | 1.21 |

The hand figures are 28 and 31 % above the run, well inside a factor of 2. Read the same way, the measured S puts about half of E - E_dis of a cycle that raises Y into the loss that grows with C^2. For cbspal_xor2d the same estimate gives 1.06 and 1.27 against 0.59 and 0.91, 1.8 and 1.4 times the run. Its delay in the Results table (0.324 ns) is that of the static drive. With the 0.28 ns of its return-to-zero drive in these runs the first estimate falls to 0.93. tests/test_rail_sensitivity.py holds the cbspal_bufd estimate with these numbers.

## DIS

DIS comes from an ordinary driver on the domain's only supply, so its charge is counted at VDD whatever its swing: E_dis = VDD x Q_DIS, with Q_DIS the charge that the DIS source delivers while it rises. With DIS at VDD it was the largest term of every cell's energy, 60.4 fJ a cycle in cbspal_bufd and 148 to 161 fJ in the two-input cells at tt, against 59 fJ for hv_xor2_x1. The library now drives DIS to 1.2 V, the lowest swing at which every cell keeps its rows, and its M6 are 0.30 um wide.

### The track

DIS stays on level 5, and both levels beside it hold no Metal2 ("Row template"). PC3 moved from level 6 to level 7, and the output straps of the two-input cells left level 4 for their pin rows. `besize pairs` prints the DIS load of each cell, from the netlists of `signoff extract` (2026-12-20, before at commit bb8061e, after at this commit with M6 as drawn):

| cell | on DIS, before | on DIS, after | to PC3, before / after | to Y and Y_N, before / after |
| --- | --- | --- | --- | --- |
| cbspal_bufd | 3.52 fF | 2.01 fF | 2.37 / 0.80 fF | 0.27 / 0.29 fF |
| cbspal_and2d | 8.73 fF | 4.31 fF | 4.20 / 1.34 fF | 2.77 / 0.50 fF |
| cbspal_xor2d | 7.58 fF | 3.99 fF | 3.82 / 1.26 fF | 1.94 / 0.36 fF |

What is left to PC3 is the track two levels away and the crossing of the footer's riser under DIS. With M6 at 0.30 um and the F clamps of every cell, the cells carry 1.97, 4.21 and 4.21 fF (`besize pairs` on the layout of this commit, 2026-12-21).

### Swing study

benches/study/dis_swing.py runs each cell's energy deck with DIS at 3.3, 2.5, 1.8, 1.5 and 1.2 V (at ss the 3.3 V point is VDD, 3.0 V), at tt and ss and at all three frequencies with both drives, in one run folder per variant, corner and swing, one ngspice thread each. The variants are the M6 as drawn (0.50 um), every M6 at 0.30 um, and for the two-input cells the four inner-node M6 deleted with the two output M6 at 0.30 um. Each variant other than the cells as drawn is its schematic edited, drawn and extracted with `signoff extract`. In cbspal_and2d the F clamps share their Activ with the output M6 and take their width. The study also splits Q_DIS into the M6 gates (a deck with only the variant's M6, driven by the same pulse) and the wiring (the extracted capacitance on DIS times the pulse height). `make study` runs it. The whole table, 240 rows, is in "DIS swing study" (doc/dis_study.md, written by the script). The study ran on 2026-12-20 (80 decks on 7 workers, about 54 minutes) on the layout of this commit while its M6 were still 0.50 um, so its 0.30 um variant is the cells as committed. Charges and E_dis are at 12.5 MHz, the rest over all three frequencies:

| variant | corner | swing V | Q_DIS fC | gates / wiring fC | E_dis fJ | NED ratio, largest | energy ratio 1.25 / 12.5 / 125 MHz | delay ns | rail left after T1, V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| bufd, M6 as drawn | tt | 3.3 | 13.32 | 7.92 / 6.64 | 43.9 | 0.014 | 0.92 / 0.98 / 1.26 | 0.106 | 0.000 |
| bufd, M6 as drawn | tt | 1.2 | 4.18 | 2.29 / 2.41 | 13.8 | 0.014 | 0.41 / 0.47 / 0.72 | 0.104 | 0.006 |
| bufd, M6 as drawn | ss | 3.3 | 11.78 | 6.86 / 6.04 | 35.3 | 0.015 | 0.93 / 1.02 / 1.41 | 0.210 | 0.000 |
| bufd, M6 as drawn | ss | 1.2 | 4.14 | 2.24 / 2.41 | 12.4 | 0.022 | 0.44 / 0.53 / 0.90 | 0.205 | 0.008 |
| bufd, M6 at 0.30 um | tt | 3.3 | 10.68 | 4.97 / 6.50 | 35.2 | 0.014 | 0.77 / 0.83 / 1.10 | 0.104 | 0.001 |
| bufd, M6 at 0.30 um | tt | 1.2 | 3.49 | 1.47 / 2.36 | 11.5 | 0.020 | 0.37 / 0.43 / 0.68 | 0.102 | 0.007 |
| bufd, M6 at 0.30 um | ss | 3.3 | 9.53 | 4.33 / 5.91 | 28.6 | 0.015 | 0.78 / 0.88 / 1.25 | 0.206 | 0.001 |
| bufd, M6 at 0.30 um | ss | 1.2 | 3.47 | 1.45 / 2.36 | 10.4 | 0.070 | 0.40 / 0.49 / 0.84 | 0.203 | 0.026 |
| and2d, M6 as drawn | tt | 3.3 | 34.63 | 23.76 / 14.22 | 114.3 | 0.075 | 2.47 / 2.57 / 3.10 | 0.212 | 0.002 |
| and2d, M6 as drawn | tt | 1.2 | 10.84 | 6.87 / 5.17 | 35.8 | 0.075 | 1.13 / 1.21 / 1.64 | 0.206 | 0.062 |
| and2d, M6 as drawn | ss | 3.3 | 30.50 | 20.59 / 12.92 | 91.5 | 0.076 | 2.50 / 2.64 / 3.44 | 0.364 | 0.001 |
| and2d, M6 as drawn | ss | 1.2 | 10.69 | 6.71 / 5.17 | 32.1 | 0.076 | 1.22 / 1.34 / 1.98 | 0.351 | 0.065 |
| and2d, M6 at 0.30 um | tt | 3.3 | 26.73 | 14.90 / 13.90 | 88.2 | 0.076 | 2.02 / 2.11 / 2.61 | 0.204 | 0.008 |
| and2d, M6 at 0.30 um | tt | 1.2 | 8.71 | 4.41 / 5.05 | 28.7 | 0.076 | 1.00 / 1.08 / 1.47 | 0.198 | 0.092 |
| and2d, M6 at 0.30 um | ss | 3.3 | 23.76 | 12.99 / 12.63 | 71.3 | 0.077 | 2.06 / 2.19 / 2.93 | 0.352 | 0.008 |
| and2d, M6 at 0.30 um | ss | 1.2 | 8.64 | 4.34 / 5.05 | 25.9 | 0.077 | 1.08 / 1.20 / 1.76 | 0.338 | 0.110 |
| and2d, no inner-node M6 | tt | 3.3 | 14.60 | 4.97 / 10.50 | 48.2 | 0.073 | 1.28 / 1.37 / 1.80 | 0.184 | 0.033 |
| and2d, no inner-node M6 | tt | 1.2 | 4.85 | 1.47 / 3.82 | 16.0 | 0.074 | 0.72 / 0.80 / 1.13 | 0.180 | 0.183 |
| and2d, no inner-node M6 | ss | 3.3 | 13.09 | 4.33 / 9.55 | 39.3 | 0.075 | 1.31 / 1.44 / 2.07 | 0.322 | 0.038 |
| and2d, no inner-node M6 | ss | 1.2 | 4.84 | 1.45 / 3.82 | 14.5 | 0.160 | 0.77 / 0.88 / 1.35 | 0.315 | 0.239 |
| xor2d, M6 as drawn | tt | 3.3 | 33.34 | 23.76 / 13.16 | 110.0 | 0.041 | 2.69 / 2.65 / 3.02 | 0.196 | 0.006 |
| xor2d, M6 as drawn | tt | 1.2 | 10.23 | 6.87 / 4.79 | 33.8 | 0.041 | 1.36 / 1.33 / 1.61 | 0.190 | 0.070 |
| xor2d, M6 as drawn | ss | 3.3 | 29.40 | 20.59 / 11.97 | 88.2 | 0.040 | 2.63 / 2.65 / 3.28 | 0.343 | 0.005 |
| xor2d, M6 as drawn | ss | 1.2 | 10.16 | 6.71 / 4.79 | 30.5 | 0.041 | 1.37 / 1.40 / 1.88 | 0.330 | 0.071 |
| xor2d, M6 at 0.30 um | tt | 3.3 | 25.46 | 14.90 / 12.83 | 84.0 | 0.042 | 2.25 / 2.21 / 2.55 | 0.192 | 0.011 |
| xor2d, M6 at 0.30 um | tt | 1.2 | 8.12 | 4.41 / 4.66 | 26.8 | 0.042 | 1.25 / 1.21 / 1.46 | 0.186 | 0.098 |
| xor2d, M6 at 0.30 um | ss | 3.3 | 22.66 | 12.99 / 11.66 | 68.0 | 0.042 | 2.20 / 2.22 / 2.80 | 0.335 | 0.013 |
| xor2d, M6 at 0.30 um | ss | 1.2 | 8.12 | 4.34 / 4.66 | 24.4 | 0.052 | 1.25 / 1.26 / 1.70 | 0.324 | 0.115 |
| xor2d, no inner-node M6 | tt | 3.3 | 13.55 | 4.97 / 9.44 | 44.7 | 0.048 | 1.55 / 1.50 / 1.76 | 0.170 | 0.039 |
| xor2d, no inner-node M6 | tt | 1.2 | 4.48 | 1.47 / 3.43 | 14.8 | 0.059 | 1.03 / 0.97 / 1.15 | 0.167 | 0.180 |
| xor2d, no inner-node M6 | ss | 3.3 | 12.14 | 4.33 / 8.58 | 36.4 | 0.049 | 1.49 / 1.49 / 1.96 | 0.303 | 0.044 |
| xor2d, no inner-node M6 | ss | 1.2 | 4.47 | 1.45 / 3.43 | 13.4 | 0.156 | 0.98 / 0.97 / 1.32 | 0.299 | 0.235 |

Every output was right in all 240 rows. The rail left at the end of T1 is the higher of Y and Y_N after DIS has fallen, the largest over the cycles after the warm-up.

- **Charge.** Q_DIS falls with the swing a little faster than linearly, because a lower swing barely inverts M6. For cbspal_bufd at tt it goes from 13.3 fC at 3.3 V with M6 as drawn to 3.5 fC at 1.2 V with 0.30 um, and E_dis from 44 to 11.5 fJ. The two-input cells go from 33 to 35 fC to 8.1 to 8.7 fC (27 to 29 fJ).
- **Split.** At 3.3 V the M6 gates take more than the wiring in the two-input cells (23.8 against 13 to 14 fC as drawn), and at 1.2 V with 0.30 um the two are alike (4.4 against 4.7 to 5.1 fC). Gates plus wiring overstate the measured charge by 6 to 14 % over the 16 checks at tt and 12.5 MHz, the most for the two-input cells at 1.2 V. We have not traced the difference. It is well inside what the check is for, which is to catch a split off by a factor of 2.
- **Balance and delay.** No NED-ratio row and no delay row moves by much with the swing, except at 125 MHz and ss with 0.30 um M6, where a 1.2 V pulse leaves up to 0.115 V on a rail after T1. There the NED ratio rises from 0.002 at 3.3 V to 0.070 in cbspal_bufd, from 0.040 to 0.054 in cbspal_and2d and from 0.036 to 0.052 in cbspal_xor2d. All stay under 0.1.
- **Energy ratio.** cbspal_bufd at 1.2 V with 0.30 um M6 comes to 0.37 and 0.43 at tt and 0.40 and 0.49 at ss at 1.25 and 12.5 MHz, under the 0.5 of the specification, and 0.68 and 0.84 at 125 MHz. The two-input cells stay at 1.00 to 1.76.

### Library swing and M6 width

The library's DIS swing is 1.2 V. It is the lowest of the five at which every cell keeps each NED-ratio row, each delay row and right outputs at tt and ss at all three frequencies, with M6 as drawn and with every M6 at 0.30 um alike. No row that the cells met at 3.3 V fails at 1.2 V. The benches (`.param dis_swing`), the characterisation, the Liberty files (the `input_voltage` group cbspal_dis on pin DIS), the Verilog models and signoff's `levels` take it from `DIS_SWING` in besize/template.py ("Liberty and Verilog views").

Every M6 is now 0.30 um, as are the F clamps of cbspal_and2d, which share their Activ. Every row the cells met with 0.50 um still holds at 1.2 V, and the widths are the loop's to vary.

### Inner-node M6

The four M6 on the inner nodes of each two-input cell stay. Without them (output M6 at 0.30 um) the cells need only 30 and 28 sites against 40 and 36, and E_dis at 1.2 V falls from 28.7 to 16.0 fJ (cbspal_and2d, tt), but at 1.2 V the NED ratio at 125 MHz and ss rises to 0.160 (cbspal_and2d) and 0.156 (cbspal_xor2d), and a rail keeps up to 0.24 V at the end of T1, against 0.11 to 0.12 V with them. The inner-node M6 would go only if NED held without them at both drives, and it does not at 125 MHz and ss. At 1.5 V the cells without them keep every row (0.051 and 0.045) with energy ratios of 0.80 to 1.51, below the 1.00 to 1.76 of the design as chosen. That trade of swing against area is left to the loop.

## Findings

- Every NED-ratio row is met at tt and ss, with the return-to-zero inputs from a real cbspal_bufd: 0.010 to 0.077 for cbspal_bufd, 0.050 to 0.082 for cbspal_and2d and 0.029 to 0.062 for cbspal_xor2d. With DIS at VDD, M6 at 0.50 um, the levels beside DIS occupied and behavioural return-to-zero inputs (commit 3230886) they were 0.002 to 0.015, 0.054 to 0.080 and 0.061 to 0.086. The highest is cbspal_bufd at 125 MHz and ss, where a 1.2 V pulse on 0.30 um M6 leaves up to 0.029 V on a rail after T1.
- Every delay row is met. The slowest is cbspal_xor2d at 125 MHz and ss, 0.341 ns.
- E_dis is 10.4 to 11.5 fJ a cycle in cbspal_bufd and 24.7 to 29.0 fJ in the two-input cells, against 48.6 to 161.2 fJ with DIS at VDD. cbspal_bufd meets its energy-ratio rows at 1.25 and 12.5 MHz at both corners (0.35 to 0.48) and misses at 125 MHz (0.71 and 0.91), where E - E_dis alone is 30 to 32 fJ. The two-input cells stand at 0.98 to 1.71, and E - E_dis alone is 0.51 to 1.18 of the reference's mean, so no DIS swing can bring them to 0.5.
- The forward bias of a rail over its island is unchanged by the swing, 0.29 to 0.61 V.
- ngspice's noise is small beside these figures. The four repeats of each cbspal_bufd transition differ by at most 0.03 fJ.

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

The NED, NSD, ratio and worst-drive code is tested on synthetic bench output with hand-calculated results, with each worst picked in both orders. One such output pulses DIS to 1.2 V at a VDD of 3.3 V with 4.4 fC a cycle, and the test wants E_dis = 14.52 fJ (VDD times the charge), not the 5.28 fJ of the swing times the charge.

## Faults

The faults check of the same signoff run gave:

| fault | row or command | clean, tt / ss | with the fault, tt / ss | verdict |
| --- | --- | --- | --- | --- |
| no_m6_bufd | bufd_ned_ratio_12m5 | 0.011 / 0.010 | 0.580 / 0.529 | caught |
| no_m6_xor2d | xor2d_ned_ratio_12m5 | 0.053 / 0.050 | 0.049 / 0.046 | missed, listed |
| ecrl_and2d_ned | and2d_ned_ratio_12m5 | 0.074 / 0.072 | 0.406 / 0.384 | caught |
| ecrl_and2d_sym | besize symcheck cbspal_and2d | passes | exits 1 on rule 1 | caught |

Without the M6 on Y, the residue on Y of cbspal_xor2d drains through an on device into an inner node's M6 while the inputs rise in T1, as the plan expects, and NED stays well under the row (it even falls a little). The case stays in and is listed (``cbspal:faults:no_m6_xor2d``). symcheck's rule 4 refuses both M6 faults on the schematic.
