Critical charge
===============

The critical charge of a cell is the least charge that, struck onto one of its
storage nodes, flips the state that the cell holds. aster-keeper measures it for
every storage node, both polarities and both held states, on the schematic and
on the netlist that ``signoff extract`` writes, at both corners, and reports the
least with the node, polarity and state that gave it.

The bench
---------

aster_keeper/qcrit.py writes one ngspice deck for each search. The cell is
instantiated by the port names of its ``.subckt`` line, so the kit latch's order
(Q D GATE VDD VSS) needs nothing special. The ports tell the bench the cell's
kind: a latch has D GATE Q, a C-element A B Q.

A latch's held state is set up by the operating point, not written by a
transient:

=================  ==================================================================
cell kind          inputs
=================  ==================================================================
latch              GATE low (closed), D at the other value, so a flip cannot be
                   undone through the input gate, for the whole run
C-element          both inputs at the state at the operating point, where the cell
                   has one stable state; the moved input takes the other value at
                   0.1 ns (50 ps edge), so the inputs disagree, and the strike
                   comes at 0.3 ns; each input is moved in its own search
=================  ==================================================================

A C-element is not held by an operating point with its inputs apart: without
a keeper, x holds only dynamically while the inputs disagree, and its operating
point would be no state at all (0.79 V on x in tests/cases/muller_keeperless.spice).
The written state holds such a copy for the strike, as the plan's review
expects (third round, finding 14), and tests/test_celement.py finds it flipping
at 13.13 fC, below the intact cell's 25.67 fC on x and below the hand figure of
14.52 fC (1.5 times the trigger's gate capacitance on x times VDD/2), on the
schematics at typ_1p20V_25C (its printout under ``make test`` on 2026-12-19).

Node sets on Q and the cell's main state node choose which of the two stable
states the operating point finds; ngspice drops them once it has found it, so
the state is a true DC solution. A latch's transient then runs 2.07 ns:

=================  =====================================================================
time               what the bench does
=================  =====================================================================
0 to 50 ps         the held state; Q and the state node are checked (below)
50 ps              the strike: ngspice's EXP source with both delays equal,
                   i(t) = I0 (exp(-t/tf) - exp(-t/tr)), whose charge is I0 (tf - tr)
1.55 ns, 2.05 ns   Q and the cell's main state node are read
=================  =====================================================================

Each step of a search changes only the strike's amplitude, with ``alter`` on
the EXP source, and runs the transient again in the same ngspice process.

A positive strike drives current into the node (a hole collected at a PMOS
drain), a negative one draws it out (an electron at an NMOS drain). The pulse's
time constants, the bench's maximum time step, the search range, the bracket,
the read time, the charge tolerance and the load on Q are stated once, under
``[vars]`` in signoff/aster.limits.toml.

The cell holds its state when Q and its main state node each lie within 10% of
the supply (0.12 V at typ_1p20V_25C) of the rails that the state calls for, at
30 ps and throughout the first 50 ps, in every step of the search and of its
confirmation. A cell that does not, because it follows its input or stores
nothing, stops the search with an error that names the cell, the struck node
and the state; it can never read as "no flip". tests/test_qcrit.py runs the
bench on tests/cases/inverted_gate_latch.spice (the reference latch with its two
clock phases exchanged) and on tests/cases/and_as_muller.spice (an AND gate with
a C-element's ports), and both fail so.

The cell has flipped when Q and its main state node have both crossed VDD/2 and
stay there at both reading times. The struck node itself is not looked at: a
stack node can flip the cell and then return to its own value (second review,
case R4), and tests/test_qcrit.py strikes such a node in
tests/cases/stack_latch.spice. The storage nodes and the main state node of each
cell are listed once, in aster_keeper/library.py:

========================  ==========================================  =================  ====================
cell                      storage nodes                               main state node    state node holds
========================  ==========================================  =================  ====================
aster_latch_ref_1         in1, nq, lo1                                nq                 the complement of Q
aster_latch_st_1          in1, nq, lo1, st1, st2                      nq                 the complement of Q
aster_latch_cascst_1      in1, nq, st1, st2, fb1, fb2                 nq                 the complement of Q
aster_latch_dice_1        x1, x2, x3, x4                              x4                 the complement of Q
aster_muller2_cascst_1    x, st1, st2, k1, k2, p1, n1                 x                  the complement of Q
sg13g2_dlhq_1             qint, qint_b, net4, net7, net8, net9        qint_b             the complement of Q
========================  ==========================================  =================  ====================

st1 and st2 are the Schmitt trigger's stack nodes, fb1 and fb2 the stack nodes
of the cascode ST latch's clocked feedback inverter. Each is a diffusion that
two stacked devices share, so a strike can reach it; fb1 and fb2 have no
contact, and the extracted netlist still names them on the devices' lines. k1
and k2 are the inner nodes of the C-element's stacked keeper, p1 and n1 the
inner nodes of its input stacks. While the inputs disagree one device of each
input stack is on, so a strike on p1 or n1 reaches x through it, and a strike
that pushes p1 past VDD or n1 below VSS turns the other device on as well.
sg13g2_dlhq_1 has the same kind of nodes: net4 and net7 are the inner nodes of
its clocked input inverter, net8 and net9 those of its clocked feedback
inverter, the counterparts of fb1 and fb2. The library's latches write through
transmission gates and have no input stack.

Each of these nodes flips its cell at a finite charge, above the cell's least
(``make study`` on 2026-12-20, build/qcrit/):

======================  ======  ===========================  ===============  ===============
cell                    node    least strike                 schematic,       extracted,
                                (polarity, state, moved)     typ / slow (fC)  typ / slow (fC)
======================  ======  ===========================  ===============  ===============
aster_muller2_cascst_1  n1      -, 0, A                      27.47 / 22.60    24.82 / 20.33
aster_muller2_cascst_1  p1      +, 1, B                      31.74 / 25.03    28.42 / 22.32
aster_muller2_cascst_1  k2      -, 0, B (the cell's least)   25.46 / 20.59    23.58 / 19.08
sg13g2_dlhq_1           net9    -, 1                         8.85 / 7.07      8.85 / 7.10
sg13g2_dlhq_1           net8    +, 0                         12.80 / 9.43     13.13 / 9.80
sg13g2_dlhq_1           net7    -, 1                         78.66 / 85.63    78.00 / 85.63
sg13g2_dlhq_1           net4    +, 0                         85.63 / 109.05   86.36 / 114.25
sg13g2_dlhq_1           qint    -, 1 (the cell's least)      8.74 / 6.95      8.82 / 7.07
======================  ======  ===========================  ===============  ===============

The DICE latch's storage nodes are its four interlocked nodes; the outputs of its
input and buffer inverters (db, d_inverted, d_buffered) are no storage nodes,
since the write gates that they lead to are off while the latch holds. Its
operating point gets node sets on all four nodes (the pairs of library.py name
them), so that it starts in the state asked for.

Held state after a write
------------------------

An operating point holds the stack nodes that float while the cell holds at
their DC levels, where a write leaves them at the charge that the last edge put
on them, and they keep it for nanoseconds. ``make written`` (after ``make
study``) therefore measures every latch again with the state written by its own
inputs: the latch starts transparent with D at the state, GATE falls at 0.2 ns,
D moves to the other value at 0.4 ns, and the strike comes at 0.6 ns, 0.4 ns
after GATE falls; the reading times follow the strike as above. study/qcrit_written.md
holds every latch on both netlists at both corners (``make written`` on
2026-12-21):

=====================  ==============================  ==============================  ======================
cell                   operating point, extracted,     written, extracted,             written / operating
                       typ / slow (fC)                 typ / slow (fC)                 point, typ / slow
=====================  ==============================  ==============================  ======================
sg13g2_dlhq_1          8.82 / 7.07                     8.70 / 6.89                     0.987 / 0.975
aster_latch_ref_1      11.56 / 9.08                    11.56 / 9.08                    1.000 / 1.000
aster_latch_st_1       15.63 / 12.59                   15.63 / 12.59                   1.000 / 1.000
aster_latch_cascst_1   16.17 / 13.19                   15.96 / 12.97                   0.987 / 0.983
aster_latch_dice_1     no flip up to 200               no flip up to 200               -
=====================  ==============================  ==============================  ======================

The least strike is the same node, polarity and state in both set-ups. The
cascode ST latch loses up to 2.5% (on its schematic; 1.7% extracted). With 0
stored, its feedback stack node fb1 sits at 0.19 V at the operating point, and
at 0.46 V at the strike and still 0.38 V 2.8 ns after GATE fell when the state
is written (ngspice runs of the two set-ups on the schematic at typ_1p20V_25C,
2026-12-20). sg13g2_dlhq_1 loses up to 2.9%, with the floating stack nodes of
its clocked inverters; the reference and ST latches have none and move by no
more than the search's bracket.

The specification's rows (qcrit_ref, qcrit_st, qcrit_cascst, qcrit_dice,
qcrit_celement) hold the operating-point figure, the bench's own. Each minimum
lies at least 10% below the written figure too: qcrit_cascst's 11.6 fC against
12.97 fC. A C-element's held state is always written (above), so the written
set-up is for latches only.

The search
----------

One ngspice process, kept open in pipe mode, runs a whole search:

1. a scan of eight points from 0.1 fC to 200 fC on a logarithmic scale, from
   the lowest upwards, which stops at its first flipping point: the bisection
   only needs the lowest one;
2. if the first point does not flip and the strike pushes its node further
   towards the rail that the node holds (below), the next run is the scan's
   top, 200 fC; if the cell holds there, the result is "no flip at 200 fC,
   towards its rail", and otherwise the scan goes on from its second point,
   with that run as its last;
3. if no point flips, the result is "no flip up to 200 fC";
4. if the lowest point flips, the result is "flips at 0.1 fC or less";
5. otherwise it bisects on a log scale from the lowest flipping point
   downwards until the bracket is narrower than 0.5% of its upper end (eight
   halvings), and reports the upper end.

A fresh ngspice process then confirms the result: the bracket's lower end holds
and its upper end flips; or the lowest point flips; or, for "no flip", a 200 fC
strike pulls the struck node more than VDD/2 from its held value, which shows
that the pulse reached it. A strike towards its rail cannot pull its node that
far, since the node's junctions clamp it a little past the rail; its
confirmation at 200 fC must hold, must still find the node at its rail, and
must push it more than a quarter of the supply past its level.

Strikes towards a rail
~~~~~~~~~~~~~~~~~~~~~~

A strike runs towards its node's rail when the node, read 20 ps before the
strike at the first scan point (for a C-element, after its input moved), lies
within 10% of the supply of a rail and the pulse drives it further that way:
into a node at VDD, out of a node at 0. The reason to stop such a strike at the
top is measured, not physical: every strike of this kind on the five central
cells held at every charge of the scan (the table below), and the plan's design
review (finding 22) found on the schematics at typ_1p20V_25C that the
disturbance such a strike leaves on Q and the state node grows with the charge
up to 200 fC, so the top is its worst case. A stack node with only PMOS diffusion (k1, st1, fb1) can collect only
positive charge, which is its towards-rail polarity when it sits at VDD, so such
a strike is not unphysical; it is only harmless to the cell. Two-node strikes
never stop early, and every strike away from a rail, DICE's included, and every
strike on a node between the rails keeps the full search.

``python probes/towards_rail_scan.py build/probe/towards_rail`` ran all eight scan
points of every strike of the five central cells on their extracted netlists,
with no early stop (2026-12-21):

======================  =======  =================  =================  =======================
cell                    strikes  towards its rail,  of those, flipped  least push past the level
                                 typ / slow         at a scan point    at 200 fC, typ / slow
======================  =======  =================  =================  =======================
aster_latch_ref_1       12       6 / 6              0                  0.981 / 0.851 V
aster_latch_st_1        20       8 / 8              0                  0.974 / 0.852 V
aster_latch_cascst_1    24       8 / 8              0                  0.983 / 0.865 V
aster_latch_dice_1      16       8 / 8              0                  0.986 / 0.864 V
aster_muller2_cascst_1  56       18 / 18            0                  0.951 / 0.833 V
======================  =======  =================  =================  =======================

Each such strike now costs three simulations (the first scan point, the top and
its confirmation) where it cost nine; a strike that flips pays one run more
than before only if it is towards its rail and flips at the top. On
aster_latch_ref_1's and aster_latch_cascst_1's schematics at typ_1p20V_25C the
searches went from 152 to 116 and from 275 to 227 simulations, with the same
least critical charge (11.713 and 16.306 fC).

Guards
------

Each of these stops the run with an error; none is ever read as "no flip" or as
a number.

* A storage node or state node that is on no transistor line of the netlist
  (ngspice would make a new, empty node for it).
* An ngspice error line, a failed ``meas``, an early exit or no answer within
  600 s.
* A step whose status line is missing, repeated, garbled, or not the step that
  was asked for.
* A strike whose charge, integrated through a zero-volt sense source in series
  with it, differs from the request by more than 1%.
* A trace that is not the search that its scan and flips call for (the harness
  replays the search from the printed steps).
* A confirmation that does not hold.
* A cell that does not hold the state before the strike (above).
* A storage node that is a port of the cell: inside the subcircuit a port has
  its outer net's name, so the strike would reach a new, empty node.
* A value on a status line that is not a finite number. Python's ``float()``
  reads "nan" and "inf", and every comparison with nan is false, so a step of
  nan values would pass the charge check and the held-state check and read as
  "holds". tests/test_qcrit.py feeds nan, inf and -inf into each group of
  fields (charge, held state, flip readings, struck node, second node), and
  tests/test_study.py into the figures that the study reads back from
  signoff's run.

The least value over nodes, polarities and states is the cell's critical charge.
"No flip up to 200 fC" sorts above every finite value, and where a number is
needed it prints as 200 with ``qcrit_flipped = 0``.

Running it
----------

``make study`` runs every search of the study and writes the tables
study/qcrit_typ_1p20V_25C.md and study/qcrit_slow_1p08V_125C.md. You can run one
cell by hand::

    .venv/bin/python -m aster_keeper qcrit aster_latch_ref_1 --netlist schematic extracted --corner typ_1p20V_25C

Each search runs in its own folder under build/sim/qcrit/, with its deck and
ngspice's whole output, and a pool of one worker for each core that the run may
use (``taskset`` limits them) runs the searches. Results are saved as JSON under build/qcrit/.

Under signoff, the benches qcrit_ref, qcrit_st, qcrit_cascst, qcrit_dice and
qcrit_celement of signoff/aster.toml run the same searches on signoff's own
extracted netlist of each library cell at each corner and print ``qcrit_fC``
with ``qcrit_flipped`` and the node, polarity and state that gave it. The
``[[spec]]`` rows of the same names hold ``qcrit_fC`` to their limits, and
qcrit_dice_flipped holds the DICE latch's ``qcrit_flipped`` at 0, since a flip
between 190 fC and the search's top would pass qcrit_dice's minimum. In CI
(``make study STUDY_SIGNOFF_CELLS=...`` in .ci/run) the extracted rows of all
five library cells in the study tables are read from that run (signoff's
spec/values.csv and each bench's log), so those searches run once; the kit
latch's extracted rows and every schematic row are searched by ``make study``
itself.

The specification's rows hold the figure with the held state of an operating
point. ``make written`` measures every latch again with the state written by
its own inputs (below); it is a study and gates nothing.

Results
-------

From ``make study`` on 2026-12-20 (this machine, 8 cores, every search run by
``make study`` itself); the extracted figures of aster_latch_ref_1 agree with
the bench qcrit_ref of ``signoff run signoff/aster.toml`` the same day (11.56
and 9.08 fC). The study tables in study/ hold every cell:

=================  ==========  ================  ================  ===============
cell               netlist     typ_1p20V_25C     slow_1p08V_125C   node, polarity,
                               (fC)              (fC)              state
=================  ==========  ================  ================  ===============
sg13g2_dlhq_1      schematic   8.74              6.95              qint, -, 1
sg13g2_dlhq_1      extracted   8.82              7.07              qint, -, 1
aster_latch_ref_1  schematic   11.71             9.04              in1, -, 1
aster_latch_ref_1  extracted   11.56             9.08              in1, -, 1
=================  ==========  ================  ================  ===============

At both corners the weakest point of both latches is the node that the input
gate writes (in1, qint) holding a 1 against a negative strike. The reference
latch's critical charge is about a third above the kit latch's, from its larger
storage-loop devices. The study tables give the least node spacing beside
these figures (doc/spacing.rst).

Two-node strikes
----------------

A DICE latch holds its state in two pairs of nodes, and a strike on one of its
four storage nodes is undone by the others; it is upset by charge collected on
both nodes of a sensitive pair at once. A strike on clkb, which opens all four
write gates, flips the cell. ``aster-keeper pairs CELL`` strikes both nodes of
each pair of a cell (``pairs`` in aster_keeper/library.py) with equal charges, each
through its own strike and sense source and each with its own 1% charge check,
and searches the least charge per node that flips the cell, with the same scan,
bisection, guards and confirmation as the single-node bench. Each node gets the
polarity that pushes it away from its held value: negative on a node that
holds 1, positive on a node that holds 0. sg13g2_dlhq_1's qint and qint_b hold
opposite values, so they get opposite polarities. The search runs on the
extracted netlist at typ_1p20V_25C, in both held states.

``aster-keeper pair-tables`` writes study/two_node_typ_1p20V_25C.md, with the
distance between the drains that collect the two charges beside each figure: a
negative strike's charge is collected at an NMOS drain, a positive one's at a
PMOS drain, so the pair's spacing depends on the held state. tests/test_qcrit.py
strikes sg13g2_dlhq_1's pair with the nodes named in both orders and gets one
figure (6.777 fC per node on its schematic at typ_1p20V_25C, under ``make test``
on 2026-12-19), and tests/test_spacing.py measures its collecting drains in
both orders.

Fault copies
------------

The study measures a fault copy beside the intact cell where the plan names
one. ``aster-keeper qcrit-fault`` applies the fault's patch under tests/faults/
to copies of the cell's schematic and generator in build/fault/NAME/, draws the
copy's GDS with the patched generator, extracts it with ``signoff extract`` run
from that folder, and searches both netlists at both corners. A patch that does
not apply, or that changes only one of the two sources, stops the run
(tests/test_faults.py). The study tables label such rows "fault copy".

Second computation
------------------

Two figures are checked apart from the bench:

* **The pulse.** tests/test_qcrit.py drives the bench's own strike source into a
  10 kOhm resistor at the bench's 2 ps step and compares ngspice's integral of
  the current with the request, and the peak current with the hand calculation
  I0 (exp(-tp/tf) - exp(-tp/tr)) at tp = tr tf ln(tf/tr) / (tf - tr), both within
  1%. For 10 fC, I0 = 0.222 mA and the peak is 0.155 mA at tp = 12.8 ps. It also
  checks that a positive strike raises the node and a negative one lowers it.
* **The critical charge.** tests/test_qcrit_second.py runs the search for
  aster_latch_ref_1's weakest strike (in1, negative, state 1, schematic,
  typ_1p20V_25C; 11.713 fC under ``make test`` on 2026-12-19), then simulates
  the strike again with a deck written apart: a PWL current sampled every 1 ps
  in Python, a state written by a transient (GATE high, then closed, then D
  moved) where the bench starts from an operating point, batch mode with
  ``.meas`` lines. The latch holds at 0.97
  times the bench's figure and flips at 1.03 times it. A factor of 2 or a
  swapped polarity would break one of the two.
