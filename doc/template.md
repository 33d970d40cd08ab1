# Row template

Every cell of cbspal_hv sits on one row template. The site cbspal_site is 0.48 um wide, and a row is 17 pitches of 0.42 um, 7.14 um high. VSS runs on Metal1 along the bottom edge and VNW along the top edge, each 0.44 um wide and centred on the edge, so that flipped rows share them. The latch of every CBSPAL cell sits in an NWell island of its own, tied to PC1, so that its pMOS see no body effect ("Energy, balance and delay of the CBSPAL cells", section Latch well).

| item | value | reason |
| --- | --- | --- |
| site | 0.48 um by 7.14 um | Metal2 and Metal1 pitches of the kit's technology LEF, N = 17 (see Height) |
| rails | Metal1, 0.44 um, centred on y = 0 (VSS) and y = 7.14 (VNW) | as the kit's sg13g2_stdcell |
| nMOS Activ | top edge at 1.62 um, bottom edge at 0.58 um or higher | pSD.j1, 0.40 um from the pSD of a tap's substrate tie, which reaches 0.18 um |
| pMOS Activ | bottom edge at 2.86 um | NW.d1 and NW.c1 from the nMOS, 0.62 um each |
| VNW well | static cells: from 2.24 um to 0.77 um above the top edge; tap, fill and CBSPAL cells: 0.77 um either side of the top edge | NW.e1 round the tap's tie under VNW |
| latch island | one NWell on PC1, from 2.24 um up to at most 4.57 um, at least 1.80 um from either side | NW.b1 to the VNW well of any neighbour |
| pSD | static cells: a band from 2.46 um to 6.84 um; CBSPAL cells: the generator's, round each latch device | pSD.i1 below the pMOS, pSD.d1 to the tap's NWell tie |
| ThickGateOx | whole cell, side to side, and 0.42 um past each edge | TGO.e between cells, TGO.a round the tap's ties |
| DIS, PC3, PC1 | Metal2, 0.20 um, on levels 5, 7 and 8 (2.10, 2.94, 3.36 um) | CBSPAL cells only |
| levels 4 and 6 | no Metal2 | DIS draws the same charge from any neighbour, PC3 included, because PC3 is held at VDD through T1 |
| clock track ends | on both sides of the cell | abutted CBSPAL cells of one stage join their tracks, as they join the rails |
| signal pins | Metal1 landings centred on x = 0.24 + 0.48 i, y = 0.42 j, the two pins of a pair on the columns either side of the centre | no pin on a clock track's level; a pin under its own net's Metal2 takes that Metal2 into its LEF pin |
| gate length | 0.45 um nMOS, 0.40 um pMOS | Gat.a3, Gat.a4 |
| device width | 0.30 um to 4.00 um per finger, 0.05 um grid | |

## Sides

Activ, pSD and every metal but the rails stay inside the left and right sides. ThickGateOx, the VNW well and the rails run exactly to them and never past. Cells are then clean beside each other at any offset across rows, with nothing that must merge with a neighbour's overhang. `CellLayout.check` refuses a shape on any layer that reaches past a side, and a template band that stops short of one. The kit's device generator draws ThickGateOx 0.27 um round the Activ, so the placer leaves it out and the template's covers the device.

A static cell's well ends at its sides, and a CBSPAL cell beside it has no VNW well there, so every static pMOS keeps NW.c1 (0.62 um) to both sides. That makes hv_inv_x1 five sites wide.

## Height

The island of a CBSPAL cell sets the height. It holds the latch pMOS with 0.62 um of NWell round them (NW.c1), stands 0.62 um clear of the nMOS below (NW.d1), and keeps 1.80 um (NW.b1) to any well on another net that abutment can put beside it:

- The row across the VNW edge carries VNW well 0.77 um into this row, from the tie of a tap under the rail with NW.e1 round it. The island must end 2.57 um below the top edge.
- The row across the VSS edge may be a CBSPAL row of another stage, mirrored, so the island must start at least 0.90 um above the bottom edge. It starts at 2.24 um.
- A static cell, tap or fill beside it carries VNW well to its side, so the island keeps 1.80 um to both sides.

The stack from the bottom edge is then 0.58 um to the nMOS, the nMOS width, 1.24 um of well margins, the pMOS finger width and 3.19 um above the pMOS. With the PDN devices at 1.0 um in one finger:

| N | height | widest pMOS finger | latch of 2.0 um per device |
| --- | --- | --- | --- |
| 15 | 6.30 um | 0.25 um | eight fingers, no fit |
| 16 | 6.72 um | 0.67 um | four fingers of 0.5 um, an island 8.9 um wide |
| 17 | 7.14 um | 1.09 um | two fingers of 1.0 um, an island 5.8 um wide |

We chose N = 17. The latch keeps its 2.0 um per device in two fingers of 1.0 um, and the island of cbspal_bufd fits a 20-site cell with 1.92 um to either side. At N = 16 the four-finger latch needs a 26-site cbspal_bufd, 36 % more area than 20 sites at N = 17. The design review's estimate of 1.45 um for one nMOS and one pMOS width at N = 15 assumed the nMOS could start at 0.42 um, but pSD.j1 to the tap's pSD holds them at 0.58 um.

## Wells, ties and taps

Logic cells hold no tie and no Activ under the rails. Every cell but the tap labels the VNW well and the substrate, which the taps of the row join (`joined` in signoff/cbspal.toml).

Each CBSPAL cell holds two wells. The island over the latch is tied to PC1 by an NWell tie of 0.36 um under the PC1 track, between the two latch devices, which LU.a counts as the island's tie. The top of the VNW band, 0.77 um either side of the top edge, runs through the cell under the VNW rail. Without it, two taps one site apart in CBSPAL rows that share a VNW edge would leave 0.48 um between their wells (NW.b).

The tap is four sites wide. Its NWell tie under VNW must stay 0.62 um inside a well that ends at its sides (NW.e1), which takes 1.92 um, and its pSD stays inside the sides with 0.69 um2 (pSD.k). The ties under the rails are shared with the row across, where another tap may sit at any site offset. Each tie therefore has one contact at the tap's centre, on the 0.48 um grid, so that the contacts of two taps meet exactly or not at all, and lengths (1.20 um and 0.68 um) that leave two ties either overlapping or at least 0.21 um apart (Act.b).

A four-site tap can't fill a one-site gap, so addround4 is placed with `-disallow_one_site_gaps` and filled with fill_2 and fill_3, which cover every gap of two sites or more. There is no one-site fill, because none is clean beside both kinds of cell, and signoff's abutment check places every fill beside every cell. benches/study/one_site_fill.py runs the kit's DRC on a one-site fill between two cells of each kind (run of 2026-12-20):

| one-site fill | between two cbspal_bufd | between two hv_inv_x1 |
| --- | --- | --- |
| top of the VNW band, as fill_2 and fill_3 | clean | NW.b, a 0.48 um notch below it between the static wells |
| the whole static band | NW.a, its lower part 0.48 um wide | clean |
| no well | NW.b | NW.b |

Fill holds ThickGateOx and the top of the VNW band.

## Clock rows

A row of CBSPAL cells carries one stage, so its DIS, PC3 and PC1 run the whole row on Metal2 through abutted cells. Static cells hold no clock track and sit in rows of their own. The tap and fill hold no Metal2, because a one-site piece of track is 0.096 um2 against the 0.144 um2 of M2.d, and the block draws the rails over them. signoff's abutment check still places every cell beside every other, so a static cell that gains Metal2 must keep it 0.21 um (M2.b) from the track ends at its sides.

## The latch

M1 and M2 are two fingers each, drawn by the kit's generator with their gate contacts on top, either side of the island's tie: PC1, Y, PC1, then the tie, then PC1, Y_N, PC1. The PC1 track on level 8 crosses both devices and lands on each PC1 strip and on the tie. Each output rises beside its pull-down network, jogs at 2.58 um under its latch device into the middle strip, and rises outside the island to cross over it on Metal2 to the gate contact of the other device. The jog lies between the DIS landings on level 5 and the pMOS strips, which is why DIS sits below the latch.

PC3 runs on level 7, across the bottom of the latch, so that levels 4 and 6 beside DIS hold no Metal2 (`CellLayout.check_quiet`). The footer's gate rises at the centre of the cell to a PC3 landing under the island's tie. The tie sits 0.03 um above the PC1 track and takes its Via1 with the endcaps along the row, which keeps M1.b between the tie's Metal1 and that landing.

## Two-input CBSPAL cells

cbspal_and2d and cbspal_xor2d share one floorplan, drawn by besize/dualrail.py from the cell's paths. The nMOS row runs, left to right:

| piece | diffusion strips, left to right |
| --- | --- |
| M6 of the inner nodes of PDN-1 | N1, VSS, N2 |
| PDN-1 | Y, N1, F, N2, Y |
| M6 of Y and the F clamp gated by Y | Y, VSS, F |
| M3 | F, VSS, F |
| F clamp gated by Y_N and M6 of Y_N | F, VSS, Y_N |
| PDN-2 | Y_N, inner, F, inner, Y_N |
| M6 of the inner nodes of PDN-2 | inner, VSS, inner |

The latch and its island sit over the three middle devices, so that no data gate lies under the latch and every data gate can rise straight to its input strap above the island. Each network is one Activ with its four devices in series and a separate gate contact on top of every finger. The two halves mirror each other about the footer, and the two inner nodes of each network reach their M6 over straps of equal length.

| Metal2 level | holds |
| --- | --- |
| 2 | F across the middle, the inner node on the cell side of each network |
| 3 | the inner node on the footer side of each network |
| 4 | nothing, it lies beside DIS |
| 5 | DIS |
| 6 | nothing, it lies beside DIS |
| 7, 8 | PC3, PC1 |
| 10, 11 | Y and Y_N: pin row and cross row |
| 12, 13 | A and A_N: pin row and cross row |
| 14, 15 | B and B_N: cross row and pin row |

Both cells hold an F clamp gated by each output beside its M6, and both are 40 sites wide ("Energy, balance and delay of the CBSPAL cells", section Rail pairs and the F clamp).

Each output rises at both ends of its network, 0.08 um off the end strip away from the end gate, up to its pin row, where the two rises join on Metal2, and jogs from the inner rise under its latch device into the drain. The gate of its F clamp rises straight into the jog. The data gates at the two ends of a network then have the same output beside them. With a rise only at the inner end, A of cbspal_and2d (a gate at the outer end) had 0.14 fF more to VSS than A_N (a gate at the inner end). With the inner rise in the gap beside the M6 and a second rise outside the island, A had 0.54 fF to Y_N against 0.31 fF for A_N.

## Rail pairs

The two rails of a pair are drawn as mirror images about the cell's centre, and their pins sit on the two grid columns either side of it, in one row, so that the block can reach a pair with one wire. Each pair takes two Metal2 levels. On the pin row the first rail runs from its pin to the left and the second to the right, and on the cross row the other way round. Each rail's gates on its own side are joined on the pin row and those on the other side on the cross row, and both rows reach equally far out, to the outermost gate of the pair. A rail with both gates on one side (A and B_N of cbspal_and2d) keeps the other half as a stub.

Two rails that change sides must cross once, and the crossing is the one place where they are not mirror images. The first rail runs on Metal1 from its pin, over the second pin, to a Via1 past the centre (0.72 um for the outputs, 1.2 um for the inputs), and the second runs on Metal2 across the centre on the cross row. The outputs' crossing lies over the latch, between their pin row on level 10 and the gate bars. Their pins take their Via1 themselves (the first with its Metal2 ends along the row, the second with them up and down), which leaves only 0.235 um of the pin row open between PC1 and the crossing. The input pins are joined to a Via1 0.72 um from the centre on Metal1.

Each gate rises to its pair's pin row or cross row. Where one rail has more gates on one row than the other, a riser of the other goes on past its via, so that both rails carry risers of equal heights. The latch keeps its gate bars 0.185 um from the output pins (M1.b), which took 0.02 um more between the latch devices and the island's tie. In cbspal_bufd the input gates must rise outside the latch, so its PDN devices sit outside their M6 and F clamps, which share a diffusion as in the two-input cells. The cell was first drawn at 22 sites for that. Each CBSPAL recipe now gives a range of site counts and is drawn on the fewest even count that holds it, and cbspal_bufd holds 20, where its island and its nMOS row with the F clamps both set the width. Its input pair has no crossing and sits on level 14, two levels above the outputs' crossing. On level 12, A had 0.317 fF to Y against 0.197 fF from A_N to Y_N, because A's Metal1 ran beside the Metal1 of Y's crossing; on level 14 the two are 0.062 and 0.048 fF.

The LEF gives each signal pin as the Metal2 that its Via1 reach, on the pin row and the cross row. The Metal1 of a pin, which runs under the clock tracks in the risers and beside the other pin of the pair, is an obstruction. With the Metal1 as the pin, the router of addround4 dropped Via1 on the input risers under DIS1 and shorted p[0] to p[3] to it.

`besize pairs CELL` checks the extracted cell. The figures of this layout (run of 2026-12-21, `signoff extract` of the layout of this commit) are:

| cell | VNW, PC1 and PC3, summed | largest to VSS | largest to DIS |
| --- | --- | --- | --- |
| cbspal_bufd | 0.0182 fF | 0.014 fF | 0.0000 fF |
| cbspal_and2d | 0.0396 fF | 0.048 fF | 0.0020 fF |
| cbspal_xor2d | 0.0364 fF | 0.035 fF | 0.0000 fF |

cbspal_bufd meets the summed row, and the two-input cells miss it and are listed in signoff/pending. The outputs' crossing alone takes 0.017 fF of it in every cell. It sits just above the island, where Metal1 of Y and Metal2 of Y_N see the NWell on PC1 at different heights. In cbspal_and2d, A and B have a gate at the outer end of a network where A_N and B_N have theirs at the inner end. The tops of the two AND paths under Y_N are A and A_N, and the tops of those under Y are B and B_N, so no order of the SyAL paths avoids it.
