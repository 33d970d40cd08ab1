# cbspal_bufd: review cases 3 and 4

We simulated the extracted cbspal_bufd (Magic netlist with wiring capacitance) to check cases 3 and 4 of the second design review. Each bench drives the cell from ideal sources. The power clock is PC1, PC3 and DIS with VNW held at the corner's VDD, and each of Y and Y_N carries a 10 fF load.

## Running the decks

`make study` runs the study from a clean clone. It draws the cells with `make lib`, extracts cbspal_bufd with `signoff extract signoff/cbspal.toml cbspal_bufd` into build/extracted, and then runs benches/study/run.sh on that netlist.

The script runs both decks at each corner of the specification, each corner in its own folder, build/run/study/tt and build/run/study/ss. It writes two small includes into each folder. One holds the model section, VDD and temperature of the corner, and the other holds the path of the netlist, so the decks name neither. Every ngspice run uses one thread and the kit's .spiceinit with PDK=ihp-sg13g2.

A deck fails the run, and the script names it, when ngspice exits with an error, prints an error line, or leaves out a result line or its number.

| corner | process | VDD | temperature | models |
|---|---|---|---|---|
| tt | tt | 3.3 V | 25 C | `cornerMOShv.lib mos_tt` |
| ss | ss | 3.0 V | 125 C | `cornerMOShv.lib mos_ss` |

| item | value |
|---|---|
| decks | `benches/study/bufd_input_in_t3.sp`, `benches/study/bufd_dis_charge.sp` |
| simulator | ngspice-45, batch mode, one thread |
| clock | 12.5 MHz, T = 80 ns, ramps of T/4, max step 20 ps |
| load | 10 fF on Y and on Y_N |

The energy E is the integral of v*i over the second period (80 ns to 160 ns) for the sources on PC1, PC3, DIS and VNW, with returned energy negative. The first period is the warm-up. Input sources are left out. Each deck places several copies of the cell on shared clock sources and senses every copy through its own 0 V sources, so all conditions come from one transient. VDD times the DIS charge takes the VDD of the corner.

The DIS pulse rises in T/16, stays high for T/8 and falls in T/16, so it fills T1 exactly, as the phase table of the power clock gives it.

## Runs

| run | date | what ran | corners | clock tracks of the layout |
|---|---|---|---|---|
| 1 | 2026-12-19 | first version of the decks, reported in commit cb5378e, source commit not recorded | tt | 0.105 um short of each cell side |
| 2 | 2026-12-19 | `make study` on commit a86c3da (the same figures came from the work tree before that commit) | tt, ss | edge to edge |

## What was simulated and what was not

- We simulated the extracted cell alone, with ideal PWL and pulse sources, at tt and ss in run 2 and at tt in run 1.
- Both corners of run 2 use the one netlist that signoff extract writes. We did not extract worst-case wiring for ss.
- We did not simulate the block, the entry stage, the clock drivers, clock or signal routing, or the ff corner.
- In case 3 (b) the inputs ramp linearly and complementarily over the whole of T3, so A and A_N cross at mid T3. We did not try sharper input edges.

## Results

Energies are in fJ and charges in fC. Each column head names the run and corner that made its figures.

| case | condition | run 2, tt | run 2, ss | run 1, tt |
|---|---|---|---|---|
| 3 | (a) A = 1 static for the whole cycle | 29.7 | 28.3 | 29.7 |
| 3 | (b) A falls, A_N rises in T3 of the measured cycle | 302.1 | 190.5 | 302.1 |
| 3 | (c) return-to-zero input, A = 1 after A = 1 | 27.7 | 26.3 | 27.7 |
| 4 | E, A = 1 after A = 1, return-to-zero | 27.7 | 26.3 | 27.7 |
| 4 | E, A = 0 after A = 1, return-to-zero | 25.8 | 24.6 | 25.8 |
| 4 | E, mean of the two | 26.8 | 25.4 | 26.8 |
| 4 | (i) DIS source v*i over one period | 0.16 | 0.17 | 0.16 |
| 4 | DIS charge on its rising edge (fC) | 15.9 | 14.1 | 15.7 |
| 4 | DIS charge returned on its falling edge (fC) | 15.8 | 14.1 | 15.6 |
| 4 | (ii) VDD times the rising-edge charge | 52.5 | 42.4 | 51.9 |
| 4 | mean E with DIS counted as VDD times its charge | 79.1 | 67.7 | 78.5 |
| 4 | DIS share of that mean | 66 % | 63 % | 66 % |

The DIS charge is the same for both data cases at each corner.

Run 2 at tt gives the same energies as run 1 for case 3 and for the cycle energies of case 4. The DIS figures changed with the layout. The clock tracks now reach both cell sides, so the DIS track is 0.21 um longer, and its extracted coupling to the PC3 track grew from 1.65 fF to 1.70 fF. The rising-edge charge went from 15.7 fC to 15.9 fC and VDD times that charge from 51.9 fJ to 52.5 fJ.

Case 3 (b), the copy whose input changes in T3, at the points the deck samples:

| quantity | run 2, tt | run 2, ss | run 1, tt |
|---|---|---|---|
| Y at mid T3 (V) | 3.29 | 2.99 | not recorded |
| Y_N at mid T3 (V) | 0.78 | 0.61 | 0.78 |
| Y_N at the end of T4 (V) | 1.19 | 1.12 | 1.19 |
| PC1 current peak in T4 (uA) | 52.0 | 17.9 | 52 |

## Case 3, input change in T3

The claim holds in direction but understates the size. At tt the cycle with the change costs 302 fJ, against 28 fJ for the return-to-zero cycle and 30 fJ for a static unchanged input, so about ten times an unchanged bit. The review expected about 80 fJ against 23 fJ, but it assumed 16 fF per rail where we use 10 fF. A rerun of the run 1 deck with cload set to 16 fF (tt, not kept) gave 333 fJ against 41 fJ (return-to-zero) and 46 fJ (static), so the extra cost is about 290 fJ rather than the 57 fJ the review implies.

A probe of the changing copy over three periods (run 1 layout, tt, not kept) split the PC1 energy by phase and showed two losses where the review described one.

- In T3, with the footer off, A and A_N are both near mid-rail at the crossing. N1 and N2 then join Y to Y_N through F, and PC1 feeds this through M1. Y_N rises to about 0.78 V and PC1 delivers about 59 fJ in a phase that normally costs nothing.
- In T4 the footer turns on while PC1 is still near 2.2 V. M1 fights N1 and M3 until Y falls, and then M2 charges Y_N abruptly, with a PC1 current peak of 52 uA. PC1 delivers about 124 fJ in T4, where the next, unchanged cycle of the same copy returns about 88 fJ.
- Y_N ends T4 at 1.19 V, because M2 stops conducting once Y_N falls to about its threshold. DIS dumps this charge in the next T1.

At ss the change costs 190.5 fJ against 26.3 fJ, about seven times an unchanged bit. The slower, hotter devices fight with less current, with a PC1 peak of 17.9 uA in T4 against 52.0 uA at tt, and Y_N rises only to 0.61 V in T3. We did not split the ss energy by phase.

Static inputs that change once per word are therefore expensive in this cell at both corners, and the cost is dominated by contention, not by the load.

## Case 4, DIS charge

The claim holds at both corners. Over one period the DIS source shows only 0.16 fJ at tt and 0.17 fJ at ss, because the gate and wiring charge goes back into the source on the falling edge. An ordinary driver cannot recover that charge. VDD times the charge on the rising edge is 52.5 fJ at tt, about twice the mean cycle energy of 26.8 fJ, and 42.4 fJ at ss against 25.4 fJ. If DIS is counted this way, the mean cycle energy becomes 79.1 fJ at tt and 67.7 fJ at ss, and DIS accounts for 66 % and 63 % of it.

The DIS charge corresponds to about 4.8 fF per cell at tt and 4.7 fF at ss. The gates of M6Y and M6YN are only part of it, and the extracted coupling from DIS to the PC3 track alone is 1.70 fF in run 2. The DIS charge does not depend on the data. The share therefore falls with a larger load (57 % at 16 fF, from a rerun of run 1 at tt that was not kept) and would rise with the DIS routing of the block, which we have not simulated.
