# Sizing loop

`besize loop` sizes the four device groups of a CBSPAL cell: the latch pair M1 and M2, every PDN device, the footer M3 and every discharge device M6. Each group shares one finger width and one finger count. Lengths stay at the kit's minimum for the 3.3 V devices.

```
besize loop cbspal_and2d --objective area --max-ned-ratio 0.1 --corners tt,ss
```

## Method

A finger runs up the row, so a wider finger costs no area until it no longer fits between the nMOS floor and the pMOS edge of the row (1.00 um for nMOS, 1.05 um for the latch pMOS in its island). The drawn area is therefore a step function of the widths and only moves with the finger counts. The loop works on two levels.

- The outer level lists the finger counts that can hold the committed total width, draws each set at its start widths (the committed totals spread over the fingers) and keeps the sets that the recipe draws, least drawn area first. The recipe takes the fewest even sites that hold the drawing, so the drawn area of a set is known before any simulation.
- The inner level runs scipy's COBYLA on the finger widths of one set, with rhobeg 0.5 um and rhoend 0.05 um. The objective is the total gate area (the sum of W times L) for `--objective area` or the mean E at 12.5 MHz and tt for `--objective energy`. The constraints are the NED ratio of `--max-ned-ratio` and the delay row at 125 MHz at every corner and frequency, plus the energy ratio with `--max-e-ratio` and both forward biases with `--max-fwd-v`.
- An area run passes over a set drawn larger than a feasible step already found, because no width can make it smaller.
- When COBYLA stops, it starts again from the best feasible step of the set with half the first step, down to the width grid. The first run can end at its start when every first step of its simplex misses a row, as cbspal_xor2d's did.

A step snaps the widths to the 0.05 um grid, writes the schematic into its own folder under build/run/loop, draws the cell, runs the kit's run_drc.py on it between two taps, extracts it with `signoff extract` and runs the cell's energy bench with one ngspice session per corner and frequency (six at tt and ss, `--jobs` caps them). A step that the recipe can't draw or whose DRC is not clean is infeasible. Steps are cached by cell, topology, DIS swing, corners, finger counts and snapped widths, and only distinct steps count towards the budget (40 by default). A step whose folder an earlier run left whole, with the same schematic, DRC report, decks and logs, is read back instead of run again, and it counts towards the budget as well.

The result is the feasible step of least drawn area, gate area breaking ties, or of least mean E. It rewrites the widths in cells/CELL/CELL.spice and writes doc/loop/CELL.md with every step. With no feasible step the schematic stays as it was, the report names the step of least violation and the command exits 1.

## What the recipes draw

The recipes draw any finger width from 0.30 um up to the row's limit and take the fewest even sites that hold the drawing. Their finger counts are limited as follows, and a set or step that a recipe can't draw is recorded as such, never skipped.

- The PDN devices and every M6 take one finger each. In the two-input cells they sit in chains that share their diffusions, and the cbspal_bufd recipe names the two strips of each PDN device.
- The footer sits on the cell's axis and takes an even finger count, so that both networks see the same strips beside it.
- A single latch finger leaves the cross-coupling drop off the gate bar. With three or four fingers the inputs' risers run into the latch wiring.
- A latch finger narrower than 0.70 um ends at the top of a 0.70 um finger instead of starting at the row's pMOS edge, which keeps its gate bar clear of the PC1 vias to their track.
- In every CBSPAL cell each output's M6 shares its diffusion with the F clamp beside it, so the loop gives the clamps the width of the discharge group. The runs below are of cells drawn before cbspal_bufd and cbspal_xor2d had clamps.

## Runs

The three runs of 2026-12-21 took `--objective area --max-ned-ratio 0.1 --corners tt,ss --budget 40` on commit a88bbc4, in one worktree, side by side. Some of their steps were run by the same command on commits 2c2d048 and 08a026c, which were stopped to add the read-back and the restarts, and were read back. Neither commit changed what a step draws or measures.

| cell | start (latch, PDN, footer, M6 per finger, um) | result | drawn area um2 | gate area um2 | distinct steps |
| --- | --- | --- | --- | --- | --- |
| cbspal_bufd | 1.00 x 2, 1.00, 0.50 x 2, 0.30 | 0.40 x 2, 0.30, 0.30 x 2, 0.30 | 68.54 | 3.22 to 1.45 | 23 |
| cbspal_and2d | 1.00 x 2, 1.00, 0.50 x 2, 0.30 | 0.60 x 2, 0.35, 0.35 x 2, 0.30 | 137.09 | 6.73 to 3.62 | 27 |
| cbspal_xor2d | 1.00 x 2, 1.00, 0.50 x 2, 0.30 | 0.60 x 2, 0.30, 0.30 x 2, 0.30 | 123.38 | 6.46 to 3.12 | 30 |

| cell | corner | NED ratio 1.25 / 12.5 / 125 MHz | energy ratio 1.25 / 12.5 / 125 MHz | delay ns |
| --- | --- | --- | --- | --- |
| cbspal_bufd, start | tt | 0.015 / 0.008 / 0.021 | 0.36 / 0.42 / 0.67 | 0.10 |
| cbspal_bufd, start | ss | 0.016 / 0.005 / 0.070 | 0.39 / 0.48 / 0.83 | 0.20 |
| cbspal_bufd, result | tt | 0.013 / 0.008 / 0.017 | 0.32 / 0.40 / 0.82 | 0.29 |
| cbspal_bufd, result | ss | 0.013 / 0.007 / 0.064 | 0.35 / 0.47 / 1.14 | 0.47 |
| cbspal_and2d, start | tt | 0.076 / 0.065 / 0.041 | 1.00 / 1.08 / 1.47 | 0.20 |
| cbspal_and2d, start | ss | 0.077 / 0.063 / 0.054 | 1.08 / 1.20 / 1.76 | 0.34 |
| cbspal_and2d, result | tt | 0.099 / 0.079 / 0.038 | 0.87 / 0.97 / 1.50 | 0.31 |
| cbspal_and2d, result | ss | 0.099 / 0.073 / 0.049 | 0.96 / 1.10 / 1.91 | 0.50 |
| cbspal_xor2d, start | tt | 0.042 / 0.027 / 0.030 | 1.25 / 1.21 / 1.46 | 0.19 |
| cbspal_xor2d, start | ss | 0.042 / 0.027 / 0.052 | 1.25 / 1.26 / 1.70 | 0.32 |
| cbspal_xor2d, result | tt | 0.056 / 0.041 / 0.036 | 0.88 / 0.94 / 1.38 | 0.30 |
| cbspal_xor2d, result | ss | 0.055 / 0.036 / 0.054 | 0.95 / 1.06 / 1.76 | 0.49 |

Only one set of finger counts is drawn for each cell, so the loop could only trade widths at a fixed drawn area. cbspal_bufd went from 22 to 20 sites when the recipes began to take the fewest sites that hold them, before any step ran. The least gate area then sits where the delay row at 125 MHz and ss binds, and in cbspal_and2d also the NED row at 1.25 MHz. The energy ratio fell at 1.25 and 12.5 MHz, where smaller devices load the clocks less, and rose at 125 MHz.

The results are not in the cells. With them, `besize lib` failed on cbspal_and2d at tt: for AB = 11 with a PC1 slew of 0.06 or 0.24 ns and 20 fF on Y alone, the unloaded Y_N rose first and the latch resolved the wrong way (Y 0.64 V, Y_N 2.76 V), while at 1.2 ns and at 10 fF it resolved right. A step of the loop checks both rails at 10 fF and the benches' clock ramps only, so the loop must also check its cell over the Liberty grid before its sizes can be kept. The runs' own reports, which list every step, are not committed, because each says that its result is now in the schematic.

## Step cost

One step of cbspal_bufd took 206 s and one of cbspal_and2d 363 s at tt and ss with one ngspice session per corner (the runs of 2026-12-21 on commit 37f983b, budget 1, on an otherwise idle machine). With one session per corner and frequency and the three runs above sharing the machine's eight cores, a step that reached the benches took 137 to 220 s for cbspal_bufd, 180 to 295 s for cbspal_and2d and 138 to 281 s for cbspal_xor2d. A step that the recipe can't draw takes a few seconds.

## More steps than one machine

COBYLA asks for one step at a time, so one run gains nothing from more than the six ngspice sessions of a step. The pool that outgrows a machine is the set of independent runs: finger sets, topologies, DIS swings and cells. `FlowStep` is a plain callable from a sizing to a step, with its own run folder and no shared state but the cache. It maps onto Dask distributed unchanged: a `Client` submits one future per step (or per run of the outer level), each worker has the kit and the tools of this machine, and the cache is filled from the results on the client. Dask is not part of the project, and this was not built.
