"""Characteriser: latches and C-elements into Liberty.

Measures a cell on the netlist that ``signoff extract`` writes, with the
kit's models, in ngspice, and fills the Liberty data model of
aster_keeper.liberty. The package has three levels, each importing only
the ones below it:

* bench and measures: the grids and rules, the ngspice bench, the job
  runner, and the energy windows, constraint searches and pin capacitance;
* latch and celement: the measurements of each kind of cell, neither
  importing the other;
* assembly: a cell's jobs by its kind, and its Liberty cell.

Inputs are straight ramps whose 20 to 80% time is the table's transition,
as signoff drives them. Delays run from 50% to 50%, slews from 20% to
80%. Each transient runs with ngspice's own step control and a maximum
step of 50 ps: ngspice puts a time point on every corner of the input
ramps, and its truncation-error control takes short steps wherever a
node moves, so the step limit only matters where nothing happens. Each
transient writes its waveforms with ``wrdata``, and is measured here
(aster_keeper.waves). One ngspice process runs all transients of a job
with ``alter``; a pool of workers runs the jobs, each in its own folder.

Constraints follow the capture boundary with the delay rule of the
second review (case R2): setup is the least time from a D edge to GATE
falling at which Q takes the new value with its D to Q delay within 10%
of the delay with GATE held high; the minimum pulse width of GATE is the
least high pulse after which Q takes the new value with its GATE to Q
delay within 10% of a long pulse's; hold is the least time from GATE
falling to a D edge at which Q keeps its value, moving no more than 10%
of the supply. Each search interpolates between the margins of its
bracket's ends (how far the delay or the disturbance lies from its
limit) and falls back to halving the bracket where a margin cannot be
measured or the bracket shrinks too slowly; both ends of the final
bracket are simulated.
"""

from aster_keeper.characterise.bench import (CONSTRAINT_TRANSITIONS, DELAY_PUSH_OUT, END_SPAN, HOLD_DISTURBANCE,
                                             INPUTS, LEAD, LOADS, MAX_STEP, NEAR, OPTIONS, PROBES, PULSE_TRANSITIONS,
                                             QUICK, RESOLUTION, SEARCH_STEPS, SETTLE_PER_PF, SETTLED, SETTLED_SHARE,
                                             TRANSITIONS, Bench, CharacteriseError, Edge, begin, cell_ports, inputs_of,
                                             larger, leak_line, node_sets, operating_point, output_phase, phase, pwl)
from aster_keeper.characterise.measures import (Constraint, Window, bisect, boundary, delay_margin, end_share,
                                                least_pulse, net_energy, pin_capacitance, taken, window)
from aster_keeper.characterise.latch import (clocked, combinational, edge_times, hold_search, input_figures, jobs,
                                             latch_state, leakage, passive_energy, point_jobs, pulse_search,
                                             setup_search, state_leakage)
from aster_keeper.characterise.assembly import (D_UNCHANGED, GATE_RISE_UNCHANGED, celement_cell, characterise,
                                                kind_jobs, latch_cell, library, measure)
