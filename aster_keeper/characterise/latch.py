"""Latch characteriser: the measurements of a transparent-high latch.

Measures a latch (ports D, GATE, Q, VDD, VSS) on the package's bench: D to
Q with GATE high, GATE to Q, the setup, hold and pulse-width searches at
the capture boundary, the pin capacitance, the energy of the input edges
that leave Q as it is, and the leakage of each state at its operating
point. Each job returns its figures; the package's top writes the Liberty.
"""

import math

from aster_keeper import waves
from aster_keeper.characterise.bench import (CONSTRAINT_TRANSITIONS, HOLD_DISTURBANCE, LEAD, LOADS,
                                             PULSE_TRANSITIONS, QUICK, TRANSITIONS, Bench, CharacteriseError, Edge,
                                             begin, operating_point, output_phase, phase)
from aster_keeper.characterise.measures import boundary, delay_margin, least_pulse, taken, window


def latch_state(data: int, clock: int, stored: int) -> str:
    """A latch's held state as the leakage job names it."""
    return f"{'' if data else '!'}D&{'' if clock else '!'}GATE&{'' if stored else '!'}Q"



# delay tables

def combinational(bench: Bench, transition_ns, load_pf):
    """D to Q with GATE high: both edges in one transient."""
    t, vdd = transition_ns * 1e-9, bench.vdd
    span = output_phase(t, load_pf)
    rise, fall = Edge("d", LEAD + span / 2, True, t), Edge("d", LEAD + 1.5 * span, False, t)
    stop = LEAD + 2.5 * span
    wave = bench.run(0, [rise, fall], 1, [], load_pf, stop)
    load_energy = load_pf * 1e-12 * vdd ** 2
    where = f"{bench.cell} D to Q at {transition_ns} ns and {load_pf} pF"
    return {
        "cell_rise": waves.delay(wave, "v(d)", "v(q)", vdd, True, True, begin(rise)),
        "rise_transition": waves.slew(wave, "v(q)", vdd, True, begin(rise)),
        "cell_fall": waves.delay(wave, "v(d)", "v(q)", vdd, False, False, begin(fall)),
        "fall_transition": waves.slew(wave, "v(q)", vdd, False, begin(fall)),
        "rise_power": window(wave, vdd, begin(rise), begin(fall), latch_state(1, 1, 1), f"{where}, rise",
                             load_energy),
        "fall_power": window(wave, vdd, begin(fall), stop - 10e-12, latch_state(0, 1, 0), f"{where}, fall"),
    }


def clocked(bench: Bench, transition_ns, load_pf):
    """GATE rising to Q, with D already at the new value: a rising and a falling Q in one transient."""
    t, vdd, quick = transition_ns * 1e-9, bench.vdd, QUICK * 1e-9
    span = output_phase(t, load_pf)
    # GATE high with D low stores 0; close; D rises; open: Q rises. Then the same for a fall.
    gate_edges = [Edge("gate", LEAD, False, quick), Edge("gate", LEAD + span, True, t),
                  Edge("gate", LEAD + 2 * span, False, quick), Edge("gate", LEAD + 3 * span, True, t)]
    data_edges = [Edge("d", LEAD + span / 2, True, quick), Edge("d", LEAD + 2.5 * span, False, quick)]
    stop = LEAD + 4 * span
    wave = bench.run(0, data_edges, 1, gate_edges, load_pf, stop)
    open_rise, open_fall = gate_edges[1], gate_edges[3]
    load_energy = load_pf * 1e-12 * vdd ** 2
    where = f"{bench.cell} GATE to Q at {transition_ns} ns and {load_pf} pF"
    return {
        "cell_rise": waves.delay(wave, "v(gate)", "v(q)", vdd, True, True, begin(open_rise)),
        "rise_transition": waves.slew(wave, "v(q)", vdd, True, begin(open_rise)),
        "cell_fall": waves.delay(wave, "v(gate)", "v(q)", vdd, True, False, begin(open_fall)),
        "fall_transition": waves.slew(wave, "v(q)", vdd, False, begin(open_fall)),
        "rise_power": window(wave, vdd, begin(open_rise), begin(gate_edges[2]), latch_state(1, 1, 1),
                             f"{where}, rise", load_energy),
        "fall_power": window(wave, vdd, begin(open_fall), stop - 10e-12, latch_state(0, 1, 0), f"{where}, fall"),
    }



# constraint searches

def setup_search(bench: Bench, data_ns, clock_ns, rising: bool, reference: float):
    """Least time from the D edge (50%) to GATE falling (50%) at which Q takes D in time."""
    vdd, d, g = bench.vdd, data_ns * 1e-9, clock_ns * 1e-9
    reach = Edge("d", 0, True, d).ramp + Edge("gate", 0, True, g).ramp
    span = phase(max(d, g))

    def margin(gap):
        data_at, clock_at = edge_times(gap, Edge("d", 0, True, d).ramp, Edge("gate", 0, True, g).ramp)
        data, clock = Edge("d", data_at, rising, d), Edge("gate", clock_at, False, g)
        stop = max(data_at, clock_at) + span
        wave = bench.run(0 if rising else 1, [data], 1, [clock], LOADS[0], stop)
        if not taken(wave, stop - 10e-12, vdd, rising):
            return math.inf
        try:
            late = waves.delay(wave, "v(d)", "v(q)", vdd, rising, rising, begin(data))
        except waves.MeasureError:
            return math.inf
        return delay_margin(late, reference)

    return boundary(margin, -reach / 2 - 0.2e-9, reach / 2 + 0.2e-9)


def edge_times(gap, first_ramp, second_ramp):
    """50% times of two edges the second of which comes gap after the first, both ramps after LEAD."""
    first = LEAD + first_ramp / 2 + max(0.0, -gap + second_ramp / 2 - first_ramp / 2)
    return first, first + gap


def hold_search(bench: Bench, data_ns, clock_ns, rising: bool):
    """Least time from GATE falling (50%) to the D edge (50%) at which Q keeps its value."""
    vdd, d, g = bench.vdd, data_ns * 1e-9, clock_ns * 1e-9
    reach = Edge("d", 0, True, d).ramp + Edge("gate", 0, True, g).ramp
    span = phase(max(d, g))
    held = 0.0 if rising else vdd

    def margin(gap):
        close_at, data_at = edge_times(gap, Edge("gate", 0, True, g).ramp, Edge("d", 0, True, d).ramp)
        clock, data = Edge("gate", close_at, False, g), Edge("d", data_at, rising, d)
        stop = max(data_at, close_at) + span
        wave = bench.run(0 if rising else 1, [data], 1, [clock], LOADS[0], stop)
        moved = waves.excursion(wave, "v(q)", held, begin(clock), stop - 10e-12)
        return moved / vdd - HOLD_DISTURBANCE

    return boundary(margin, -reach / 2 - 0.2e-9, reach / 2 + 0.2e-9)


def pulse_search(bench: Bench, clock_ns, rising: bool, reference: float):
    """Least GATE high pulse (50% to 50%) that writes D into the latch in time."""
    vdd, g, quick = bench.vdd, clock_ns * 1e-9, QUICK * 1e-9
    ramp = Edge("gate", 0, True, g).ramp
    span = phase(g)
    open_at = LEAD + span

    def margin(width):
        gate = [Edge("gate", LEAD, False, quick), Edge("gate", open_at, True, g), Edge("gate", open_at + width, False, g)]
        data = [Edge("d", LEAD + span / 2, rising, quick)]
        stop = open_at + width + span
        wave = bench.run(0 if rising else 1, data, 1, gate, LOADS[0], stop)
        if not taken(wave, stop - 10e-12, vdd, rising):
            return math.inf
        try:
            late = waves.delay(wave, "v(gate)", "v(q)", vdd, True, rising, begin(gate[1]))
        except waves.MeasureError:
            return math.inf
        return delay_margin(late, reference)

    return least_pulse(margin, ramp)



# capacitance, input energy, leakage

def input_figures(bench: Bench):
    """Pin capacitance: charge over swing at the fastest transition, both edges, each side state."""
    vdd, quick = bench.vdd, TRANSITIONS[0] * 1e-9
    span = phase(quick)
    found = {"D": {"rise": [], "fall": []}, "GATE": {"rise": [], "fall": []}}
    for clock_high in (0, 1):
        # D toggles with GATE held
        edges = [Edge("d", LEAD + span / 2, True, quick), Edge("d", LEAD + 1.5 * span, False, quick)]
        wave = bench.run(0, edges, clock_high, [], LOADS[0], LEAD + 2.5 * span)
        for name, edge in zip(("rise", "fall"), edges):
            found["D"][name].append(abs(waves.integral(wave, "i(vdata)", begin(edge), edge.time + span / 2)) / vdd)
    for data_level in (0, 1):
        # GATE toggles with D at Q's value, so Q stays
        edges = [Edge("gate", LEAD + span / 2, False, quick), Edge("gate", LEAD + 1.5 * span, True, quick)]
        wave = bench.run(data_level, [], 1, edges, LOADS[0], LEAD + 2.5 * span)
        for name, edge in zip(("fall", "rise"), edges):
            found["GATE"][name].append(abs(waves.integral(wave, "i(vclock)", begin(edge), edge.time + span / 2)) / vdd)
    return found


def passive_energy(bench: Bench, transition_ns):
    """Supply energy of input edges that move no output (J).

    D moves while GATE is low, each edge away from the value that the
    latch stores: it rises with 0 stored and falls with 1 stored, which is
    the edge that brings new data to a closed latch. GATE toggles with D at
    Q's value.
    """
    vdd, t, quick = bench.vdd, transition_ns * 1e-9, QUICK * 1e-9
    span = phase(t)
    found = {}
    # store 0 and close; D rises; open to store 1 and close; D falls
    gate = [Edge("gate", LEAD, False, quick), Edge("gate", LEAD + span, True, quick),
            Edge("gate", LEAD + 1.5 * span, False, quick)]
    data = [Edge("d", LEAD + span / 2, True, t), Edge("d", LEAD + 2 * span, False, t)]
    stop = LEAD + 2.5 * span
    wave = bench.run(0, data, 1, gate, LOADS[0], stop)
    for name, edge, until, state in (("rise", data[0], begin(gate[1]), latch_state(1, 0, 0)),
                                     ("fall", data[1], stop - 10e-12, latch_state(0, 0, 1))):
        stored = waves.value_at(wave, "v(q)", begin(edge))
        if (stored > vdd / 2) != (name == "fall"):
            raise CharacteriseError(f"{bench.cell} does not store {int(name == 'fall')} before D's {name}")
        found[("D", name)] = window(wave, vdd, begin(edge), until, state, f"{bench.cell} D {name} at "
                                    f"{transition_ns} ns, closed", output_moves=False)
    edges = [Edge("gate", LEAD + span / 2, False, t), Edge("gate", LEAD + 1.5 * span, True, t)]
    stop = LEAD + 2.5 * span
    wave = bench.run(0, [], 1, edges, LOADS[0], stop)
    for name, edge, until, state in (("fall", edges[0], begin(edges[1]), latch_state(0, 0, 0)),
                                     ("rise", edges[1], stop - 10e-12, latch_state(0, 1, 0))):
        found[("GATE", name)] = window(wave, vdd, begin(edge), until, state,
                                       f"{bench.cell} GATE {name} at {transition_ns} ns, Q equal to D",
                                       output_moves=False)
    return found


def leakage(bench: Bench):
    """Each state of D, GATE and Q at its operating point: static power from all sources (pW) and supply current.

    Returns {"states": [(when, pW)], "supply": {when: A}}; the supply
    currents are what the energy windows take off.
    """
    states, supply = [], {}
    for stored in (0, 1):
        for clock in (0, 1):
            for data in (0, 1):
                if clock and data != stored:
                    continue
                when = latch_state(data, clock, stored)
                power, supply[when] = operating_point(bench, data, clock, stored, when)
                states.append((when, power))
    return {"states": states, "supply": supply}


def state_leakage(bench: Bench, first: int, second: int, stored: int, when: str) -> float:
    """Static power from all sources in one state (pW), at its operating point."""
    return operating_point(bench, first, second, stored, when)[0]



# jobs

def jobs():
    """Every measurement of a latch, as independent jobs for the pool."""
    found = [("combinational", t) for t in TRANSITIONS] + [("clocked", t) for t in TRANSITIONS]
    found += [(kind, d, g, rising) for kind in ("setup", "hold") for d in CONSTRAINT_TRANSITIONS
              for g in CONSTRAINT_TRANSITIONS for rising in (True, False)]
    found += [("pulse", g, rising) for g in PULSE_TRANSITIONS for rising in (True, False)]
    found += [("passive", t) for t in TRANSITIONS] + [("inputs",), ("leakage",)]
    return found


def point_jobs(points):
    """The jobs that measure delays and setup at a few (transition ns, load pF) points only."""
    found = [(kind, t, load) for t, load in points for kind in ("combinational", "clocked")]
    found += [("setup", t, t, rising) for t, _ in points for rising in (True, False)]
    return found + [("inputs",)]



def measure_job(job, bench: Bench):
    """The measurement that a latch job names."""
    kind = job[0]
    if kind == "combinational":
        result = {load: combinational(bench, job[1], load) for load in job[2:] or LOADS}
    elif kind == "clocked":
        result = {load: clocked(bench, job[1], load) for load in job[2:] or LOADS}
    elif kind == "setup":
        _, d, g, rising = job
        reference = combinational(bench, d, LOADS[0])["cell_rise" if rising else "cell_fall"]
        result = setup_search(bench, d, g, rising, reference)
    elif kind == "hold":
        _, d, g, rising = job
        result = hold_search(bench, d, g, rising)
    elif kind == "pulse":
        _, g, rising = job
        reference = clocked(bench, g, LOADS[0])["cell_rise" if rising else "cell_fall"]
        result = pulse_search(bench, g, rising, reference)
        if result.floor:
            name = "_".join(str(part) for part in job)
            print(f"  {bench.cell} {bench.corner.name}: {name}: the search ended at its floor, the narrowest pulse "
                  f"that {g} ns edges allow ({result.value * 1e9:.3f} ns); min_pulse_width there is a bound",
                  flush=True)
    elif kind == "passive":
        result = passive_energy(bench, job[1])
    elif kind == "inputs":
        result = input_figures(bench)
    elif kind == "leakage":
        result = leakage(bench)
    else:
        raise CharacteriseError(f"unknown latch job {job}")
    return result
