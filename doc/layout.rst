Layout engine
=============

A cell's layout generator, aster_keeper/layout/NAME.py, describes each half row
and hands both halves to the column placer, aster_keeper/layout/columns.py. The
placer draws with klayout.db and takes every rule value (widths, spaces,
enclosures, end caps) from PDKMaster's SG13G2 technology through
aster_keeper/technology.py. It writes one GDS cell: the template of
doc/template.rst, the bottom half, the top half mirrored about the middle rail,
and the Metal2 of the nets that cross that rail.

How a half row is described
---------------------------

You describe a half row in its own coordinates, VSS at y = 0 and VDD at
y = 3.78:

================================  ===============================================================
call                              draws
================================  ===============================================================
``chain``                         a diffusion strip of NMOS (``"n"``) or PMOS (``"p"``) devices of
                                  one width: contacts under a Metal1 pad at each terminal x, gate
                                  GatPoly with its end cap at each gate x. Terminals listed in
                                  ``bare`` (stack nodes) get no contact.
``poly_vertical``,                GatPoly lines: a gate continued into the gap between the rows,
``poly_horizontal``               or a clock wire under Metal1
``poly_contact(x, y, pad)``       a gate contact with its GatPoly landing and a Metal1 pad
``metal1*``, ``rail_strap``       Metal1 wires; a strap from a terminal pad to the half's rail
``via1(x, y, pad)``               Via1 with its Metal1 and Metal2 enclosures
``pin(name, box)``                a signal pin: Metal1, its 8/2 pin shape and its 8/25 label
================================  ===============================================================

Coordinates are checked against the 5 nm grid, widths against the least
diffusion width and the cell width against the 0.48 um site; a description that
breaks one stops with an error that names it.

Choosing the engine
-------------------

The plan left two choices for the half-row engine: c4m-flexcell on a canvas
tuned to 3.78 um, or the project's own column placer. Both drew an inverter, a
transmission gate and a clocked inverter in a 3.78 um half row (0.48 um grid,
0.44 um rails), and the kit's KLayout DRC judged them. The table gives the
rules each cell broke.

==========================  ==============================  ===========================  ===========================
engine and canvas           inverter                        transmission gate            clocked inverter
==========================  ==============================  ===========================  ===========================
column placer, 3.78 um      none                            none                         none
flexcell, tuned_1 (0.44 um  Cnt.f, CntB.a, CntB.a1,         Cnt.j, Gat.c, LU.a, pSD.i    Cnt.d, Cnt.f, Cnt.j, CntB.*,
rails, 0.78 um devices)     CntB.b2, CntB.d, CntB.h1,                                    Gat.c, LU.a, M1.c1, pSD.i
                            CntB.j, Gat.c, LU.a, M1.c1,
                            pSD.i
flexcell, tuned_2 (0.50 /   as tuned_1                      Cnt.g1, Cnt.j, Gat.c, LU.a,  as tuned_1, with Cnt.g1 and
0.70 um devices)                                            M1.b, pSD.i                  M1.b
flexcell, tuned_3 (1.00 um  pSD.j                           M1.b, pSD.j                  M1.b, pSD.j
rails, off the template)
flexcell, tuned_5 (rail     LU.a, LU.b                      LU.a, LU.b                   LU.a, LU.b
taps removed by a code
change)
flexcell, c4m's own 5.31    none                            none                         none
um canvas (control)
==========================  ==============================  ===========================  ===========================

The table comes from one run on 2026-12-19 of the probe scripts
probes/column_placer.py and probes/flexcell_canvas.py as they were at commit
8b1a963 ("Template, column placer and aster_latch_ref_1 through signoff"). At
that commit each script ran the kit's KLayout deck, run_drc.py, on every cell
it drew, with the deck's extra rules on and density off, and counted the
violations per rule. The probe scripts now only draw the layouts and write
their GDS cells into the run folder you give them; DRC evidence for these
cells, if it is needed again, comes from the project's sign-off command,
``signoff``, not from a wrapper of the deck. The note *Flexcell canvas probe*
gives every canvas setting (section Canvases tried) and the violation counts
of that run (section Results).

Flexcell always draws a 0.30 um well tap under each rail, and no canvas
setting moves it; with 0.44 um rails that tap overlaps the devices. It needs
rails of at least 1.12 um, which the template cannot take. Without those taps
its cells need tap cells in the row (LU.a, LU.b), against the template's tap
policy.

**Decision: the project's own column placer.** It is clean on all three test
circuits at the template's 3.78 um half row, and it keeps the interface of the
plan: a half-row description in, a GDS cell out. PDKMaster still supplies the
rule values; flexcell is installed only as a dependency of
c4m-pdk-ihpsg13g2 and drives no cell.

The cells
---------

aster_latch_ref_1 is 4.80 um by 7.56 um (36.29 um2, 1.18 times sg13g2_dlhq_1's
30.84 um2; ``make study``). Its bottom half holds the GATE buffer and the two
transmission gates; the clk phase reaches the gates in GatPoly under the Metal1
of clkb, and the clk inverter's drains are joined by a GatPoly strap, so the two
phases cross without Metal2. Its top half holds the storage inverters and the
output inverter. in1 and lo1 cross the middle rail in Metal2.

aster_latch_st_1 is 5.76 um by 7.56 um (43.55 um2, 1.41 times sg13g2_dlhq_1's,
1.20 times aster_latch_ref_1's). Its bottom half holds the GATE buffer, T2 and
T1 on a stepped diffusion that shares the in1 column (T1 is half as wide again),
and the output inverter; its top half holds the Schmitt trigger and I2. T1's
1.11 um PMOS leaves no room for the reference's clock wiring, so here clkb runs
in GatPoly under a clk track in Metal1. The trigger's feedback NMOS and PMOS sit
one column apart, so that the NMOS's strap to VDD and the PMOS's strap to VSS
each cross the other row over a gate. in1, nq and lo1 cross the middle rail in
Metal2; lo1 needs one horizontal jog in Metal2 over the top half's NMOS row,
since no straight column lines its two ends up. It does not fit in 11 sites:
the bottom half needs 13 columns with two diffusion breaks.

aster_latch_cascst_1 is 4.32 um by 7.56 um (32.66 um2, 1.06 times sg13g2_dlhq_1's,
0.90 times aster_latch_ref_1's). Its bottom half holds the GATE buffer, the
clocked feedback inverter with its clock devices next to in1, and T1; its top
half holds the trigger's feedback pair, the trigger stacks and the output
inverter. clkb runs in GatPoly under a clk track, as in the ST latch, and the
feedback inverter's nq gate is cut at that GatPoly wire and contacted on both
sides. Only in1 and nq cross the middle rail in Metal2. It is smaller than the
reference latch: its feedback is one stacked chain that shares the in1 column
with T1, where the reference's feedback is I2 and T2 with a third net, lo1,
that crosses the middle rail.

aster_latch_dice_1 is 6.72 um by 7.56 um (50.80 um2, 1.65 times sg13g2_dlhq_1's,
1.40 times aster_latch_ref_1's). Its bottom half holds, from left to right, the
buffer inverter and the clk inverter on one chain, the four write gates, and
the two input inverters, which share one supply column and the db drain of the
fourth write gate; its top half holds the GATE inverter, the interlocked ring
as four node columns x1, x2, x3, x4 from left to right, and the output inverter
on x4. Each node's two drains are joined by its own Metal2 line, which also
crosses the middle rail to the node's write gate below, so x1, x2, x3 and x4
cross at x = 2.325, 3.345, 3.855 and 4.825 (x4 beside its node column at 4.875,
clear of the Q pin's access positions), and clkb at x = 0.795. d_inverted runs
from the input inverter at the right end to the buffer inverter at the left
end in Metal2 along y = 0.25, under the NMOS row's Via1s, and d_buffered
reaches the first write gate's column in Metal2; the D pin holds the contact
that joins the two input gates. The nodes of each sensitive pair, (x1, x3) and
(x2, x4), are one node column apart; study/two_node_typ_1p20V_25C.md gives the
distance between the drains that collect each pair's charges. A wider cell
could move them further apart; this one takes 14 sites, two more than the ST
latch, for the input and buffer inverters, and its first terminal stands 0.285
um from its left side.

aster_muller2_cascst_1 is 3.84 um by 7.56 um (29.03 um2, 0.94 times
sg13g2_dlhq_1's). Its bottom half holds the input stacks and the stacked keeper,
which share the gates A and B and the node x; its top half holds the Schmitt
trigger, each of whose four stack devices is two parallel fingers, and the
trigger's feedback pair. x crosses the middle rail in Metal2 at x = 3.48 and Q
at x = 2.97; x also needs Metal2 inside the bottom half, since its four drains
sit on different columns in the two rows. The top half's supply and Q columns
contact only the outer part of their diffusion, so that the st1 and st2 links
pass.

aster_muller2_asym_1 is 2.40 um by 7.56 um (18.14 um2, 0.59 times
sg13g2_dlhq_1's). Its bottom half holds the complex gate's A and BP devices and
the Q device of its pull-up, on the PMOS chain VDD | A | x | Q | p1 | BP | VDD and
the NMOS chain x | A | n1 | BP | VSS; its top half holds the output inverter and
the pull-down's Q device, which shares the inverter's VSS column. x, Q and n1
cross the middle rail in Metal2 at x = 0.27, 1.44 and 1.92. The A and BP pins
are bars between the bottom rows, and Q sits on the top NMOS drain. Four sites
hold the devices; the fifth keeps two Via1 positions on each of A and BP, since
x and n1 leave the bottom NMOS row in Metal2 through the gap that holds both
pins, and a Metal2 line closes every Via1 position on a track within 0.41 um of
its centre.

The pins' access rule counts the Metal2 spacing from a via's pad to the cell's
own Metal2 (doc/template.rst). When it came in, after the first block run, four
cells moved one Metal2 line each, with their widths and circuits unchanged:
nq of aster_latch_st_1 to x = 4.84, x4 of aster_latch_dice_1 to 0.05 um left of
its node column, and the x column of aster_muller2_cascst_1 to x = 1.415;
aster_muller2_asym_1 grew from four sites to five.

Blocks that the generators share stand once in the column placer: a pair of
NMOS and PMOS chains on the same columns (``chain_pair``), the gate span between
them (``gate_span``), a drain strap (``drain_strap``) and Via1 on both pads of a
column (``pads_to_metal2``). The three cells' GDS were compared by XOR before
and after the shared blocks moved there, and are equal.

``signoff run signoff/aster.toml`` on 2026-12-21 finds all six clean in DRC,
LVS, extraction, LEF, originality and abutment, with each other and with
sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dlhq_1.
