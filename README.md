# cbspal_hv

A cell library on the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos) for a power-analysis-resistant add-round datapath in an always-on 3.3 V domain. Its logic cells are charge balancing symmetric pre-resolve adiabatic logic (CBSPAL) gates, differential and power-clocked, with static cells around them on the same rails. The Python package besize draws each cell from its schematic, writes the views and, in later steps, sizes the CBSPAL cells for the least area that meets the energy, balance and timing limits.

## Cells

| cell | function | sites | state |
| --- | --- | --- | --- |
| cbspal_bufd | Y = A, dual rail, F clamps | 20 | drawn, DRC, LVS and abutment clean, symcheck passes |
| cbspal_and2d | Y = A & B, dual rail, SyAL split of paths, F clamps | 40 | drawn, DRC, LVS and abutment clean, symcheck passes |
| cbspal_xor2d | Y = A ^ B, dual rail, F clamps | 40 | drawn, DRC, LVS and abutment clean, symcheck passes |
| hv_inv_x1 | Y = !A, static | 5 | drawn, DRC, LVS and abutment clean |
| tap | NWell tie to VNW, substrate tie to VSS | 4 | drawn, DRC, LVS and abutment clean |
| fill_2, fill_3 | filler | 2, 3 | drawn, DRC, LVS and abutment clean |
| hv_xor2_x1 | Y = A ^ B, static | | schematic only, the static reference of the energy benches |

Rows are 17 pitches of 0.42 um, 7.14 um high. The latch of each CBSPAL cell sits in an NWell island of its own, tied to PC1. An F clamp gated by each output holds the footer node at VSS while that output is high, so that the low output stays at VSS through its network once PC3 has turned the footer off. PC1, PC3 and DIS run on Metal2 through every CBSPAL cell, with no Metal2 on the levels beside DIS.

DIS pulses to 1.2 V once a period, in T1. Each stage runs on four phases of T/4: PC1 is low in T1, rises in T2, is high in T3 and falls in T4, PC3 is PC1 half a period later, and DIS rises over T/16, stays high for T/8 and falls over T/16, so that it ends as T1 ends. The charge of DIS is counted at VDD, because the lower swing is made from the same 3.3 V supply. In the DIS study, which drove the return-to-zero inputs from behavioural sources and ran the cells before every one had F clamps, 1.2 V is the lowest of the swings studied (3.3, 2.5, 1.8, 1.5 and 1.2 V) at which every CBSPAL cell keeps its NED-ratio, delay and output rows at tt and ss and at 1.25, 12.5 and 125 MHz, and at 1.2 V with its M6 at 0.30 um it cuts E_dis to about a quarter of its value at 3.3 V with 0.50 um M6 ("Energy, balance and delay of the CBSPAL cells", section DIS). The energy benches now drive those inputs from a real cbspal_bufd of the previous stage, and with that drive every CBSPAL cell meets its NED-ratio and delay rows at 1.2 V at tt and ss and at all three frequencies (same document, Results). The benches, the Liberty files, the Verilog models and signoff's levels all take the swing from `DIS_SWING` in besize/template.py. The row template is described in "Row template" (doc/), and the energy benches with their results in "Energy, balance and delay of the CBSPAL cells" (doc/). Everything not built yet, and every figure not met yet, is listed in signoff/pending.

## Set-up

The flow needs these tools on PATH, as they are on the project's machines: Magic 8.3.573 or newer, KLayout, ngspice, OpenROAD, Python 3.11 and `signoff`, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `make setup` makes a virtual environment in build/venv and installs besize with numpy, scipy, klayout, pytest and matplotlib from PyPI. Both commands below run it first.

`signoff` is the project's sign-off command and is needed to check the library. A run is signed off only when the last line it prints is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Commands

| command | does |
| --- | --- |
| `make lib` | draws every cell into build/gds, then `besize lib --corners tt,ss` extracts and characterises them and writes build/lib, build/verilog and build/lef, then `make block` places, routes and streams addround4 into build/block |
| `make check` | runs the unit tests, extracts the CBSPAL cells and runs `besize symcheck` and `besize pairs` on each, runs `besize setuphold --corners tt,ss`, then `signoff run signoff/cbspal.toml`, then prints signoff/pending |

`besize draw [CELL ...]` and `besize lib [CELL ...] [--corners tt,ss] [--jobs N]` are the steps behind `make lib`, and `besize lef [CELL ...]` writes the LEF alone. `besize lib` characterises on the netlists of `signoff extract`, with one ngspice run per core, and writes the Liberty file of each corner, one Verilog model per cell and the LEF ("Liberty and Verilog views" in doc/). `python -m besize.resolve CELL [--corner tt] [--pc 125MHz]` runs a CBSPAL cell on the four-phase clock with each load of its Liberty tables on one rail, up to the rail's max_capacitance, and a bare rail or the least load on the other, through every transition between vectors of opposite output, and prints each cycle whose rails are on the wrong side of VDD/2 in mid T3; signoff runs it at tt and ss as the benches loads_bufd, loads_and2d and loads_xor2d. `besize setuphold` runs each CBSPAL cell at its Liberty setup and hold and 30 % short of them, and exits 1 unless each case works at the value and is disturbed short of it, or is listed in signoff/pending. `besize symcheck CELL` checks the on/off patterns of a CBSPAL cell's pull-down networks and that its devices match (rule 4: M1 and M2 alike, every PDN device alike, one M6 on each output, an M6 on every inner node or on none, all M6 alike), on its schematic and on the netlist that `signoff extract` writes, and exits 1 when any rule fails. `besize pairs CELL [--netlist PATH]` sums the C lines of the extracted netlist (build/extracted/CELL.spice) from each rail of the pairs A, A_N, B, B_N and Y, Y_N to VSS, VNW, PC1, PC3 and DIS, counting a floating well as VNW, prints the load of DIS by neighbour, and exits 1 when a netlist has no capacitance on DIS or when the differences to VNW, PC1 and PC3 summed over the pairs exceed 0.02 fF or one pair's difference to VSS or DIS exceeds 0.1 fF. `besize cell CELL [--corner tt] [--pc 12.5MHz] [--load 10f]` draws a CBSPAL cell, runs the kit's run_drc.py on it between two taps, extracts it and runs its energy bench at one frequency, then prints the energy of every transition with NED, NSD, delay and area and writes build/cell/CELL/report.json. The benches themselves (benches/energy_*.sp) run under `signoff run`, which judges the specification's rows at tt and ss. After a signoff run, `build/venv/bin/python benches/energy_report.py build/signoff/cbspal --name "..."` rewrites the table and plot of "Energy, balance and delay of the CBSPAL cells". `besize loop CELL [--objective area|energy] [--max-ned-ratio 0.1] [--max-e-ratio R] [--max-fwd-v V] [--corners tt,ss] [--budget 40] [--jobs N]` sizes the latch, PDN, footer and M6 finger widths of a CBSPAL cell with COBYLA under its NED-ratio and delay rows, on each set of finger counts that the recipe draws, least drawn area first. Each step is drawn, checked by the kit's DRC, extracted and benched in its own folder under build/run/loop, and a step that an earlier run left whole there is read back instead of run again. The command rewrites the schematic's widths and doc/loop/CELL.md ("Sizing loop" in doc/loop). `make extract CELL=...` draws and extracts one cell, as the planted faults do, and `make study` runs the study decks in benches/study at tt and ss, among them benches/study/dis_swing.py, the DIS swing study that writes build/run/study/dis/dis_study.md (committed as doc/dis_study.md), and benches/study/footer_t3.py, which prints the lowest footer node F and inner node in T3 and the power-clock energy of each vector of a two-input cell with return-to-zero inputs. After `make lib`, `build/venv/bin/python benches/study/one_site_fill.py` runs the kit's DRC on one-site fills between cells, the reason there is none ("Row template"). The committed LEF, Liberty and Verilog views in lib/ must equal the ones just built, and signoff checks that. After a change to a cell, run `make lib` and copy build/lef/cbspal_hv.lef to lib/lef, build/lib/*.lib to lib/liberty and build/verilog/*.v to lib/verilog. `build/venv/bin/python benches/kit_comparison.py` rewrites the table of "hv_inv_x1 against the kit's sg13g2_inv_1" from the committed Liberty files.

CI runs .ci/run, which checks that the tools are present and then runs `make lib` and `make check`.

## addround4

block/addround4.v is the first routed block: nine hv_inv_x1 make the complement rails of p, k and en, four cbspal_and2d gate k with en and four cbspal_bufd carry p in stage 1 (PC1, PC3, DIS1), and four cbspal_xor2d give s and s_N in stage 2 (PC2, PC4, DIS2). block/addround.py writes it, and the same netlist at any other bit count. `make block` (part of `make lib`) builds it, and `make block BITS=8` builds addround8 with the same scripts into build/block:

1. block/fatview.py writes the router's view, in which each rail pair is one net (below).
2. block/addround4.tcl places and routes that view in OpenROAD.
3. block/split.py splits each pair into its two rails, and block/readback.tcl reads the split DEF back for the ODB.
4. `python -m besize.rows` checks the rows and block/stream.py writes the GDS.
5. `python -m besize.blockpairs` extracts the GDS with Magic and checks every pair.

signoff's routed check reads build/block/addround4.odb and addround4.gds.

The script follows the architecture rather than a global placer. The taps go in first (`tapcell -distance 18 -tapcell_master tap -endcap_master tap`). tapcell puts a tap every 17.28 um in the top and bottom rows and every 34.56 um in the rows between, so the rows run static entry, stage 1, stage 2 and static entry, bottom to top, and a two-input CBSPAL cell fits between the taps of its stage's row. Each CBSPAL row holds at most four bits of its stage, so a wider word gets more rows per stage, joined by one Metal4 strap per clock in the margin. The script packs each row's cells in bit order into the gaps between its taps, never leaving a single site, because the tap is four sites wide and no fill is one site wide. It stops if `detailed_placement` moves a cell to another row or a row is left open after fill. Every gap left over is filled with fill_3 and fill_2. The supply is a Metal1 follow-pin grid with Metal4 straps and pins. Each stage row carries its PC1, PC3 and DIS as special Metal2 wires, at the heights of the cells' tracks read from the LEF, from its pin at the left die edge over the whole row. Signals route on Metal3 to Metal5, because Metal2 runs along the rows. They reach the pins of hv_inv_x1 on Metal1 by a Via1 and Via2 stack, and the pins of the CBSPAL cells on the Metal2 of each rail ("Row template", section Rail pairs). The stack only fits between the rails with a Via2 whose Metal2 is a 0.69 um bar along them, so the script reads a copy of the kit's technology LEF, written to build/block, in which that via is the only default Via2.

### Rail pairs

Each rail pair (pb, kg and s, the outputs of the CBSPAL cells) is routed as one fat net and split into its two rails afterwards (Tiri and Verbauwhede, place and route for secure standard cell design). In the router's view a pair's two pins of a CBSPAL cell are one pin over each stretch where their straps lie one level apart. The rest of both pins, with a guard past each end of a stretch, is an obstruction one space clear of it, so that a fat via stays on the two straps. The pair nets get a non-default rule as wide as both rails and their space on Metal3 to Metal5, with fat vias whose two cuts sit at opposite corners, and each pair's port becomes one pin two levels tall. Metal3's tracks lie half a level off the grid, so that a fat wire over a pin has its rails over the straps.

| item | value |
| --- | --- |
| rail width and space | 0.2 um and 0.22 um, 0.42 um apart |
| fat wire | 0.62 um |
| space of a fat wire to any other net | 1.06 um, two free Metal3 tracks |
| fat via metal from its centre | 0.37 um along the layer, 0.355 um across; on Metal2 0.355 um by 0.31 um |
| rail end past its cut | 0.145 um |
| block pins | 1.68 um apart |

block/split.py checks that each fat net is one unbranched path from pin to pin and draws the two rails 0.21 um either side of its centre line. At a change of layer and direction the rails connect at opposite corners of the crossing, so they swap sides. At a bend on one layer they can only keep their sides. Each rail lands on its own strap by its own Via2, and at a block port each rail becomes a pin of its own. Where both ends of a pair are reached along the straps and the rails would land crossed, the rails keep their sides at one turn, and of the plans that land the split keeps the one with the fewest unswapped turns and the least difference in rail length. Where no turn of the route can put them right, at a pin reached by a stack of vias the rails cross on the lowest metal of the stack, each rail's Via2 moving to the other corner of the fat via. The split takes that only when no other plan lands (kg[3] at 8 bits, whose route holds no turn). Where a via between two runs of one direction follows a turn closely, the first order of its two cuts can put one rail's cut against the other rail's corner, and the split then tries the other order (pb[2] with cbspal_bufd at 20 sites). Every plan is checked for the rules between the two rails, which the router never saw: space, width, notches, minimum area and the end enclosure of each cut. Its own vias (Via2_rail to Via4_rail) have metal no wider than a rail. A T junction, a patch or any other shape it does not read, a route that ends off its pins and a pair that can't land on both straps fail the step with the net and the place. With one free track, a static net ran 104 um beside pb[0] on Metal5 and gave one rail 6.3 fF more than the other, so the rule keeps two.

The pair check labels the nets of the GDS from the DEF, flattens it, extracts it with Magic with every coupling capacitor kept, and sums every capacitor of each whole net. It finds the pairs from the nets on the Y and Y_N pins of the CBSPAL cells, so it holds at any bit count. A pair fails when |C1 - C2| / min(C1, C2) exceeds 5.098 %, half the NED row over the measured sensitivity of E - E_dis to one rail's capacitance (block/pair_limit.toml, written by benches/study/rail_sensitivity.py, "Energy, balance and delay of the CBSPAL cells", section Rail capacitance and NED). It also fails when the block's own routing puts Metal2 on a level beside a DIS rail. A failing pair stops `make block` unless signoff/pending lists it.

| pair | rails before (fF) | % | rails after (fF) | % |
| --- | --- | --- | --- | --- |
| kg[0] | 15.82 / 15.29 | 3.48 | 17.05 / 17.09 | 0.27 |
| kg[1] | 13.97 / 14.84 | 6.17 | 17.53 / 17.39 | 0.79 |
| kg[2] | 15.97 / 15.31 | 4.26 | 17.29 / 17.52 | 1.34 |
| kg[3] | 17.00 / 14.84 | 14.57 | 17.34 / 17.34 | 0.03 |
| pb[0] | 33.39 / 31.10 | 7.36 | 38.49 / 38.58 | 0.25 |
| pb[1] | 26.69 / 35.60 | 33.39 | 33.73 / 33.63 | 0.31 |
| pb[2] | 31.09 / 26.27 | 18.34 | 27.09 / 27.21 | 0.44 |
| pb[3] | 20.90 / 18.86 | 10.81 | 19.69 / 19.75 | 0.34 |
| s[0] | 10.64 / 11.41 | 7.29 | 16.68 / 16.27 | 2.52 |
| s[1] | 16.76 / 13.18 | 27.13 | 24.15 / 24.37 | 0.91 |
| s[2] | 26.04 / 13.08 | 99.06 | 34.67 / 33.47 | 3.59 |
| s[3] | 18.06 / 18.30 | 1.33 | 30.86 / 31.26 | 1.28 |

"Before" is the block of commit 6c90e2c, with the two rails of a pair routed as two nets. "After" is `make block` on the working tree of the commit that brought the fat wires, on 2026-12-20. Each rail's total includes 9 to 27 fF to its own partner, which cancels in the difference but is charged by every rising rail, so the rails carry 2 to 13 fF more than before. The balance depends on where the router takes the pairs. The s pairs cross the CBSPAL rows on Metal3 above the clock tracks, where one rail can lie over PC1 or DIS and the other over a quiet level, and no swap helps a straight run.

### Figures

| figure | 4 bits | 8 bits |
| --- | --- | --- |
| die | 236.16 x 42.84 um | 236.16 x 57.12 um |
| core | 216.96 x 28.56 um, four rows of 452 sites (6196.4 um2) | 216.96 x 42.84 um, six rows (9294.6 um2) |
| cells other than taps and fill | 1497.69 um2, 24.2 % of the core | 2978.24 um2, 32.0 % of the core |
| largest distance from any point of a cell to a tap in its row | 17.28 um | 17.28 um |
| router violations | 0 | 0 |
| row check | passes | passes |
| largest pair difference, before / after | 99.06 % (s[2]) / 3.59 % (s[2]) | 57.86 % (s[5]), 17 of 24 pairs failing / 5.04 % (s[2]) |
| signal wire length, before / after | 3406 / 3526 um, of which the pair rails 1359 / 1422 um | 7374 / 7667 um, of which the pair rails 2910 / 3118 um |
| DIS1 and DIS2 rails | 226.56 um each | 453.12 um each, with a 4.49 um Metal4 strap between the rows of a stage |
| DIS1 and DIS2, extracted | 37.72 and 36.61 fF | 79.38 and 72.53 fF |
| PC1 to PC4, extracted | 77.57, 69.66, 75.56 and 73.06 fF | 158.07, 142.16, 155.13 and 149.35 fF |

Both columns come from `make block` and `make block BITS=8` on the working tree of the commit that brought the fat wires, on 2026-12-20, and signoff's routed check passed DRC and LVS on both (at 8 bits through a copy of signoff/cbspal.toml with the [routed] paths changed). The wire lengths are the routed segments of every signal net in the DEF. "Before" is the block of commit 6c90e2c at 4 bits and the same script with the bit count alone added at 8 bits. At 8 bits s[2] is within 0.06 % of the limit, and an earlier run whose straps used Via2_bar (5 nm past the rail on each side) routed differently and gave it 5.14 %, so the margin of a pair is set by where the router happens to take it. The core is sized for the widest row packed between taps with one tap pitch to spare, which leaves it mostly empty at 4 bits. Both Metal2 levels beside each DIS rail hold no wire of the block's own routing, which the pair check confirms.

With cbspal_bufd at 20 sites and cbspal_xor2d at 40, both with their F clamps, `make block` on the working tree of the commit that brought the clamps, on 2026-12-21, placed and routed the 4-bit block with 0 router violations, 1525.10 um2 of cells other than taps and fill (24.6 % of the core), 38.07 and 37.29 fF on DIS1 and DIS2 and 77.43, 69.74, 75.50 and 73.38 fF on PC1 to PC4. Eleven pairs pass, the largest at 2.54 % (s[2]), and s[0] fails at 5.54 % (signoff/pending), because the router took it to its block pin on Metal3 alone, where the rails can't swap.

## Stage times

The 8-core column is the whole of .ci/run in a clean clone of commit 0da7852 (the 17-pitch template) on 2026-12-20, with an empty HOME, no pip cache and a read-only copy of the shared folder beside the clone for signoff's lock check. It took 1379 s and ended SIGNOFF OPEN with every open item on signoff/pending. The stages are read from the run's log and the times of the files each stage wrote, so they are to a few seconds. A single-threaded DRC study ran beside it for about 3.5 minutes. The two-core column was not measured again on the new template: it is from clean clones of commits 2122d64 and 1881e77 under `taskset -c 0,1` on 2026-12-19 and 2026-12-20, as the previous landings give it.

| stage | 8 cores, 0da7852 | 2 cores, 2122d64 and 1881e77 |
| --- | --- | --- |
| setup (venv and PyPI packages) | 39 s | 43.0 s |
| draw all cells, characterise tt and ss, write the views (`besize draw`, `besize lib`) | 503 s | 1764 s for `besize lib` alone |
| place, route and stream addround4 (`make block`) | 13 s | 20 s |
| unit tests, with one `besize cell` run | 89 s | 107.8 s |
| extract and symcheck the CBSPAL cells | 4 s | 4.3 s |
| setup and hold bench (`besize setuphold`) | 43 s | 176 s |
| signoff run, extraction included | 689 s | 1660 s, before logic, liberty, arcs and routed |
| of which spec, the energy benches of 3 cells at tt and ss | 354 s | 805 s |
| of which the four planted faults | 333 s | 853 s |
| of which arcs | 109 s | not timed |

The table predates the fat-wire routing of the rail pairs. `make block` at 4 bits now takes about 2.5 minutes, nearly all of it OpenROAD's pin access on one thread (`make block` on the working tree of the commit that brought the fat wires, on 2026-12-20, on 8 cores with other jobs running), and 12 minutes at 8 bits. signoff runs its checks side by side, so its parts add up to more than its whole. On two cores the stages added up to 3788 s (63 min) on commit 1881e77, over the hour that the budget asks for, and signoff's logic, liberty, arcs and routed checks came on top (project:ci:two_cores in signoff/pending). On two cores signoff's drc and abutment checks took 215 s and 225 s, against 14 s and 44 s on 8 cores. We take that to be the six bench sessions, which signoff starts side by side, holding both cores.

## Layout of the repository

| path | holds |
| --- | --- |
| cells/CELL/CELL.spice | schematic, the one source of device sizes |
| cells/CELL/layout.py | placement and wiring recipe |
| besize/ | device generator (Magic Tcl), placer, floorplan of the two-input CBSPAL cells, LEF writer, symcheck, energy figures from the bench output, `besize cell`, characterisation, Liberty and Verilog writers, setup and hold search and bench, the sizing loop, command line |
| lib/lef/, lib/liberty/, lib/verilog/ | committed LEF, Liberty and Verilog views, written by `besize lib` |
| signoff/ | signoff configuration, the locked limits and the pending list |
| block/ | addround netlist generator, OpenROAD scripts, the routing view and the split of the rail pairs, the pair limit, GDS stream-out |
| benches/ | energy, balance and delay decks of the CBSPAL cells, run by signoff, the script that tabulates them, and the comparison with the kit's inverter |
| benches/study/ | decks and scripts of one-off studies |
| doc/ | template, energy benches, design review, studies |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
