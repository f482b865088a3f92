Characterisation
================

The characteriser, the package aster_keeper/characterise/, measures each cell
on the netlist that ``signoff extract`` writes, with the kit's models, at every
corner of the specification, and writes one Liberty library per corner
(lib/aster_typ_1p20V_25C.lib, lib/aster_slow_1p08V_125C.lib). The Verilog models
in verilog/ take their specify delays from the typical library.

The package has three levels, and a module imports only those below it
(tests/test_characterise.py, test_package_imports_only_downward):

===========  =====================  ============================================================
level        module                 holds
===========  =====================  ============================================================
bottom       bench.py               grids and rules, the ngspice bench, operating points, and the
                                    job runner, which takes the measuring function of a kind
bottom       measures.py            energy windows, the constraint searches, pin capacitance
kind         latch.py               a latch's measurements and jobs
kind         celement.py            a C-element's kinds, measurements and jobs
top          assembly.py            a cell's jobs by its kind, and each kind's Liberty cell
===========  =====================  ============================================================

A flip-flop or a mutex will be one more module at the kind level. The split
from one module into the package left the Liberty and Verilog byte-identical:
the committed job results of ``make lib`` on 2026-12-20, assembled by both, and
a fresh ``make lib`` run after the split, give the same files.

======================  ==================================================
command                 does
======================  ==================================================
``make lib``            characterises every cell at both corners and
                        rewrites lib/
``make verilog``        rewrites verilog/ from the typical library
``make build-lib``      the same into build/lib, which CI compares with
``make build-verilog``  lib/ and verilog/ (signoff's ``rebuilt`` check)
``make report``         runs the same characteriser on sg13g2_dlhq_1 and
                        writes study/characterisation_typ_1p20V_25C.md
======================  ==================================================

How it measures
---------------

Every input edge is a straight ramp whose 20 to 80% time is the table's
transition, as signoff drives its own runs. Delays run from 50% of the input to
50% of Q, slews from 20% to 80% of Q; the units are the kit's (ns, pF, pW, and
pJ for internal energy). Each transient runs with ngspice's own step control
(``method=gear reltol=1e-3``) and a maximum step of 50 ps, writes its waveforms
with ``wrdata``, and is measured in Python (aster_keeper/waves.py). ngspice puts
a time point on every corner of an input ramp, and its truncation-error control
takes short steps wherever a node moves, so the 50 ps limit only acts where
nothing happens. Against the earlier limit of a twentieth of the input
transition (0.93 ps at 18.6 ps), D to Q and GATE to Q at every transition with
1 fF and 108 fF moved by 0.5 ps at most and their slews by 1.7 ps at most, at
both corners (20 transients a corner, 2026-12-19). A crossing that is not
there, a short or garbled waveform, or any ngspice error stops the run.

The measurements are split into 37 jobs per cell and corner; each job runs in
one ngspice process, in its own folder under build/sim/char/, and a pool of one
worker for each core that the run may use runs them.

=======================  ======================================================  ==========================
table                    what is simulated                                       grid
=======================  ======================================================  ==========================
D to Q, combinational    GATE high, D rises then falls                           transition 18.6, 96.6,
(positive_unate)                                                                 329.4, 640.8, 1263 ps by
                                                                                 load 1, 23.4, 39, 64.8,
                                                                                 108 fF
GATE to Q, rising_edge   D moved while GATE was low, then GATE rises; once for   as above
(non_unate)              a rising and once for a falling Q
internal power of Q      the supply's energy of those transients, from the       as above
                         start of the input edge to the start of the next
                         edge; a rising Q's load C V\ :sup:`2` and the held
                         state's leakage are taken out (Energy windows)
setup_falling,           searches, below                                         18.6 and 1263 ps on D by
hold_falling                                                                     18.6 and 1263 ps on GATE
min_pulse_width of GATE  search, below                                           18.6 and 1263 ps
passive power of D       D moves with GATE low, each edge away from the stored     the five transitions
and GATE                 value: it rises with 0 stored and falls with 1 stored;
                         GATE toggles with D at Q
pin capacitance          charge over swing of the driving source at 18.6 ps,     one value per pin and edge
                         both edges, each side state; the larger side state
                         is stated (below)
leakage                  static power from all sources in the six states of      one value per state
                         D, GATE and Q, each at its own operating point with
                         node sets on Q, the main state node and the nodes of
                         the sensitive pairs (all four of the DICE latch's)
=======================  ======================================================  ==========================

C-elements
----------

aster_keeper/characterise/celement.py measures a 2-input C-element (ports A B Q) on the same
bench, A on the driver of D and B on the driver of GATE; the asymmetric
C-element, below, goes through the same code. Q takes the inputs'
value when they agree and holds while they disagree, so each edge of an input
moves Q only with the other input at one level. Each arc is one transient per
transition and load: both inputs start low, the other input rises (Q holds 0),
the moving input rises (Q rises), the other input falls (Q holds 1) and the
moving input falls (Q falls). The Liberty describes the cell with a
``statetable`` over A and B and an internal node IQ, Q with ``state_function :
"IQ"``, and gives each input two timing groups: Q's rise when the other input
is high and Q low (``when : "B&!Q"`` for A), with its rise tables, and Q's fall
when the other input is low and Q high (``when : "!B&Q"``), with its fall
tables. There is no setup or hold.

=======================  ======================================================  ==========================
table                    what is simulated                                       grid
=======================  ======================================================  ==========================
A to Q and B to Q        the arc transient above                                 the latches' 5 by 5
internal power of Q      the supply's energy of those edges, less a rising Q's   as above
                         load C V\ :sup:`2`
passive power of A, B    the input rises and falls with the other input low      the five transitions
                         and Q low (``when : "!B&!Q"`` for A), which moves no
                         output
pin capacitance          charge over swing at 18.6 ps, the other input low and   the larger side state
                         high
leakage                  the six states that a C-element holds, each at its      one value per state
                         operating point
=======================  ======================================================  ==========================

The Verilog model is a user-defined primitive with the C-element's table, so Q
starts at x, as a cell with no reset does, with specify delays of each input's
rise and fall of Q from the typical Liberty.

aster_muller2_cascst_1 at the fastest grid point (18.6 ps, 1 fF; the committed
lib/, written by ``make lib`` on 2026-12-20 and committed at 6500cfb): A to Q
231.6 / 298.1 ps (rise / fall) and B to Q 238.7 / 292.0 ps at typ_1p20V_25C,
375.0 / 463.4 and 385.6 / 455.1 ps at slow_1p08V_125C.
signoff's ``logic``, ``liberty`` and ``arcs`` checks accept the statetable
description at both corners (``signoff run signoff/aster.toml``, 2026-12-19).
Its 17 jobs take 70 transients a corner.

Asymmetric C-element
--------------------

aster_muller2_asym_1 is the asymmetric C-element of the plan's cell table: A
moves both edges of Q, BP only its rise.

=====  =========  ====================================================
port   direction  role
=====  =========  ====================================================
A      input      raises Q while BP is high; lowers Q whatever BP is
BP     input      raises Q while A is high; its fall never moves Q
Q      output     the held value
VDD    supply
VSS    ground
=====  =========  ====================================================

Q rises when A and BP are both high, falls when A is low, and holds while A is
high and BP low. The characteriser knows the cell by its ports and drives A on
net d and BP on net gate. Each kind of C-element is one record in
aster_keeper/characterise/celement.py, naming its inputs, its statetable and the inputs that
lower Q; the held states and the Verilog primitive's rows follow from the
statetable, so both kinds run through the same functions.

A's arc is the symmetric cell's transient: BP rises (Q holds 0), A rises (Q
rises), BP falls (Q holds 1), A falls (Q falls with BP low). Since A lowers Q
whatever BP is, a second transient measures A's fall with BP high: BP rises, A
rises (Q rises), A falls (Q falls). Which states of the other input an input's
fall lowers Q in follows from the statetable (``fall_sides`` in
aster_keeper/characterise/celement.py), so the symmetric cell keeps its one fall per input.
BP's arc ends after its rise: A rises (Q holds 0), BP rises (Q rises). Passive
power, pin capacitance and leakage are measured as for the symmetric cell. The
Liberty cell holds:

===================  ==============================================================
group                content
===================  ==============================================================
statetable           over ``"A BP"`` with node IQ: ``L - : - : L``, ``H H : - : H``,
                     ``H L : - : N``
timing from A        Q's rise ``when : "BP&!Q"``; Q's fall ``when : "!BP&Q"`` and
                     ``when : "BP&Q"``, each from its own transient
timing from BP       Q's rise ``when : "A&!Q"``; no fall group
internal power of Q  from A ``when : "BP"``: rise_power and the fall with BP high;
                     from A ``when : "!BP"``: rise_power as a ``scalar`` zero (A
                     raises Q only with BP high) and the fall with BP low; from
                     BP: rise_power, and fall_power as a ``scalar`` zero
passive power        A ``when : "!BP&!Q"``, BP ``when : "!A&!Q"``
leakage              the five held states of (A, BP, Q): 000, 010, 100, 101, 111
===================  ==============================================================

BP's fall_power is written as the kit writes the edge that a flip-flop's reset
never makes, a scalar zero, so that a power tool charges nothing to it and no
reader has to guess what a missing group means. signoff's ``arcs`` check takes
a zero table for an edge that cannot happen. It judges an output's energy as a
rise plus a fall from one related pin, so it simulates A's pair again but not
BP's rise on its own.

The Verilog model is a user-defined primitive with the rows ``0 ? : ? : 0``,
``1 1 : ? : 1`` and ``1 0 : ? : -``; Q starts at x. ``make verilog`` picks the
primitive from the cell's statetable and input pins in the Liberty, not from
its name. Its specify block holds ``(A => Q) = (rise, fall)`` and ``(BP => Q) =
(rise)``: a path delay covers every edge of its output (IEEE 1364, 14.3.1), and
with one value there is no fall figure for an edge that BP never makes.

At typ_1p20V_25C, at 18.6 ps and 1 fF, from lib/aster_typ_1p20V_25C.lib
(``make lib`` on 2026-12-20, on signoff's extracted netlist):

=========================  =========  =========
arc                        delay      Q's slew
=========================  =========  =========
A to Q, rise               91.1 ps    36.2 ps
A to Q, fall with BP low   66.4 ps    25.2 ps
A to Q, fall with BP high  66.2 ps    25.9 ps
BP to Q, rise              101.6 ps   36.2 ps
=========================  =========  =========

Q's rise is the slower edge, since two NMOS in series discharge x, where A's
PMOS alone charges it. A's two falls differ by less than a picosecond at this
point and by 0.7 ps at 108 fF (306.4 against 307.1 ps); the Verilog model's
fall from A is the slower of the two. The 17 jobs take 94 transients a corner.

Constraints
-----------

The constraints follow the capture boundary with the delay rule of the second
review of the plan (case R2), so that a timing tool that adds the table's D to Q
delay after a setup-limited arrival is not optimistic:

* **setup** is the least time from the D edge (50%) to GATE falling (50%) at
  which Q takes the new value (within 10% of its rail) with its D to Q delay no
  more than 10% over the delay with GATE held high;
* **hold** is the least time from GATE falling to the D edge at which Q keeps
  its value, moving no more than 10% of the supply;
* **min_pulse_width** is the least high pulse of GATE after which Q takes the new
  value with its GATE to Q delay no more than 10% over a long pulse's, taking
  the larger of the two values of D; a pulse is no shorter than its own edges.

A pulse's two ramps take 2.105 ns at 1.263 ns transition, and every latch
already works there: the search ends at its floor, and the characteriser says
so in its output ("the search ended at its floor ... min_pulse_width there is a
bound"). The table's value at 1.263 ns is then an upper bound on the latch's
least pulse, not a boundary of it; a timing tool that checks it is safe but may
be pessimistic. At 18.6 ps every latch's search ends inside its bracket.
tests/test_characterise.py, test_pulse_search_at_its_floor_says_so, holds a
search that works at the floor and one that works only 0.3 ns above it.

Each search closes a bracket to 1 ps between ends that are checked first (the
lower must fail and the upper must work; where one does not, the bracket moves
past it and doubles, at most four times, and an undecided search stops the
run). Its starting bracket is half the two edges' ramps plus 0.2 ns either side
of zero. Each point gives a margin: how far Q's delay lies over its limit, or
how far Q's disturbance lies over 10% of the supply. The search halves the
bracket until it is narrower than 40 ps with a measured margin at both ends,
and then puts the next point where the line between the two ends' margins
crosses zero (regula falsi, with the Illinois rule that halves the margin of an
end that stays twice), or one picosecond past the end that moved last where
that line lands within a picosecond of it. A point where nothing is captured
has no margin, and the search halves there. Every edge of every point starts
after 0.2 ns of quiet time, however far the gap moves it, so both ends of the
bracket are always simulated. signoff's ``arcs`` check simulates each
constraint again at one grid point and finds that the cell works at the stated
value and is disturbed 30% short of it, at both corners (``signoff run
signoff/aster.toml --only arcs,liberty,logic,rebuilt``, 2026-12-19).

Pin capacitance
---------------

A timing tool takes one capacitance for the net that drives a pin, so the
Liberty states the larger of the two side states for each pin and edge. D of
aster_latch_ref_1 reaches its input transmission gate with no buffer: it sees
1.45 fF with GATE low and 6.15 fF with GATE high, where in1, I1's input and the
feedback gate's junctions hang on it. The library states 6.144 fF (typical) and
6.183 fF (slow). signoff's ``arcs`` check measures 1.449 to 6.146 fF and 1.527
to 6.184 fF and accepts both values (the run named above). GATE drives one
inverter and sees 2.54 fF in either state.

Energy windows
--------------

Each energy is the supply's energy in a window that runs from the start of its
input edge to the start of the next edge. Where Q moves, the events of a
transient are spaced by the input's span (2 ns and three ramps) and 20 ns for
each pF of load, 2.16 ns at 108 fF, since Q's 20 to 80% time under 108 fF is
about 0.69 ns at slow_1p08V_125C and its current dies away over several times
that. The supply current of the state held at the window's end, at that
state's own operating point (the leakage job's decks, with node sets as in the
leakage row above), is taken off over the whole window, never the current at
the window's start.

Every window records the current at its end (the mean over its last 50 ps) and
its mean current (the mean of the current's magnitude). In a window where Q
moves, the current left at its end beyond the held state's leakage must be at
most 1% of the window's mean current, or a node is still moving and the cell
fails. tests/test_characterise.py holds cases at 0.99% and 1.01% of the mean
(test_window_that_has_not_settled_fails), a window missing its state's
operating point, and a hand case of the window's energy and end current.

A window where Q holds (an input edge's own energy: D with GATE low, GATE
rising with Q equal to D, a C-element's input moving alone) is measured the
same way, but where its end lies past 1% the characteriser prints a note and
goes on. Stack nodes that a device charges in its subthreshold region keep a
tail after such an edge that stays near 1% of the window's mean current at any
window length: on aster_latch_cascst_1 at slow_1p08V_125C, after D falls with 1
stored, 1.0% of the mean is left at 10, 20 and 40 ns alike, while the window's
energy grows only from 1.227 to 1.261 fJ between 3 and 20 ns. ``make lib`` on
2026-12-20 printed such notes, over both corners, for D's fall of
aster_latch_st_1 (1.3 to 1.9%) and D's edges of aster_latch_cascst_1 (1.0 to
2.7%), and for a lone input's rise of aster_muller2_cascst_1 (2.1 to 5.0%) and
aster_muller2_asym_1 (A with BP low, 4.2 to 8.5%); signoff/pending keeps them as
plan:char:passive_window_tail. Every window where Q moves settled within 1%.

D to Q fall_power at 18.6 ps, at 1 fF and 108 fF (fJ). Before: the Liberty of
6500cfb, whose windows subtracted the current at their start and were 2.1 ns
long whatever the load; after: ``make lib`` on 2026-12-20 with the windows
above. At the slow corner the old 108 fF figure lost the previous rise's tail,
which was still drawing current when the fall's window opened.

=====================  ==================  ==================  ==================  ==================
cell                   typ, before         typ, after          slow, before        slow, after
                       1 fF / 108 fF       1 fF / 108 fF       1 fF / 108 fF       1 fF / 108 fF
=====================  ==================  ==================  ==================  ==================
aster_latch_ref_1      14.19 / 14.43       14.19 / 14.59       11.64 / 7.60        11.64 / 11.95
aster_latch_st_1       25.10 / 25.24       25.15 / 25.58       20.39 / 12.99       20.45 / 20.82
aster_latch_cascst_1   20.57 / 20.71       20.61 / 21.03       16.62 / 9.54        16.67 / 17.02
=====================  ==================  ==================  ==================  ==================

The rises under 108 fF read low the same way (D to Q rise_power of
aster_latch_ref_1 at slow_1p08V_125C: 3.89 before, 4.48 fJ after, against 4.19
at 1 fF). aster_latch_dice_1, whose write gates are fed by its own
inverters, gives 96.05 / 96.36 fJ at typ_1p20V_25C and 75.33 / 75.59 fJ at
slow_1p08V_125C (``make lib`` on 2026-12-21): the energy of each write includes
the current of those inverters while they overpower the interlocked ring.

Input energy counted once
-------------------------

A timing tool prices an output edge with the output's internal_power group of
the pin that moved it, and adds each input pin's own group at that pin's
activity. OpenSTA adds an input group without ``when`` at every edge of its pin,
on top of the output arc whose energy already holds the same edge. An input pin
therefore carries energy only for the edges that leave Q unchanged:

==========  ==========================  ================================================
pin         ``when``                    edges it prices
==========  ==========================  ================================================
D           ``!GATE``                   both edges while the latch is closed
GATE        none, fall only             every fall (GATE's fall never moves Q); its
                                        rise_power is a scalar zero
GATE        ``D&Q | !D&!Q``             a rise while Q already equals D; its fall_power
                                        is a scalar zero
A, B, BP    ``!`` other input ``&!Q``   an input's edges while the other input is low
                                        and Q low
==========  ==========================  ================================================

A C-element's input that lowers Q in both states of the other input (A of
aster_muller2_asym_1) has its output energy in two groups of Q, ``when : "BP"``
and ``when : "!BP"``, so each of A's falls is priced once.

aster_keeper/power_check.py checks the sum: it drives aster_latch_ref_1's
extracted netlist with GATE at 100 MHz and D moving so that Q takes D at each
GATE rise, follows D while GATE is high, and holds while D moves with GATE low
(50 ps edges, 3 fF on Q), and compares OpenSTA's report_power of one instance,
given the stimulus's activity on D, GATE and Q, with the power that ngspice's
VDD source delivers over four whole patterns. The two must agree within 10%
(tests/test_power_check.py; ``python -m aster_keeper.power_check --cell
aster_latch_ref_1 --lib lib/aster_typ_1p20V_25C.lib --corner typ_1p20V_25C``).
At typ_1p20V_25C, on 2026-12-20:

==============================================  ===========  ===========  ============
Liberty                                         ngspice      OpenSTA      OpenSTA /
                                                (uW)         (uW)         ngspice
==============================================  ===========  ===========  ============
lib/ of 6500cfb, GATE's group without ``when``  3.836        4.339        1.131
lib/ of ``make lib`` on 2026-12-20              3.836        4.097        1.068
==============================================  ===========  ===========  ============

The old Liberty charged GATE's rise energy (5.17 fJ) again at every GATE rise
that moves Q. What is left of the difference comes from OpenSTA weighing the
``when`` of GATE's rise group by the pins' duties as if they were independent:
it charges that group about half the time, although no GATE rise in this
stimulus finds Q equal to D. tests/test_power_check.py also edits a copy of
the Liberty so that GATE's rise is charged at every edge and shows the ratio
moving by that energy once a period (+0.135).

Internal energy of D while the latch is closed
----------------------------------------------

D's edge with GATE low moves charge through what couples D to the nodes that the
supplies hold: the drain junctions of the input gate's devices, their gate
overlaps to clk and clkb, and the wiring. A falling D draws that charge from VDD
for the PMOS side and a rising D returns it, so the two edges' energies nearly
cancel; what is left is the difference between the two stored states. The
characteriser measures each edge away from the stored value, as signoff's
``arcs`` check does. It first measured both edges with 0 stored, so its rise
and fall (-1.0895 and +1.0897 fJ at 18.6 ps) summed to 0.00022 fJ against the
0.1156 fJ that signoff's supplies give. With the fall taken with 1 stored
(+1.2012 fJ) the sum is 0.1155 fJ at the typical corner and 0.0934 fJ at the
slow corner, against signoff's 0.1156 and 0.0924 fJ.

tests/test_characterise.py compares the fall with a hand calculation of the
charge that couples D to VDD-held nodes, from the extracted netlist and the
kit's PMOS model: T1's PMOS drain junction to its N-well (area, STI and gate-edge
perimeters, each with its built-in voltage and grading), 0.387 fC over a 1.2 V
swing; its gate overlap to clkb, eps_ox / TOXOVO x LOV x W x 1.2 V = 0.393 fC;
and 0.197 fF of wiring from D to VDD and clkb. That gives 1.220 fJ against 1.201
fJ in the Liberty. The test allows 0.75 to 1.33 times the hand figure and needs
the rise to be negative, so a factor of 2 or a swapped edge fails it.

Results
-------

aster_latch_ref_1 against sg13g2_dlhq_1 at the fastest grid point (18.6 ps, 1
fF; setup and hold at 18.6 ps on D and GATE). The project's figures are from
the committed lib/, written by ``make lib`` on 2026-12-20 and committed at
6500cfb; the kit's from its own Liberty files.

================================  ==================  ================  ==================  ================
figure (ps)                       aster_latch_ref_1,  sg13g2_dlhq_1,    aster_latch_ref_1,  sg13g2_dlhq_1,
                                  typ_1p20V_25C       kit, typ          slow_1p08V_125C     kit, slow
================================  ==================  ================  ==================  ================
D to Q, rise / fall               82.9 / 84.4         176.5 / 156.2     133.4 / 134.0       273.1 / 241.2
GATE to Q, rise / fall            130.5 / 149.7       150.5 / 160.5     210.2 / 240.4       232.7 / 250.3
setup, D rise / fall              19.0 / -3.4         102.7 / 46.5      31.4 / -2.6         158.9 / 75.8
hold, D rise / fall               -12.2 / 20.1        -95.4 / -36.7     -21.0 / 27.4        -146.7 / -61.1
================================  ==================  ================  ==================  ================

The ST and cascode ST latches at the same points (``make lib`` on 2026-12-20,
after the Metal2 moves of doc/layout.rst):

================================  ======================  ======================  ======================  ======================
figure (ps)                       aster_latch_st_1,       aster_latch_cascst_1,   aster_latch_st_1,       aster_latch_cascst_1,
                                  typ_1p20V_25C           typ_1p20V_25C           slow_1p08V_125C         slow_1p08V_125C
================================  ======================  ======================  ======================  ======================
D to Q, rise / fall               167.0 / 188.8           166.8 / 189.2           272.6 / 300.2           271.7 / 300.4
GATE to Q, rise / fall            214.2 / 251.5           222.8 / 256.5           347.7 / 401.0           361.7 / 408.2
setup, D rise / fall              73.2 / 91.1             61.3 / 37.0             125.1 / 149.7           104.0 / 60.5
hold, D rise / fall               -56.9 / -52.8           -44.7 / -5.6            -95.2 / -85.2           -73.7 / -8.5
================================  ======================  ======================  ======================  ======================

aster_latch_dice_1 at the same points (``make lib`` on 2026-12-21): D to Q
310.0 / 343.5 ps (typical) and 499.5 / 546.0 ps (slow), GATE to Q 296.4 / 307.4
and 471.5 / 488.8 ps, setup 225.5 / 257.8 and 367.9 / 417.0 ps, hold -209.1 /
-240.0 and -340.1 / -383.9 ps. Its write passes two inverters of the base sizes
and then overpowers the interlocked ring, so its D to Q and setup are the
library's longest (doc/sizing.rst gives the write's margin).

The Schmitt trigger doubles D to Q over the reference latch: two devices in
series drive nq, and its hysteresis moves the switching point of in1 away from
VDD/2. Its setup grows with it, since setup is held to the same 10% push-out of
that D to Q delay.

The reference latch passes D straight through its input transmission gate to
in1, where sg13g2_dlhq_1 first inverts D and writes it through a clocked
inverter; so its D to Q delay is about half the kit latch's and its setup time
far shorter. Its hold time for a falling D is positive (20.1 ps at the typical
corner): a falling D that arrives up to that late after GATE's 50% point still
disturbs in1. study/characterisation_typ_1p20V_25C.md puts the project's
characteriser on sg13g2_dlhq_1 beside the kit's own figures at three grid
points; ``make report`` simulates the kit latch at those points only.

The plan asks for grid points to be added where a table bends sharply. The
characteriser does not add any yet (signoff/pending, plan:char:bend_points).
signoff's ``arcs`` check compares each table at its sharp bends too, and
aster_latch_ref_1's tables pass there at both corners (the run named under
Constraints).

Second computation
------------------

signoff simulates every delay, slew and constraint again; the pin capacitance it
only bounds within a factor of 1.35. tests/test_characterise.py therefore checks
GATE's capacitance against a hand calculation of the gate area it drives: one
inverter of NMOS 0.50 um and PMOS 0.74 um, L = 0.13 um, with the oxide
thicknesses of the kit's model file (toxo 2.2404 nm and 1.9704 nm, relative
permittivity 3.9): Cox W L = 1.00 fF + 1.69 fF = 2.69 fF, against 2.548 fF
stated in lib/aster_typ_1p20V_25C.lib. The test allows 0.8 to 1.25 times the
hand figure, which a factor of 2 would break.

Cost
----

A latch at one corner is 37 jobs and about 350 transients. Run one job after
another in one process on this machine (2026-12-19), aster_latch_ref_1 at
typ_1p20V_25C took 77.6 core-seconds: the setup and hold searches 216
transients and 40 s, the delay tables 50 transients and 19 s, the pulse-width
searches 35 transients and 11 s, the rest 20 transients and 8 s. ``make
lib`` for both corners on 8 cores took 23 s of wall time and 171 core-seconds,
since eight ngspice processes at once run slower each. doc/budget.rst holds
the figures of the CI run on two cores.
