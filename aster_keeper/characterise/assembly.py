"""Characteriser top: a cell's jobs by its kind, and its Liberty cell from their results.

The top of the characteriser package. It picks a cell's kind (latch or
C-element) from its ports, runs that kind's jobs on the bench's pool, and
assembles each kind's Liberty cell (units: ns, pF, pJ, pW).
"""

import time
from pathlib import Path

from aster_keeper import liberty, spec as specification
from aster_keeper.characterise import bench, celement, latch
from aster_keeper.characterise.bench import (CONSTRAINT_TRANSITIONS, LOADS, PULSE_TRANSITIONS, TRANSITIONS,
                                             CharacteriseError, cell_ports, inputs_of, larger)
from aster_keeper.characterise.measures import net_energy, pin_capacitance


def kind_jobs(netlist: Path, cell: str):
    """(jobs, measuring function) of a cell's kind, from the ports of its netlist."""
    kind, inputs = inputs_of(cell_ports(netlist, cell))
    if kind == "celement":
        return celement.jobs(celement.kind_of(inputs)), celement.measure_job
    return latch.jobs(), latch.measure_job


def measure(netlist: Path, cell: str, corner, folder: Path, header_file=None, workers=None, job_list=None):
    """All jobs of a cell at a corner (or the jobs given, of the cell's kind), on a pool of workers."""
    jobs, measure_job = kind_jobs(netlist, cell)
    return bench.measure(netlist, cell, corner, folder, job_list or jobs, measure_job, header_file, workers)


def _table(rows, columns, value):
    return liberty.Table(list(rows), list(columns) if columns is not None else None,
                         [[value(r, c) for c in columns] for r in rows] if columns is not None else [[value(r, None) for r in rows]])



# internal power of the input pins: only the edges that leave Q unchanged, since an edge that moves Q is
# priced by the output arc, and OpenSTA adds an input group at its pin's full activity on top of it
D_UNCHANGED = "!GATE"
GATE_RISE_UNCHANGED = "D&Q | !D&!Q"


def latch_cell(cell: str, area: float, results, vdd: float) -> "liberty.Cell":
    """The Liberty cell of a latch from its jobs' results at a supply of vdd (units: ns, pF, pJ, pW)."""
    by_job = {job: result for job, result, _ in results}
    ns, pj, pf = 1e9, 1e12, 1e12
    held = by_job[("leakage",)]

    def energy(found):
        return net_energy(found, held["supply"], vdd)

    def delay_tables(kind):
        return {name: _table(TRANSITIONS, LOADS, lambda t, l: by_job[(kind, t)][l][name] * ns)
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}

    def power(kind):
        rise = _table(TRANSITIONS, LOADS, lambda t, l: energy(by_job[(kind, t)][l]["rise_power"]) * pj)
        fall = _table(TRANSITIONS, LOADS, lambda t, l: energy(by_job[(kind, t)][l]["fall_power"]) * pj)
        return rise, fall

    def constraint(kind):
        return {f"{'rise' if rising else 'fall'}_constraint":
                _table(CONSTRAINT_TRANSITIONS, CONSTRAINT_TRANSITIONS, lambda d, g, r=rising: by_job[(kind, d, g, r)] * ns)
                for rising in (True, False)}

    width = liberty.Table(list(PULSE_TRANSITIONS), None,
                          [[larger(by_job[("pulse", g, True)].value, by_job[("pulse", g, False)].value) * ns
                            for g in PULSE_TRANSITIONS]])

    def passive(pin, edge):
        return liberty.Table(list(TRANSITIONS), None,
                             [[energy(by_job[("passive", t)][(pin, edge)]) * pj for t in TRANSITIONS]])

    capacitance = by_job[("inputs",)]

    def capacitances(pin):
        return {name: value * pf for name, value in pin_capacitance(capacitance[pin]).items()}

    d_rise, d_fall = power("combinational")
    g_rise, g_fall = power("clocked")
    q = liberty.Pin("Q", "output", function="IQ", max_capacitance=LOADS[-1], min_capacitance=LOADS[0],
                    timing=[liberty.TimingArc("D", "combinational", "positive_unate", delay_tables("combinational")),
                            liberty.TimingArc("GATE", "rising_edge", "non_unate", delay_tables("clocked"))],
                    power=[liberty.PowerArc("D", None, d_rise, d_fall), liberty.PowerArc("GATE", None, g_rise, g_fall)])
    d = liberty.Pin("D", "input", max_transition=TRANSITIONS[-1], **capacitances("D"),
                    timing=[liberty.TimingArc("GATE", "setup_falling", None, constraint("setup")),
                            liberty.TimingArc("GATE", "hold_falling", None, constraint("hold"))],
                    power=[liberty.PowerArc(None, D_UNCHANGED, passive("D", "rise"), passive("D", "fall"))])
    # GATE's fall never moves Q; its rise moves Q unless Q already equals D
    gate = liberty.Pin("GATE", "input", clock=True, max_transition=TRANSITIONS[-1], **capacitances("GATE"),
                       timing=[liberty.TimingArc("GATE", "min_pulse_width", None, {"rise_constraint": width})],
                       power=[liberty.PowerArc(None, None, None, passive("GATE", "fall")),
                              liberty.PowerArc(None, GATE_RISE_UNCHANGED, passive("GATE", "rise"), None)])
    states = held["states"]
    mean_leakage = sum(value for _, value in states) / len(states)
    return liberty.Cell(cell, area, [q, d, gate], states, mean_leakage, latch=("D", "GATE"))



def celement_cell(cell: str, area: float, results, vdd: float) -> "liberty.Cell":
    """The Liberty cell of a C-element from its jobs' results at a supply of vdd (units: ns, pF, pJ, pW).

    The kind follows from the inputs that the arc jobs moved. An input that lowers Q in both states of
    the other input gets its output energy in two groups, one for each state of that input, so that no
    edge is counted twice.
    """
    by_job = {job: result for job, result, _ in results}
    kind = celement.kind_of(sorted({job[1] for job in by_job if job[0] == "celement_arc"}))
    ns, pj, pf = 1e9, 1e12, 1e12
    held = by_job[("celement_leakage",)]

    def figure(name, value, scale):
        # energies are windows, less the held state's leakage; delays and slews are seconds
        return (net_energy(value, held["supply"], vdd) if name.endswith("power") else value) * scale

    def grid(pin, name, scale, side=None):
        def value(t, load):
            found = by_job[("celement_arc", pin, t)][load]
            return figure(name, found[name] if side is None else found["falls"][side][name], scale)
        return liberty.Table(list(TRANSITIONS), list(LOADS), [[value(t, load) for load in LOADS] for t in TRANSITIONS])

    timing, power = [], []
    for pin in kind.pins:
        other, sides = kind.other(pin), kind.fall_sides(pin)
        timing.append(liberty.TimingArc(pin, "combinational", "positive_unate",
                                        {"cell_rise": grid(pin, "cell_rise", ns),
                                         "rise_transition": grid(pin, "rise_transition", ns)},
                                        when=kind.rise_when(pin)))
        for side in sides:
            timing.append(liberty.TimingArc(pin, "combinational", "positive_unate",
                                            {"cell_fall": grid(pin, "cell_fall", ns, side),
                                             "fall_transition": grid(pin, "fall_transition", ns, side)},
                                            when=kind.fall_when(pin, side)))
        rise = grid(pin, "rise_power", pj)
        if len(sides) < 2:
            # an input that never lowers Q has no fall energy: liberty writes a scalar zero
            fall = grid(pin, "fall_power", pj, sides[0]) if sides else None
            power.append(liberty.PowerArc(pin, None, rise, fall))
        else:
            # Q rises from this input only with the other input high
            power.append(liberty.PowerArc(pin, other, rise, grid(pin, "fall_power", pj, 1)))
            power.append(liberty.PowerArc(pin, f"!{other}", None, grid(pin, "fall_power", pj, 0)))
    q = liberty.Pin("Q", "output", state_function="IQ", internal_node="IQ", max_capacitance=LOADS[-1],
                    min_capacitance=LOADS[0], timing=timing, power=power)

    def passive(pin, edge):
        return liberty.Table(list(TRANSITIONS), None,
                             [[figure("power", by_job[("celement_passive", t)][(pin, edge)], pj)
                               for t in TRANSITIONS]])

    inputs = []
    for pin in kind.pins:
        capacitance = {name: value * pf for name, value in pin_capacitance(by_job[("celement_inputs",)][pin]).items()}
        inputs.append(liberty.Pin(pin, "input", max_transition=TRANSITIONS[-1], **capacitance,
                                  power=[liberty.PowerArc(None, f"!{kind.other(pin)}&!Q", passive(pin, "rise"),
                                                          passive(pin, "fall"))]))
    states = held["states"]
    mean_leakage = sum(value for _, value in states) / len(states)
    return liberty.Cell(cell, area, [q, *inputs], states, mean_leakage, statetable=kind.statetable)


def library(corner, cells) -> "liberty.Library":
    """A whole library of one corner from (name, area, results) of each cell."""

    def cell(name, area, results):
        if results and results[0][0][0].startswith("celement"):
            return celement_cell(name, area, results, corner.vdd)
        return latch_cell(name, area, results, corner.vdd)

    return liberty.Library(f"aster_{corner.name}", corner.process, corner.temp, corner.vdd,
                           [cell(name, area, results) for name, area, results in cells])


def characterise(cell: str, corner_name: str, netlist: Path, folder: Path, workers=None, header_file=None):
    """Measure one cell at one corner; returns its jobs' results and prints the cost."""
    corner = specification.corner(corner_name)
    started = time.time()
    print(f"characterise: {cell} at {corner_name} on {netlist}", flush=True)
    results = measure(netlist, cell, corner, Path(folder) / corner_name / cell, header_file, workers)
    transients = sum(count for _, _, count in results)
    print(f"characterise: {cell} at {corner_name}: {len(results)} jobs, {transients} transients, "
          f"{time.time() - started:.0f} s", flush=True)
    return results

