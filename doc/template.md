# The gesteer tile

Every row cell of gesteer is drawn on one tile, so that you can place any two cells side by
side, or flipped in the row above, and their rails, bias track and substrate ties join. The
numbers below are those of `gesteer/template.py` and `gesteer/layout/tile.py`, as drawn by
gs_bias, gs_buf_1 and the fillers, with the reason for each. Layer names are the kit's.

| item | value | why |
|---|---|---|
| grid | 0.005 um | the kit's manufacturing grid; every shape is snapped to it |
| site | `gesteer_cml`, 0.48 um x 15.12 um, SYMMETRY Y | 0.48 um is the Metal2 pitch and the kit's CoreSite width, so gesteer rows and kit rows share the Metal2 tracks |
| height H | 15.12 um = 36 x 0.42 um = 4 kit rows | on the Metal1/Metal3 0.42 um grid; holds the npn13G2 row (its Activ ring 6.71 um high) above the VEE tie, and a 5.5 um rppd load above it with the 0.31 um EXTBlock-to-pSD space (EXTB.c) to the npn13G2's pSD |
| width | a whole number of sites | gs_bias 13.44 um (28 sites), gs_buf_1 30.24 um (63 sites), gs_fill_N N sites |
| VEE rail | Metal1, 1.68 um, centred on the bottom edge (0.84 um inside) | shared with the flipped row below; 1.68 um x 0.8 mA/um = 1.34 mA per rail segment (the kit's process specification, section 2.15: Metal1 1 mA/um at 105 C, 20 % kept for 125 C) |
| VCC rail | Metal1, 1.68 um, centred on the top edge | shared with the flipped row above |
| substrate ties | p+ Activ strips 0.36 um wide inside the boundary, along the VEE edge and both sides, pSD over them by 0.03 um, contacts every 0.36 um, Metal1 over the side strips up to 0.18 um below the VCC rail | abutting tiles (and the flipped row that shares VEE) merge two halves into one 0.72 um strip; the side Metal1 ties VEE to the substrate beside every device (LU.b). No strip runs along the VCC edge: a tie there could not be contacted under the VCC rail, and an uncontacted tie breaks LU.d1 (found by the kit DRC on the first gs_buf_1) |
| narrow tiles | a tile too narrow for two columns of tie contacts (gs_fill_1, 0.48 um) has one column in its middle; where the two side strips' pSD would leave a notch under 0.31 um (pSD.b), pSD covers the whole width | the fillers, which carry VCC, VEE, VB and the ties across a gap in a row |
| inner keep-out | device Metal1 0.18 um from the side strips (x >= 0.54 um); npn13G2 Activ 0.22 um from the tie Activ | M1.b; Act.b (0.21 um) on the grid |
| VB | Metal3, 0.42 um wide, centred at y = 18 x 0.42 = 7.56 um, full width, a pin with SHAPE ABUTMENT | joins by abutment; mid-height, so a row flip leaves it in place; no other Metal3 in the cell |
| signal pins | Metal2, 0.20 um wide, on the tracks x = (k + 0.5) x 0.48 um; a pair on adjacent tracks, P left of N | the router's Metal2 tracks; gs_buf_1: A_P, A_N, Y_P, Y_N on four adjacent tracks between the pair, EN beside the switch |
| npn row | npn13G2 rings 0.22 um apart (Act.b), the first ring's Activ 0.58 um from the left edge and 0.57 um above the bottom edge | Nx = 1: 6.52 um a device |
| load band | rppd loads above the npn row, body from y = 8.41 um, upper head tied to the VCC rail; at most 5.94 um of body in one segment | EXTB.c (0.31 um to the npn13G2's pSD) below; 0.16 um of margin to the top edge, so that a flipped row's loads keep EXTB.a/pSD.b across the VCC edge |
| resistor columns | rppd columns 1.32 um apart | Sal.b: 0.42 um between SalBlocks |
| bias columns | gs_bias's Rref in full-height columns, body from y = 1.50 um, at most 12 um a segment | M1.e: a head 0.22 um from the wide VEE rail |

The substrate ties are drawn strips of Activ, pSD, Cont and Metal1 rather than ptap1 PCells,
so that both LVS decks see VEE and the substrate as one net. No tie runs along the VCC edge,
for the reason given in the table.

You draw the tiles with `python -m gesteer library library.toml`. `make test` checks them
with signoff's drc (the kit's KLayout decks, the maximal deck included), abutment, lvs, pex
and lef checks, which pass for gs_bias, gs_buf_1 and the four fillers.
