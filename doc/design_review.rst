Design review
=============

The library plan was read by three reviewers before any cell was drawn. Four cases came in after the first landing, one reviewer read the plan as changed for them, and one more read the change of the clock rows that followed a probe of the first LEF with OpenROAD. Each finding is listed here with the case that fails, the fix we carry, and the test or run that covers it. Where the part is not built yet, the row of signoff/pending that holds it is named instead, and the fix is the rule that part must follow.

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
     - signoff's routed DRC and LVS of addround4, which pass. The block script reports 17.52 um as the largest distance from a cell to a tap in its row.
   * - R2 Gaps before fill exists
     - A one-site gap leaves ThickGateOx 0.48 um apart (TGO.e) and NWell 0.48 um apart (NW.b).
     - Serious
     - The tap is one site wide with its ties under the rails, and fills every gap until fill exists.
     - The tap is drawn. signoff's abutment check places it beside itself and every other cell in every flip, and passes in CI. addround4 fills every gap with the tap (290 fillers), and its routed DRC passes.
   * - R3 Block loses a cell
     - signoff's routed check needs every row cell in the block, so drawing hv_nand2_x1 and hv_xor2_x1 without placing them turns CI red.
     - Serious
     - Each row cell enters addround4 in the issue that draws it, with a static add-round slice for the static cells.
     - addround4 uses all five row cells, checked by signoff's routed check. The static slice waits for ``project:block:addround4_static``.
   * - R4 Flat loop objective
     - Drawn area is a step function of the widths, so COBYLA sees equal areas and returns its start.
     - Serious
     - An outer enumeration of finger counts, COBYLA on total gate area inside it, distinct evaluations counted, least drawn area chosen.
     - tests/test_loop.py runs the loop on a step-shaped area model, which must end below its start. The recipes take the fewest sites that hold the drawing, the loop draws every set of finger counts first and runs COBYLA on the drawable sets, least area first. Its runs on the three cells are in doc/loop.
   * - R5 CPA on uninformative samples
     - Identical traces give NaN correlations, and leakage-only samples can score 1.0 for key 0000.
     - Serious
     - Score only samples whose spread reaches 1 % of the static style's largest spread, one floor for both styles, and fail on NaN.
     - Not built. ``project:study:cpa``.
   * - R6 AND split
     - The AND table of the CBSPAL paper splits paths one to three, so the rising output charges no inner node for AB = 00 and one for AB = 11.
     - Serious
     - cbspal_and2d uses the SyAL split, and symcheck's third rule refuses the printed split.
     - symcheck's case of the CBSPAL paper's printed split (tests/test_symcheck.py), which must fail rule 3. The and2d NED-ratio rows are measured by benches/energy_and2d.sp and still fail (0.11 to 0.38), for reasons that the split does not reach: the unequal wiring of the input pairs and the energy of inputs falling in T3 ("Energy, balance and delay of the CBSPAL cells", section Findings). Held by ``cbspal:spec:and2d_ned_ratio_*``.
   * - R7 M6 that is backed up
     - In cbspal_xor2d the residue on Y drains into an inner node's M6, so deleting the M6 on Y moves NED by about 0.01 and is missed.
     - Serious
     - The gating fault deletes the M6 on Y of cbspal_bufd, and the xor2d fault stays in, listed if missed.
     - signoff's faults check. no_m6_bufd takes bufd_ned_ratio_12m5 from 0.026 to 0.582 at tt. no_m6_xor2d has no passing row to break while xor2d_ned_ratio_12m5 fails without it (0.278 at tt), so it is listed as ``cbspal:faults:no_m6_xor2d``. symcheck's rule 4 refuses both deletions.
   * - R8 CI budget
     - Whole-library fault builds and a fixed 10 ps step at 1.25 MHz put two-core CI near two hours.
     - Serious
     - One-cell fault builds, a maximum step of T/4000, and stage times measured on all cores and on two.
     - The README's stage table, measured on the first landing and again with the energy benches and the four faults (faults 334 s on 8 cores and 853 s on two, the whole signoff run 679 s and 1660 s). Rows for characterisation and routing are added as those stages exist.
   * - R9 Clear arcs from DIS
     - A rail follows PC1 down to about 1.2 V in T4, so a clear arc from DIS starts below 50 % or fights the latch.
     - Serious
     - Clear on ``!PC1``, output levels given by ``levels``, PC3 and DIS held by ``when``.
     - signoff's logic and liberty pass for the five cells at tt and ss, and its arcs pass but for the fall slews of the clear arcs, whose swing has no settled end (``cbspal:arcs:cbspal_*/*/slew/PC1-*/fall``, a 'tool:' row) and one clear delay at a 40 ns ramp.
   * - R10 Slew index
     - Indexing PC1 by the whole ramp makes signoff drive a 3.33 ns ramp for a 2 ns index, so every delay misses by about 20 %.
     - Serious
     - Indices are 20 % to 80 % times, so a 2 ns ramp is the 1.2 ns point.
     - signoff's arcs, which drive a 2 ns straight ramp for the 1.2 ns index and agree with our rising-edge tables within 5 %.
   * - Bufd legal vectors
     - cbspal_bufd has no B pins, so the two-input legal expression does not apply.
     - Minor
     - ``legal = "A ^ A_N"`` for cbspal_bufd.
     - Not built. ``cbspal:logic``.
   * - Fault without a build
     - A fault that rebuilds nothing keeps the old GDS in its copy and is never caught.
     - Minor
     - Every fault has a one-cell build.
     - Each [[fault]] in signoff/cbspal.toml builds with ``make extract CELL=...``, which draws and extracts its cell alone.
   * - Abutment sample
     - Eleven row cells in four flips make 484 junctions, near signoff's 500.
     - Minor
     - Past eleven row cells signoff covers a sample of the pairs.
     - signoff's abutment check, on five cells today.

Second review
-------------

Cases 3 and 4 were simulated on the extracted cbspal_bufd at 12.5 MHz and 10 fF per rail ("cbspal_bufd: review cases 3 and 4", section Results). The figures below are from its first run, at tt only. The run of ``make study`` repeats them at tt and ss on the layout with edge-to-edge clock tracks, where DIS delivers 15.9 fC at tt. Cases 1 and 2 need the routed block and the registers, which are not built.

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
     - Holds, partly built
     - p, k and en change only in stage 1's T1. Their Liberty pins get a hold constraint to PC1 falling, and the energy bench also runs with inputs held that way. The benches run both drives in one transient and take the worse.
     - ``project:review:static_input_timing``
   * - S4 DIS energy credited back
     - The case holds. The DIS source shows 0.16 fJ of v times i over a period, but delivers 15.7 fC on its rising edge, 51.9 fJ at 3.3 V, against a mean cycle energy of 26.8 fJ. About 1.65 fF of the 4.8 fF it drives is coupling to the PC3 track next to it.
     - Holds, fixed in the benches
     - The energy figure counts DIS as VDD times the charge it delivers on its rising edge, with no credit for returned charge, and the 0.5 limit stays. The sizing of M6 and the spacing of the DIS track are to be judged against that figure.
     - The energy benches count E_dis so, at VDD whatever the DIS swing, and tests/test_energy.py checks V times Q on an ideal 10 fF charged by a step (108.9 fJ as C V^2, and in ngspice) and VDD, not the swing, on a 1.2 V pulse. The DIS study (benches/study/dis_swing.py) chose a 1.2 V swing and 0.30 um M6. The energy-ratio rows still fail where listed (``cbspal:spec:*_e_ratio_*``).

Second reading and clock rows
-----------------------------

R11 to R15 come from the reading of the plan as changed for S1 to S4, and R16 to R19 from the reading of the clock rows. The last two rows are work that R12 and the study of cases 3 and 4 left behind.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11 Static CPA ranks 0000 first
     - In the static slice the key passes two gates that p does not, so for about two gate delays the trace follows HW(p) alone. Keys 0000 and 1111 score 1.0 there and 1010 scores 0.
     - Serious
     - p passes through the same gating pair with its enable tied high, hv_xor2_x1 has no input inverters, and registers cleared before capture join the trace once they exist.
     - Not built. The static CPA must rank 1010 or 0101 first, and a CPA test plants a skew. Held by ``project:review:static_cpa_skew`` and ``project:study:cpa``.
   * - R12 Energy ratio has no feasible width
     - On the extracted cbspal_bufd the power clocks alone cost 0.30 to 0.39 of the static XOR2 at tt up to 12.5 MHz and 0.75 at 125 MHz (1.04 at ss), and DIS at VDD adds 0.74 to 0.77. No width meets 0.5, so a loop constrained by it has no result.
     - Serious
     - The loop is constrained by the NED ratio and delay rows, records the energy ratio at every step, and exits 1 with the step of least violation when nothing is feasible.
     - tests/test_loop.py has a model with no feasible step, which must exit 1 with the schematic unchanged. The loop's runs on the three cells record the energy ratio of every step (doc/loop) and are constrained by it only with ``--max-e-ratio``.
   * - R13 Input window
     - The high rail stops following PC1 near \|Vtp\|, about 1.2 V, so a bench 30 % short of a T/8 hold finds no failure. The first rule also forbade a previous stage still rising 0.5 ns into T2, though the latch turns on only 0.73 ns into T2.
     - Serious
     - No input rises while PC1 is above \|Vtp\|. Setup and hold are measured by energy, and a rise fails when an output flips or E exceeds twice its mean.
     - ``besize setuphold``, which runs every CBSPAL cell at its Liberty setup and hold at 125 MHz and 30 % short of them. Three cases of cbspal_bufd at ss are listed misses (``project:setuphold:*``), and hold at 125 MHz reaches the start of T3 without a violation (``project:review:static_input_timing``).
   * - R14 Pair tolerance
     - At 125 MHz the ramp loss grows with C squared, so a 5 % difference within a rail pair moves the buffer's energy by about 8 %, most of the NED row.
     - Serious
     - The pair limit is half the NED row divided by the sensitivity of E - E_dis to rail capacitance, measured at 125 MHz and ss with 10 and 10.5 fF per rail.
     - Not built. That measurement in the block issue and the block's pair check. Held by ``project:review:rail_pairs``.
   * - R15 CBSPAL CPA scores the entry inverters
     - The hv_inv_x1 cells that make p_N draw tens of uA from VNW with HW(p), against a floor near 13 uA, so 0000 and 1111 score 1.0 and the reported rank describes the static entry.
     - Serious
     - The report ranks the keys on the sum, on the clock sources alone and on VNW alone.
     - Not built. The CPA report's three rankings. Held by ``project:review:cpa_three_rankings``.
   * - R16 Clock tracks joined by the router
     - Each cell's clock tracks stopped 0.105 um short of its sides, so the router wired every track separately. In the probe that was 37 % of the wire and about 6 fF on DIS1, and two stages side by side gave no violation.
     - Serious
     - The template part is fixed. The clock tracks of every CBSPAL cell run edge to edge, from 0 to the cell width, so abutted cells of one stage join their tracks. The block part is still to come, with special clock nets, one stage per row, static cells in rows of their own and our own row check on the placed block.
     - The template part by signoff's drc, lef and abutment checks of every cell. In the block, the six clock nets are special and each stage has its own row. Our row check (``besize.rows``, with a case of two stages in a row and one of a static cell in a CBSPAL row) passes on addround4.
   * - R17 One-site tap with tracks breaks M2.d
     - A track in a one-site cell is 0.096 um2 against the 0.144 um2 of M2.d, and signoff's drc places tap, hv_inv_x1, tap, hv_inv_x1, tap, so every track of every tap would be an error.
     - Serious
     - Fixed. The tap, and fill once it is drawn, hold no Metal2, and the block draws the rails over them.
     - signoff's drc, and its abutment check with the tap beside every cell.
   * - R18 Router still routes every clock pin
     - OpenROAD skips a net joined by abutment only when it has at most two instance pins and no block pin, so edge-to-edge tracks alone still left 334 of 936 um of clock wire in the probe.
     - Serious
     - The six clock nets are special nets, connected by stage row, and the block script draws each row's rails and a strap from each row end to the pin as special wires.
     - signoff's routed LVS of addround4, which passes with the rails drawn as special Metal2 wires from the left die edge, where the pins are, over the whole row. The block reports 120 um of rail on each DIS net. Its extracted DIS capacitance is not reported yet (``project:review:clock_rows``).
   * - R19 Routability not shown
     - The probe's clean route had two stages abutting and no rails over its taps, and 13 vertical Metal2 segments crossed tap bands that carry rails under the change.
     - Serious
     - Nothing is claimed until addround4 routes with stage rows, crossing CBSPAL rows on Metal4. If it can't route, the clock tracks move, never the limits.
     - addround4 routes with stage rows and no router violation, and its DRC and LVS pass in signoff's routed check. Signals route on Metal3 to Metal5 and reach the Metal1 pins by a Via1 and Via2 stack between the rails. This needs a Via2 whose Metal2 is a 0.69 um bar along the rails, in a run-time copy of the kit's technology LEF.
   * - DIS study
     - DIS at VDD adds 0.74 to 0.77 to the energy ratio, and more than half of its charge is the DIS track with its coupling to PC3.
     - Serious
     - A study beside the energy benches judges the DIS swing, the M6 width and the order of the clock tracks. Its figures are reported beside the specification rows, never used in them.
     - Built. benches/study/dis_swing.py (in ``make study``) ran every cell at five swings, tt and ss, three frequencies, with M6 as drawn, at 0.30 um and without the inner-node M6 (doc/dis_study.md). The library takes a 1.2 V swing and 0.30 um M6, and keeps the inner-node M6. PC3 moved to level 7. E_dis fell from 48.6 to 161.2 fJ to 10.4 to 29.0 fJ a cycle.
   * - Study decks
     - The first study decks included a netlist path that no command writes and took V times Q at 3.3 V at both corners, so they failed from a clean clone and were wrong at ss.
     - Minor
     - Fixed. ``make study`` extracts cbspal_bufd with signoff and runs both decks at tt and ss, each corner in its own run folder with its own VDD. A deck that fails or leaves out a result fails the run.
     - ``make study``, run of 2026-12-19 on commit a86c3da, at tt and ss ("cbspal_bufd: review cases 3 and 4", section Results).

Third review
------------

R20 to R24 come from the review of the second landing, which ran the project from a clean clone and measured what no bench covered. R25 to R29 come from the reading of the plan as changed for them. All of them are built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20 Latch body effect
     - With the latch NWell on VNW the conducting pMOS sees up to 3.3 V of source-bulk bias, so the high rail stops at 0.86 to 0.96 V after recovery and DIS dumps it every cycle.
     - Serious
     - M1 and M2 sit in an NWell island tied to PC1, folded into two fingers of 1.0 um each, at N = 17 ("Row template").
     - The energy benches on the redrawn cells, which print the largest forward bias of each rail over its island (fwd_v_F), and ``tests/cases/energy/fwd_bias.sp``, which checks that figure against ideal sources. Figures are in "Energy, balance and delay of the CBSPAL cells", section Latch well.
   * - R21 Input pairs wired unequally
     - A of cbspal_xor2d has 0.58 fF to VNW against 0.20 fF for A_N, and B of cbspal_and2d 0.41 fF against 0.09 fF for B_N, so each input edge moves up to 4 fJ between its driver and VNW.
     - Serious
     - Matched pairs drawn as mirror images on adjacent pin columns, within the limits of R25 ("Row template", section Rail pairs).
     - ``besize pairs`` on the extracted cells in ``make check``, ``tests/test_pairs.py`` (limits just past in both orders, a floating well, a missing rail, a garbled line, a missing netlist, an AC run of the extracted cbspal_bufd against the summed coupling) and ``tests/test_dualrail.py`` (each pair's Metal2 mirrors outside the crossing, pins on adjacent columns). cbspal_bufd meets the summed row at 0.018 fF; cbspal_and2d and cbspal_xor2d miss it at 0.039 and 0.036 fF (``project:pairs:cbspal_and2d``, ``project:pairs:cbspal_xor2d``).
   * - R22 Routed pairs unequal
     - In the routed addround4 the rails of a pair differ by up to 5.1 fF and 36 % of their mean.
     - Serious
     - Fat-wire routing with the split rails swapped at every bend, and an own pair check of the extracted block against half the NED row over the measured sensitivity.
     - ``python -m besize.blockpairs`` in ``make block``, against 5.098 %, half the NED row over the largest sensitivity measured by benches/study/rail_sensitivity.py (1.213, cbspal_bufd with static inputs at 125 MHz and ss). Tests in ``tests/test_blockpairs.py`` (a pair just past the limit in both orders, exactly at it, a missing net, a garbled line, a missing limits file, pairs found at 2 bits) and ``tests/test_rail_sensitivity.py``. With the fat wires every pair of addround4 is within 3.59 %, against 99 % before, and of addround8 within 5.04 %, against 58 % (README, section addround4).
   * - R23 Placement by luck
     - At 8 bits the block script put a cbspal_and2d across a tap, detailed_placement moved it into the entry row, and only LVS failed.
     - Serious
     - Cells on legal sites between taps in their stage's row, and a failure when legalisation moves one out.
     - block/addround4.tcl takes the bit count (``make block BITS=8``) from a netlist that block/addround.py writes. It packs each row's cells in bit order into the gaps between its taps, never leaving one site, gives each stage as many rows of four bits as it needs, and stops when detailed_placement moves a cell to another row or a row is left open. ``besize.rows`` then checks the placed DEF (``tests/cases/block/static_in_cbspal_row.def`` and ``cbspal_in_entry_row.def`` hold a cell in a row of the other kind). The block routes with no violation and passes the row check at 4 and 8 bits with the fat-wired pairs, and passed at 16 bits before them. CI builds 4 bits.
   * - R24 Random device faults
     - A draw of eight single-device faults left XN1 of cbspal_bufd at half width and the M6 on Y of cbspal_and2d deleted unseen by symcheck, LVS and the bench.
     - Serious
     - symcheck rule 4: M1 and M2 alike, every PDN device alike, one M6 from each output to VSS, an M6 on every inner node or on none, all M6 alike, with parallel fingers merged.
     - ``tests/test_symcheck.py``: both faults as patched netlists (``review_bufd_weak_n1``, ``review_and2d_no_m6y``) fail rule 4 and nothing else, with cases of a PDN device 5 % wide in either network and with split fingers, unequal latch devices in both orders, an inner node without M6, no inner M6 at all (passes) and unequal M6. ``make check`` runs rule 4 on the schematic and the extracted netlist of each CBSPAL cell.
   * - R25 Pair balance of 0.1 fF is too loose
     - A pair 0.1 fF apart to VNW moves 1.09 fJ per transition, NED 0.24 on 7.9 fJ.
     - Serious
     - Differences to VNW, PC1 and PC3 summed over a cell's pairs within 0.02 fF, to VSS and DIS within 0.1 fF.
     - ``besize pairs``, as for R21. VSS and DIS hold in all three cells. The summed row holds in cbspal_bufd (0.018 fF) and not in cbspal_and2d (0.039 fF) or cbspal_xor2d (0.036 fF).
   * - R26 The one-site tap needs its overhang
     - A one-site tap with its pSD inside its sides has 0.17 um2 of pSD against 0.25 um2 (pSD.k).
     - Serious
     - Every layer stays inside the cell's sides or runs exactly to them. The tap grows to four sites, which NW.e1 round its NWell tie needs anyway, with one contact per tie on the 0.48 um grid so that taps across a rail meet at any offset. Fill of two and three sites, placement with ``-disallow_one_site_gaps``. A one-site fill fails NW.a or NW.b whatever it carries ("Row template", section Wells, ties and taps).
     - ``tests/test_layout.py`` refuses a shape 5 nm past either side on each layer and accepts one exactly at it, and refuses a band short of a side. signoff's drc, abutment and routed checks of the tap, fill_2 and fill_3. The routed block is built at 4 bits in CI and was built at 8 bits with the same script (16 bits before the fat wires).
   * - R27 The island does not fit the first sizes
     - A tap across the VNW edge puts NWell 0.77 um into the row, so at N = 15 about 1.45 um is left for one nMOS and one pMOS width.
     - Serious
     - The latch folds into two fingers of 1.0 um per device and N rises to 17. The island sits over the middle of each cell, 1.80 um from its sides, and a CBSPAL cell carries the top of the VNW band, which two taps one site apart across a VNW edge would otherwise leave 0.48 um apart (NW.b).
     - "Row template", sections Height and Wells, ties and taps. ``CellLayout.island`` refuses an island past its limits (``tests/test_layout.py``), and signoff's drc and abutment pass for every cell.
   * - R28 A split fat wire still has one-sided neighbours
     - A wire beside a split pair couples to the near rail only, about 0.45 fF over 6.5 um of Metal3.
     - Serious
     - The split rails swap sides at every change of direction, and the fat net keeps one free track to other nets.
     - block/split.py swaps the rails at every change of layer and direction, and the rule keeps two free tracks, because with one a static net ran 104 um beside pb[0] and moved one rail by 6.3 fF. A bend on one layer can't swap. ``tests/test_split.py`` and the block's pair check.
   * - R29 Moving PC3 away from DIS saves nothing
     - PC3 is held at VDD through T1, so its coupling to DIS draws the same charge as any quiet neighbour.
     - Serious
     - Both Metal2 levels next to DIS stay empty, in the cells and on the block's rails.
     - Built in the cells. DIS is on level 5, PC3 on level 7 and the output straps on the pin rows, and ``CellLayout.check_quiet`` refuses any Metal2 on levels 4 and 6 (tests/test_layout.py). The DIS load fell from 3.52, 8.73 and 7.58 fF to 2.01, 4.31 and 3.99 fF (``besize pairs``). The block draws its rails at the cells' track heights. The block's pair check reports DIS1 at 37.72 fF and DIS2 at 36.61 fF and finds no Metal2 of the block's routing on the levels beside either DIS rail.

Fourth review
-------------

R30 and R31 come from the review of the third round of landings, which ran the project from a clean clone, repeated the energy figures with its own decks and drew ten random single-device faults. R32 to R36 come from the reading of the plan as changed for topology in the sizing loop and the energy floor, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30 A half-width footer passes every check
     - The random draw of seed 20261221 halved the footer XM3 of cbspal_bufd. NED ratio 0.0056 against 0.0077 at 12.5 MHz and tt, symcheck clean.
     - Minor
     - None in the design. The one footer is shared by both networks, so its width moves both alike.
     - ``tests/test_half_footer.py`` runs symcheck on the halved schematic and extracted netlist and the energy bench at 12.5 MHz and tt on the latter. It passes while the case is missed and listed (``project:review:half_footer_bufd``), and fails once a check sees it and the row is still there. The case is the cell as drawn before its F clamps. With the energy benches' real previous stage our runs give a NED ratio of 0.024 at 12.5 MHz and 0.020 at 125 MHz (tt).
   * - R31 n+ nodes below VSS
     - F of cbspal_xor2d reaches -0.43 V in T3 at tt, and no bench reported it.
     - Serious
     - The energy benches report the largest forward bias of an n+ node over VSS (nfwd_v_F), the lowest of both rails, F and every inner node, and the 0.4 V limit of the island applies to it.
     - ``tests/test_energy.py``: the bench's own node list and lines on ideal sources within 1 mV (F, an inner node and a rail lowest, unequal minima in both orders, no node below VSS), the list against the schematic's n+ nets, and the post step's largest and zero cases and garbled values. The signoff run of this landing gives 0.41 to 0.61 V in every cell with return-to-zero inputs, set by the low rail in T4, so each cell and corner is listed (``project:n_plus_bias:*``).
   * - R32 to R36 The loop's topology, screen, floor and second-batch gate
     - The cache by widths alone, a budget that only pays for starting points, a floor at one frequency, no variant acting on the forward bias, and an eased gate for the second batch.
     - Serious
     - The cache keyed by cell, topology, DIS swing, corners and widths, a screen before COBYLA, the largest energy ratio over every row as the energy objective, --max-fwd-v and a late DIS in the screen, and the users' gate kept.
     - Partly built. The cache key holds the cell, topology, DIS swing, corners, finger counts and widths, with a test of two topologies at equal widths (tests/test_loop.py), and ``--max-fwd-v`` constrains both forward biases. The topology screen, the late DIS and the energy objective over every row are not built, ``project:study:loop_topology``.

Findings since the fourth review
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Real previous stage
     - An unclamped cbspal_bufd left its low output near 0.8 V, and cbspal_and2d after it reached a NED ratio of 0.184 (ss, 125 MHz).
     - Serious
     - F clamps in every CBSPAL cell.
     - The energy benches' real previous stage.
   * - Liberty loads on the four-phase clock
     - At ss, 50 fF on cbspal_bufd or 30 fF on a two-input cell beside a bare rail resolved wrong.
     - Serious
     - Tables stop at 30 and 25 fF.
     - The loads benches.
