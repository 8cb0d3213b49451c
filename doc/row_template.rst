Row template
============

Design
------

Every OVTL row cell stands on the site ``ovtl_hv_site``, 0.48 um wide and
5.04 um high, which is twelve horizontal routing tracks of 0.42 um. The cell
is built only from ``sg13_hv_nmos`` and ``sg13_hv_pmos`` under ThickGateOx.
The nMOS devices sit in the lower half of the cell and the pMOS devices in the
NWell of the upper half. Each cell carries its own substrate tie (ptap1) under
the VSS rail and its own well tie (ntap1) under the VDD rail, as the kit's
cells do, so that no placement rule depends on a tap distance.

The values are held in ``tech/rules.toml``, which every generator reads. The
tables below give each value once, with the kit rules that bound it. Heights
are measured from the VSS edge of the cell.

Site and tracks
---------------

============================== ========= ==================================
Item                           Value     Bound by
============================== ========= ==================================
site width                     0.48 um   M2.a, M2.b, V1.a, V1.b
row height                     5.04 um   NW.c1, NW.d1, NW.e1, pSD.i1, pSD.j1
vertical tracks (Metal2, 4)    0.48 um pitch, at 0.24 um + k x 0.48 um
horizontal tracks (Metal1, 3, 5) 0.42 um pitch, from the row origin
============================== ========= ==================================

The vertical tracks lie on the centres of the sites, so no track runs along a
cell edge. Every signal pin is drawn on Metal1 wide and tall enough to take a
Via1 with its Metal1 enclosure (V1.c) and end cap (V1.c1) on at least one
vertical track.

Layers across the row
---------------------

The layers below run across the whole cell at the same heights in every
cell, and are drawn to or past the left and right edges by the overhang
given, so that they merge across abutment and between flipped rows.

======================== ================= ============ ====================
Layer                    From, to (um)     Overhang     Bound by
======================== ================= ============ ====================
Metal1 VSS rail          -0.22 to 0.22     0            M1.e
Activ ptap1 strip        -0.15 to 0.15     0            Act.a, Cnt.c
pSD over the ptap1 strip -0.21 to 0.21     0.07 um      pSD.c1, pSD.k
pSD over the pMOS        2.23 to 4.86      0.07 um      pSD.i1, pSD.j1, pSD.d1, Cnt.g1
NWell                    2.23 to 5.81      0.62 um      NW.d1, NW.c1, NW.e1
Activ ntap1 strip        4.89 to 5.19      0            Act.a, Cnt.c
Metal1 VDD rail          4.82 to 5.26      0            M1.e
ThickGateOx              -0.42 to 5.46     0.27 um      TGO.a
======================== ================= ============ ====================

The tie strips carry one contact on every site centre, which keeps LU.a and
LU.b met in every cell and leaves FILL1 with a contact of its own. The pSD
strip under VSS is 0.42 um high so that a lone one-site cell still meets the
pSD area rule pSD.k. The VDD tie needs 0.62 um of NWell beyond it (NW.e1),
which the flipped row above shares.

Device region
-------------

========================= =============== =============================
Item                      Value           Bound by
========================= =============== =============================
nMOS diffusion            0.61 to 1.61 um pSD.j1 below, NW.d1 above
pMOS diffusion            2.85 to 4.46 um NW.c1 below, pSD.i1 above
gate contact centre       2.10 um         Cnt.e
nMOS gate length          0.45 um         Gat.a3
pMOS gate length          0.40 um         Gat.a4
diffusion to cell edge    0.11 um         Act.b, pSD.c
Metal1 to cell edge       0.09 um         M1.b
GatPoly to cell edge      0.09 um         Gat.b
pin height                0.26 um         V1.a, V1.c, M1.c1
========================= =============== =============================

A finger is at most 1.0 um wide in nMOS and 1.61 um in pMOS. The gap of
1.24 um between the two diffusions is set by NW.d1 and NW.c1 together, and
holds the gate contacts and the output bar. The nMOS diffusion is drawn
against the top of its band and the pMOS diffusion against the bottom of
its band, so that the gates are as short as the gap allows.

The gap holds two rows of Metal1 of the pin height. The gate pads lie on the
lower row, centred on the gate contacts, and the output bars on the upper
row, one Metal1 space (M1.b) above. A bar that takes no Via1 on a vertical
track over the drains is widened towards the nearest track.

Tap cell
--------

``ovtl_tap`` joins a wide ptap1 block to the VSS strip and a wide ntap1 block
to the VDD strip, each covered by Metal1 that meets its rail. The ptap1 block
reaches up to 1.61 um, 0.62 um below the NWell (NW.f1), and the ntap1 block
starts at 2.85 um, 0.62 um inside it (NW.e1). Both blocks stand 0.185 um
inside the cell edges, so that the block's pSD keeps pSD.d from a neighbour's
nMOS and pSD.b from another tap's pSD. Their contacts are on a 0.36 um pitch
(Cnt.b1). The tap leaves out the pSD over the pMOS band, where its ntap1 block
lies, and a neighbour's pSD overhang stays clear of that block by pSD.d1.

Buffer
------

``ovtl_bufx2`` places two inverter stages side by side, each on whole sites
and drawn as an inverter of its own number of fingers. The first stage, of
one finger, takes the three sites of ``ovtl_invx1``, and the second stage, of
two fingers, the next five. The first stage's drain strap is not a pin. The
second stage's gate pad runs on the lower row from that strap to the first
gate of the second stage, between its source straps, so the net between the
stages stays on Metal1 inside the cell and appears in the LEF as an
obstruction. The output bar of the second stage is the pin X.

Tie cells
---------

``ovtl_tiehi`` and ``ovtl_tielo`` are one finger of the inverter's pair on
three sites, with the two drains wired apart. One device is diode-connected,
its drain joined to the shared gate, and holds the gate of the other device,
whose drain is the pin. No gate is tied to a rail. The devices are 0.5 um
nMOS and 0.8 um pMOS, half of the inverter's, because a tie output carries
only leakage.

In ``ovtl_tiehi`` the nMOS is the diode, which holds the gate near VSS, and
the pMOS drives HI. The nMOS drain strap meets the gate pad on the lower row,
and the pMOS drain strap ends in the bar of the upper row. In ``ovtl_tielo``
the pMOS is the diode and the nMOS drives LO. The nMOS drain strap ends in a
bar on the lower row, so the pMOS drain strap stops at the upper row, runs
along it to the gate contact and steps down to the gate pad there.

Fill cells
----------

``ovtl_fill1`` and ``ovtl_fill2`` are one and two sites wide and hold only the
layers of the row, which are the rails, the tie strips with their contacts,
the NWell, both pSD bands and ThickGateOx. They have no device and no pin but
VDD and VSS. Unlike the tap, they keep the pSD band over the pMOS, so that the
band runs on through a fill cell between two logic cells.

Keep-outs
---------

Metal2 to Metal4 are not drawn in the rail bands. The CRTL cells' capacitor
arrays keep Metal5 0.12 um (half of M5.e), MIM 0.3 um (half of MIM.b) and
TopMetal1 0.82 um (half of TM1.b) from every cell edge, so that arrays in
abutted cells meet those rules.

Capacitor arrays
----------------

``ovtl.capacitors`` draws the two capacitor arrays of a CRTL cell over its
transistor row, on Metal5, MIM, Vmim, TopVia1 and TopMetal1 only. A unit
capacitor is two MIM squares, each with its own Vmim to TopMetal1. The Vmim
is GDS layer 129/0, the layer of the kit's cmim cell, and is not TopVia1
(125/0). The bottom plates of one input sit on one Metal5 island, and the top
plates of one floating node are joined by one TopMetal1 plate. The second
array is the mirror image of the first about the middle of the cell. The
table gives the least square, which the rule table holds. A cell may draw
larger squares. MAJ3 draws squares of 1.5 um, the largest whose two rows
fit the row between the TopMetal1 keep-outs, and CG4 squares of 1.15 um.

========================== ================ ==============================
Item                       Value            Bound by
========================== ================ ==============================
square side                1.145 um         MIM.a, MIM.f (1.14 um holds
                                            only 1.2996 um2)
Vmim                       0.42 um          TV1.a
Vmim to square edge        0.36 um outer,   MIM.d
                           0.365 um inner
square rows                0.88 to 2.025 um TopMetal1 keep-out and TV1.d
                           3.015 to 4.16 um
island around its squares  0.6 um           MIM.c
island to island           0.24 um          M5.e
squares of one island      0.6 um apart     MIM.b
squares of two islands     1.44 um apart    MIM.c, M5.e
TopMetal1 plate            0.82 to 4.22 um  TM1.a, TV1.d
plate to plate             1.64 um or more  TM1.b
stack landings, Metal4     0.29 by 0.5 um   V4.c1, M4.c1, M4.d
========================== ================ ==============================

The rows of squares are set by TopMetal1, which must keep 0.82 um from the
cell edge and enclose each Vmim by TV1.d, and not by Metal5, which would let
them start at 0.72 um. The two rows are 0.99 um apart, so two squares above
each other can only share an island. The squares of an array therefore stand
in slots, each of two squares of one island, except where an island ends
after an odd number of squares in either array. There a slot of one square
is used, alternately in the top and the bottom row, and an island whose
squares are split between such slots is bridged across the slot gap.

A threshold array cannot put the threshold plate on the upper row and VSS on
the lower row, as the architecture first placed them, since with the least
squares that needs 0.12 + 0.6 + 1.145 + 1.44 + 1.145 + 0.6 + 0.12 = 5.17 um of
height. Drawn that way with the islands 0.24 um apart, the deck reports MIM.c
on all six squares of a MAJ3 drawn without its bias unit. The MAJ3 arrays use
four slots instead. From the cell edge inward they hold two squares each of
the bias plate PU, PA, PB and PC, and on the other side two squares of PT,
two more of PT, one of PT in the top row with one of VSS in the bottom row,
and two of VSS.

Each island is brought down by Via4 onto a Metal4 landing under one of its
slots, off its squares, on the vertical track nearest the slot's middle.
Each node is brought down from its plate through TopVia1 onto a Metal5
landing and by Via4 onto Metal4 beside its array, so the two node stacks
stand side by side in the middle of the cell. The landings sit at half the
row height, or as near it as an island of single squares allows. The wiring
of the device row reaches each landing on Metal4 from the net's Metal3 track,
and an island of VSS is tied in the same way to a VSS strap of the row. The
MAJ3 arrays need 70 sites and the CG4 arrays 267. The node stacks are not on
tracks, as moving them there would take two sites more.

Two gaps in the kit's decks bear on the arrays. The KLayout check of M5.e
does not report two wide plates that face each other closer than 0.24 um,
so ``ovtl.capacitors`` holds the island space itself and fails on a rule
table whose island space is below M5.e. Magic's deck still checks the
withdrawn rule MIM.i, 0.81 um from a square to Via4, and asks 1.117 um from
the contact area around a Vmim to a TopVia1. The arrays meet neither, so a
Magic DRC run would report both, while the KLayout deck passes them.

Comparison
----------

The kit's own 1.2 V row is 3.78 um high (nine tracks). With the thick-oxide
ties, wells and rails of this template, such a row would leave 1.35 um of
height for an nMOS and a pMOS finger together, enough for fingers of only
0.45 um and 0.9 um. A 7.14 um thick-oxide row (seventeen
tracks) with the same ties, wells and rails would leave 4.71 um, against
2.61 um here. The 5.04 um row holds the inverter's 1.0 um nMOS and 1.6 um
pMOS in one finger each, so the taller row would add 42% to the area of every
cell without more drive per finger. Wider drives use more fingers instead.

============= ===== ======== ========== ===============
Cell          Sites Width    Area       Area on 7.14 um
============= ===== ======== ========== ===============
ovtl_invx1    3     1.44 um  7.26 um2   10.28 um2
ovtl_invx4    8     3.84 um  19.35 um2  27.42 um2
ovtl_bufx2    8     3.84 um  19.35 um2  27.42 um2
ovtl_tiehi    3     1.44 um  7.26 um2   10.28 um2
ovtl_tielo    3     1.44 um  7.26 um2   10.28 um2
ovtl_tap      4     1.92 um  9.68 um2   13.71 um2
ovtl_fill1    1     0.48 um  2.42 um2   3.43 um2
ovtl_fill2    2     0.96 um  4.84 um2   6.85 um2
============= ===== ======== ========== ===============

The areas on the OVTL row are those that ``signoff run signoff/ovtl_hv.toml``
reports as ``CELL.area_um2``, and the last column is the same width on the
taller row. The kit's ``sg13g2_inv_1`` is 1.44 um wide, so at 1.2 V it takes
5.44 um2, three quarters of ``ovtl_invx1``.
