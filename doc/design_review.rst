Design review
=============

The library plan was read by three reviewers before any cell was drawn, and a second reading added four cases. Each finding is listed here with the case that fails, the fix we carry, and the test or run that covers it. Where the part is not built yet, the row of signoff/pending that holds it is named instead, and the fix is the rule that part must follow.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Taps
     - ``tapcell -distance 36`` leaves inner rows a tap every 72 um and none at a row end, so a short row of addround4 has a floating NWell and fails LVS, LU.a and LU.b.
     - Serious
     - ``tapcell -distance 18 -tapcell_master tap -endcap_master tap``, and the block script prints the largest cell-to-tap distance.
     - Not built. ``project:block:addround4``, ``cbspal:routed``.
   * - R2 Gaps before fill exists
     - A one-site gap leaves ThickGateOx 0.48 um apart (TGO.e) and NWell 0.48 um apart (NW.b).
     - Serious
     - The tap is one site wide with its ties under the rails, and fills every gap until fill exists.
     - The tap is drawn. signoff's abutment check places it beside itself and every other cell in every flip, and passes in CI. The routed half waits for ``cbspal:routed``.
   * - R3 Block loses a cell
     - signoff's routed check needs every row cell in the block, so drawing hv_nand2_x1 and hv_xor2_x1 without placing them turns CI red.
     - Serious
     - Each row cell enters addround4 in the issue that draws it, with a static add-round slice for the static cells.
     - Not built. ``project:block:addround4``, ``project:block:addround4_static``.
   * - R4 Flat loop objective
     - Drawn area is a step function of the widths, so COBYLA sees equal areas and returns its start.
     - Serious
     - An outer enumeration of finger counts, COBYLA on total gate area inside it, distinct evaluations counted, least drawn area chosen.
     - Not built. ``project:study:loop``.
   * - R5 CPA on uninformative samples
     - Identical traces give NaN correlations, and leakage-only samples can score 1.0 for key 0000.
     - Serious
     - Score only samples whose spread reaches 1 % of the static style's largest spread, one floor for both styles, and fail on NaN.
     - Not built. ``project:study:cpa``.
   * - R6 AND split
     - The AND table of the CBSPAL paper splits paths one to three, so the rising output charges no inner node for AB = 00 and one for AB = 11.
     - Serious
     - cbspal_and2d uses the SyAL split, and symcheck's third rule refuses the printed split.
     - Not built. ``project:cell:cbspal_and2d``, ``project:command:besize_symcheck``.
   * - R7 M6 that is backed up
     - In cbspal_xor2d the residue on Y drains into an inner node's M6, so deleting the M6 on Y moves NED by about 0.01 and is missed.
     - Serious
     - The gating fault deletes the M6 on Y of cbspal_bufd, and the xor2d fault stays in, listed if missed.
     - Not built. ``project:fault:no_m6_bufd``, ``project:fault:no_m6_xor2d``.
   * - R8 CI budget
     - Whole-library fault builds and a fixed 10 ps step at 1.25 MHz put two-core CI near two hours.
     - Serious
     - One-cell fault builds, a maximum step of T/4000, and stage times measured on all cores and on two.
     - The README's stage table, measured on the first landing. Rows for characterisation, routing and faults are added as those stages exist.
   * - R9 Clear arcs from DIS
     - A rail follows PC1 down to about 1.2 V in T4, so a clear arc from DIS starts below 50 % or fights the latch.
     - Serious
     - Clear on ``!PC1``, output levels given by ``levels``, PC3 and DIS held by ``when``.
     - Not built. ``cbspal:liberty``, ``cbspal:arcs``, ``cbspal:logic``.
   * - R10 Slew index
     - Indexing PC1 by the whole ramp makes signoff drive a 3.33 ns ramp for a 2 ns index, so every delay misses by about 20 %.
     - Serious
     - Indices are 20 % to 80 % times, so a 2 ns ramp is the 1.2 ns point.
     - Not built. ``cbspal:arcs``, ``project:command:besize_lib``.
   * - Bufd legal vectors
     - cbspal_bufd has no B pins, so the two-input legal expression does not apply.
     - Minor
     - ``legal = "A ^ A_N"`` for cbspal_bufd.
     - Not built. ``cbspal:logic``.
   * - Fault without a build
     - A fault that rebuilds nothing keeps the old GDS in its copy and is never caught.
     - Minor
     - Every fault has a one-cell build.
     - Not built. The four ``project:fault:`` rows.
   * - Abutment sample
     - Eleven row cells in four flips make 484 junctions, near signoff's 500.
     - Minor
     - Past eleven row cells signoff covers a sample of the pairs.
     - signoff's abutment check, on three cells today.

Second review
-------------

Cases 3 and 4 were simulated on the extracted cbspal_bufd (doc/study/review_cases.md, decks in benches/study, run of 2026-12-19 at tt, 12.5 MHz and 10 fF per rail). Cases 1 and 2 need the routed block and the registers, which are not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Status
     - Rule for the part
     - Held by
   * - S1 Rail pairs routed apart
     - The router treats Y and Y_N as unrelated nets. Two femtofarads more on one rail moves the cycle energy by about 11 % with the data bit, past the 0.1 NED ratio, while every row still passes.
     - Not built
     - Route each rail pair as a matched pair, check the extracted capacitance difference of every pair against a limit derived from the NED row, and run the CPA on the extracted addround4.
     - ``project:review:rail_pairs``
   * - S2 Registers on s alone
     - hv_dfrbp_x1 on s with nothing on s_N draws VNW current only for the 1 bits, which follows HW(p XOR k).
     - Not built
     - Identical registers and drivers on s and s_N, both cleared before each capture, and their supply current in the CPA.
     - ``project:review:registers_both_rails``
   * - S3 Static inputs change after PC1 rises
     - The case holds, and costs more than the review said. With A falling in T3 the cycle takes 302 fJ, against 28 fJ with return-to-zero inputs and 30 fJ with A held. Contention in T3 and in T4 makes up the difference.
     - Holds, not built
     - p, k and en change only in stage 1's T1. Their Liberty pins get a hold constraint to PC1 falling, and the energy bench also runs with inputs held that way.
     - ``project:review:static_input_timing``
   * - S4 DIS energy credited back
     - The case holds. The DIS source shows 0.16 fJ of v times i over a period, but delivers 15.7 fC on its rising edge, 51.9 fJ at 3.3 V, against a mean cycle energy of 26.8 fJ. About 1.65 fF of the 4.8 fF it drives is coupling to the PC3 track next to it.
     - Holds, not built
     - The energy figure counts DIS as VDD times the charge it delivers on its rising edge, with no credit for returned charge, and the 0.5 limit stays. The sizing of M6 and the spacing of the DIS track are to be judged against that figure.
     - ``project:review:dis_energy``
