Storage-node spacing
====================

A particle strike that deposits charge on two storage nodes at once can upset a
hardened latch that survives a strike on either node alone. The farther apart
the drains of different storage nodes sit, the less likely one track reaches
both. The spacing figure of a cell is the least Euclidean distance, in um,
between the drain diffusions of two different storage nodes, and the pair of
nodes that gives it. aster_keeper/spacing.py computes it.

What you measure
----------------

A drain diffusion of net N is transistor source/drain diffusion (Activ minus
GatPoly, ties excluded) that the extracted netlist connects to N. Both the NMOS
and the PMOS diffusions of a net count. The storage nodes are schematic net
names:

=================  ====================================
cell               storage nodes
=================  ====================================
aster_latch_ref_1  in1, nq, lo1
sg13g2_dlhq_1      qint, qint_b, net4, net7, net8, net9
=================  ====================================

The storage nodes of every cell are listed once, in aster_keeper/library.py,
and the benches take them from there (doc/qcrit.rst gives all of them).

How it is computed
------------------

The layout labels only ports, so you cannot find in1 from labels. The tool
therefore runs a layout-versus-schematic in KLayout (no GUI):

1. It reads the GDS and extracts the netlist. NMOS gates are Activ and GatPoly
   outside pSD, PMOS gates the same inside pSD; both are extracted as four
   terminal ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices, NMOS bulk on the
   substrate, PMOS bulk on NWell. Substrate ties (Activ in pSD outside NWell)
   tie the substrate; N-well ties (Activ outside pSD in NWell) tie the well.
   Nets labelled VSS are joined, and so are nets labelled VDD, because the
   two VSS rails of a double-height cell meet only outside it.
2. It reads the schematic: our SPICE with ``X`` calls of the models, or the
   kit's CDL with ``M`` cards. W and L become um; ``m`` multiplies W.
3. KLayout's NetlistComparer matches the two netlists, and the cross reference
   names each layout net by its schematic net.
4. For each pair of storage nodes it takes the least distance between their
   drain diffusions, edge to edge and corner to corner, and keeps the least
   pair. Where two pairs tie, the first pair in the order you gave wins.

The tool stops with ``SpacingError`` when:

* the GDS or schematic file is missing or cannot be read, or does not hold the
  cell;
* the layout does not match the schematic (the message lists the unmatched
  nets and devices);
* a storage node is not a net of the schematic, or its layout net has no
  drain diffusion.

Running it
----------

From Python::

    from aster_keeper import spacing
    result = spacing.storage_spacing(gds, schematic, "aster_latch_ref_1", ["in1", "nq", "lo1"])
    result.distance, result.nets      # um, and the two storage nodes

``spacing.cell_spacing(gds_folder, name)`` takes the schematic from cells/ and
the storage nodes from the library, ``spacing.kit_spacing()`` measures
sg13g2_dlhq_1 in the kit, and ``aster-keeper spacing [cells] --gds FOLDER``
prints the table below.

Results
-------

Run on 2026-12-21 with::

    make gds
    .venv/bin/python -m aster_keeper spacing

======================  ============  ============
cell                    spacing (um)  between
======================  ============  ============
sg13g2_dlhq_1           0.130         qint, net4
aster_latch_ref_1       0.130         in1, lo1
aster_latch_st_1        0.130         in1, lo1
aster_latch_cascst_1    0.130         in1, fb1
aster_latch_dice_1      0.210         x2, x3
aster_muller2_cascst_1  0.130         x, k1
aster_muller2_asym_1    0.130         x, n1
======================  ============  ============

A figure of 0.130 um is two nodes on either side of one gate of the kit's
least length. ``pytest -v tests/test_spacing.py`` checks the aster_latch_ref_1
and sg13g2_dlhq_1 values.

Hand calculation, aster_latch_ref_1
-----------------------------------

In the bottom half of aster_keeper/layout/aster_latch_ref_1.py the
transmission gates are one diffusion chain: terminals lo1, in1 and D at
slots 6, 8 and 10, gates T2 and T1 at slots 7 and 9, with slot(i) = 0.32 +
0.40 i. The chain's Activ reaches half a contact (0.08) plus the contact's
Activ enclosure (0.07) past its end terminals, and each GatPoly is 0.13 wide.

=====================  =============================  ===========
edge                   from                           x (um)
=====================  =============================  ===========
lo1 diffusion, left    slot 6 - 0.15 = 2.72 - 0.15    2.570
lo1 diffusion, right   T2 gate, 3.12 - 0.065          3.055
in1 diffusion, left    T2 gate, 3.12 + 0.065          3.185
in1 diffusion, right   T1 gate, 3.92 - 0.065          3.855
=====================  =============================  ===========

Both diffusions span the same heights (NMOS 0.48 to 0.98, PMOS 2.46 to 3.20),
so the lo1 to in1 distance is 3.185 - 3.055, the length of the T2 gate, as
the tool reports. The other pairs are farther: nq lies in the top half (mirrored, y from
4.36) at x 3.985 to 4.47, so nq to lo1 is 3.985 - 3.055 = 0.930 and nq to in1
is the corner distance from (3.855, 3.20) to (3.985, 4.36), sqrt(0.13² + 1.16²)
= 1.167. The tool's diffusion boxes for the three nets agree with these edges
to the nm.

sg13g2_dlhq_1
-------------

qint and net4 are the drain and source of the PMOS of the clocked input
inverter, so they lie one 0.13 um gate apart. Between qint and qint_b alone,
the least pair is the PMOS diffusions: qint ends at x = 3.685 and qint_b starts
at x = 4.48, with overlapping heights, 0.795 apart.

The two-node study measures the drains that collect a pair's charges. For
qint and qint_b tests/test_spacing.py holds both polarity pairs to the drain
boxes of the kit's GDS, read with klayout.db: qint's NMOS drain corner at
(3.565, 1.385) to qint_b's PMOS drain corner at (4.480, 1.905), 1.052 um, and
qint's PMOS drain corner at (3.615, 2.180) to qint_b's NMOS drain corner at
(4.720, 1.285), 1.422 um.
