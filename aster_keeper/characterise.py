"""Latch characteriser.

Measures a transparent-high latch (ports D, GATE, Q, VDD, VSS) on the
netlist that ``signoff extract`` writes, with the kit's models, in
ngspice, and fills the Liberty data model of aster_keeper.liberty.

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

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from aster_keeper import liberty, spec as specification, waves
from aster_keeper.ngspice import Session, SimulationError, header, prepare

# grids (ns, pF)
TRANSITIONS = [0.0186, 0.0966, 0.3294, 0.6408, 1.263]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108]
CONSTRAINT_TRANSITIONS = [0.0186, 1.263]
PULSE_TRANSITIONS = [0.0186, 1.263]

# rules
DELAY_PUSH_OUT = 0.10      # a captured value is late by no more than this share of its delay
HOLD_DISTURBANCE = 0.10    # a held Q moves by no more than this share of the supply
SETTLED = 0.9              # a value is taken when Q is within 10% of its rail
RESOLUTION = 1e-12         # bracket of the constraint searches (s)
NEAR = 40e-12              # bracket below which the searches interpolate (s)
SEARCH_STEPS = 40          # most steps of one constraint search
QUICK = 0.05               # transition of the edges that only lead up to a measurement (ns)
MAX_STEP = 50e-12          # largest time step of every transient (s)
LEAD = 0.2e-9              # quiet time before the first edge of a transient (s)
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
SETTLE_PER_PF = 20e-9      # time that a window with an output edge adds for each pF of load (s)
SETTLED_SHARE = 0.01       # a window ends with its current, less leakage, within this share of its mean
END_SPAN = 50e-12          # the current at a window's end is the mean over this last stretch (s)
PROBES = ("v(d)", "v(gate)", "v(q)", "i(vsupply)", "i(vdata)", "i(vclock)")


class CharacteriseError(RuntimeError):
    """A characterisation that cannot finish or gave a result that does not hold."""


@dataclass(frozen=True)
class Edge:
    pin: str          # "d" or "gate"
    time: float       # 50% crossing (s)
    rising: bool
    transition: float  # 20 to 80% time (s)

    @property
    def ramp(self):
        return self.transition / 0.6


def pwl(start_level: float, edges, vdd: float) -> str:
    """PWL points of one input: straight ramps around each edge's 50% time; ramps may touch, to within 1 fs."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for edge in sorted(edges, key=lambda e: e.time):
        if edge.rising == bool(level):
            raise CharacteriseError(f"{edge.pin} is asked to {'rise' if edge.rising else 'fall'} from the same level")
        begin, end = edge.time - edge.ramp / 2, edge.time + edge.ramp / 2
        if begin < points[-1][0] - 1e-15 or begin <= 0:
            raise CharacteriseError(f"the edges of {edge.pin} overlap at {edge.time:.4e} s")
        points += [(begin, level * vdd), (end, (1 - level) * vdd)]
        level = 1 - level
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


class Bench:
    """One ngspice process holding the cell, its two drivers and its load."""

    def __init__(self, netlist: Path, cell: str, corner, folder: Path, header_file=None):
        self.cell, self.corner, self.vdd = cell, corner, corner.vdd
        self.netlist, self.header_file = netlist, header_file
        self.ports = _ports(netlist, cell)
        _, self.inputs = inputs_of(self.ports)
        self.folder = prepare(folder, header_file)
        (self.folder / "bench.sp").write_text(self.deck("PWL(0 0 1 0)", "PWL(0 0 1 0)"))
        self.session = Session(self.folder / "bench.sp")
        self.count = 0

    def deck(self, data, clock, extra=""):
        """The cell with its supply, its two drivers (these source values) and its load.

        A latch's D and GATE are driven on nets d and gate; a C-element's A
        on net d and B (or BP) on net gate, so the same drivers and probes serve.
        """
        models = f".include {self.header_file}\n" if self.header_file else header(self.corner)
        first, second = self.inputs
        nets = {first: "d", second: "gate", "Q": "q", "VDD": "vdd", "VSS": "0"}
        return (f"characterisation of {self.cell}\n{models}"
                f".include {Path(self.netlist).resolve()}\n"
                f"Vsupply vdd 0 {self.vdd:g}\n"
                f"Vdata d 0 {data}\n"
                f"Vclock gate 0 {clock}\n"
                f"Xcell {' '.join(nets[p] for p in self.ports)} {self.cell}\n"
                f"Cload q 0 1f\n"
                f"{extra}"
                f".option {OPTIONS}\n.end\n")

    def run(self, data_start, data_edges, clock_start, clock_edges, load_pf, stop, step=MAX_STEP):
        """One transient; returns its waveforms."""
        self.count += 1
        target = f"run{self.count}.txt"
        self.session.command("\n".join([
            f"alter @vdata[pwl] = [ {pwl(data_start, data_edges, self.vdd)} ]",
            f"alter @vclock[pwl] = [ {pwl(clock_start, clock_edges, self.vdd)} ]",
            f"alter cload = {load_pf * 1e-12:.6e}",
            f"tran {step / 10:.4e} {stop:.6e} 0 {step:.4e}",
            "set wr_singlescale",
            f"wrdata {target} {' '.join(PROBES)}",
            "destroy all",
        ]))
        found = waves.read(self.folder / target, PROBES, stop)
        (self.folder / target).unlink()
        return found

    def close(self):
        self.session.close()


# the two driven inputs of each kind of cell, on nets d and gate; a C-element is symmetric or asymmetric
INPUTS = {"latch": (("D", "GATE"),), "celement": (("A", "B"), ("A", "BP"))}


def inputs_of(ports) -> tuple[str, tuple[str, str]]:
    """The kind of a cell, latch or celement, and its two driven inputs, from its ports."""
    names = sorted(p.upper() for p in ports)
    for kind, pairs in INPUTS.items():
        for first, second in pairs:
            if names == sorted([first, second, "Q", "VDD", "VSS"]):
                return kind, (first, second)
    known = ", ".join(f"a {kind}'s ({' '.join(pair)} Q)" for kind, pairs in INPUTS.items() for pair in pairs)
    raise CharacteriseError(f"ports {' '.join(ports)} are none of {known}")


def _ports(netlist, cell):
    from aster_keeper.qcrit import subckt_ports
    ports = subckt_ports(netlist, cell)
    inputs_of(ports)
    return [p.upper() for p in ports]


def phase(transition):
    """Time between events: the edge, the cell's slowest response and a margin (s)."""
    return 2e-9 + 3 * transition / 0.6


def output_phase(transition, load_pf):
    """Time between events where Q moves: phase() and the settling of Q under its load (s).

    Q's 20 to 80% time under 108 fF at slow_1p08V_125C is about 0.7 ns; a
    window that opens before its current has died away takes the previous
    edge's tail as its own, so each pF of load adds SETTLE_PER_PF.
    """
    return phase(transition) + SETTLE_PER_PF * load_pf


# energy
# A rising Q draws its load's C V2 from the supply, half stored and half spent in the
# pull-up; rise_power is what is left, and fall_power is all that a falling Q draws.
# Each window runs from the start of its input edge to the start of the next edge. The
# supply current of the state held at the window's end, at its own operating point (the
# leakage job's), is taken off over the whole window when the Liberty is assembled. In
# a window where Q moves, the current left at the window's end beyond that leakage must
# lie within SETTLED_SHARE of the window's mean current, or a node is still moving and
# the cell fails. A window where Q holds (an input edge's own energy) is measured the
# same way, and where its end lies past that share the characteriser says so and goes
# on: aster_latch_cascst_1's stack nodes charge in subthreshold after such an edge,
# with a tail that stays near 1% of the window's mean current at any window length.

@dataclass(frozen=True)
class Window:
    """The supply's energy in one window, before the held state's leakage is taken off."""
    energy: float          # J, less the load's C V2 where Q rises
    duration: float        # s
    state: str             # the state held at the window's end, as a Liberty condition
    end_current: float     # mean supply current over the window's last END_SPAN (A, as ngspice signs it)
    mean_current: float    # mean magnitude of the supply current over the window (A)
    where: str             # the window's edge, for messages
    output_moves: bool = True  # Q moves in the window; False for an input edge that leaves Q as it is


def window(wave, vdd, start, stop, state, where, load_energy=0.0, output_moves=True) -> Window:
    """One energy window of a transient."""
    if stop - start <= END_SPAN:
        raise CharacteriseError(f"{where}: the window of {(stop - start) * 1e12:.1f} ps is too short to read its end")
    magnitude = waves.Waves(wave.time, {"abs": [abs(value) for value in wave["i(vsupply)"]]})
    return Window(energy=-vdd * waves.integral(wave, "i(vsupply)", start, stop) - load_energy,
                  duration=stop - start, state=state,
                  end_current=waves.integral(wave, "i(vsupply)", stop - END_SPAN, stop) / END_SPAN,
                  mean_current=waves.integral(magnitude, "abs", start, stop) / (stop - start), where=where,
                  output_moves=output_moves)


def net_energy(found: Window, supply: dict, vdd) -> float:
    """A window's energy less its held state's leakage over it (J); fails where the window has not settled.

    supply maps each held state to its supply current at the operating point (A, as ngspice signs it).
    """
    if not isinstance(found, Window):
        raise CharacteriseError(f"an energy must be a measured window, not {found!r}")
    left = end_share(found, supply)
    if left > SETTLED_SHARE:
        message = (f"{found.where}: {left:.2%} of the window's mean current still flows at its end beyond the "
                   f"leakage of {found.state}")
        if found.output_moves:
            raise CharacteriseError(f"{message}, more than {SETTLED_SHARE:.0%}; a node is still moving")
        print(f"  note: {message}; Q holds in this window, so it stands", flush=True)
    return found.energy + vdd * supply[found.state] * found.duration


def end_share(found: Window, supply: dict) -> float:
    """The current left at a window's end beyond its held state's leakage, as a share of its mean current."""
    if found.state not in supply:
        raise CharacteriseError(f"{found.where}: no operating point of the state {found.state} held at its end")
    return abs(found.end_current - supply[found.state]) / found.mean_current


def latch_state(data: int, clock: int, stored: int) -> str:
    """A latch's held state as the leakage job names it."""
    return f"{'' if data else '!'}D&{'' if clock else '!'}GATE&{'' if stored else '!'}Q"


def begin(edge: Edge):
    """Start of an edge's ramp."""
    return edge.time - edge.ramp / 2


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

def boundary(margin, low, high, resolution=RESOLUTION, steps=SEARCH_STEPS, widen=4):
    """Least value in (low, high] at which margin() is at most 0, to within resolution.

    margin(x) is at most 0 where the cell works and above 0 where it fails;
    it is infinite where nothing can be measured. The lower end must fail
    and the upper end work; where one does not, the bracket moves past it
    and doubles, at most widen times. The bracket is halved until it is
    narrower than NEAR with finite margins at both ends; then the next
    point is interpolated between the ends' margins (regula falsi, Illinois
    variant), and where it would land within resolution of the end that
    moved last, it is put one resolution past that end, so that the
    bracket closes from both sides.
    """
    low_margin, high_margin = None, None
    for _ in range(widen + 1):
        low_margin = margin(low)
        if low_margin > 0:
            break
        width = high - low
        high, high_margin = low, low_margin
        low -= 2 * width
    else:
        raise CharacteriseError(f"the search's lower end {low:.4e} s still works after {widen} widenings")
    if high_margin is None:
        for _ in range(widen + 1):
            high_margin = margin(high)
            if high_margin <= 0:
                break
            width = high - low
            low, low_margin = high, high_margin
            high += 2 * width
        else:
            raise CharacteriseError(f"the search's upper end {high:.4e} s still fails after {widen} widenings")
    moved = 0    # +1: the upper end moved last, -1: the lower end
    for _ in range(steps):
        width = high - low
        if width <= resolution:
            return high
        if width > NEAR or math.isinf(low_margin) or math.isinf(high_margin):
            point = (low + high) / 2
        else:
            point = low + width * low_margin / (low_margin - high_margin)
            if moved > 0 and high - point < resolution:
                point = high - resolution
            elif moved < 0 and point - low < resolution:
                point = low + resolution
            point = min(max(point, low + resolution / 4), high - resolution / 4)
        found = margin(point)
        if found <= 0:
            if moved > 0:
                low_margin /= 2
            high, high_margin, moved = point, found, 1
        else:
            if moved < 0:
                high_margin /= 2
            low, low_margin, moved = point, found, -1
    raise CharacteriseError(f"the search did not narrow to {resolution:.1e} s in {steps} steps")


def bisect(works, low, high, resolution=RESOLUTION, steps=SEARCH_STEPS, widen=4):
    """Least value in (low, high] at which works() holds, by halving alone."""
    return boundary(lambda value: 0.0 if works(value) else math.inf, low, high, resolution, steps, widen)


def delay_margin(delay, reference):
    """How far a delay lies over its limit, in shares of the reference delay."""
    return delay / reference - (1 + DELAY_PUSH_OUT)


def taken(wave, at, vdd, rising):
    """Q has settled at the new value."""
    final = waves.value_at(wave, "v(q)", at)
    return final >= SETTLED * vdd if rising else final <= (1 - SETTLED) * vdd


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


def least_pulse(margin, ramp) -> "Constraint":
    """Least pulse width at which margin() is at most 0, searched from the ramp's own width up.

    A pulse is no shorter than its own edges, so the search's floor is the
    ramp; where the cell already works there, the result is that floor,
    marked as a bound.
    """
    shortest = margin(ramp)
    if shortest <= 0:
        return Constraint(ramp, floor=True)
    return Constraint(boundary(lambda width: shortest if width == ramp else margin(width), ramp, ramp + 3e-9))


@dataclass(frozen=True)
class Constraint:
    """A constraint search's result (s). At its floor the cell already works at the narrowest pulse that the
    ramps allow, so the value is an upper bound on the cell's true least pulse, not a boundary."""
    value: float
    floor: bool = False


def larger(first, second):
    """The larger of two figures; either order gives the same."""
    return first if first >= second else second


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


def pin_capacitance(figures: dict) -> dict:
    """Liberty's capacitances of a pin from its charges over swing in each side state (F).

    A timing tool takes one load for the net that drives the pin, so each
    figure is the larger over the side states: for D of a latch with no
    input buffer, the transparent state's.
    """
    rise, fall = figures["rise"], figures["fall"]
    if not rise or len(rise) != len(fall):
        raise CharacteriseError(f"pin capacitance needs a rise and a fall in each side state, not {figures}")
    both = [(r + f) / 2 for r, f in zip(rise, fall)]
    return dict(capacitance=max(both), rise_capacitance=max(rise), fall_capacitance=max(fall))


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


def operating_point(bench: Bench, first: int, second: int, stored: int, when: str):
    """Static power from all sources (pW) and the supply's current (A) in one state: the operating point of its
    own deck.

    A transient leaves stack nodes that a device charges in its
    subthreshold region still settling nanoseconds later, so the state is
    an operating point with the two inputs at their levels and node sets
    on Q and the cell's main state node for the stored value.
    """
    from aster_keeper import library
    vdd = bench.vdd
    record = library.CELLS.get(bench.cell) or library.KIT_CELLS.get(bench.cell)
    sets = f"v(q)={stored * vdd:g}"
    if record is not None:
        sets += f" v(xcell.{record.state})={(stored ^ record.state_inverted) * vdd:g}"
    name = f"leakage_{when.replace('&', '_').replace('!', 'n')}.sp"
    (bench.folder / name).write_text(bench.deck(f"{first * vdd:g}", f"{second * vdd:g}", f".nodeset {sets}\n"))
    with Session(bench.folder / name) as session:
        output = session.command("op\nlet vq = v(q)\nlet isup = i(vsupply)\nlet idata = i(vdata)\n"
                                 "let iclock = i(vclock)\necho LEAK $&vq $&isup $&idata $&iclock")
    bench.count += 1
    q, supply, first_current, second_current = leak_line(output, when)
    if (q > vdd / 2) != bool(stored):
        raise CharacteriseError(f"{bench.cell} does not hold {stored} in state {when}: "
                                f"Q is {q:.3f} V at the operating point")
    power = -vdd * supply - first * vdd * first_current - second * vdd * second_current
    return power * 1e12, supply


def leak_line(output: str, when: str):
    """The four numbers of a leakage state's LEAK line."""
    lines = [line.split()[1:] for line in output.splitlines() if line.startswith("LEAK ")]
    try:
        if len(lines) != 1 or len(lines[0]) != 4:
            raise ValueError
        return [float(word) for word in lines[0]]
    except ValueError as error:
        raise CharacteriseError(f"the operating point of {when} printed no LEAK line that parses") from error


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


def run_job(job, netlist, cell, corner, folder, header_file=None):
    """One job in its own ngspice process and folder; returns (job, result, transients)."""
    name = "_".join(str(part) for part in job)
    bench = Bench(netlist, cell, corner, Path(folder) / name, header_file)
    try:
        return _run_job(job, name, bench, cell, corner)
    except (CharacteriseError, waves.MeasureError, SimulationError) as error:
        raise CharacteriseError(f"{cell} at {corner.name}, job {name}: {error}") from error
    finally:
        bench.close()


def _run_job(job, name, bench, cell, corner):
    """The measurement that a job names; a C-element's jobs are aster_keeper.muller's."""
    kind = job[0]
    if kind.startswith("celement"):
        from aster_keeper import muller
        result = muller.measure_job(job, bench)
    elif kind == "combinational":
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
            print(f"  {cell} {corner.name}: {name}: the search ended at its floor, the narrowest pulse that "
                  f"{g} ns edges allow ({result.value * 1e9:.3f} ns); min_pulse_width there is a bound", flush=True)
    elif kind == "passive":
        result = passive_energy(bench, job[1])
    elif kind == "inputs":
        result = input_figures(bench)
    elif kind == "leakage":
        result = leakage(bench)
    else:
        raise CharacteriseError(f"unknown job {job}")
    print(f"  {cell} {corner.name}: {name} done in {bench.count} transients", flush=True)
    return job, result, bench.count


def measure(netlist: Path, cell: str, corner, folder: Path, header_file=None, workers=None, job_list=None):
    """All jobs of a cell at a corner, on a pool of workers; any failure fails the whole."""
    workers = workers or len(os.sched_getaffinity(0))
    if job_list is None:
        kind, inputs = inputs_of(_ports(netlist, cell))
        if kind == "celement":
            from aster_keeper import muller
            job_list = muller.jobs(muller.kind_of(inputs))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, netlist, cell, corner, folder, header_file)
                   for job in (job_list or jobs())]
        return [future.result() for future in futures]


# Liberty

def _table(rows, columns, value):
    return liberty.Table(list(rows), list(columns) if columns is not None else None,
                         [[value(r, c) for c in columns] for r in rows] if columns is not None else [[value(r, None) for r in rows]])


# internal power of the input pins: only the edges that leave Q unchanged, since an edge that moves Q is
# priced by the output arc, and OpenSTA adds an input group at its pin's full activity on top of it
D_UNCHANGED = "!GATE"
GATE_RISE_UNCHANGED = "D&Q | !D&!Q"


def liberty_cell(cell: str, area: float, results, vdd: float) -> "liberty.Cell":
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


def library(corner, cells) -> "liberty.Library":
    """A whole library of one corner from (name, area, results) of each cell."""
    from aster_keeper import muller

    def cell(name, area, results):
        if results and results[0][0][0].startswith("celement"):
            return muller.liberty_cell(name, area, results, corner.vdd)
        return liberty_cell(name, area, results, corner.vdd)

    return liberty.Library(f"aster_{corner.name}", corner.process, corner.temp, corner.vdd,
                           [cell(name, area, results) for name, area, results in cells])


def characterise(cell: str, corner_name: str, netlist: Path, folder: Path, workers=None, header_file=None):
    """Measure one cell at one corner; returns its jobs' results and prints the cost."""
    import time
    corner = specification.corner(corner_name)
    started = time.time()
    print(f"characterise: {cell} at {corner_name} on {netlist}", flush=True)
    results = measure(netlist, cell, corner, Path(folder) / corner_name / cell, header_file, workers)
    transients = sum(count for _, _, count in results)
    print(f"characterise: {cell} at {corner_name}: {len(results)} jobs, {transients} transients, "
          f"{time.time() - started:.0f} s", flush=True)
    return results
