# Liberty and Verilog views

`besize lib --corners tt,ss` extracts every cell with `signoff extract`, characterises it on that netlist with ngspice and writes one Liberty library per corner, one Verilog module per cell and the LEF. The committed copies are in lib/liberty, lib/verilog and lib/lef, and signoff's rebuilt check compares them with a fresh build on every run. The ngspice runs are spread over every core (`--jobs N`), one thread each, with one run folder per job under build/run/lib.

| corner | library | VDD | temperature |
| --- | --- | --- | --- |
| tt | cbspal_hv_tt_3p30V_25C | 3.3 V | 25 C |
| ss | cbspal_hv_ss_3p00V_125C | 3.0 V | 125 C |

Units and thresholds follow the kit's libraries: ns, pF, V, uA and pW, 50 % delay thresholds and 20 % to 80 % slews. Every transition index is a 20 % to 80 % time of a straight ramp, so a slew of 1.2 ns is the 2 ns PC1 ramp of 125 MHz.

## CBSPAL cells

A CBSPAL cell is modelled as two flip-flops clocked by PC1, one per rail, with next states that read both rails of every input and a clear on `!PC1`.

| cell | Y | Y_N |
| --- | --- | --- |
| cbspal_bufd | A | A_N |
| cbspal_and2d | A&B | A_N\|B_N |
| cbspal_xor2d | (A&B_N)\|(A_N&B) | (A&B)\|(A_N&B_N) |

Each rail has a `rising_edge` arc and a `clear` arc from PC1, both with `when : "PC3&!DIS"`. The tables index the PC1 slew from 0.06 to 120 ns and the load from 2 fF to 30 fF on cbspal_bufd and to 25 fF on the two-input cells, the largest loads at which each cell resolves right on the four-phase clock (Loads on the four-phase clock). A delay is the slowest over every input vector that makes that rail rise and over the two side states of the other rail (no load and 2 fF), which is how signoff's arcs check picks its worst case. A rising rail's slew is taken over its swing from the value at the start of the PC1 edge to VDD. A falling rail never reaches 0 V by itself: it follows PC1 down until the drain junction of its latch device into the island on PC1 conducts, and then creeps down through that junction, from about 0.5 V 2 ns after PC1 reaches 0 to 0.43 V 4.6 ns after (cbspal_bufd, tt, 50 fF, a load its tables held before they stopped at 30 fF). Its slew is therefore taken over the swing that ends one vector step (2 ns, `step_ns` in signoff/cbspal.toml) and half a ramp after PC1 reaches 0, which is where signoff's arcs read it.

Internal power is the energy that VNW gives while the rail rises (rise_power) and falls (fall_power), as Liberty counts a cell's internal energy from its supply pins. The energy that the power clock delivers and recovers flows through PC1, whose pin capacitance (charge over swing at the least load, rise and fall separately) includes the rail it charges. Liberty can't express the recovery of a power-clock generator, so the cycle energy of the specification stays with the energy benches ("Energy, balance and delay of the CBSPAL cells").

Leakage is given for every legal input vector with PC1 high and low, PC3 high and DIS low, each from an operating point of all sources.

DIS pulses to the library's DIS swing of 1.2 V (`DIS_SWING` in besize/template.py), every other input to VDD. Each library states this with two `input_voltage` groups, cbspal_vdd (0 to VDD) on every input but DIS and cbspal_dis (0 to 1.2 V) on DIS, and signoff/cbspal.toml gives each CBSPAL cell `levels` with DIS = [0, 1.2], so that signoff's logic and arcs checks drive DIS as the benches do. The characterisation decks drive DIS to the same level, and its pin capacitance is the charge over 1.2 V. The Liberty groups and the first line of each Verilog model are written from `DIS_SWING`, and tests/test_views.py and tests/test_energy.py fail when the signoff levels or the energy decks part from it.

The data pins carry `setup_rising` and `hold_falling` arcs. They are found by bisection (seven steps) with the four-phase power clock of the README and 10 fF per rail. A step is a violation when a rail is on the wrong side of VDD/2 in mid T3 or at the end of T3, or when the cycle costs more than twice the mean energy of the same cycle with the data in T1. Setup is searched half a ramp either side of PC1's 50 % point on its rise. Hold is searched from the start of T3 to half a ramp after PC1's 50 % point on its fall, because a rail that changes in T3 still meets the held outputs. The tables hold the last passing step, over PC1 slews of 1.2, 12 and 120 ns and data slews of 0.06 and 0.6 ns. A rise constraint of A is the pair's rise, which is the fall constraint of A_N.

The Verilog model evaluates on the rising edge of PC1 unless DIS is high, and clears both rails on the falling edge of PC1 and on the rising edge of DIS. Its specify delays and limits are the Liberty figures of the tt library at the 125 MHz point (PC1 slew 1.2 ns, 10 fF, data slew 0.06 ns), the worse of rise and fall for a limit.

## Loads on the four-phase clock

The tables are characterised with PC3 held high through the PC1 edge, as their `when` states. On the library's four-phase clock PC3 falls while PC1 rises, so the footer that holds the pre-resolved low rail turns off while the latch is still resolving. A rail loaded far more than its partner is then still low, and the bare rail, pulled up by its own latch device, can take the latch. `python -m besize.resolve` (the signoff benches loads_bufd, loads_and2d and loads_xor2d) runs each CBSPAL cell on the four-phase clock at 125 MHz, with each load of its rising-edge tables up to the rail's max_capacitance on one rail and a bare rail or the least load (2 fF) on the other, the two side states of the tables. Every transition between vectors of opposite output runs once, and a cycle is wrong when, in mid T3, the rail that should be high is not above VDD/2 or the other is not below it. The rows bufd_loads_125m, and2d_loads_125m and xor2d_loads_125m allow no wrong cycle.

Each table stops at the largest load at which its cell resolves right at ss with the other rail bare, and max_capacitance is that load in both libraries: 30 fF on cbspal_bufd, where 35 fF resolves the wrong way, and 25 fF on the two-input cells, where 30 fF does. At tt the cells resolve right up to 50 fF and 30 fF. A pair loaded alike resolves right well beyond these loads, at ss up to 50 fF on cbspal_bufd and 40 fF on the two-input cells with 5 % between its rails, which is how the block loads its pairs, but Liberty has no limit on the difference of two pins. The loads off the grid of the tables (35 fF, the tt limits and the pairs loaded alike) come from our runs of a draft of this deck on the extracted cells of this commit, 2026-12-21.

## Static cells

hv_inv_x1 has the usual combinational arc, internal power from VNW less the load's CV² and less leakage, pin capacitance and leakage per state. The tap has area only, with dont_touch and dont_use.

## Setup and hold bench

signoff does not simulate constraints of a cell with `vectors`, so `besize setuphold --corners tt,ss` runs each CBSPAL cell at the Liberty setup and hold of the 125 MHz column and again 30 % short of it (the value less 30 % of its magnitude). A case passes when the cell works at the Liberty value and is disturbed 30 % short of it, both by the criterion above. Cases that do not are listed in signoff/pending under project:setuphold and are reported as listed misses. A listed case that passes fails the bench until its row is removed.

## Findings

- The tables are characterised with PC3 held high through the PC1 edge. On the four-phase clock at 125 MHz, a pair with the largest load of its tables on one rail and the other rail bare resolves right in every CBSPAL cell at tt and ss, because max_capacitance is now 0.03 pF on cbspal_bufd and 0.025 pF on the two-input cells. With 50 fF and 30 fF, the limits before, it resolved the wrong way at ss in every cell.
- With DIS at VDD the hold search at 125 MHz reached the start of T3 without a violation in 32 of the 40 hold cases, because a rail that changed there cost less than twice the mean energy. With DIS at 1.2 V the mean energy is about half as large, so twice the mean is reached sooner, and hold at 125 MHz now lies between -0.44 and +0.16 ns (`besize setuphold`, 2026-12-21, on the views of this commit). Three hold cases, at -0.063 and 0 ns, are listed misses, because 30 % of so small a value moves the edge by 0.02 ns or less.
- Setup at 125 MHz lies between +0.016 and +0.30 ns at tt and between -0.047 and +0.30 ns at ss. Seven setup cases of the two-input cells are within three bisection steps of 0, so 30 % short lies in the same step, and they are listed misses too.
