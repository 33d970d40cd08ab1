# Row template

Every cell of cbspal_hv sits on one row template. The site cbspal_site is 0.48 um wide, and a row is 15 pitches of 0.42 um, 6.30 um high. VSS runs on Metal1 along the bottom edge and VNW along the top edge, each 0.44 um wide and centred on the edge, so that flipped rows share them.

| item | value | reason |
| --- | --- | --- |
| site | 0.48 um by 6.30 um | Metal2 and Metal1 pitches of the kit's technology LEF |
| height | N = 15, 6.30 um | see below |
| rails | Metal1, 0.44 um, centred on y = 0 (VSS) and y = 6.30 (VNW) | as the kit's sg13g2_stdcell |
| nMOS Activ | top edge at 1.88 um, bottom edge at 0.42 um or higher | gate contacts on top then sit on level 5 |
| NWell | from 2.52 um to 0.77 um above the top edge, 0.62 um past each side | NW.d1 and NW.c1, NW.e1 round the tap's tie |
| pMOS Activ | bottom edge at 3.16 um | gate contacts below then sit on level 7 |
| pSD | a band over the whole width from 2.76 um to 6.00 um | neighbouring pMOS merge with no pSD.b notch |
| ThickGateOx | whole cell, 0.27 um past each side and 0.42 um past each edge | TGO.a round the tap's ties, TGO.e between cells |
| PC3, DIS, PC1 | Metal2, 0.20 um, on levels 5, 6 and 9 (2.10, 2.52, 3.78 um) | CBSPAL cells only |
| clock track ends | on both sides of the cell | abutted CBSPAL cells of one stage join their tracks, as they join the rails |
| signal pins | Via1 landings centred on x = 0.24 + 0.48 i, y = 0.42 j | no pin on a clock track's level |
| gate length | 0.45 um nMOS, 0.40 um pMOS | Gat.a3, Gat.a4 |
| device width | 0.30 um to 4.00 um per finger, 0.05 um grid | |

## Height

The thick-oxide well rules set the height. An nMOS must stay 0.62 um from NWell (NW.d1) and a pMOS 0.62 um inside it (NW.c1), so 1.24 um lies between the two rows of Activ. That gap holds the gate contacts of both rows and one Metal1 track between them. Above the pMOS, a wire at the height of a top gate contact must clear the VNW rail by 0.22 um (M1.e).

| N | height | widest single-finger nMOS | widest single-finger pMOS |
| --- | --- | --- | --- |
| 14 | 5.88 um | 1.46 um | 1.95 um |
| 15 | 6.30 um | 1.46 um | 2.37 um |
| 16 | 6.72 um | 1.46 um | 2.79 um |

We chose N = 15. The budget estimate of the design review puts the latch pair near 2 um for the energy ratio at ss and 125 MHz, and 15 pitches hold a 2 um latch device in one finger with a top gate contact. N = 14 would split it into two fingers, and N = 16 adds 7 % to every cell with no device that needs it. A pMOS with its gate contact on top may be at most 2.37 um wide, because its own pSD reaches 0.59 um above its Activ and must stay 0.03 um from the tap's NWell tie (pSD.d1). An nMOS with its gate contact below stops near 1.18 um, where the contact meets the VSS rail's spacing. Wider devices take more fingers.

## Ties and taps

Logic cells hold no tie and no Activ under the rails. The tap is one site wide, with a substrate tie under VSS and an NWell tie under VNW that span the whole site, so two taps side by side merge. Its pSD reaches 0.20 um past each side to meet pSD.k. Logic cells label their well VNW and the substrate VSS, and signoff takes these pieces as joined by the taps of the row (`joined` in signoff/cbspal.toml).

## Clock rows

A row of CBSPAL cells carries one stage, so its PC1, PC3 and DIS run the whole row on Metal2 through abutted cells. Static cells hold no clock track and sit in rows of their own. The tap holds no Metal2 at all, because a one-site piece of track is 0.096 um2 against the 0.144 um2 of M2.d, and the block draws the rails over it. signoff's abutment check still places every cell beside every other, so a static cell that gains Metal2 must keep it 0.21 um (M2.b) from the track ends at its sides.

## Two-input CBSPAL cells

cbspal_and2d and cbspal_xor2d share one floorplan, drawn by besize/dualrail.py from the cell's paths. The nMOS row runs, left to right:

| piece | diffusion strips, left to right |
| --- | --- |
| M6 of Y | VSS, Y |
| M6 of the inner nodes of PDN-1 | N1, VSS, N2 |
| PDN-1 | Y, N1, F, N2, Y |
| M3 | F, VSS, F |
| PDN-2 | Y_N, inner, F, inner, Y_N |
| M6 of the inner nodes of PDN-2 | inner, VSS, inner |
| M6 of Y_N | Y_N, VSS |

Each network is one Activ with its four devices in series and a separate gate contact on top of every finger, so an inner node is a shared diffusion between the two devices of its path. The two halves mirror each other about the footer, and the two inner nodes of each network reach their M6 over straps of equal length. Every inner node therefore has the same diffusion and nearly the same wire, which the balance rows depend on.

| Metal2 level | holds |
| --- | --- |
| 2 | F across the middle, the inner node on the cell side of each network |
| 3 | the inner node on the footer side of each network |
| 4 | Y and Y_N to their M6 |
| 5, 6, 9 | PC3, DIS, PC1 |
| 7, 8, 10 to 12 | data inputs crossing the latch |

The latch sits over the footer. Y rises beside the inner end of PDN-1 into the drain of XM1 and runs under the latch to the gate of XM2, and Y_N rises beside PDN-2 into the drain of XM2 and runs over the latch to the gate of XM1, as in cbspal_bufd. The gate contacts of the data devices rise on Metal1 from level 5, and each input that has a gate in both networks crosses the latch on a Metal2 level of its own. Pins are placed where no Metal2 of the cell lies over them.
