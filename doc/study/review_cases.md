# cbspal_bufd: review cases 3 and 4

We simulated the extracted cbspal_bufd (Magic netlist with wiring capacitance, `build/extracted/cbspal_bufd.spice`) to check cases 3 and 4 of the second design review. Each bench drives the cell from ideal sources. The power clock is PC1, PC3 and DIS with VNW held at 3.3 V, and each of Y and Y_N carries a 10 fF load.

## Run

| item | value |
|---|---|
| decks | `benches/study/bufd_input_in_t3.sp`, `benches/study/bufd_dis_charge.sp` |
| runner | `benches/study/run.sh`, output in `build/run/study/` |
| date | 2026-12-19 |
| simulator | ngspice-45, batch mode, one thread |
| models | IHP SG13G2 `cornerMOShv.lib mos_tt`, 25 C |
| clock | 12.5 MHz, T = 80 ns, ramps of T/4, max step 20 ps |
| load | 10 fF on Y and on Y_N |

The energy E is the integral of v*i over the second period (80 ns to 160 ns) for the sources on PC1, PC3, DIS and VNW, with returned energy negative. The first period is the warm-up. Input sources are left out. Each deck places several copies of the cell on shared clock sources and senses every copy through its own 0 V sources, so all conditions come from one transient.

The DIS pulse rises in T/16, stays high for T/8 and falls in T/16, so it fills T1 exactly, as the phase table of the power clock gives it.

## What was simulated and what was not

- We simulated the extracted cell alone, with ideal PWL and pulse sources at schematic level, at tt only.
- We did not simulate the block, the entry stage, the clock drivers, clock or signal routing, or any other corner or temperature.
- In case 3 (b) the inputs ramp linearly and complementarily over the whole of T3, so A and A_N cross at mid T3. We did not try sharper input edges.

## Results

| case | condition | energy (fJ) |
|---|---|---|
| 3 | (a) A = 1 static for the whole cycle | 29.7 |
| 3 | (b) A falls, A_N rises in T3 of the measured cycle | 302.1 |
| 3 | (c) return-to-zero input, A = 1 after A = 1 | 27.7 |
| 4 | E, A = 1 after A = 1, return-to-zero | 27.7 |
| 4 | E, A = 0 after A = 1, return-to-zero | 25.8 |
| 4 | E, mean of the two | 26.8 |
| 4 | (i) DIS source v*i over one period | 0.16 |
| 4 | (ii) VDD times the DIS charge on its rising edge (15.7 fC) | 51.9 |
| 4 | mean E with DIS counted as VDD times its charge | 78.5 |

The DIS source delivers 15.7 fC on its rising edge and takes back 15.6 fC on its falling edge, for both data cases.

## Case 3, input change in T3

The claim holds in direction but understates the size. The cycle with the change costs 302 fJ, against 28 fJ for the return-to-zero cycle and 30 fJ for a static unchanged input, so about ten times an unchanged bit. The review expected about 80 fJ against 23 fJ, but it assumed 16 fF per rail where we use 10 fF. A rerun of the same deck with cload set to 16 fF (not kept) gave 333 fJ against 41 fJ (return-to-zero) and 46 fJ (static), so the extra cost is about 290 fJ rather than the 57 fJ the review implies.

A probe of the changing copy over three periods (not kept) split the PC1 energy by phase and showed two losses where the review described one.

- In T3, with the footer off, A and A_N are both near mid-rail at the crossing. N1 and N2 then join Y to Y_N through F, and PC1 feeds this through M1. Y_N rises to about 0.78 V and PC1 delivers about 59 fJ in a phase that normally costs nothing.
- In T4 the footer turns on while PC1 is still near 2.2 V. M1 fights N1 and M3 until Y falls, and then M2 charges Y_N abruptly, with a PC1 current peak of 52 uA. PC1 delivers about 124 fJ in T4, where the next, unchanged cycle of the same copy returns about 88 fJ.
- Y_N ends T4 at 1.19 V, because M2 stops conducting once Y_N falls to about its threshold. DIS dumps this charge in the next T1.

Static inputs that change once per word are therefore expensive in this cell, and the cost is dominated by contention, not by the load.

## Case 4, DIS charge

The claim holds. Over one period the DIS source shows only 0.16 fJ, because the gate and wiring charge goes back into the source on the falling edge. An ordinary driver cannot recover that charge, and VDD times the charge on the rising edge is 51.9 fJ. That is about twice the mean cycle energy of 26.8 fJ. If DIS is counted this way, the mean cycle energy becomes 78.5 fJ and DIS accounts for 66 % of it.

The DIS charge corresponds to about 4.8 fF per cell. The gates of M6Y and M6YN are only part of it, and the extracted coupling from DIS to the PC3 wire alone is 1.65 fF. The DIS charge does not depend on the data. The share therefore falls with a larger load (57 % at 16 fF, from a rerun that was not kept) and would rise with the DIS routing of the block, which we have not simulated.
