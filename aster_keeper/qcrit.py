"""Critical-charge bench and search.

For one cell, one storage node, one polarity and one held state, the
bench sets the held state up and strikes it. A latch is held by an
operating point: closed (GATE low), with D at the other value, and node
sets on Q and the cell's main state node choosing which of its two
stable states the operating point finds. A C-element starts with both
inputs at the state, where it has one stable state, and one input then
moves away, so that the inputs disagree before the strike. The transient
strikes the node with a double exponential current and reads Q and the
state node after the pulse. The cell has flipped when Q and
the state node have both crossed VDD/2 and stay there, whatever node was
struck, so a stack node that recovers after flipping the cell still
counts.

For a comparison, a latch's state can also be written by its own inputs
(Strike.written): it starts transparent with D at the state, GATE falls,
D moves, and the strike follows a fixed time after GATE fell, so the stack
nodes keep the charge that the write left on them.

Before the strike, Q and the state node must sit within a tenth of the
supply of the rails that the held state calls for, in every step;
otherwise the cell does not hold the state and the search fails, so a
cell that follows its input or never stores can never read as "no flip".

The search first strikes at the top of its range. A strike that pushes
its node further towards the rail that the node holds (within the
held-state band of that rail before the strike) ends there when the cell
holds, as "no flip at 200 fC, towards its rail": on the five central
cells no such strike flipped at any charge, and the disturbance it left
grew with the charge, so the top is its worst case (doc/qcrit.rst). Every
other strike, and one towards its rail that flips at the top, scans fixed
charges on a logarithmic scale, then bisects on a log scale from the
lowest flipping scan point downwards until the bracket is narrower than
its share of the upper end. It reports the upper end and
confirms both ends in a fresh ngspice process. Every step prints one
status line, which the harness parses and checks: the flip is decided
again here from the printed voltages, the charge delivered through the
sense source must be within its tolerance of the request, and the trace
must be the search that the scan and the flips call for.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from aster_keeper import spec as specification
from aster_keeper.ngspice import Session, SimulationError, header, prepare

# timing of the strike (s)
STRIKE = 50e-12
BEFORE = 20e-12
# a C-element's moved input changes, and its strike follows (s)
INPUT_CHANGE = 0.1e-9
INPUT_EDGE = 50e-12
CELEMENT_STRIKE = 0.3e-9
SETTLE_SPAN = 0.5e-9
# a latch's state written by its own inputs: GATE falls, D moves, the strike follows (s)
WRITE_GATE_FALL = 0.2e-9
WRITE_DATA_MOVE = 0.4e-9
WRITE_STRIKE = 0.6e-9
# a held node lies within this share of the supply from its rail
HOLD_BAND = 0.10
# a strike towards its node's rail reaches the node when it pushes it this share of the supply past its level
TOWARDS_REACH = 0.25

STEP_KEYS = ("phase", "index", "q", "delivered", "q_before", "q_early", "q_late",
             "state_before", "state_early", "state_late", "node_before", "node_max", "node_min", "node_late",
             "q_low", "q_high", "state_low", "state_high")
# a two-node strike's second node
PARTNER_KEYS = ("partner_delivered", "partner_before", "partner_max", "partner_min", "partner_late")


class BenchError(RuntimeError):
    """The bench cannot run or gave a result that does not hold."""


@dataclass(frozen=True)
class Strike:
    """One search: where, which way and from which state."""
    cell: str
    node: str
    polarity: int          # +1 into the node, -1 out of it
    state: int             # the value written through the inputs
    state_node: str        # the cell's main state node, which drives Q
    state_inverted: bool   # the state node holds the complement of the state
    q_inverted: bool = False   # Q holds the complement of the state
    moved: str | None = None   # a C-element's input that moves to disagree; None for a latch
    partner: str | None = None  # a second node struck at once with an equal charge
    partner_polarity: int = 0
    held: tuple = ()       # (node, inverted) of more storage nodes whose level the state fixes
    written: bool = False  # a latch's state written through D and GATE, not held by an operating point

    def level(self, inverted: bool) -> int:
        """The logic level of a node that holds the state, or its complement."""
        return self.state ^ int(inverted)

    @property
    def at(self) -> float:
        """Time of the strike: a latch holds from the operating point or once written, a C-element once its
        inputs disagree."""
        if self.moved is not None:
            return CELEMENT_STRIKE
        return WRITE_STRIKE if self.written else STRIKE

    def nodes(self):
        """(node, polarity) of each struck node."""
        return [(self.node, self.polarity)] + ([(self.partner, self.partner_polarity)] if self.partner else [])

    def describe(self) -> str:
        moved = f", {self.moved} moved" if self.moved else ""
        partner = f" and node {self.partner} polarity {self.partner_polarity:+d}" if self.partner else ""
        written = ", written" if self.written else ""
        return f"{self.cell} node {self.node} polarity {self.polarity:+d}{partner} state {self.state}{moved}{written}"


@dataclass
class Step:
    phase: str
    index: int
    charge: float
    flipped: bool
    values: dict


@dataclass
class SearchResult:
    strike: Strike
    outcome: str           # "flip", "first" (flips at the lowest scan point), "none", or "towards" (holds at the top,
                           # struck towards its rail)
    low: float             # bracket lower end (C); 0 for "first"
    high: float            # reported figure (C): bracket upper end, lowest scan point, or the range's top
    steps: list = field(default_factory=list)

    @property
    def flipped(self):
        return self.outcome not in ("none", "towards")

    @property
    def sort_key(self):
        """No flip sorts above every finite value, and a full search's no flip before one towards a rail."""
        if self.outcome == "none":
            return (math.inf, 0)
        if self.outcome == "towards":
            return (math.inf, 1)
        return (self.high, 0)


# netlists

def subckt_ports(netlist: Path, cell: str):
    """The ports of a cell's .subckt line, in order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"there is no netlist {netlist}")
    for line in _joined_lines(netlist.read_text()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{netlist} has no .subckt {cell}")


def device_nodes(netlist: Path, cell: str):
    """Nodes named on the transistor lines of a cell's subcircuit, in lower case."""
    nodes, inside = set(), False
    for line in _joined_lines(Path(netlist).read_text()):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif head.startswith(".ends"):
            inside = False
        elif inside and head[0] in "xm" and any(re.fullmatch(r"sg13_(lv|hv)_[np]mos", w.lower()) for w in words):
            nodes.update(word.lower() for word in words[1:5])
    return nodes


def _joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif not raw.lstrip().startswith("*"):
            lines.append(raw)
    return lines


def check_nodes(netlist: Path, strike: Strike):
    """ngspice makes a new node for any name that only a source uses, so each node must be an inner node on a device line."""
    nodes = device_nodes(netlist, strike.cell)
    ports = {port.lower() for port in subckt_ports(netlist, strike.cell)}
    for name in [node for node, _ in strike.nodes()] + [strike.state_node]:
        if name.lower() not in nodes:
            raise BenchError(f"node {name} is on no transistor of {strike.cell} in {netlist}")
        # inside the subcircuit a port has its outer net's name, so xcell.PORT would be a new, empty node
        if name.lower() in ports:
            raise BenchError(f"node {name} is a port of {strike.cell}; the bench strikes inner nodes only")


# the deck

def search_points(pulse: "specification.PulseSpec"):
    """The scan's charges, evenly spaced on a log scale from the lowest to the highest."""
    count = pulse.scan_points
    ratio = pulse.high_c / pulse.low_c
    return [pulse.low_c * ratio ** (k / (count - 1)) for k in range(count)]


def deck(netlist: Path, strike: Strike, corner, pulse, header_file=None) -> str:
    """The bench circuit in its held state; the control lines come from the search."""
    ports = subckt_ports(netlist, strike.cell)
    sources, nets = drive(ports, strike, corner.vdd)
    models = f".include {header_file}\n" if header_file else header(corner)
    q_level = corner.vdd * strike.level(strike.q_inverted)
    state_level = corner.vdd * strike.level(strike.state_inverted)
    return (
        f"critical charge: {strike.describe()}\n"
        f"{models}"
        f".include {Path(netlist).resolve()}\n"
        f"Vsupply vdd 0 {corner.vdd:g}\n"
        f"{sources}"
        f"Xcell {' '.join(nets[p.upper()] for p in ports)} {strike.cell}\n"
        f"Cload q 0 {pulse.load_f:g}\n"
        f".nodeset v(q)={q_level:g} v(xcell.{strike.state_node})={state_level:g}"
        f"{''.join(f' v(xcell.{node})={corner.vdd * strike.level(inverted):g}' for node, inverted in strike.held)}\n"
        f"{''.join(strike_source(f'xcell.{node}', polarity, pulse, pulse.low_c, SOURCES[k], strike.at) for k, (node, polarity) in enumerate(strike.nodes()))}"
        f".end\n"
    )


def drive(ports, strike: Strike, vdd):
    """Input levels that hold the state, and the net of each port.

    A latch (D GATE Q) is closed, with D at the other value. Written, it
    starts open with D at the state, GATE falls, and D then moves to the
    other value, so that the stack nodes keep the charge that the write
    left on them. A C-element (A B Q) starts with both inputs at the state,
    where it has one stable state, and its moved input takes the other
    value before the strike, so the inputs disagree. It is not held by an
    operating point with the inputs apart: a C-element with no keeper holds
    x only dynamically, and its operating point would be no state at all.
    """
    names = {p.upper() for p in ports}
    held, other = (vdd, 0.0) if strike.state else (0.0, vdd)
    if names == {"D", "GATE", "Q", "VDD", "VSS"}:
        if strike.moved is not None:
            raise BenchError(f"{strike.cell} is a latch, so no input {strike.moved} moves apart from D")
        if strike.written:
            sources = (f"Vgate gate 0 PWL(0 {vdd:g} {WRITE_GATE_FALL - INPUT_EDGE / 2:g} {vdd:g} "
                       f"{WRITE_GATE_FALL + INPUT_EDGE / 2:g} 0)\n"
                       f"Vdata d 0 PWL(0 {held:g} {WRITE_DATA_MOVE - INPUT_EDGE / 2:g} {held:g} "
                       f"{WRITE_DATA_MOVE + INPUT_EDGE / 2:g} {other:g})\n")
        else:
            sources = f"Vgate gate 0 0\nVdata d 0 {other:g}\n"
        return sources, {"D": "d", "GATE": "gate", "Q": "q", "VDD": "vdd", "VSS": "0"}
    if strike.written:
        raise BenchError(f"{strike.cell} is no latch: only a latch's state is written apart from its operating point")
    if names == {"A", "B", "Q", "VDD", "VSS"}:
        if strike.moved not in ("A", "B"):
            raise BenchError(f"{strike.cell} is a C-element, so one of A and B must move, not {strike.moved}")
        steady = "A" if strike.moved == "B" else "B"
        change = f"PWL(0 {held:g} {INPUT_CHANGE:g} {held:g} {INPUT_CHANGE + INPUT_EDGE:g} {other:g})"
        sources = (f"V{strike.moved.lower()} {strike.moved.lower()} 0 {change}\n"
                   f"V{steady.lower()} {steady.lower()} 0 {held:g}\n")
        return sources, {"A": "a", "B": "b", "Q": "q", "VDD": "vdd", "VSS": "0"}
    raise BenchError(f"{strike.cell} has ports {' '.join(ports)}, neither a latch's (D GATE Q VDD VSS) "
                     f"nor a C-element's (A B Q VDD VSS)")


def strike_values(charge, polarity: int, pulse, at=STRIKE) -> str:
    """ngspice's EXP values for a strike of this charge.

    With both delays equal, EXP gives i(t) = peak (exp(-t/fall) - exp(-t/rise)),
    whose charge is peak (fall - rise). A positive polarity drives the
    current into the node.
    """
    peak = polarity * charge / (pulse.fall_s - pulse.rise_s)
    return f"0 {peak:.9e} {at:g} {pulse.rise_s:g} {at:g} {pulse.fall_s:g}"


# names of the strike and sense sources of the first and second struck node
SOURCES = ("", "2")


def strike_source(node: str, polarity: int, pulse, charge, suffix="", at=STRIKE) -> str:
    """The double-exponential strike and its zero-volt sense source; alter sets the charge."""
    return (f"Istrike{suffix} 0 strike{suffix} EXP({strike_values(charge, polarity, pulse, at)})\n"
            f"Vsense{suffix} strike{suffix} {node} 0\n")


def step_command(charge, phase, index, strike: Strike, pulse) -> str:
    """Control lines for one transient and its status line."""
    read = strike.at + pulse.read_after_s
    node, state = f"v(xcell.{strike.node})", f"v(xcell.{strike.state_node})"
    measures = [
        f"meas tran delivered integ i(vsense) from={strike.at - BEFORE:g} to={strike.at + 1e-9:g}",
        f"meas tran q_before find v(q) at={strike.at - BEFORE:g}",
        f"meas tran q_early find v(q) at={read - SETTLE_SPAN:g}",
        f"meas tran q_late find v(q) at={read:g}",
        f"meas tran state_before find {state} at={strike.at - BEFORE:g}",
        f"meas tran state_early find {state} at={read - SETTLE_SPAN:g}",
        f"meas tran state_late find {state} at={read:g}",
        f"meas tran node_before find {node} at={strike.at - BEFORE:g}",
        f"meas tran node_max max {node} from={strike.at:g} to={read:g}",
        f"meas tran node_min min {node} from={strike.at:g} to={read:g}",
        f"meas tran node_late find {node} at={read:g}",
        f"meas tran q_low min v(q) from=0 to={strike.at:g}",
        f"meas tran q_high max v(q) from=0 to={strike.at:g}",
        f"meas tran state_low min {state} from=0 to={strike.at:g}",
        f"meas tran state_high max {state} from=0 to={strike.at:g}",
    ]
    keys = STEP_KEYS[3:]
    alters = [f"alter @istrike[exp] = [ {strike_values(charge, strike.polarity, pulse, strike.at)} ]"]
    if strike.partner:
        partner = f"v(xcell.{strike.partner})"
        measures += [
            f"meas tran partner_delivered integ i(vsense2) from={strike.at - BEFORE:g} to={strike.at + 1e-9:g}",
            f"meas tran partner_before find {partner} at={strike.at - BEFORE:g}",
            f"meas tran partner_max max {partner} from={strike.at:g} to={read:g}",
            f"meas tran partner_min min {partner} from={strike.at:g} to={read:g}",
            f"meas tran partner_late find {partner} at={read:g}",
        ]
        keys += PARTNER_KEYS
        alters.append(f"alter @istrike2[exp] = [ {strike_values(charge, strike.partner_polarity, pulse, strike.at)} ]")
    status = " ".join(f"{key}=$&{key}" for key in keys)
    return "\n".join([
        *alters,
        f"tran {pulse.step_s:g} {read + BEFORE:g} 0 {pulse.step_s:g}",
        *measures,
        f"echo STEP phase={phase} index={index} q={charge:.9e} {status}",
        "destroy all",
    ])


def parse_step(output: str, phase: str, index: int, charge: float, corner, strike, pulse) -> Step:
    """The step's status line, checked; the flip is decided here from its voltages."""
    lines = [line for line in output.splitlines() if line.startswith("STEP ")]
    if len(lines) != 1:
        raise BenchError(f"step {phase} {index} printed {len(lines)} status lines")
    values = {}
    for word in lines[0].split()[1:]:
        key, _, value = word.partition("=")
        values[key] = value
    keys = STEP_KEYS + (PARTNER_KEYS if strike.partner else ())
    if tuple(values) != keys:
        raise BenchError(f"status line does not parse: {lines[0]}")
    try:
        number = {key: float(values[key]) for key in keys[2:]}
        index_printed = int(values["index"])
    except ValueError as error:
        raise BenchError(f"status line does not parse: {lines[0]}") from error
    # float() reads nan and inf, and every comparison with nan is false
    unreadable = [key for key, value in number.items() if not math.isfinite(value)]
    if unreadable:
        raise BenchError(f"status line gives no finite value for {', '.join(unreadable)}: {lines[0]}")
    if values["phase"] != phase or index_printed != index or not math.isclose(number["q"], charge, rel_tol=1e-6):
        raise BenchError(f"status line is not the step asked for: {lines[0]}")
    for key, (node, polarity) in zip(("delivered", "partner_delivered"), strike.nodes()):
        delivered = number[key] * polarity
        if abs(delivered - charge) > pulse.charge_tolerance * charge:
            raise BenchError(f"delivered {delivered:.4e} C to {node} where {charge:.4e} C was asked ({phase} {index}); "
                             f"the charge is off by more than {pulse.charge_tolerance:.0%}")
    check_held(number, strike, corner.vdd, f"{phase} {index}")
    return Step(phase, index, charge, decide_flip(number, corner.vdd), number)


def check_held(values: dict, strike: Strike, vdd: float, where: str):
    """Q and the state node hold the state, within the band of their rails, until the strike."""
    band = HOLD_BAND * vdd
    for label, name, inverted in (("Q", "q", strike.q_inverted), (strike.state_node, "state", strike.state_inverted)):
        rail = vdd * strike.level(inverted)
        seen = (values[f"{name}_before"], values[f"{name}_low"], values[f"{name}_high"])
        worst = max(seen, key=lambda value: abs(value - rail))
        if abs(worst - rail) > band:
            raise BenchError(f"{strike.cell} does not hold state {strike.state} before the strike on {strike.node} "
                             f"({where}): {label} reached {worst:.3f} V, more than {band:.3f} V from {rail:g} V")


def decide_flip(values: dict, vdd: float) -> bool:
    """Q and the state node both on the other side of VDD/2 at both reading times."""
    middle = vdd / 2

    def crossed(before, early, late):
        if before > middle:
            return early < middle and late < middle
        return early > middle and late > middle

    return (crossed(values["q_before"], values["q_early"], values["q_late"])
            and crossed(values["state_before"], values["state_early"], values["state_late"]))


# the search

def towards_rail(step: Step, strike: Strike, vdd: float) -> bool:
    """The strike pushes its node further towards the rail that the node sits at before the strike."""
    if strike.partner:
        return False
    before, band = step.values["node_before"], HOLD_BAND * vdd
    return (strike.polarity > 0 and before >= vdd - band) or (strike.polarity < 0 and before <= band)


def search(simulate, pulse, strike: Strike, vdd: float) -> SearchResult:
    """Scan upwards to the first flip, then bisect on a log scale below it; a strike towards its node's rail
    goes from the first scan point to the top, and ends there if the cell holds.

    simulate(charge, phase, index) returns a Step. The scan stops at its
    first flipping point, since the bisection starts from the lowest one.
    The first scan point reads the struck node before the strike; a strike
    towards its rail then runs at the top once, and if the cell flips there
    the scan goes on, with that run as its last point.
    """
    points = search_points(pulse)
    steps, first, top = [simulate(points[0], "scan", 0)], None, None
    if steps[0].flipped:
        first = 0
    elif towards_rail(steps[0], strike, vdd):
        top = simulate(points[-1], "top", 0)
        steps.append(top)
        if not top.flipped:
            return SearchResult(strike, "towards", points[-1], points[-1], steps)
    for k in range(1, len(points)) if first is None else ():
        step = top if top is not None and k == len(points) - 1 else simulate(points[k], "scan", k)
        if step is not top:
            steps.append(step)
        if step.flipped:
            first = k
            break
    if first is None:
        return SearchResult(strike, "none", points[-1], points[-1], steps)
    if first == 0:
        return SearchResult(strike, "first", 0.0, points[0], steps)
    low, high = points[first - 1], points[first]
    limit = bisection_steps(low, high, pulse.bracket)
    for index in range(limit):
        middle = math.sqrt(low * high)
        step = simulate(middle, "bisect", index)
        steps.append(step)
        if step.flipped:
            high = middle
        else:
            low = middle
    if high - low >= pulse.bracket * high:
        raise BenchError(f"the bracket ({low:.4e}, {high:.4e}] C is still wider than {pulse.bracket:.1%} of its upper end")
    return SearchResult(strike, "flip", low, high, steps)


def bisection_steps(low, high, bracket):
    """Halvings of log(high / low) until the bracket is narrower than bracket * high."""
    target = -math.log(1 - bracket)
    return max(0, math.ceil(math.log2(math.log(high / low) / target)))


def check_trace(result: SearchResult, pulse, vdd):
    """The steps are the search that the top strike, the scan and the flips call for."""
    def replay(charge, phase, index):
        matching = [s for s in result.steps if s.phase == phase and s.index == index]
        if len(matching) != 1 or not math.isclose(matching[0].charge, charge, rel_tol=1e-6):
            raise BenchError(f"the trace of {result.strike.describe()} lacks the {phase} step {index} at {charge:.4e} C")
        return matching[0]

    again = search(replay, pulse, result.strike, vdd)
    if (again.outcome, again.low, again.high, len(again.steps)) != (result.outcome, result.low, result.high, len(result.steps)):
        raise BenchError(f"the trace of {result.strike.describe()} does not give its result")


def confirm(simulate, result: SearchResult, corner):
    """Checks in a fresh process: both bracket ends, or that 200 fC moves the struck node."""
    if result.outcome == "flip":
        low, high = simulate(result.low, "confirm", 0), simulate(result.high, "confirm", 1)
        if low.flipped or not high.flipped:
            raise BenchError(f"the bracket of {result.strike.describe()} does not hold in a fresh run: "
                             f"{result.low:.4e} C {'flips' if low.flipped else 'holds'}, "
                             f"{result.high:.4e} C {'flips' if high.flipped else 'holds'}")
        return [low, high]
    if result.outcome == "first":
        first = simulate(result.high, "confirm", 0)
        if not first.flipped:
            raise BenchError(f"{result.strike.describe()} does not flip at {result.high:.4e} C in a fresh run")
        return [first]
    top = simulate(result.high, "confirm", 0)
    if top.flipped:
        raise BenchError(f"{result.strike.describe()} flips at {result.high:.4e} C in a fresh run")
    if result.outcome == "towards":
        if not towards_rail(top, result.strike, corner.vdd):
            raise BenchError(f"{result.strike.describe()} is no longer struck towards its rail in a fresh run")
        # the node cannot leave its rail by half the supply, but the pulse must still move it past the rail
        values, polarity = top.values, result.strike.polarity
        pushed = values["node_max"] - values["node_before"] if polarity > 0 else values["node_before"] - values["node_min"]
        if pushed <= TOWARDS_REACH * corner.vdd:
            raise BenchError(f"the strike of {result.high:.4e} C on {result.strike.node} pushed it only {pushed:.3f} V "
                             "past its level; the pulse did not reach the node")
        return [top]
    for prefix, (node, polarity) in zip(("node", "partner"), result.strike.nodes()):
        values = top.values
        pulled = (values[f"{prefix}_max"] - values[f"{prefix}_before"] if polarity > 0
                  else values[f"{prefix}_before"] - values[f"{prefix}_min"])
        if pulled <= corner.vdd / 2:
            raise BenchError(f"the strike of {result.high:.4e} C on {node} moved it only {pulled:.3f} V; "
                             "the pulse did not reach the node")
    return [top]


def run_strike(netlist: Path, strike: Strike, corner, pulse, folder: Path, header_file=None) -> SearchResult:
    """One whole search with its confirmation, in its own run folder."""
    check_nodes(netlist, strike)
    folder = prepare(folder, header_file)
    text = deck(netlist, strike, corner, pulse, header_file)

    def simulator(session):
        def simulate(charge, phase, index):
            output = session.command(step_command(charge, phase, index, strike, pulse))
            step = parse_step(output, phase, index, charge, corner, strike, pulse)
            print(f"  {strike.describe()}: {phase} {index} {charge * 1e15:.4f} fC "
                  f"{'flips' if step.flipped else 'holds'}", flush=True)
            return step
        return simulate

    (folder / "search.sp").write_text(text)
    with Session(folder / "search.sp") as session:
        result = search(simulator(session), pulse, strike, corner.vdd)
    check_trace(result, pulse, corner.vdd)
    (folder / "confirm.sp").write_text(text)
    with Session(folder / "confirm.sp") as session:
        result.steps += confirm(simulator(session), result, corner)
    return result


def least(results):
    """The least critical charge; no flip sorts above every value, and ties keep the first."""
    if not results:
        raise BenchError("there are no results to take the least of")
    return min(results, key=lambda result: result.sort_key)


def strikes(cell: str, record, written=False):
    """Every node, polarity and held state of a cell, and for a C-element each input that moves.

    written: a latch's state written through its inputs instead of held by an operating point.
    """
    if written and record.moved != (None,):
        raise BenchError(f"{cell} is a C-element, whose state its inputs always write")
    return [Strike(cell, node, polarity, state, record.state, record.state_inverted, moved=moved, held=held(record),
                   written=written)
            for node in record.storage for polarity in (1, -1) for state in (0, 1) for moved in record.moved]


def held(record) -> tuple:
    """The pair nodes of a cell with whether each holds the complement of Q, for the operating point's node sets."""
    return tuple((node, node in record.complement) for pair in record.pairs for node in pair)


def away(level: int) -> int:
    """The polarity that pushes a node away from the level it holds: out of a 1, into a 0."""
    return -1 if level else 1


def pair_strikes(cell: str, record):
    """Both nodes of each sensitive pair struck at once, in each held state.

    Each node gets the polarity that pushes it away from its held value;
    a node that holds the complement of Q is listed in record.complement.
    """
    found = []
    for first, second in record.pairs:
        for state in (0, 1):
            levels = [state ^ (node in record.complement) for node in (first, second)]
            found.append(Strike(cell, first, away(levels[0]), state, record.state, record.state_inverted,
                                partner=second, partner_polarity=away(levels[1]), held=held(record)))
    return found


def run_folder(strike: Strike) -> str:
    sign = "pos" if strike.polarity > 0 else "neg"
    name = f"{strike.node}_{sign}_{strike.state}" + (f"_{strike.moved}" if strike.moved else "")
    if strike.partner:
        name += f"_{strike.partner}_{'pos' if strike.partner_polarity > 0 else 'neg'}"
    return name + ("_written" if strike.written else "")


def run_cell(netlist: Path, cell: str, record, corner, pulse, folder: Path, header_file=None, workers=None,
             jobs=None, written=False):
    """All searches of a cell (or the strikes given), on a pool of workers; any failure fails the whole."""
    import os
    from concurrent.futures import ThreadPoolExecutor
    jobs = jobs or strikes(cell, record, written)
    workers = workers or len(os.sched_getaffinity(0))

    def one(strike):
        return run_strike(netlist, strike, corner, pulse, Path(folder) / run_folder(strike), header_file)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, strike) for strike in jobs]
        results = [future.result() for future in futures]
    return results


def describe(result: SearchResult) -> dict:
    """The figures of a result, as the study tables and signoff print them."""
    return {
        "qcrit_fC": round(result.high * 1e15, 4),
        "qcrit_flipped": 1 if result.flipped else 0,
        "node": result.strike.node,
        "polarity": "+" if result.strike.polarity > 0 else "-",
        "state": result.strike.state,
        "moved": result.strike.moved,
        "outcome": result.outcome,
    }


def format_charge(result: SearchResult) -> str:
    if result.outcome == "none":
        return f"no flip up to {result.high * 1e15:g} fC"
    if result.outcome == "towards":
        return f"no flip at {result.high * 1e15:g} fC, towards its rail"
    if result.outcome == "first":
        return f"<= {result.high * 1e15:g} fC"
    return f"{result.high * 1e15:.3f} fC"


__all__ = ["Strike", "SearchResult", "Step", "BenchError", "SimulationError", "search", "least",
           "run_strike", "run_cell", "strikes", "deck", "describe", "decide_flip", "search_points"]
