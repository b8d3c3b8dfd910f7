# The gesteer tile

Every row cell of gesteer is drawn on one tile, so that you can place any two cells side by
side, or flipped in the row above, and their rails, bias track and substrate ties join. The
numbers below are those of `gesteer/template.py`, `gesteer/layout/tile.py` and
`gesteer/layout/supply_filter.py`, as drawn by gs_bias, gs_buf_1, gs_ef_1 and the fillers,
with the reason for each. Layer names are the kit's.

| item | value | why |
|---|---|---|
| grid | 0.005 um | the kit's manufacturing grid; every shape is snapped to it |
| site | `gesteer_cml`, 0.48 um x 15.12 um, SYMMETRY Y | 0.48 um is the Metal2 pitch and the kit's CoreSite width, so gesteer rows and kit rows share the Metal2 tracks |
| height H | 15.12 um = 36 x 0.42 um = 4 kit rows | on the Metal1/Metal3 0.42 um grid; holds the npn13G2 row (its Activ ring 6.71 um high) above the VEE tie, and the rppd load band above it with the 0.31 um EXTBlock-to-pSD space (EXTB.c) to the npn13G2's pSD |
| width | a whole number of sites, set by the devices or by Cf's MIM (below) | gs_bias 13.44 um (28 sites), gs_buf_1 36.00 um (75 sites, its devices need 30.24 um), gs_mux2_1 and gs_dlat_1 49.44 um (103 sites, set by their devices), gs_ef_1 68.16 um (142 sites, its devices need 46.08 um), gs_fill_N N sites |
| VEE rail | Metal1, 1.68 um, centred on the bottom edge (0.84 um inside) | shared with the flipped row below; 1.68 um x 0.8 mA/um = 1.34 mA per rail segment (the kit's process specification, section 2.15: Metal1 1 mA/um at 105 C, 20 % kept for 125 C) |
| VCC rail | Metal1, 1.68 um, centred on the top edge | shared with the flipped row above |
| substrate ties | p+ Activ strips 0.36 um wide inside the boundary, along the VEE edge and both sides, pSD over them by 0.03 um, contacts every 0.36 um, Metal1 over the side strips up to 0.18 um below the VCC rail | abutting tiles (and the flipped row that shares VEE) merge two halves into one 0.72 um strip; the side Metal1 ties VEE to the substrate beside every device (LU.b). No strip runs along the VCC edge: a tie there could not be contacted under the VCC rail, and an uncontacted tie breaks LU.d1 (found by the kit DRC on the first gs_buf_1) |
| narrow tiles | a tile too narrow for two columns of tie contacts (gs_fill_1, 0.48 um) has one column in its middle; where the two side strips' pSD would leave a notch under 0.31 um (pSD.b), pSD covers the whole width; where the two strips join (gs_fill_1), they end 0.60 um below the VCC rail | the fillers, which carry VCC, VEE, VB and the ties across a gap in a row. Abutted, gs_fill_1 and the strips beside it make one Metal1 line 1.20 um wide, or over 10 um in a run of 20, which must keep M1.e (0.22 um) and M1.f (0.60 um) from the rail |
| inner keep-out | device Metal1 0.18 um from the side strips (x >= 0.54 um); npn13G2 Activ 0.22 um from the tie Activ | M1.b; Act.b (0.21 um) on the grid |
| VB | Metal3, 0.42 um wide, centred at y = 18 x 0.42 = 7.56 um, full width, a pin with SHAPE ABUTMENT | joins by abutment; mid-height, so a row flip leaves it in place; every other Metal3 of the cell (the filter's via stacks) keeps at least one 0.42 um pitch from it |
| signal pins | Metal2, 0.20 um wide, on the tracks x = (k + 0.5) x 0.48 um; a pair on adjacent tracks, P left of N | the router's Metal2 tracks; gs_buf_1: A_P, A_N, Y_P, Y_N on four adjacent tracks between the pair, EN beside the switch |
| npn row | npn13G2 rings 0.22 um apart (Act.b), the first ring's Activ 0.58 um from the left edge and 0.57 um above the bottom edge | Nx = 1: 6.52 um a device |
| several emitters | an npn13G2 of Nx emitters is 1.85 um wider for each emitter past the first; its Nx emitter strips stand between its base strip (below) and its collector strip (above), and a Metal1 wire at the emitters' height runs across every strip (the PCell also joins them on its own Metal2) | the PCell's emitter pitch; the pin tracks between QL and QR keep 0.21 um (M2.b) from the PCells' Metal2 over the emitters |
| load band | rppd loads above the npn row, body from y = 8.42 um, at most 5.2 um of body in one segment; each chain ends on VCCI, and Rf's upper head is tied to the VCC rail | EXTB.c (0.31 um to the npn13G2's pSD) below; an upper head keeps 0.22 um (M1.e) from the wide VCC rail, and 0.16 um of margin to the top edge lets a flipped row's loads keep EXTB.a/pSD.b across the VCC edge |
| resistor columns | rppd columns 1.32 um apart; Rf in the column right of the RLP chain | Sal.b: 0.42 um between SalBlocks; a wider Rf grows to the right |
| resistor width | 0.5 um, or as wide as the segment's current needs, or wider where one segment would be under 0.5 um long (Rppd.e, Rsil.f); a wider segment's column is wider by as much | the SG13G2 process specification: rppd 1.2 mA/um (section 2.8), rsil limited by its contacts (section 2.7), 0.3 mA a contact (section 2.15); each head's bar contact counts as (w + 0.04 um) / 0.34 um contacts, rounded down, as the kit's PCell code counts it |
| loads past the pair | where RLN needs more columns than fit between QL and QR, RLP starts one column right of RLN's last, and Y_P runs from QR's collector on a 0.24 um Metal1 wire 0.19 um under the lowest lower head | the wire keeps M1.b to the heads above it; the degeneration must end 0.18 um under the wire, or the cell is refused |
| load segments | at most 12 series segments in each load | the cell grows by a column for each |
| switch | one sg13_lv_nmos finger where its width fits 2.24 um under the degeneration's free head; else the fewest fingers that fit 1.68 um under it, with their drains joined by a Metal1 bar at the head, their sources taken down to the VEE rail and their gates joined by a GatPoly bar under the Activ, contacted right of it; 2 um of width per 100 uA of itail, split on the 5 nm grid where it can be | one finger needs room under its Activ for the gate contact and EN's via; the finger's Activ keeps 0.20 um under the drain bar |
| keeper | MK, the kit's nmos lying along the row, its gate contacted on a poly stub over the channel's drain end and tied to the drain, its drain on a Metal1 bar to SW and its source strapped on Metal1 to the right strip (see Keeper below) | its channel keeps 0.30 um (pSD.j) from the pSD of the npn row and the resistors, and its Activ 0.21 um (Act.b) from the right strip's |
| bias columns | gs_bias's Rref in full-height columns, body from y = 1.50 um, at most 12 um a segment | M1.e: a head 0.22 um from the wide VEE rail |

## Two-level trees

gs_mux2 and gs_dlat place seven npn13G2 in the row: the far upper pair, the near upper pair,
the lower pair and the tail QT, with the degeneration and the switch right of QT as in gs_buf.
The near pair is the one whose emitters go to the lower pair's left collector, so its
emitters reach that collector through the gap between them. The far pair's emitters run
down to a Metal1 channel 0.84 um under the base strips, along it to the gap of the lower
pair, and up on Metal2 to the right collector. Each pair's inputs are on two tracks in the
gap between its devices. The loads stand over the far pair. The left collectors join on
Metal2 0.65 um above the collector strips and the right ones on Metal1 two pitches higher,
and Y_P and Y_N (Q_P and Q_N) are on two tracks between the upper pairs.

In gs_dlat the hold pair is the far pair. Its left base runs up on Metal2 to the right
device's collector (Q_P), and its right base runs up to the left collectors' Metal2 wire
(Q_N), so the latch has no hold pins.

## Keeper

Every switched cell holds a keeper MK beside its switch, a diode-connected sg13_lv_nmos from
SW to VEE, sized by `design.keeper_size`. It is drawn with the kit's nmos PCell lying along
the row, so its length, which grows as the current falls, runs along the row as well.

In gs_buf, gs_mux2 and gs_dlat a Metal1 riser leaves the degeneration's free head for a bar
that runs to the keeper's drain. The bar lies one Metal1 space over the switch's source strips
where the keeper stands right of the head, and one space over the npn row's Activ where it
stands left of it. The keeper stands one Metal1 space over the bar, its channel at least
0.30 um from the pSD below. It takes the first of these places that keeps the kit's spaces
(M1.b, Act.b, pSD.d, pSD.j, Gat.b, Gat.d and Sal.d) to everything already drawn:

1. its drain over the head, within the width that the devices need,
2. its Activ against the right edge of that width,
3. the same two within the width that Cf's MIM sets,
4. its drain over the head or its Activ just right of Rf, whichever widens the cell less.

A keeper that reaches into the load band therefore stands right of Rf. At high currents the
head is low, and a keeper there can stand under the band. In gs_ef the keeper stands one
Metal1 space over the SW wire that joins the two chains' heads, its drain over REN's head where
the devices' width allows, else against the right edge, and it moves right with the devices.

Only the longest keepers widen a cell, and only where the devices set its width. With nx 1
the keeper of 20 uA does not fit right of Rf from 285 to 312 mV of swing, so gs_buf_0p2 is
36.96 um wide where it was 35.52 um, and at 21 uA from 299 to 307 mV gs_buf_0p21 is 36.00 um.
A keeper that finds no place is refused with a message that gives its size.

The kit's nmos PCell draws no contacts in a finger under 0.3 um wide that is no whole number of
10 nm, such as the keeper's 0.155 um at 101 uA. The layout then draws both contacts itself,
centred in the PCell's 0.3 um pads.

## Supply filter

Every switching cell feeds its loads from an internal node VCCI. Rf, an rppd from VCC to
VCCI, drops Vf = 50 mV. Cf, the kit's cmim from VCCI to VEE, lies over the devices, its right
edge set by a Metal5 island near the cell's right edge. The top plate reaches the island on
TopMetal1, and a via stack there takes VCCI down to Metal2. The bottom plate goes down to the
VEE rail through a via stack near each end. gs_bias and the fillers have no filter and draw
nothing above Metal3.

| item | value | why |
|---|---|---|
| MIM | 13.32 um high, at y = 0.90 to 14.22 um; at least 0.90 um from the left edge, its right edge 2.79 um from the right edge (gs_buf_1: x = 1.135 to 33.21 um) | MIM.c (0.60 um of Metal5 around the MIM) plus the plate's 0.30 um keep-out; neighbouring and flipped cells' MIMs stay at least 1.80 um apart, over MIM.b (0.60 um) |
| Metal5 | the bottom plate (VEE), 0.30 um inside every edge; an island 0.62 um square centred at (W - 1.64 um, 8.40 um), 0.24 um right of the plate | half of Mn.f (0.60 um beside metal over 10 um wide with a run over 10 um) from each edge, so that plates of neighbouring cells keep Mn.f; Mn.e (0.24 um) between plate and island, whose run beside the plate is under 10 um; TV1.c (0.10 um) around the TopVia1 |
| TopMetal1 | the top plate (VCCI) and a strap 1.64 um high from it to a 1.64 um pad over the island; 0.82 um inside every edge | TM1.a and TM1.b (1.64 um); half of TM1.b from each edge; TV1.d (0.42 um) around the TopVia1; the pad is 1.72 um from a neighbour's MIM, over MIM.e (0.60 um) |
| TopVia1 | one 0.42 um via on the island, centred 1.15 um right of the MIM | TV1.a; the via is on no MIM, so it is no MIM contact (MIM.d and MIM.h concern the cmim's own vias) |
| VCCI | Metal2 at the loads' lower heads (y = 8.14 um), from the RLN chain through the RLP chain and Rf to the island stack; a riser from a chain's upper head when the chain has an odd number of segments | the Metal2 pins end below y = 6.5 um; the VB stack's Metal2 ends at 7.71 um |
| island stack | Via2, Metal3, Via3, Metal4, Via4 at (W - 1.64 um, 8.40 um), pads 0.40 um square | the Metal3 pad keeps 0.43 um from the VB track; Mn.d (0.144 um2) |
| plate stacks | Via1 to Via4 at y = 0.60 um, 1.0 um in from each end of the plate, pads 0.40 um square, the Via1 on the VEE rail | the plate's lower ring (y = 0.30 to 0.90 um) is the only part over the rail and under no MIM; the flipped row's stacks are 0.80 um away |
| Metal4 | the pads of the stacks only | Metal4 stays free for a block's signals |

A cell is as wide as its devices need, in whole sites. Where Cf's MIM with its island and
edge keep-outs needs more (the MIM's width plus 3.69 um, rounded up to whole sites), the
cell is drawn that wide and the build prints a note beside its views:

    gs_buf_1: drawn 36.00 um wide, the width that Cf's MIM (32.075 x 13.32 um) sets; its devices need 30.24 um

The devices' width falls where the degeneration needs fewer segments, and Cf grows slowly
with the current. At 0.26 V of swing the devices set 32.64 um up to 99 uA, and from 100 uA
the MIM sets 31.68 um over the devices' 30.24 um (`tests/test_layout.py` holds both cases).
At the default 0.3 V and nx 1 the devices set 35.52 um from 22 to 33 uA (five degeneration
segments), and a little more at 20 and 21 uA for the keeper (see Keeper). From 34 uA every buf
cell is as wide as its MIM sets. Cf grows with nx as well, because the hand model's load holds
9.8 fF for each emitter, so gs_buf_1_x10 is 313.44 um wide where its devices need 96.48 um.

One cap_cmim may hold at most 5625 um2 of MIM (MIM.g), which is 422.295 um of width at the
tile's height. A wider Cf is drawn as the fewest cap_cmim that keep within it, in parallel
(CF1, CF2, ... in the CDL, where one device is CF). Their widths differ by at most one 5 nm
grid step and add up to Cf's width, so the capacitance is unchanged. The MIMs stand side by
side 1.76 um apart, so that their top plates keep TM1.b, because the kit's cmim draws its top
plate up to 0.06 um past the MIM. The TopMetal1 strap runs from the first top plate across
the others to the island, and each bottom plate has its own two stacks. Each device adds
1.76 um to the width that the MIM sets, and the note gives every width:

    gs_ef_0p26_x6_s443: drawn 552.48 um wide, the width that Cf's MIM (2 cap_cmim of 273.46 + 273.46 x 13.32 um) sets; its devices need 111.84 um

Cf is largest in gs_ef_6p72_x10_s500 (nx 10, 672 uA, 500 mV, with either load and the switch
on or off): 1055.32 um as three cap_cmim, in a cell 1062.72 um wide.

## Emitter followers

gs_ef_1 places its six npn13G2 in one row. The P half (QTP, QDP, QFP) mirrors the N half
(QFN, QDN, QTN) about the pin tracks, so A_P, A_N, Y_P and Y_N lie on four adjacent tracks
between the followers, and each diode and source is wired as in gs_buf. REP's segments stand
left of QTP and REN's right of QTN, with the switch and EN right of REN and the keeper over
them. Rf stands in the first column, above the npn row and left of REP. The follower
collectors rise on Metal1 to the VCCI bus, and a Metal1 wire 0.5 um wide above the bus joins
the free heads of the two chains (SW, or VEE when the switch is off).

Across the parameter ranges (nx 1 to 10, itail 20 to 672 uA, the switch on or off) every
gs_ef cell is as wide as its MIM sets. The devices are then moved right by whole sites, so
that the switch's source strap to the right strip stays short, and the left part of the
cell holds the MIM alone.

## Power straps

The LEF of a filtered cell covers its Metal4 pads, Metal5 and TopMetal1 with OBS, so a
block routes its signals on Metal2 to Metal4 and keeps power off the plates. VCC and VEE
straps can run over the cells on TopMetal2, which no cell draws. They land on the rails only
where no plate covers them: over gs_bias, over a filler, or between the plates of two
cells that a filler keeps apart. Between two abutting cells the plates are 0.60 um apart,
too close for a Metal5 strap. A 2-site filler leaves 1.56 um between the plates, which holds
a 0.36 um Metal5 strap with Mn.f (0.60 um) to both. An 8-site filler leaves 5.48 um between
the cells' TopMetal1, which holds a 1.64 um TopMetal1 strap with TM1.b to both. These two
strap widths follow from the rules and have not been drawn or checked.

You draw the tiles with `python -m gesteer library library.toml`. `make test` checks them
with signoff's drc (the kit's KLayout decks, the maximal deck included), abutment, lvs, pex
and lef checks.

The kit's deck checks M1.e, M1.f, Mn.e and Mn.f as a separation between the metal and its
own wide part, which finds no pair in which both lines are wide, such as joined tie strips
under a rail. signoff's drc and abutment checks run that deck, so they pass such a pair.
`gesteer.wide_space` checks these rules as their text reads. tests/test_rows.py runs it on
each cell and on three rows of the default library (upright, flipped onto the shared VCC
rail and turned onto the shared VEE rail) with gs_fill_1 beside every cell and a run of 21
of them, and runs the kit's DRC on the same rows. That DRC runs without worker threads
(run_drc.py's `--density_thr=0`), because the threaded deep mode of KLayout 0.30.8 now and
then crashes with signal 11 on the maximal deck.
