"""C-element characteriser.

Measures a 2-input Muller C-element (ports A B Q VDD VSS) as
aster_keeper.characterise measures a latch: on the netlist that
``signoff extract`` writes, with straight input ramps, 50% delays, 20 to
80% slews and a maximum step of 50 ps, on the same bench (A drives net
d, B net gate).

Q takes the inputs' value when they agree and holds while they disagree,
so each edge of an input moves Q only with the other input at one level:
A rising raises Q only with B high, and A falling lowers it only with B
low. Each arc is measured in one transient that starts with both inputs
low, raises the other input (Q holds 0), raises the moving input (Q
rises), lowers the other input (Q holds 1) and lowers the moving input
(Q falls). Liberty describes the cell with a statetable over A and B and
an internal node IQ, and gives each input two timing groups: the rise of
Q when the other input is high and Q low, and its fall when the other input
is low and Q high.
"""

from aster_keeper import liberty, waves
from aster_keeper.characterise import (LEAD, LOADS, QUICK, TRANSITIONS, Bench, CharacteriseError, Edge, begin, phase,
                                       pin_capacitance, state_leakage, supply_energy)

PINS = ("A", "B")
STATETABLE = ("A B", "IQ", ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"])


def other(pin):
    return "B" if pin == "A" else "A"


def rise_when(pin):
    """The side state of an input's rise of Q: the other input high and Q low."""
    return f"{other(pin)}&!Q"


def fall_when(pin):
    """The side state of an input's fall of Q: the other input low and Q high."""
    return f"!{other(pin)}&Q"


def drive(pin, moving_edges, other_edges):
    """(first input's edges, second input's edges): A drives net d, B net gate."""
    return (moving_edges, other_edges) if pin == "A" else (other_edges, moving_edges)


def arc(bench: Bench, pin: str, transition_ns, load_pf):
    """Both edges of Q from one input, in one transient."""
    t, vdd, quick = transition_ns * 1e-9, bench.vdd, QUICK * 1e-9
    span = phase(t)
    # a whole span after each edge of Q, so that its energy window holds all of it
    side = [Edge("side", LEAD, True, quick), Edge("side", LEAD + 1.5 * span, False, quick)]
    rise, fall = Edge("moving", LEAD + span / 2, True, t), Edge("moving", LEAD + 2 * span, False, t)
    stop = LEAD + 3 * span
    first, second = drive(pin, [rise, fall], side)
    wave = bench.run(0, first, 0, second, load_pf, stop)
    probe = "v(d)" if pin == "A" else "v(gate)"
    load_energy = load_pf * 1e-12 * vdd ** 2
    return {
        "cell_rise": waves.delay(wave, probe, "v(q)", vdd, True, True, begin(rise)),
        "rise_transition": waves.slew(wave, "v(q)", vdd, True, begin(rise)),
        "cell_fall": waves.delay(wave, probe, "v(q)", vdd, False, False, begin(fall)),
        "fall_transition": waves.slew(wave, "v(q)", vdd, False, begin(fall)),
        "rise_power": supply_energy(wave, vdd, begin(rise), begin(side[1])) - load_energy,
        "fall_power": supply_energy(wave, vdd, begin(fall), stop - 10e-12),
    }


def input_figures(bench: Bench):
    """Pin capacitance: charge over swing of each input at the fastest transition, the other input low and high."""
    vdd, quick = bench.vdd, TRANSITIONS[0] * 1e-9
    span = phase(quick)
    found = {pin: {"rise": [], "fall": []} for pin in PINS}
    for pin in PINS:
        for side_high in (0, 1):
            side = [Edge("side", LEAD, True, QUICK * 1e-9)] if side_high else []
            edges = [Edge("moving", LEAD + span / 2, True, quick), Edge("moving", LEAD + 1.5 * span, False, quick)]
            first, second = drive(pin, edges, side)
            wave = bench.run(0, first, 0, second, LOADS[0], LEAD + 2.5 * span)
            current = "i(vdata)" if pin == "A" else "i(vclock)"
            for name, edge in zip(("rise", "fall"), edges):
                found[pin][name].append(abs(waves.integral(wave, current, begin(edge), edge.time + span / 2)) / vdd)
    return found


def passive_energy(bench: Bench, transition_ns):
    """Supply energy of each input's edges with the other input low and Q low, which move no output (J)."""
    vdd, t = bench.vdd, transition_ns * 1e-9
    span = phase(t)
    found = {}
    for pin in PINS:
        edges = [Edge("moving", LEAD + span / 2, True, t), Edge("moving", LEAD + 1.5 * span, False, t)]
        stop = LEAD + 2.5 * span
        first, second = drive(pin, edges, [])
        wave = bench.run(0, first, 0, second, LOADS[0], stop)
        if waves.value_at(wave, "v(q)", stop - 10e-12) > vdd / 2:
            raise CharacteriseError(f"{bench.cell}: Q rose while only {pin} moved")
        found[(pin, "rise")] = supply_energy(wave, vdd, begin(edges[0]), begin(edges[1]))
        found[(pin, "fall")] = supply_energy(wave, vdd, begin(edges[1]), stop - 10e-12)
    return found


def states():
    """(A, B, stored Q) of every state a C-element can hold: Q follows agreeing inputs."""
    return [(a, b, q) for a in (0, 1) for b in (0, 1) for q in (0, 1) if a != b or q == a]


def leakage(bench: Bench):
    found = []
    for a, b, q in states():
        when = f"{'' if a else '!'}A&{'' if b else '!'}B&{'' if q else '!'}Q"
        found.append((when, state_leakage(bench, a, b, q, when)))
    return found


def jobs():
    """Every measurement of a C-element, as independent jobs for the pool."""
    found = [("celement_arc", pin, t) for pin in PINS for t in TRANSITIONS]
    found += [("celement_passive", t) for t in TRANSITIONS]
    return found + [("celement_inputs",), ("celement_leakage",)]


def measure_job(job, bench):
    """The measurement that a C-element job names."""
    kind = job[0]
    if kind == "celement_arc":
        result = {load: arc(bench, job[1], job[2], load) for load in LOADS}
    elif kind == "celement_passive":
        result = passive_energy(bench, job[1])
    elif kind == "celement_inputs":
        result = input_figures(bench)
    elif kind == "celement_leakage":
        result = leakage(bench)
    else:
        raise CharacteriseError(f"unknown job {job}")
    return result


def liberty_cell(cell: str, area: float, results) -> "liberty.Cell":
    """The Liberty cell of a C-element from its jobs' results (units: ns, pF, pJ, pW)."""
    by_job = {job: result for job, result, _ in results}
    ns, pj, pf = 1e9, 1e12, 1e12

    def grid(pin, name, scale):
        return liberty.Table(list(TRANSITIONS), list(LOADS),
                             [[by_job[("celement_arc", pin, t)][load][name] * scale for load in LOADS]
                              for t in TRANSITIONS])

    timing, power = [], []
    for pin in PINS:
        timing.append(liberty.TimingArc(pin, "combinational", "positive_unate",
                                        {"cell_rise": grid(pin, "cell_rise", ns),
                                         "rise_transition": grid(pin, "rise_transition", ns)}, when=rise_when(pin)))
        timing.append(liberty.TimingArc(pin, "combinational", "positive_unate",
                                        {"cell_fall": grid(pin, "cell_fall", ns),
                                         "fall_transition": grid(pin, "fall_transition", ns)},
                                        when=fall_when(pin)))
        power.append(liberty.PowerArc(pin, None, grid(pin, "rise_power", pj), grid(pin, "fall_power", pj)))
    q = liberty.Pin("Q", "output", state_function="IQ", internal_node="IQ", max_capacitance=LOADS[-1],
                    min_capacitance=LOADS[0], timing=timing, power=power)

    def passive(pin, edge):
        return liberty.Table(list(TRANSITIONS), None,
                             [[by_job[("celement_passive", t)][(pin, edge)] * pj for t in TRANSITIONS]])

    inputs = []
    for pin in PINS:
        capacitance = {name: value * pf for name, value in pin_capacitance(by_job[("celement_inputs",)][pin]).items()}
        inputs.append(liberty.Pin(pin, "input", max_transition=TRANSITIONS[-1], **capacitance,
                                  power=[liberty.PowerArc(None, f"!{other(pin)}&!Q", passive(pin, "rise"),
                                                          passive(pin, "fall"))]))
    states = by_job[("celement_leakage",)]
    mean_leakage = sum(value for _, value in states) / len(states)
    return liberty.Cell(cell, area, [q, *inputs], states, mean_leakage, statetable=STATETABLE)
