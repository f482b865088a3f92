"""Characteriser bench: grids, rules, the ngspice bench and the job runner.

The bottom of the characteriser package. A Bench keeps one ngspice
process with the cell, its two drivers (nets d and gate) and its load; a
job is one measurement in its own process and folder, and measure() runs
the jobs of a cell on a pool of workers with the measuring function of
the cell's kind, which the package's top passes in.
"""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from aster_keeper import waves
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


def larger(first, second):
    """The larger of two figures; either order gives the same."""
    return first if first >= second else second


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
        self.ports = cell_ports(netlist, cell)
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



def cell_ports(netlist, cell):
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


def begin(edge: Edge):
    """Start of an edge's ramp."""
    return edge.time - edge.ramp / 2



# operating points

def operating_point(bench: Bench, first: int, second: int, stored: int, when: str):
    """Static power from all sources (pW) and the supply's current (A) in one state: the operating point of its
    own deck.

    A transient leaves stack nodes that a device charges in its
    subthreshold region still settling nanoseconds later, so the state is
    an operating point with the two inputs at their levels and node sets
    on Q and the cell's main state node for the stored value.
    """
    vdd = bench.vdd
    name = f"leakage_{when.replace('&', '_').replace('!', 'n')}.sp"
    (bench.folder / name).write_text(bench.deck(f"{first * vdd:g}", f"{second * vdd:g}",
                                                f".nodeset {node_sets(bench.cell, stored, vdd)}\n"))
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


def node_sets(cell: str, stored: int, vdd: float) -> str:
    """Node sets of a stored value: Q, the cell's main state node and every node of its sensitive pairs.

    A DICE latch needs all four nodes set: with Q and x4 alone, the
    operating point of its closed state with D at the other value can come
    out in D's state.
    """
    from aster_keeper import library, qcrit
    sets = {"q": stored}
    record = library.CELLS.get(cell) or library.KIT_CELLS.get(cell)
    if record is not None:
        sets[f"xcell.{record.state}"] = stored ^ record.state_inverted
        for node, inverted in qcrit.held(record):
            sets[f"xcell.{node}"] = stored ^ inverted
    return " ".join(f"v({node})={level * vdd:g}" for node, level in sets.items())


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

def run_job(job, measure_job, netlist, cell, corner, folder, header_file=None):
    """One job in its own ngspice process and folder; returns (job, result, transients).

    measure_job(job, bench) is the measuring function of the cell's kind.
    """
    name = "_".join(str(part) for part in job)
    bench = Bench(netlist, cell, corner, Path(folder) / name, header_file)
    try:
        result = measure_job(job, bench)
    except (CharacteriseError, waves.MeasureError, SimulationError) as error:
        raise CharacteriseError(f"{cell} at {corner.name}, job {name}: {error}") from error
    finally:
        bench.close()
    print(f"  {cell} {corner.name}: {name} done in {bench.count} transients", flush=True)
    return job, result, bench.count


def measure(netlist: Path, cell: str, corner, folder: Path, job_list, measure_job, header_file=None, workers=None):
    """The jobs of a cell at a corner, on a pool of workers; any failure fails the whole."""
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, measure_job, netlist, cell, corner, folder, header_file)
                   for job in job_list]
        return [future.result() for future in futures]
