"""C-element characteriser: the measurements of a 2-input C-element.

Measures a 2-input C-element as aster_keeper.characterise measures a
latch: on the netlist that ``signoff extract`` writes, with straight input
ramps, 50% delays, 20 to 80% slews and a maximum step of 50 ps, on the same
bench (the first input drives net d, the second net gate).

Two kinds of C-element are served, each described by its record in KINDS:

* symmetric (ports A B Q VDD VSS): Q takes the inputs' value when they agree
  and holds while they disagree;
* asymmetric (ports A BP Q VDD VSS): A moves both edges of Q and BP only its
  rise. Q rises when A and BP are both high, falls when A is low, and holds
  while A is high and BP low.

Every input raises Q only with the other input high. An input that lowers Q
lowers it in the side states that the statetable allows: each of the
symmetric kind's inputs with the other input low, the asymmetric kind's A
with BP low and with BP high. Each arc is measured in one transient that
starts with both inputs low, raises the other input (Q holds 0), raises the
moving input (Q rises) and, for a fall with the other input low, lowers the
other input (Q holds 1) and then the moving input (Q falls); a fall with the
other input high takes a second transient that lowers the moving input at
once. Liberty describes the cell with a statetable over its inputs and an
internal node IQ, and gives each input a timing group for the rise of Q when
the other input is high and Q low, and one for each side state in which it
lowers Q.
"""

from dataclasses import dataclass

from aster_keeper import waves
from aster_keeper.characterise.bench import (LEAD, LOADS, QUICK, TRANSITIONS, Bench, CharacteriseError, Edge, begin,
                                             operating_point, output_phase, phase)
from aster_keeper.characterise.measures import window

# statetable symbols: input and state levels, and the next state
LEVELS = {"L": (0,), "H": (1,), "-": (0, 1)}
NEXT = {"L": 0, "H": 1}       # N keeps the state
UDP_INPUT = {"L": "0", "H": "1", "-": "?"}
UDP_NEXT = {"L": "0", "H": "1", "N": "-"}


@dataclass(frozen=True)
class Kind:
    """One kind of C-element: its inputs, its statetable and the inputs whose fall lowers Q."""
    title: str                # the Verilog model's one-line description
    rule: str                 # what Q does, in one sentence
    pins: tuple[str, str]     # the first input drives net d, the second net gate
    rows: tuple[str, ...]     # statetable rows over pins, internal node IQ
    lowers: tuple[str, ...]   # inputs whose fall lowers Q; every input's rise raises it

    @property
    def statetable(self):
        return " ".join(self.pins), "IQ", list(self.rows)

    def other(self, pin):
        if pin not in self.pins:
            raise CharacteriseError(f"{pin} is no input of a C-element with inputs {' '.join(self.pins)}")
        return self.pins[1 - self.pins.index(pin)]

    def rise_when(self, pin):
        """The side state of an input's rise of Q: the other input high and Q low."""
        return f"{self.other(pin)}&!Q"

    def fall_sides(self, pin):
        """The other input's levels with which this input's fall lowers a held 1, from the statetable."""
        return tuple(side for side in (0, 1) if self.next_state(self.levels(pin, 1, side), 1) == 1
                     and self.next_state(self.levels(pin, 0, side), 1) == 0)

    def fall_when(self, pin, side=0):
        """The side state of an input's fall of Q: the other input at side and Q high."""
        return f"{'' if side else '!'}{self.other(pin)}&Q"

    def levels(self, pin, level, side):
        """(first input, second input) with this input at level and the other at side."""
        return (level, side) if pin == self.pins[0] else (side, level)

    def drive(self, pin, moving_edges, other_edges):
        """(first input's edges, second input's edges)."""
        return (moving_edges, other_edges) if pin == self.pins[0] else (other_edges, moving_edges)

    def next_state(self, levels, stored):
        """Q once the inputs settle at levels with stored held; None where no row matches."""
        for row in self.rows:
            inputs, state, following = (field.split() for field in row.split(":"))
            if all(level in LEVELS[symbol] for symbol, level in zip(inputs, levels)) and stored in LEVELS[state[0]]:
                return NEXT.get(following[0], stored)
        return None

    def states(self):
        """(first input, second input, stored Q) of every state the cell holds."""
        return [(a, b, q) for a in (0, 1) for b in (0, 1) for q in (0, 1) if self.next_state((a, b), q) == q]

    def when(self, state):
        """A held state as a Liberty condition."""
        return "&".join(f"{'' if level else '!'}{name}" for name, level in zip((*self.pins, "Q"), state))

    def udp_rows(self):
        """The statetable as rows of a Verilog user-defined primitive: (input symbols, state, next)."""
        found = []
        for row in self.rows:
            inputs, state, following = (field.split() for field in row.split(":"))
            found.append(([UDP_INPUT[symbol] for symbol in inputs], UDP_INPUT[state[0]], UDP_NEXT[following[0]]))
        return found


SYMMETRIC = Kind("2-input Muller C-element",
                 "Q takes the value of A and B when they agree and holds while they disagree.",
                 ("A", "B"), ("L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"), ("A", "B"))
ASYMMETRIC = Kind("asymmetric 2-input C-element",
                  "Q rises when A and BP are both high, falls when A is low, and holds while A is high and BP low.",
                  ("A", "BP"), ("L - : - : L", "H H : - : H", "H L : - : N"), ("A",))
KINDS = (SYMMETRIC, ASYMMETRIC)


def kind_of(pins) -> Kind:
    """The kind of C-element with these two inputs."""
    for kind in KINDS:
        if sorted(kind.pins) == sorted(pins):
            return kind
    raise CharacteriseError(f"inputs {' '.join(pins)} are no C-element's; kinds: "
                            f"{', '.join(' '.join(kind.pins) for kind in KINDS)}")


def bench_kind(bench: Bench) -> Kind:
    """The kind of the C-element on a bench, from its ports."""
    return kind_of(bench.inputs)


def arc(bench: Bench, kind: Kind, pin: str, transition_ns, load_pf):
    """Q's rise from one input and each of its falls, in one transient and a second for a fall with the other
    input high.

    Returns the rise's figures and, under "falls", the fall's figures by the other input's level.
    """
    t, vdd, quick = transition_ns * 1e-9, bench.vdd, QUICK * 1e-9
    span = output_phase(t, load_pf)
    sides = kind.fall_sides(pin)
    lowers = 0 in sides
    # a whole span after each edge of Q, so that its energy window holds all of it
    release = Edge("side", LEAD + 1.5 * span, False, quick)
    rise, fall = Edge("moving", LEAD + span / 2, True, t), Edge("moving", LEAD + 2 * span, False, t)
    if lowers:
        side, moving, stop = [Edge("side", LEAD, True, quick), release], [rise, fall], LEAD + 3 * span
    else:
        # the transient ends where the rise's energy window does
        side, moving, stop = [Edge("side", LEAD, True, quick)], [rise], release.time
    first, second = kind.drive(pin, moving, side)
    wave = bench.run(0, first, 0, second, load_pf, stop)
    probe = "v(d)" if pin == kind.pins[0] else "v(gate)"
    load_energy = load_pf * 1e-12 * vdd ** 2
    where = f"{bench.cell} {pin} to Q at {transition_ns} ns and {load_pf} pF"
    found = {
        "cell_rise": waves.delay(wave, probe, "v(q)", vdd, True, True, begin(rise)),
        "rise_transition": waves.slew(wave, "v(q)", vdd, True, begin(rise)),
        "rise_power": window(wave, vdd, begin(rise), begin(release), kind.when((1, 1, 1)), f"{where}, rise",
                             load_energy),
        "falls": {},
    }
    if lowers:
        found["falls"][0] = fall_figures(wave, probe, vdd, fall, stop, kind.when((0, 0, 0)), f"{where}, fall")
    if 1 in sides:
        # the other input stays high while the moving input rises and falls
        side, moving, stop = [Edge("side", LEAD, True, quick)], [rise, Edge("moving", LEAD + 1.5 * span, False, t)], \
            LEAD + 2.5 * span
        first, second = kind.drive(pin, moving, side)
        wave = bench.run(0, first, 0, second, load_pf, stop)
        levels = kind.levels(pin, 0, 1)
        found["falls"][1] = fall_figures(wave, probe, vdd, moving[1], stop, kind.when((*levels, 0)),
                                         f"{where}, fall with {kind.other(pin)} high")
    return found


def fall_figures(wave, probe, vdd, fall: Edge, stop, state, where):
    """Delay, slew and energy window of Q's fall from one input edge, the window running to the transient's end."""
    return {
        "cell_fall": waves.delay(wave, probe, "v(q)", vdd, False, False, begin(fall)),
        "fall_transition": waves.slew(wave, "v(q)", vdd, False, begin(fall)),
        "fall_power": window(wave, vdd, begin(fall), stop - 10e-12, state, where),
    }


def input_figures(bench: Bench, kind: Kind):
    """Pin capacitance: charge over swing of each input at the fastest transition, the other input low and high."""
    vdd, quick = bench.vdd, TRANSITIONS[0] * 1e-9
    span = phase(quick)
    found = {pin: {"rise": [], "fall": []} for pin in kind.pins}
    for pin in kind.pins:
        for side_high in (0, 1):
            side = [Edge("side", LEAD, True, QUICK * 1e-9)] if side_high else []
            edges = [Edge("moving", LEAD + span / 2, True, quick), Edge("moving", LEAD + 1.5 * span, False, quick)]
            first, second = kind.drive(pin, edges, side)
            wave = bench.run(0, first, 0, second, LOADS[0], LEAD + 2.5 * span)
            current = "i(vdata)" if pin == kind.pins[0] else "i(vclock)"
            for name, edge in zip(("rise", "fall"), edges):
                found[pin][name].append(abs(waves.integral(wave, current, begin(edge), edge.time + span / 2)) / vdd)
    return found


def passive_energy(bench: Bench, kind: Kind, transition_ns):
    """Supply energy of each input's edges with the other input low and Q low, which move no output (J)."""
    vdd, t = bench.vdd, transition_ns * 1e-9
    span = phase(t)
    found = {}
    for pin in kind.pins:
        edges = [Edge("moving", LEAD + span / 2, True, t), Edge("moving", LEAD + 1.5 * span, False, t)]
        stop = LEAD + 2.5 * span
        first, second = kind.drive(pin, edges, [])
        wave = bench.run(0, first, 0, second, LOADS[0], stop)
        if waves.value_at(wave, "v(q)", stop - 10e-12) > vdd / 2:
            raise CharacteriseError(f"{bench.cell}: Q rose while only {pin} moved")
        found[(pin, "rise")] = window(wave, vdd, begin(edges[0]), begin(edges[1]),
                                      kind.when((*kind.levels(pin, 1, 0), 0)),
                                      f"{bench.cell} {pin} rise at {transition_ns} ns, other input low",
                                      output_moves=False)
        found[(pin, "fall")] = window(wave, vdd, begin(edges[1]), stop - 10e-12, kind.when((0, 0, 0)),
                                      f"{bench.cell} {pin} fall at {transition_ns} ns, other input low",
                                      output_moves=False)
    return found


def leakage(bench: Bench, kind: Kind):
    """Each held state at its operating point: {"states": [(when, pW)], "supply": {when: A}}."""
    states, supply = [], {}
    for state in kind.states():
        when = kind.when(state)
        power, supply[when] = operating_point(bench, *state, when)
        states.append((when, power))
    return {"states": states, "supply": supply}


def jobs(kind: Kind):
    """Every measurement of a C-element, as independent jobs for the pool."""
    found = [("celement_arc", pin, t) for pin in kind.pins for t in TRANSITIONS]
    found += [("celement_passive", t) for t in TRANSITIONS]
    return found + [("celement_inputs",), ("celement_leakage",)]


def measure_job(job, bench):
    """The measurement that a C-element job names."""
    kind, name = bench_kind(bench), job[0]
    if name == "celement_arc":
        result = {load: arc(bench, kind, job[1], job[2], load) for load in LOADS}
    elif name == "celement_passive":
        result = passive_energy(bench, kind, job[1])
    elif name == "celement_inputs":
        result = input_figures(bench, kind)
    elif name == "celement_leakage":
        result = leakage(bench, kind)
    else:
        raise CharacteriseError(f"unknown job {job}")
    return result
