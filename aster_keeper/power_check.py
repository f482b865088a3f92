"""Power check of one latch.

Compares OpenSTA's report_power for one latch with the average power that
the VDD source delivers to the same latch under the same stimulus in
ngspice. The stimulus repeats a pattern of two GATE periods in which Q
takes D at each GATE rise, follows D twice while GATE is high, and holds
while D moves with GATE low, so that every edge the Liberty prices
occurs. The input sources' own energy is the driver's and is counted in
neither tool: ngspice integrates the VDD source only, and sta's one-instance
netlist drives D and GATE from ports.

OpenSTA (3.1.0 here) shares Q's transitions between Q's internal_power
groups from D and GATE by the two pins' activities, and charges D's group
``when : "!GATE"`` at D's activity times the share of time GATE is low.
The pattern is built so that both rules hold exactly: D moves as often
while GATE is high as while it is low, and GATE is high half the time, so
each of D's and GATE's groups is charged for the Q edges it causes. Every
GATE rise moves Q, so an input group of GATE that also charges GATE's rise
counts that energy twice; sta then reads high by GATE's rise energy once
per period. sta takes the pins in a ``when`` as independent: a group of
GATE ``when`` Q equals D is charged at D's duty times Q's plus both
complements (0.53 here), though no GATE rise of the pattern finds Q equal
to D.

The check runs ngspice in OUT/CORNER/CELL/spice and sta in
OUT/CORNER/CELL/sta, and passes when the two totals agree within
TOLERANCE. A missing file, a failed run, a line that does not parse, a
value that is not finite, or a stimulus that does not do what the pattern
says raises PowerCheckError.
"""

import argparse
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from aster_keeper import liberty, spec as specification, waves
from aster_keeper.characterise import MAX_STEP, OPTIONS
from aster_keeper.handshake import sta_number, sta_script
from aster_keeper.ngspice import Session, SimulationError, header, prepare

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "power_check.tcl"

# stimulus
PERIOD_NS = 10.0          # GATE's period: 100 MHz
TRANSITION_NS = 0.05      # 20 to 80% time of every D and GATE edge
# On Q. A smaller load leaves more of the total to the cell's own energy, where a double count
# shows: GATE's rise energy once a period is 13.5% of ngspice's total at 3 fF and 10.6% at 10 fF.
LOAD_PF = 0.003
SETTLING_PATTERNS = 1     # simulated before the measured ones
MEASURED_PATTERNS = 4
PATTERN_PERIODS = 2
START_AT = -0.75          # the transient starts here, in periods from the first pattern's first GATE rise

# rules
TOLERANCE = 0.10          # sta's total within this share of ngspice's
STEADY = 0.001            # each measured pattern's energy within this share of their mean (0.004% seen)
DUTY_TOLERANCE = 0.001    # a duty to three decimals, as sta prints it (sta's own is read to half of this)
DENSITY_TOLERANCE = 1e-4  # sta's transitions per second against those given, relative
LOAD_TOLERANCE = 1e-3     # the load behind sta's switching power against LOAD_PF, relative
SUM_TOLERANCE = 1e-5      # report_power's total against its parts, relative

PINS = ("D", "GATE", "Q")
PROBES = ("v(d)", "v(gate)", "v(q)", "i(vsupply)")
NETS = {"D": "d", "GATE": "gate", "Q": "q", "VDD": "vdd", "VSS": "0"}
BEGIN, END = "power_check begin", "power_check end"


class PowerCheckError(RuntimeError):
    """A comparison that cannot be made: missing input, failed run or unreadable output."""


# pattern

@dataclass(frozen=True)
class Step:
    at: float     # input threshold crossing, in periods from the pattern's first GATE rise
    pin: str      # D or GATE
    q: str        # what Q does: "takes" D at GATE's rise, "follows" D while GATE is high, or "holds"


# One pattern, two periods long. It starts with D high, GATE low and Q low, and ends so.
PATTERN = (
    Step(0.0, "GATE", "takes"),
    Step(0.125, "D", "follows"),
    Step(0.375, "D", "follows"),
    Step(0.5, "GATE", "holds"),
    Step(0.75, "D", "holds"),
    Step(1.0, "GATE", "takes"),
    Step(1.5, "GATE", "holds"),
    Step(1.75, "D", "holds"),
)
START = {"D": 1, "GATE": 0, "Q": 0}

# what the pattern is meant to give: transitions per period and share of time high
# (Q's share depends on the cell's delays and is measured)
STATED = {"D": (2.0, 0.375), "GATE": (2.0, 0.5), "Q": (2.0, None)}

# kinds of edge by pin, whether GATE rises, and what Q does
KINDS = {("GATE", True, "takes"): "GATE rises, Q takes D",
         ("GATE", True, "holds"): "GATE rises, Q holds",
         ("GATE", False, "holds"): "GATE falls, Q holds",
         ("D", None, "follows"): "D moves with GATE high, Q follows",
         ("D", None, "holds"): "D moves with GATE low, Q holds"}


def kind(step: Step, rising: bool) -> str:
    return KINDS[(step.pin, rising if step.pin == "GATE" else None, step.q)]


def latch_steps(pattern=PATTERN, start=START, periods=PATTERN_PERIODS):
    """Each step with the levels after it, by the latch's logic; the pattern must say what Q does."""
    levels = dict(start)
    found = []
    times = [step.at for step in pattern]
    if times != sorted(times) or len(set(times)) != len(times) or times[0] < 0 or times[-1] >= periods:
        raise PowerCheckError(f"the pattern's steps are not in order inside its {periods} periods")
    for step in pattern:
        if step.pin not in ("D", "GATE"):
            raise PowerCheckError(f"the pattern moves {step.pin}, not D or GATE")
        levels = dict(levels)
        levels[step.pin] ^= 1
        before = levels["Q"]
        if levels["GATE"]:
            levels["Q"] = levels["D"]
        moved = levels["Q"] != before
        expected = "holds" if not moved else ("takes" if step.pin == "GATE" else "follows")
        if step.q != expected:
            raise PowerCheckError(f"at {step.at} periods {step.pin} {'rises' if levels[step.pin] else 'falls'} "
                                  f"and Q {expected}, not {step.q}")
        found.append((step, levels))
    if found[-1][1] != start:
        raise PowerCheckError(f"the pattern ends at {found[-1][1]}, not at its start {start}")
    return found


def levels_at(at: float, pattern=PATTERN, start=START, periods=PATTERN_PERIODS) -> dict:
    """The levels of D, GATE and Q at a time, in periods, between edges."""
    at = at % periods
    levels = dict(start)
    for step, after in latch_steps(pattern, start, periods):
        if step.at < at:
            levels = after
    return levels


@dataclass(frozen=True)
class Activity:
    transitions: float        # per period
    duty: float | None        # share of time high


def pattern_activity(pattern=PATTERN, start=START, periods=PATTERN_PERIODS) -> dict[str, Activity]:
    """Transitions per period of D, GATE and Q, and the share of time D and GATE are high, from the pattern."""
    steps = latch_steps(pattern, start, periods)
    found = {}
    for pin in PINS:
        count, high, level, since = 0, 0.0, start[pin], 0.0
        for step, after in steps:
            if after[pin] != level:
                count += 1
                high += (step.at - since) if level else 0.0
                level, since = after[pin], step.at
        high += (periods - since) if level else 0.0
        # Q moves a delay after its step, so its share is measured
        found[pin] = Activity(count / periods, None if pin == "Q" else high / periods)
    return found


def check_activity(stated: dict, counted: dict, what: str):
    """Each pin's stated transitions per period and duty against the counted ones."""
    for pin in PINS:
        if pin not in stated or pin not in counted:
            raise PowerCheckError(f"{what}: no activity of {pin}")
        transitions, duty = stated[pin]
        found = counted[pin]
        if not math.isfinite(found.transitions) or abs(found.transitions - transitions) > 1e-9:
            raise PowerCheckError(f"{what}: {pin} makes {found.transitions:g} transitions per period, "
                                  f"not the stated {transitions:g}")
        if duty is not None and (found.duty is None or abs(found.duty - duty) > DUTY_TOLERANCE):
            raise PowerCheckError(f"{what}: {pin} is high for {found.duty} of the time, not the stated {duty:g}")


# Liberty

@dataclass(frozen=True)
class Thresholds:
    input: float          # percent of the supply, both edges
    output: float
    slew_lower: float
    slew_upper: float


def library_group(text: str, cell: str) -> tuple[liberty.Group, liberty.Group]:
    top = liberty.parse(text)
    found = [group for group in liberty.children(top, "cell") if group.arguments == [cell]]
    if len(found) != 1:
        raise PowerCheckError(f"the Liberty holds {len(found)} cells named {cell}")
    return top, found[0]


def percent(top: liberty.Group, name: str) -> float:
    value = top.attribute(name)
    if value is None:
        raise PowerCheckError(f"the Liberty has no {name}")
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise PowerCheckError(f"the Liberty's {name} {value!r} is not a number") from None
    if not 0 < found < 100:
        raise PowerCheckError(f"the Liberty's {name} {found} is not a percentage")
    return found


def thresholds(top: liberty.Group) -> Thresholds:
    """The Liberty's delay and slew thresholds; each must be the same for both edges."""
    found = {}
    for name in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold"):
        rise, fall = (percent(top, f"{name}_pct_{edge}") for edge in ("rise", "fall"))
        if rise != fall:
            raise PowerCheckError(f"the Liberty's {name} is {rise}% rising and {fall}% falling")
        found[name] = rise
    if found["slew_upper_threshold"] <= found["slew_lower_threshold"]:
        raise PowerCheckError(f"the Liberty's slew thresholds {found} are not in order")
    derate = top.attribute("slew_derate_from_library")
    if derate is not None and float(derate) != 1.0:
        raise PowerCheckError(f"the Liberty's slew_derate_from_library is {derate}, not 1")
    return Thresholds(found["input_threshold"], found["output_threshold"], found["slew_lower_threshold"],
                      found["slew_upper_threshold"])


def check_grid(cell: liberty.Group, transition_ns: float, load_pf: float):
    """The transition and the load lie inside every power table of the cell."""
    tables = 0
    for pin in liberty.children(cell, "pin"):
        output = pin.attribute("direction") == "output"
        for power in liberty.children(pin, "internal_power"):
            for table in power.groups:
                if table.kind not in ("rise_power", "fall_power") or table.arguments == ["scalar"]:
                    continue
                where = f"{pin.arguments[0]} {table.kind}"
                read = liberty.group_table(table, where)
                tables += 1
                if not read.index_1[0] <= transition_ns <= read.index_1[-1]:
                    raise PowerCheckError(f"{where}: transition {transition_ns} ns lies outside {read.index_1}")
                if output and (read.index_2 is None or not read.index_2[0] <= load_pf <= read.index_2[-1]):
                    raise PowerCheckError(f"{where}: load {load_pf} pF lies outside {read.index_2}")
    if not tables:
        raise PowerCheckError(f"cell {cell.arguments[0]} has no power table")


# stimulus in time

@dataclass(frozen=True)
class Edge:
    time: float        # input threshold crossing (s)
    step: Step
    rising: bool
    begin: float       # start of the ramp (s)
    end: float         # end of the ramp (s)


def timed_edges(ramp: float, marks: Thresholds, period: float, patterns: int) -> list[Edge]:
    """Every D and GATE edge of the transient, in seconds from its start.

    The transient starts at START_AT periods; the steps of the pattern before
    the first one that fall after that time lead into it.
    """
    offset = -START_AT * period
    steps = latch_steps()
    found = []
    for number in range(-1, patterns):
        for step, after in steps:
            at = number * PATTERN_PERIODS + step.at
            if at <= START_AT:
                continue
            rising = bool(after[step.pin])
            time = offset + at * period
            share = (marks.input if rising else 100 - marks.input) / 100
            found.append(Edge(time, step, rising, time - share * ramp, time + (1 - share) * ramp))
    if found[0].begin <= 0:
        raise PowerCheckError("the first edge starts before the transient")
    return found


def pwl(pin: str, edges: list[Edge], vdd: float) -> str:
    """PWL points of one input from its straight ramps."""
    level = levels_at(START_AT)[pin]
    points = [(0.0, level * vdd)]
    for edge in edges:
        if edge.step.pin != pin:
            continue
        if edge.rising == bool(level) or edge.begin <= points[-1][0]:
            raise PowerCheckError(f"{pin}'s edge at {edge.time:.4e} s does not follow its last one")
        points += [(edge.begin, level * vdd), (edge.end, (1 - level) * vdd)]
        level = 1 - level
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


# ngspice

@dataclass
class Supply:
    power: float                       # W, over the measured patterns
    window: tuple[float, float]        # s
    pattern_energies: list[float]      # J
    parts: dict[str, tuple[int, float]]  # kind of edge: (edges, energy of all of them in J)
    activity: dict[str, Activity]      # measured in the window


def crossings(wave, probe: str, level: float, start: float, stop: float) -> list[float]:
    """Times where a probe crosses a level, either way, inside a window."""
    time, values = wave.time, wave[probe]
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1], values[k]
        if (a < level) != (b < level):
            t = time[k - 1] + (time[k] - time[k - 1]) * (level - a) / (b - a)
            if start <= t < stop:
                found.append(t)
    return found


def high_time(wave, probe: str, level: float, start: float, stop: float) -> float:
    """Time a probe spends above a level inside a window, between interpolated crossings."""
    edges = crossings(wave, probe, level, start, stop)
    high = waves.value_at(wave, probe, start) >= level
    total, since = 0.0, start
    for t in edges + [stop]:
        if high:
            total += t - since
        high, since = not high, t
    return total


def check_steady(energies: list[float]):
    """Each pattern's energy lies within STEADY of their mean."""
    mean = sum(energies) / len(energies)
    if not mean > 0 or any(abs(value - mean) > STEADY * mean for value in energies):
        raise PowerCheckError(f"the patterns' energies {', '.join(f'{value * 1e15:.4f}' for value in energies)} fJ "
                              f"are not within {STEADY:.1%} of their mean")


def ports(netlist: Path, cell: str) -> list[str]:
    from aster_keeper.qcrit import BenchError, subckt_ports
    try:
        found = [port.upper() for port in subckt_ports(netlist, cell)]
    except BenchError as error:
        raise PowerCheckError(str(error)) from None
    if sorted(found) != sorted(NETS):
        raise PowerCheckError(f"{cell} has ports {' '.join(found)}, not a latch's {' '.join(NETS)}")
    return found


def simulate(cell: str, netlist: Path, corner, marks: Thresholds, folder: Path) -> Supply:
    """The stimulus on the cell in ngspice; the VDD source's power over the measured patterns."""
    vdd, period = corner.vdd, PERIOD_NS * 1e-9
    ramp = TRANSITION_NS * 1e-9 * 100 / (marks.slew_upper - marks.slew_lower)
    # one pattern more, whose first edge closes the last window
    edges = timed_edges(ramp, marks, period, SETTLING_PATTERNS + MEASURED_PATTERNS + 1)
    firsts = [edge for edge in edges if edge.step is PATTERN[0]]
    start = firsts[SETTLING_PATTERNS].begin
    length = PATTERN_PERIODS * period
    stop = start + MEASURED_PATTERNS * length
    # deck
    netlist = Path(netlist).resolve()
    order = ports(netlist, cell)
    folder = prepare(folder)
    deck = (f"power check of {cell}\n{header(corner)}"
            f".include {netlist}\n"
            f"Vsupply vdd 0 {vdd:g}\n"
            f"Vdata d 0 {pwl('D', edges, vdd)}\n"
            f"Vclock gate 0 {pwl('GATE', edges, vdd)}\n"
            f"Xcell {' '.join(NETS[port] for port in order)} {cell}\n"
            f"Cload q 0 {LOAD_PF * 1e-12:.6e}\n"
            f".option {OPTIONS}\n.end\n")
    (folder / "power.sp").write_text(deck)
    end = stop + period / 8
    with Session(folder / "power.sp") as session:
        session.command("\n".join([f"tran {MAX_STEP / 10:.4e} {end:.6e} 0 {MAX_STEP:.4e}", "set wr_singlescale",
                                   f"wrdata power.txt {' '.join(PROBES)}"]))
    wave = waves.read(folder / "power.txt", PROBES, end)
    # each edge's window runs from its ramp's start to the next edge's
    parts = {}
    inside = [edge for edge in edges if start <= edge.begin < stop]
    following = {id(edge): later for edge, later in zip(edges, edges[1:])}
    for edge in inside:
        later = following.get(id(edge))
        if later is None:
            raise PowerCheckError("the transient ends inside the measured patterns")
        moves = crossings(wave, "v(q)", marks.output / 100 * vdd, edge.begin, later.begin)
        if len(moves) != (0 if edge.step.q == "holds" else 1):
            raise PowerCheckError(f"Q crosses {len(moves)} times after {edge.step.pin}'s edge at {edge.time:.4e} s, "
                                  f"where the pattern says Q {edge.step.q}")
        energy = -vdd * waves.integral(wave, "i(vsupply)", edge.begin, later.begin)
        name = kind(edge.step, edge.rising)
        count, total = parts.get(name, (0, 0.0))
        parts[name] = (count + 1, total + energy)
    patterns = [-vdd * waves.integral(wave, "i(vsupply)", start + k * length, start + (k + 1) * length)
                for k in range(MEASURED_PATTERNS)]
    for value in patterns + [total for _, total in parts.values()]:
        if not math.isfinite(value):
            raise PowerCheckError("a supply energy is not finite")
    check_steady(patterns)
    activity = {}
    periods = MEASURED_PATTERNS * PATTERN_PERIODS
    for pin in PINS:
        probe, level = f"v({NETS[pin]})", (marks.output if pin == "Q" else marks.input) / 100 * vdd
        count = len(crossings(wave, probe, level, start, stop))
        activity[pin] = Activity(count / periods, high_time(wave, probe, level, start, stop) / (stop - start))
    return Supply(sum(patterns) / (stop - start), (start, stop), patterns, parts, activity)


# sta

@dataclass
class Report:
    activity: dict[str, tuple[float, float, str]]   # pin: density (1/s), duty, origin
    internal: float                                 # W
    switching: float
    leakage: float
    total: float


def number(text: str, line: str) -> float:
    return sta_number(text, line, PowerCheckError)


ACTIVITY_LINE = re.compile(r"power_check activity (D|GATE|Q) (\S+) (\S+) (\S+)")
HEADER = (re.compile(r"Internal\s+Switching\s+Leakage\s+Total"), re.compile(r"Power\s+Power\s+Power\s+Power\s+\(Watts\)"),
          re.compile(r"-{20,}"))
ROW = re.compile(r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+latch")


def parse_report(text: str) -> Report:
    """What block/power_check.tcl prints. Before its begin line only sta's banner may stand;
    after it: an activity line for D, GATE and Q, report_power's header and one row, and the end line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if BEGIN not in lines:
        raise PowerCheckError(f"sta output: no {BEGIN!r} line")
    start = lines.index(BEGIN)
    for line in lines[:start]:
        if line.startswith(("Warning", "Error")) or line.startswith("power_check"):
            raise PowerCheckError(f"sta output: {line!r} while reading the inputs")
    if lines[-1] != END or lines.count(END) != 1:
        raise PowerCheckError(f"sta output: no single {END!r} as its last line")
    body = lines[start + 1:-1]
    if len(body) != len(PINS) + len(HEADER) + 1:
        raise PowerCheckError(f"sta output: {len(body)} lines between begin and end, not {len(PINS) + len(HEADER) + 1}")
    activity = {}
    for line in body[:len(PINS)]:
        match = ACTIVITY_LINE.fullmatch(line)
        if match is None:
            raise PowerCheckError(f"sta output: cannot read {line!r}")
        pin, density, duty, origin = match.groups()
        if pin in activity:
            raise PowerCheckError(f"sta output: the activity of {pin} twice")
        activity[pin] = (number(density, line), number(duty, line), origin)
    for pattern, line in zip(HEADER, body[len(PINS):-1]):
        if pattern.fullmatch(line) is None:
            raise PowerCheckError(f"sta output: {line!r} is not report_power's header")
    match = ROW.fullmatch(body[-1])
    if match is None:
        raise PowerCheckError(f"sta output: cannot read report_power's row {body[-1]!r}")
    internal, switching, leakage, total = (number(value, body[-1]) for value in match.groups())
    if abs(internal + switching + leakage - total) > SUM_TOLERANCE * abs(total):
        raise PowerCheckError(f"sta output: the parts of {body[-1]!r} do not sum to its total")
    return Report(activity, internal, switching, leakage, total)


def check_report(report: Report, given: dict[str, Activity], period: float, vdd: float):
    """sta used the activities it was given, and the load: its switching power is Q's C V2 / 2 per transition."""
    for pin in PINS:
        density, duty, origin = report.activity[pin]
        wanted = given[pin]
        if abs(density * period - wanted.transitions) > DENSITY_TOLERANCE * wanted.transitions:
            raise PowerCheckError(f"sta gives {pin} {density * period:g} transitions per period ({origin}), "
                                  f"not {wanted.transitions:g}")
        if abs(duty - wanted.duty) > DUTY_TOLERANCE / 2 + 1e-9:
            raise PowerCheckError(f"sta gives {pin} a duty of {duty} ({origin}), not {wanted.duty:.4f}")
    q_density = report.activity["Q"][0]
    load = 2 * report.switching / (vdd ** 2 * q_density) * 1e12
    if abs(load - LOAD_PF) > LOAD_TOLERANCE * LOAD_PF:
        raise PowerCheckError(f"sta's switching power stands for {load:.5f} pF on Q, not {LOAD_PF} pF")


def run_sta(liberty_path: Path, cell: str, given: dict[str, Activity], folder: Path) -> str:
    """block/power_check.tcl on a one-instance netlist of the cell, in folder; sta's output."""
    liberty_path = Path(liberty_path).resolve()
    if not liberty_path.is_file():
        raise PowerCheckError(f"no Liberty at {liberty_path}")
    if not SCRIPT.is_file():
        raise PowerCheckError(f"no sta script at {SCRIPT}")
    if shutil.which("sta") is None:
        raise PowerCheckError("sta is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "power_check_top.v"
    netlist.write_text("module power_check_top (d, gate, q);\n  input d;\n  input gate;\n  output q;\n"
                       f"  {cell} latch (.D(d), .GATE(gate), .Q(q));\nendmodule\n")
    variables = dict(POWER_CHECK_LIBERTY=str(liberty_path), POWER_CHECK_NETLIST=str(netlist.resolve()),
                     POWER_CHECK_PERIOD=f"{PERIOD_NS:g}", POWER_CHECK_TRANSITION=f"{TRANSITION_NS:g}",
                     POWER_CHECK_LOAD=f"{LOAD_PF:g}",
                     **{f"POWER_CHECK_{pin}": f"{given[pin].transitions:g} {given[pin].duty:.4f}" for pin in PINS})
    return sta_script(SCRIPT, variables, folder, PowerCheckError)


# comparison

@dataclass
class Comparison:
    supply: Supply
    report: Report
    given: dict[str, Activity]

    @property
    def ratio(self) -> float:
        return self.report.total / self.supply.power

    @property
    def agrees(self) -> bool:
        return abs(self.ratio - 1) <= TOLERANCE


def simulate_cell(cell: str, corner_name: str, marks: Thresholds, out: Path,
                  netlist: Path | None = None) -> tuple[Supply, dict]:
    """The ngspice half: the supply's power and the activity to give sta, after checking both."""
    from aster_keeper.study import StudyError, netlist_path
    corner = specification.corner(corner_name)
    if netlist is None:
        try:
            netlist = netlist_path(cell, "extracted")
        except StudyError as error:
            raise PowerCheckError(str(error)) from None
    check_activity(STATED, pattern_activity(), "the pattern")
    supply = simulate(cell, netlist, corner, marks, Path(out) / corner_name / cell / "spice")
    check_activity(STATED, supply.activity, "the simulated stimulus")
    given = {pin: Activity(STATED[pin][0], STATED[pin][1] if STATED[pin][1] is not None else supply.activity[pin].duty)
             for pin in PINS}
    return supply, given


def read_liberty(liberty_path: Path, cell: str) -> Thresholds:
    """The Liberty's thresholds, after checking that the cell's power tables hold the stimulus's point."""
    try:
        text = Path(liberty_path).read_text()
    except FileNotFoundError:
        raise PowerCheckError(f"no Liberty at {liberty_path}") from None
    top, group = library_group(text, cell)
    check_grid(group, TRANSITION_NS, LOAD_PF)
    return thresholds(top)


def sta_half(cell: str, corner_name: str, liberty_path: Path, given: dict, out: Path, label="sta") -> Report:
    """The sta half: report_power of the instance, after checking the activity and load that sta used."""
    corner = specification.corner(corner_name)
    output = run_sta(liberty_path, cell, given, Path(out) / corner_name / cell / label)
    report = parse_report(output)
    check_report(report, given, PERIOD_NS * 1e-9, corner.vdd)
    return report


def compare(cell: str, corner_name: str, liberty_path: Path, out: Path, netlist: Path | None = None) -> Comparison:
    """The whole comparison of one latch at one corner."""
    marks = read_liberty(liberty_path, cell)
    supply, given = simulate_cell(cell, corner_name, marks, out, netlist)
    return Comparison(supply, sta_half(cell, corner_name, liberty_path, given, out), given)


def print_comparison(found: Comparison, cell: str, corner: str):
    supply, report = found.supply, found.report
    print(f"power_check: {cell} at {corner}, GATE {1e3 / PERIOD_NS:g} MHz, transition {TRANSITION_NS * 1e3:g} ps "
          f"(20-80%), load {LOAD_PF * 1e3:g} fF", flush=True)
    for pin in PINS:
        activity = found.given[pin]
        print(f"power_check: activity {pin}: {activity.transitions:g} transitions per period, duty {activity.duty:.4f}",
              flush=True)
    span = supply.window[1] - supply.window[0]
    print(f"power_check: ngspice, VDD source over {MEASURED_PATTERNS} patterns of {PATTERN_PERIODS} periods "
          f"after {SETTLING_PATTERNS} settling: {supply.power * 1e6:.4f} uW", flush=True)
    print("power_check: ngspice, each pattern: "
          + ", ".join(f"{value * 1e15:.4f}" for value in supply.pattern_energies) + " fJ", flush=True)
    for kind, (count, energy) in supply.parts.items():
        print(f"power_check: ngspice part, {kind}: {count} edges, {energy / count * 1e15:.4f} fJ each, "
              f"{energy / span * 1e6:.4f} uW", flush=True)
    print(f"power_check: sta report_power: internal {report.internal * 1e6:.4f} uW, switching "
          f"{report.switching * 1e6:.4f} uW, leakage {report.leakage * 1e6:.6f} uW, total {report.total * 1e6:.4f} uW",
          flush=True)
    print(f"power_check: sta / ngspice = {found.ratio:.4f} (limit 1 +- {TOLERANCE:g})", flush=True)


# command line

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aster_keeper.power_check",
                                     description="OpenSTA's report_power for one latch against the supply power "
                                                 "of the same stimulus in ngspice")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True, help="the library's Liberty at the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", help="the cell's netlist; the extracted one by default")
    parser.add_argument("--out", default="build/power_check", help="run folders, under CORNER/CELL")
    args = parser.parse_args(argv)
    from aster_keeper.study import StudyError
    try:
        found = compare(args.cell, args.corner, Path(args.lib), Path(args.out), args.netlist and Path(args.netlist))
    except (PowerCheckError, SimulationError, waves.MeasureError, liberty.LibertyError, specification.SpecError,
            StudyError, OSError) as error:
        print(f"power_check: cannot compare: {error}", flush=True)
        return 2
    print_comparison(found, args.cell, args.corner)
    if not found.agrees:
        print(f"power_check: FAIL, sta and ngspice differ by {found.ratio - 1:+.1%}, more than {TOLERANCE:.0%}",
              flush=True)
        return 1
    print(f"power_check: pass, sta and ngspice differ by {found.ratio - 1:+.1%}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
