"""Latch characteriser.

Measures a transparent-high latch (ports D, GATE, Q, VDD, VSS) on the
netlist that ``signoff extract`` writes, with the kit's models, in
ngspice, and fills the Liberty data model of aster_keeper.liberty.

Inputs are straight ramps whose 20 to 80% time is the table's transition,
as signoff drives them. Delays run from 50% to 50%, slews from 20% to
80%. Each transient runs with ngspice's own step control and a maximum
step of a twentieth of its input transition, writes its waveforms with
``wrdata``, and is measured here (aster_keeper.waves). One ngspice
process runs all transients of a job with ``alter``; a pool of workers
runs the jobs, each in its own folder.

Constraints follow the capture boundary with the delay rule of the
second review (case R2): setup is the least time from a D edge to GATE
falling at which Q takes the new value with its D to Q delay within 10%
of the delay with GATE held high; the minimum pulse width of GATE is the
least high pulse after which Q takes the new value with its GATE to Q
delay within 10% of a long pulse's; hold is the least time from GATE
falling to a D edge at which Q keeps its value, moving no more than 10%
of the supply.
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
SEARCH_STEPS = 40          # most bisection steps of one constraint search
QUICK = 0.05               # transition of the edges that only lead up to a measurement (ns)
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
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
    """PWL points of one input: straight ramps around each edge's 50% time."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for edge in sorted(edges, key=lambda e: e.time):
        if edge.rising == bool(level):
            raise CharacteriseError(f"{edge.pin} is asked to {'rise' if edge.rising else 'fall'} from the same level")
        begin, end = edge.time - edge.ramp / 2, edge.time + edge.ramp / 2
        if begin < points[-1][0] or begin <= 0:
            raise CharacteriseError(f"the edges of {edge.pin} overlap at {edge.time:.4e} s")
        points += [(begin, level * vdd), (end, (1 - level) * vdd)]
        level = 1 - level
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


class Bench:
    """One ngspice process holding the cell, its two drivers and its load."""

    def __init__(self, netlist: Path, cell: str, corner, folder: Path, header_file=None):
        self.cell, self.corner, self.vdd = cell, corner, corner.vdd
        self.folder = prepare(folder, header_file)
        models = f".include {header_file}\n" if header_file else header(corner)
        ports = _ports(netlist, cell)
        nets = {"D": "d", "GATE": "gate", "Q": "q", "VDD": "vdd", "VSS": "0"}
        deck = (f"characterisation of {cell}\n{models}"
                f".include {Path(netlist).resolve()}\n"
                f"Vsupply vdd 0 {self.vdd:g}\n"
                f"Vdata d 0 PWL(0 0 1 0)\n"
                f"Vclock gate 0 PWL(0 0 1 0)\n"
                f"Xcell {' '.join(nets[p.upper()] for p in ports)} {cell}\n"
                f"Cload q 0 1f\n"
                f".option {OPTIONS}\n.end\n")
        (self.folder / "bench.sp").write_text(deck)
        self.session = Session(self.folder / "bench.sp")
        self.count = 0

    def run(self, data_start, data_edges, clock_start, clock_edges, load_pf, stop, step):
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


def _ports(netlist, cell):
    from aster_keeper.qcrit import subckt_ports
    ports = subckt_ports(netlist, cell)
    if sorted(p.upper() for p in ports) != ["D", "GATE", "Q", "VDD", "VSS"]:
        raise CharacteriseError(f"{cell} has ports {' '.join(ports)}, not those of a latch")
    return ports


def phase(transition):
    """Time between events: the edge, the cell's slowest response and a margin (s)."""
    return 2e-9 + 3 * transition / 0.6


def step_for(transition):
    return transition / 20


# energy
# A rising Q draws its load's C V2 from the supply, half stored and half spent in the
# pull-up; rise_power is what is left, and fall_power is all that a falling Q draws.

def supply_energy(wave, vdd, start, stop):
    """Energy the supply delivers in a window, less its standing current before the window."""
    standing = waves.value_at(wave, "i(vsupply)", start)
    return -vdd * (waves.integral(wave, "i(vsupply)", start, stop) - standing * (stop - start))


# delay tables

def combinational(bench: Bench, transition_ns, load_pf):
    """D to Q with GATE high: both edges in one transient."""
    t, vdd = transition_ns * 1e-9, bench.vdd
    span = phase(t)
    rise, fall = span, 2 * span
    wave = bench.run(0, [Edge("d", rise, True, t), Edge("d", fall, False, t)], 1, [], load_pf, 3 * span, step_for(t))
    start_rise, start_fall = rise - Edge("d", rise, True, t).ramp, fall - Edge("d", fall, False, t).ramp
    load_energy = load_pf * 1e-12 * vdd ** 2
    return {
        "cell_rise": waves.delay(wave, "v(d)", "v(q)", vdd, True, True, start_rise),
        "rise_transition": waves.slew(wave, "v(q)", vdd, True, start_rise),
        "cell_fall": waves.delay(wave, "v(d)", "v(q)", vdd, False, False, start_fall),
        "fall_transition": waves.slew(wave, "v(q)", vdd, False, start_fall),
        "rise_power": supply_energy(wave, vdd, start_rise, fall - span / 2) - load_energy,
        "fall_power": supply_energy(wave, vdd, start_fall, 3 * span - 10e-12),
    }


def clocked(bench: Bench, transition_ns, load_pf):
    """GATE rising to Q, with D already at the new value: a rising and a falling Q in one transient."""
    t, vdd, quick = transition_ns * 1e-9, bench.vdd, QUICK * 1e-9
    span = phase(t)
    # GATE high with D low stores 0; close; D rises; open: Q rises. Then the same for a fall.
    gate_edges = [Edge("gate", 1e-9, False, quick), Edge("gate", 1e-9 + 2 * span, True, t),
                  Edge("gate", 1e-9 + 3 * span, False, quick), Edge("gate", 1e-9 + 5 * span, True, t)]
    data_edges = [Edge("d", 1e-9 + span, True, quick), Edge("d", 1e-9 + 4 * span, False, quick)]
    wave = bench.run(0, data_edges, 1, gate_edges, load_pf, 1e-9 + 6 * span, step_for(t))
    open_rise, open_fall = gate_edges[1], gate_edges[3]
    start_rise, start_fall = open_rise.time - open_rise.ramp, open_fall.time - open_fall.ramp
    load_energy = load_pf * 1e-12 * vdd ** 2
    return {
        "cell_rise": waves.delay(wave, "v(gate)", "v(q)", vdd, True, True, start_rise),
        "rise_transition": waves.slew(wave, "v(q)", vdd, True, start_rise),
        "cell_fall": waves.delay(wave, "v(gate)", "v(q)", vdd, True, False, start_fall),
        "fall_transition": waves.slew(wave, "v(q)", vdd, False, start_fall),
        "rise_power": supply_energy(wave, vdd, start_rise, gate_edges[2].time - gate_edges[2].ramp) - load_energy,
        "fall_power": supply_energy(wave, vdd, start_fall, 1e-9 + 6 * span - 10e-12),
    }


# constraint searches

def bisect(works, low, high, resolution=RESOLUTION, steps=SEARCH_STEPS, widen=4):
    """Least value in (low, high] at which works() holds.

    The lower end must fail and the upper end work; where one does not, its
    distance from the other end doubles, at most widen times.
    """
    for _ in range(widen + 1):
        if not works(low):
            break
        low -= high - low
    else:
        raise CharacteriseError(f"the search's lower end {low:.4e} s still works after {widen} widenings")
    for _ in range(widen + 1):
        if works(high):
            break
        high += high - low
    else:
        raise CharacteriseError(f"the search's upper end {high:.4e} s still fails after {widen} widenings")
    for _ in range(steps):
        if high - low <= resolution:
            return high
        middle = (low + high) / 2
        if works(middle):
            high = middle
        else:
            low = middle
    raise CharacteriseError(f"the search did not narrow to {resolution:.1e} s in {steps} steps")


def setup_search(bench: Bench, data_ns, clock_ns, rising: bool, reference: float):
    """Least time from the D edge (50%) to GATE falling (50%) at which Q takes D in time."""
    vdd, d, g = bench.vdd, data_ns * 1e-9, clock_ns * 1e-9
    reach = Edge("d", 0, True, d).ramp + Edge("gate", 0, True, g).ramp
    data_at = 1e-9 + 2 * reach
    span = phase(max(d, g))

    def works(gap):
        clock = Edge("gate", data_at + gap, False, g)
        wave = bench.run(0 if rising else 1, [Edge("d", data_at, rising, d)], 1, [clock],
                         LOADS[0], clock.time + span, step_for(min(d, g)))
        final = waves.value_at(wave, "v(q)", clock.time + span - 10e-12)
        if (final < SETTLED * vdd) if rising else (final > (1 - SETTLED) * vdd):
            return False
        try:
            late = waves.delay(wave, "v(d)", "v(q)", vdd, rising, rising, data_at - Edge("d", 0, True, d).ramp)
        except waves.MeasureError:
            return False
        return late <= (1 + DELAY_PUSH_OUT) * reference

    return bisect(works, -reach - 0.2e-9, reach + 1e-9)


def hold_search(bench: Bench, data_ns, clock_ns, rising: bool):
    """Least time from GATE falling (50%) to the D edge (50%) at which Q keeps its value."""
    vdd, d, g = bench.vdd, data_ns * 1e-9, clock_ns * 1e-9
    reach = Edge("d", 0, True, d).ramp + Edge("gate", 0, True, g).ramp
    close_at = 1e-9 + 2 * reach
    span = phase(max(d, g))
    held = 0.0 if rising else vdd

    def works(gap):
        data = Edge("d", close_at + gap, rising, d)
        if data.time - data.ramp / 2 <= 0:
            return False
        wave = bench.run(0 if rising else 1, [data], 1, [Edge("gate", close_at, False, g)],
                         LOADS[0], max(data.time, close_at) + span, step_for(min(d, g)))
        moved = waves.excursion(wave, "v(q)", held, close_at - Edge("gate", 0, True, g).ramp, max(data.time, close_at) + span - 10e-12)
        return moved <= HOLD_DISTURBANCE * vdd

    return bisect(works, -reach, reach + 1e-9)


def pulse_search(bench: Bench, clock_ns, rising: bool, reference: float):
    """Least GATE high pulse (50% to 50%) that writes D into the latch in time."""
    vdd, g, quick = bench.vdd, clock_ns * 1e-9, QUICK * 1e-9
    ramp = Edge("gate", 0, True, g).ramp
    span = phase(g)
    open_at = 1e-9 + 2 * span

    def works(width):
        gate = [Edge("gate", 1e-9, False, quick), Edge("gate", open_at, True, g), Edge("gate", open_at + width, False, g)]
        data = [Edge("d", 1e-9 + span, rising, quick)]
        wave = bench.run(0 if rising else 1, data, 1, gate, LOADS[0], open_at + width + span, step_for(g))
        final = waves.value_at(wave, "v(q)", open_at + width + span - 10e-12)
        if (final < SETTLED * vdd) if rising else (final > (1 - SETTLED) * vdd):
            return False
        try:
            late = waves.delay(wave, "v(gate)", "v(q)", vdd, True, rising, open_at - ramp)
        except waves.MeasureError:
            return False
        return late <= (1 + DELAY_PUSH_OUT) * reference

    # A pulse is no shorter than its own edges.
    if works(ramp):
        return ramp
    return bisect(works, ramp, ramp + 3e-9)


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
        wave = bench.run(0, [Edge("d", span, True, quick), Edge("d", 2 * span, False, quick)], clock_high, [],
                         LOADS[0], 3 * span, step_for(quick))
        for name, at in (("rise", span), ("fall", 2 * span)):
            ramp = Edge("d", at, True, quick).ramp
            found["D"][name].append(abs(waves.integral(wave, "i(vdata)", at - ramp, at + span / 2)) / vdd)
    for data_level in (0, 1):
        # GATE toggles with D at Q's value, so Q stays
        wave = bench.run(data_level, [], 1, [Edge("gate", span, False, quick), Edge("gate", 2 * span, True, quick)],
                         LOADS[0], 3 * span, step_for(quick))
        for name, at in (("fall", span), ("rise", 2 * span)):
            ramp = Edge("gate", at, True, quick).ramp
            found["GATE"][name].append(abs(waves.integral(wave, "i(vclock)", at - ramp, at + span / 2)) / vdd)
    return found


def passive_energy(bench: Bench, transition_ns):
    """Supply energy of input edges that move no output: D with GATE low, GATE with D at Q (J)."""
    vdd, t = bench.vdd, transition_ns * 1e-9
    span = phase(t)
    found = {}
    wave = bench.run(0, [Edge("d", span, True, t), Edge("d", 2 * span, False, t)], 0, [], LOADS[0], 3 * span, step_for(t))
    for name, at in (("rise", span), ("fall", 2 * span)):
        ramp = Edge("d", at, True, t).ramp
        found[("D", name)] = supply_energy(wave, vdd, at - ramp, at + span / 2)
    wave = bench.run(0, [], 1, [Edge("gate", span, False, t), Edge("gate", 2 * span, True, t)], LOADS[0], 3 * span, step_for(t))
    for name, at in (("fall", span), ("rise", 2 * span)):
        ramp = Edge("gate", at, True, t).ramp
        found[("GATE", name)] = supply_energy(wave, vdd, at - ramp, at + span / 2)
    return found


def leakage(bench: Bench):
    """Static power from all sources in each state of D, GATE and Q (pW)."""
    vdd, quick = bench.vdd, QUICK * 1e-9
    found = []
    for stored in (0, 1):
        for clock in (0, 1):
            for data in (0, 1):
                if clock and data != stored:
                    continue
                # write the stored value, then set GATE and D, then settle
                gate_edges = [] if clock else [Edge("gate", 2e-9, False, quick)]
                data_edges = [] if data == stored else [Edge("d", 3e-9, bool(data), quick)]
                stop = 10e-9
                wave = bench.run(stored, data_edges, 1, gate_edges, LOADS[0], stop, 20e-12)
                q = waves.value_at(wave, "v(q)", stop - 10e-12)
                if (q > vdd / 2) != bool(stored):
                    raise CharacteriseError(f"{bench.cell} lost its stored {stored} at D={data} GATE={clock}")
                current = {probe: waves.value_at(wave, probe, stop - 10e-12) for probe in ("i(vsupply)", "i(vdata)", "i(vclock)")}
                power = -vdd * current["i(vsupply)"] - data * vdd * current["i(vdata)"] - clock * vdd * current["i(vclock)"]
                when = f"{'' if data else '!'}D&{'' if clock else '!'}GATE&{'' if stored else '!'}Q"
                found.append((when, power * 1e12))
    return found


# jobs

def jobs():
    """Every measurement of a latch, as independent jobs for the pool."""
    found = [("combinational", t) for t in TRANSITIONS] + [("clocked", t) for t in TRANSITIONS]
    found += [(kind, d, g, rising) for kind in ("setup", "hold") for d in CONSTRAINT_TRANSITIONS
              for g in CONSTRAINT_TRANSITIONS for rising in (True, False)]
    found += [("pulse", g, rising) for g in PULSE_TRANSITIONS for rising in (True, False)]
    found += [("passive", t) for t in TRANSITIONS] + [("inputs",), ("leakage",)]
    return found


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
    """The measurement that a job names."""
    kind = job[0]
    if kind == "combinational":
        result = {load: combinational(bench, job[1], load) for load in LOADS}
    elif kind == "clocked":
        result = {load: clocked(bench, job[1], load) for load in LOADS}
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


def measure(netlist: Path, cell: str, corner, folder: Path, header_file=None, workers=None):
    """All jobs of a cell at a corner, on a pool of workers; any failure fails the whole."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, netlist, cell, corner, folder, header_file) for job in jobs()]
        return [future.result() for future in futures]


# Liberty

def _table(rows, columns, value):
    return liberty.Table(list(rows), list(columns) if columns is not None else None,
                         [[value(r, c) for c in columns] for r in rows] if columns is not None else [[value(r, None) for r in rows]])


def liberty_cell(cell: str, area: float, results) -> "liberty.Cell":
    """The Liberty cell of a latch from its jobs' results (units: ns, pF, pJ, pW)."""
    by_job = {job: result for job, result, _ in results}
    ns, pj, pf = 1e9, 1e12, 1e12

    def delay_tables(kind):
        return {name: _table(TRANSITIONS, LOADS, lambda t, l: by_job[(kind, t)][l][name] * ns)
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}

    def power(kind):
        rise = _table(TRANSITIONS, LOADS, lambda t, l: by_job[(kind, t)][l]["rise_power"] * pj)
        fall = _table(TRANSITIONS, LOADS, lambda t, l: by_job[(kind, t)][l]["fall_power"] * pj)
        return rise, fall

    def constraint(kind):
        return {f"{'rise' if rising else 'fall'}_constraint":
                _table(CONSTRAINT_TRANSITIONS, CONSTRAINT_TRANSITIONS, lambda d, g, r=rising: by_job[(kind, d, g, r)] * ns)
                for rising in (True, False)}

    width = liberty.Table(list(PULSE_TRANSITIONS), None,
                          [[larger(by_job[("pulse", g, True)], by_job[("pulse", g, False)]) * ns for g in PULSE_TRANSITIONS]])

    def passive(pin, edge):
        return liberty.Table(list(TRANSITIONS), None, [[by_job[("passive", t)][(pin, edge)] * pj for t in TRANSITIONS]])

    capacitance = by_job[("inputs",)]

    def capacitances(pin):
        rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
        mean = lambda values: sum(values) / len(values) * pf
        return dict(capacitance=mean(rise + fall), rise_capacitance=mean(rise), fall_capacitance=mean(fall))

    d_rise, d_fall = power("combinational")
    g_rise, g_fall = power("clocked")
    q = liberty.Pin("Q", "output", function="IQ", max_capacitance=LOADS[-1], min_capacitance=LOADS[0],
                    timing=[liberty.TimingArc("D", "combinational", "positive_unate", delay_tables("combinational")),
                            liberty.TimingArc("GATE", "rising_edge", "non_unate", delay_tables("clocked"))],
                    power=[liberty.PowerArc("D", None, d_rise, d_fall), liberty.PowerArc("GATE", None, g_rise, g_fall)])
    d = liberty.Pin("D", "input", max_transition=TRANSITIONS[-1], **capacitances("D"),
                    timing=[liberty.TimingArc("GATE", "setup_falling", None, constraint("setup")),
                            liberty.TimingArc("GATE", "hold_falling", None, constraint("hold"))],
                    power=[liberty.PowerArc(None, "!GATE", passive("D", "rise"), passive("D", "fall"))])
    gate = liberty.Pin("GATE", "input", clock=True, max_transition=TRANSITIONS[-1], **capacitances("GATE"),
                       timing=[liberty.TimingArc("GATE", "min_pulse_width", None, {"rise_constraint": width})],
                       power=[liberty.PowerArc(None, None, passive("GATE", "rise"), passive("GATE", "fall"))])
    states = by_job[("leakage",)]
    mean_leakage = sum(value for _, value in states) / len(states)
    return liberty.Cell(cell, area, [q, d, gate], states, mean_leakage, latch=("D", "GATE"))


def library(corner, cells) -> "liberty.Library":
    """A whole library of one corner from (name, area, results) of each cell."""
    return liberty.Library(f"aster_{corner.name}", corner.process, corner.temp, corner.vdd,
                           [liberty_cell(name, area, results) for name, area, results in cells])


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
