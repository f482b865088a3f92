Characterisation
================

The characteriser, aster_keeper/characterise.py, measures each latch on the
netlist that ``signoff extract`` writes, with the kit's models, at every corner
of the specification, and writes one Liberty library per corner
(lib/aster_typ_1p20V_25C.lib, lib/aster_slow_1p08V_125C.lib). The Verilog models
in verilog/ take their specify delays from the typical library.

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
(``method=gear reltol=1e-3``) and a maximum step of a twentieth of its input
transition, writes its waveforms with ``wrdata``, and is measured in Python
(aster_keeper/waves.py). A crossing that is not there, a short or garbled
waveform, or any ngspice error stops the run.

The measurements are split into 37 jobs per cell and corner; each job runs in
one ngspice process, in its own folder under build/sim/char/, and a pool of as
many workers as the machine has cores runs them.

=======================  ======================================================  ==========================
table                    what is simulated                                       grid
=======================  ======================================================  ==========================
D to Q, combinational    GATE high, D rises then falls                           transition 18.6, 96.6,
(positive_unate)                                                                 329.4, 640.8, 1263 ps by
                                                                                 load 1, 23.4, 39, 64.8,
                                                                                 108 fF
GATE to Q, rising_edge   D moved while GATE was low, then GATE rises; once for   as above
(non_unate)              a rising and once for a falling Q
internal power of Q      the supply's energy of those transients; a rising Q's   as above
                         load C V\ :sup:`2` is taken out
setup_falling,           searches, below                                         18.6 and 1263 ps on D by
hold_falling                                                                     18.6 and 1263 ps on GATE
min_pulse_width of GATE  search, below                                           18.6 and 1263 ps
passive power of D       D toggles with GATE low; GATE toggles with D at Q        the five transitions
and GATE
pin capacitance          charge over swing of the driving source at 18.6 ps,     one value per pin and edge
                         both edges, each side state; the mean is stated
leakage                  static power from all sources in the six states of      one value per state
                         D, GATE and Q
=======================  ======================================================  ==========================

The plan asks for grid points to be added where a table bends sharply. The
characteriser does not add any yet (signoff/pending, plan:char:bend_points);
signoff's ``arcs`` check compares each table at its sharp bends too, and
aster_latch_ref_1's tables pass there at both corners.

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

Each is a bisection to 1 ps between ends that are checked first (the lower must
fail and the upper must work; an undecided search stops the run). signoff's
``arcs`` check simulates each constraint again at one grid point and finds that
the cell works at the stated value and is disturbed 30% short of it, at both
corners.

Results
-------

aster_latch_ref_1 against sg13g2_dlhq_1 at the fastest grid point (18.6 ps, 1
fF; setup and hold at 18.6 ps on D and GATE). The project's figures are from
``make lib`` on 2026-12-19, the kit's from its own Liberty files.

================================  ==================  ================  ==================  ================
figure (ps)                       aster_latch_ref_1,  sg13g2_dlhq_1,    aster_latch_ref_1,  sg13g2_dlhq_1,
                                  typ_1p20V_25C       kit, typ          slow_1p08V_125C     kit, slow
================================  ==================  ================  ==================  ================
D to Q, rise / fall               82.8 / 84.3         176.5 / 156.2     133.4 / 133.9       273.1 / 241.2
GATE to Q, rise / fall            130.5 / 149.6       150.5 / 160.5     210.1 / 240.3       232.7 / 250.3
setup, D rise / fall              18.6 / -4.1         102.7 / 46.5      31.5 / -2.8         158.9 / 75.8
hold, D rise / fall               -12.1 / 19.8        -95.4 / -36.7     -21.4 / 27.5        -146.7 / -61.1
================================  ==================  ================  ==================  ================

The reference latch passes D straight through its input transmission gate to
in1, where sg13g2_dlhq_1 first inverts D and writes it through a clocked
inverter; so its D to Q delay is about half the kit latch's and its setup time
far shorter. Its hold time for a falling D is positive (19.8 ps at the typical
corner): a falling D that arrives up to that late after GATE's 50% point still
disturbs in1. study/characterisation_typ_1p20V_25C.md puts the project's characteriser on
sg13g2_dlhq_1 beside the kit's own figures at three grid points.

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

From ``make lib verilog`` on 2026-12-19 on this machine's 8 cores: 350
transients per cell and corner; 106 s (typical) and 113 s (slow) of wall time,
19.2 core-minutes for both corners. The searches take most of it: each setup or
hold search is 13 to 17 transients, most of them at the finest step.
