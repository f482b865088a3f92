"""Schmitt-trigger hysteresis bench.

For one cell on one netlist at one corner, an ideal voltage source forces
the trigger's input node from 0 to VDD and back to 0, while the cell's
inputs are held. The trigger inverts, so its output falls through VDD/2
once on the rising ramp and rises through it once on the falling ramp;
the input voltage at each crossing is a switching threshold, and the
hysteresis is the rising threshold less the falling one.

ngspice reaches the input node from the top level as xcell.NODE, as the
critical-charge strike does. A name that is on no device line would be a
new, empty node there, so the forced node must be an inner node on a
transistor line of the netlist, and so must a trigger output that is no
port.

A latch is held closed (GATE low) with D low, so its input gate is off
and its feedback gate fights the forced node. The C-element is held with
A high and B low, where both input stacks are off and only the keeper
fights it. An ideal source wins either fight, so the thresholds are the
trigger's own.

The ramp is slow enough that the thresholds no longer move with it: the
output crosses VDD/2 a moment after the trigger has flipped, and that
moment adds a lag of the ramp's rate times the delay to each threshold.
doc/sizing.rst gives the measurement that chose RAMP_S.

One ngspice process runs the one transient and its measures. An ngspice
error line or a failed measure (no crossing) raises SimulationError; a
measure line that is missing, repeated or garbled, a value that is not
finite, a crossing outside its half of the ramp, or an output that does
not start high, fall low at the top and end high raises HysteresisError.
None is ever read as a zero.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from aster_keeper import qcrit, spec as specification
from aster_keeper.ngspice import PROMPT, Session, header, prepare

# each half of the ramp, 0 to VDD and VDD to 0 (s)
RAMP_S = 1e-3
# time at 0 before the ramp starts and after it ends (s)
SETTLE_S = 1e-9
# time steps for each half of the ramp: VDD / 12000, 0.1 mV at 1.2 V
STEPS = 12000
# the output lies within this share of VDD of its rail before the ramp, at its top and after it
RAIL_BAND = 0.10

MEASURES = ("threshold_rise", "threshold_fall", "time_rise", "time_fall", "output_start", "output_top", "output_end")


class HysteresisError(RuntimeError):
    """The bench cannot run or its output does not give the thresholds."""


@dataclass(frozen=True)
class Trigger:
    input: str      # the forced node, inside the cell
    output: str     # the trigger's output: an inner node, or a port
    held: tuple     # (port, level as a share of VDD) of each input port


TRIGGERS = {
    "aster_latch_st_1": Trigger("in1", "nq", (("D", 0), ("GATE", 0))),
    "aster_latch_cascst_1": Trigger("in1", "nq", (("D", 0), ("GATE", 0))),
    "aster_muller2_cascst_1": Trigger("x", "Q", (("A", 1), ("B", 0))),
}


@dataclass(frozen=True)
class Thresholds:
    rise: float     # input voltage at the output's crossing on the rising ramp (V)
    fall: float     # input voltage at the output's crossing on the falling ramp (V)

    @property
    def hysteresis(self) -> float:
        return self.rise - self.fall

    def figures(self) -> dict:
        """The bench's figures in mV, rounded to 0.01 mV."""
        return {"threshold_rise_mV": round(self.rise * 1e3, 2), "threshold_fall_mV": round(self.fall * 1e3, 2),
                "hysteresis_mV": round(self.hysteresis * 1e3, 2)}


def trigger(cell: str) -> Trigger:
    found = TRIGGERS.get(cell)
    if found is None:
        raise HysteresisError(f"{cell} has no Schmitt trigger that the bench knows; cells: {', '.join(TRIGGERS)}")
    return found


# netlist

def check_nodes(netlist: Path, cell: str, found: Trigger):
    """The forced node, and an output that is no port, are inner nodes on the cell's transistor lines."""
    try:
        ports = {port.lower() for port in qcrit.subckt_ports(netlist, cell)}
    except qcrit.BenchError as error:
        raise HysteresisError(str(error)) from error
    nodes = qcrit.device_nodes(netlist, cell)
    inner = [found.input] + ([] if found.output.lower() in ports else [found.output])
    for name in inner:
        if name.lower() in ports:
            raise HysteresisError(f"node {name} is a port of {cell}; the bench forces an inner node only")
        if name.lower() not in nodes:
            raise HysteresisError(f"node {name} is on no transistor of {cell} in {netlist}")
    missing = [port for port in ["VDD", "VSS", *(port for port, _ in found.held)] if port.lower() not in ports]
    if missing:
        raise HysteresisError(f"{cell} in {netlist} has no port {', '.join(missing)}")


def output_probe(netlist: Path, cell: str, found: Trigger) -> str:
    ports = {port.lower() for port in qcrit.subckt_ports(netlist, cell)}
    name = found.output.lower()
    return f"v({name})" if name in ports else f"v(xcell.{name})"


# the deck

def deck(netlist: Path, cell: str, corner, header_file=None, ramp=RAMP_S) -> str:
    """The cell with its inputs held and the forcing source on the trigger's input."""
    found = trigger(cell)
    ports = qcrit.subckt_ports(netlist, cell)
    nets = {"VDD": "vdd", "VSS": "0"}
    levels = dict(found.held)
    sources = []
    for port in ports:
        name = port.upper()
        if name in nets:
            continue
        nets[name] = name.lower()
        if name in levels:
            sources.append(f"V{name.lower()} {name.lower()} 0 {corner.vdd * levels[name]:g}\n")
    models = f".include {header_file}\n" if header_file else header(corner)
    top, end = SETTLE_S + ramp, SETTLE_S + 2 * ramp
    return (
        f"hysteresis: {cell}, {found.input} forced from 0 to {corner.vdd:g} V and back\n"
        f"{models}"
        f".include {Path(netlist).resolve()}\n"
        f"Vsupply vdd 0 {corner.vdd:g}\n"
        f"{''.join(sources)}"
        f"Xcell {' '.join(nets[p.upper()] for p in ports)} {cell}\n"
        f"Vforce xcell.{found.input} 0 PWL(0 0 {SETTLE_S:.12g} 0 {top:.12g} {corner.vdd:g} {end:.12g} 0)\n"
        f".end\n"
    )


def control(netlist: Path, cell: str, vdd: float, ramp=RAMP_S) -> str:
    """The transient and its measures."""
    found = trigger(cell)
    forced, output = f"v(xcell.{found.input.lower()})", output_probe(netlist, cell, found)
    half = vdd / 2
    top, end = SETTLE_S + ramp, SETTLE_S + 2 * ramp
    step = ramp / STEPS
    return "\n".join([
        f"tran {step:.12g} {end + SETTLE_S:.12g} 0 {step:.12g}",
        f"meas tran threshold_rise find {forced} when {output}={half:g} fall=1",
        f"meas tran threshold_fall find {forced} when {output}={half:g} rise=1",
        f"meas tran time_rise when {output}={half:g} fall=1",
        f"meas tran time_fall when {output}={half:g} rise=1",
        f"meas tran output_start find {output} at={SETTLE_S:.12g}",
        f"meas tran output_top find {output} at={top:.12g}",
        f"meas tran output_end find {output} at={end:.12g}",
    ])


# reading

MEASURE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)$")


def read_measures(output: str) -> dict:
    """Each measure's value from ngspice's output: exactly one line 'name = value' each, finite."""
    values, lines = {}, {}
    for raw in output.splitlines():
        # a prompt line echoes the command sent, which names the measure too
        if PROMPT.match(raw):
            continue
        line = raw.strip()
        head = re.match(r"\w+", line)
        if not head or head.group() not in MEASURES:
            continue
        match = MEASURE_LINE.match(line)
        if not match:
            raise HysteresisError(f"measure line does not parse: {raw!r}")
        name, text = match.groups()
        if name in values:
            raise HysteresisError(f"measure {name} is printed twice: {lines[name]!r} and {raw!r}")
        try:
            value = float(text)
        except ValueError as error:
            raise HysteresisError(f"measure line does not parse: {raw!r}") from error
        # float() reads nan and inf
        if not math.isfinite(value):
            raise HysteresisError(f"measure {name} is not finite: {raw!r}")
        values[name], lines[name] = value, raw
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise HysteresisError(f"ngspice printed no {', '.join(missing)}")
    return values


def thresholds(values: dict, vdd: float, ramp=RAMP_S) -> Thresholds:
    """The two thresholds, once the output's levels and the crossings' times show a whole inverting swing."""
    band = RAIL_BAND * vdd
    top, end = SETTLE_S + ramp, SETTLE_S + 2 * ramp
    if values["output_start"] < vdd - band or values["output_end"] < vdd - band:
        raise HysteresisError(f"the trigger's output is {values['output_start']:.3f} V before the ramp and "
                              f"{values['output_end']:.3f} V after it, not within {band:.3f} V of {vdd:g} V")
    if values["output_top"] > band:
        raise HysteresisError(f"the trigger's output is {values['output_top']:.3f} V at the top of the ramp, "
                              f"not within {band:.3f} V of 0")
    if not SETTLE_S < values["time_rise"] < top:
        raise HysteresisError(f"the output's first fall through VDD/2, at {values['time_rise']:.12g} s, is not on "
                              f"the rising ramp ({SETTLE_S:.12g} to {top:.12g} s)")
    if not top < values["time_fall"] < end:
        raise HysteresisError(f"the output's first rise through VDD/2, at {values['time_fall']:.12g} s, is not on "
                              f"the falling ramp ({top:.12g} to {end:.12g} s)")
    for name in ("threshold_rise", "threshold_fall"):
        if not 0 < values[name] < vdd:
            raise HysteresisError(f"{name} is {values[name]:.6f} V, outside 0 to {vdd:g} V")
    return Thresholds(values["threshold_rise"], values["threshold_fall"])


def read(output: str, vdd: float, ramp=RAMP_S) -> Thresholds:
    return thresholds(read_measures(output), vdd, ramp)


# runs

def run(netlist: Path, cell: str, corner, folder: Path, header_file=None, ramp=RAMP_S) -> Thresholds:
    """One transient of the cell at the corner, in its own run folder."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise HysteresisError(f"there is no netlist {netlist}")
    check_nodes(netlist, cell, trigger(cell))
    folder = prepare(folder, header_file)
    path = folder / "hysteresis.sp"
    path.write_text(deck(netlist, cell, corner, header_file, ramp))
    with Session(path) as session:
        output = session.command(control(netlist, cell, corner.vdd, ramp))
    return read(output, corner.vdd, ramp)


def signoff_bench(cell: str):
    """signoff's [[bench]] command: the thresholds and hysteresis on signoff's netlist at its corner."""
    corner, netlist, header_file, folder = specification.signoff_bench(HysteresisError)
    print(f"hysteresis: {cell} on {netlist} at {corner.name}", flush=True)
    found = run(netlist, cell, corner, folder / "hysteresis", header_file)
    for name, value in found.figures().items():
        print(f"{name} = {value:.2f}", flush=True)


def measure(cell: str, netlist: str, corner_name: str, path=None, ramp=RAMP_S, label=None) -> Thresholds:
    """The bench on a cell's schematic or extracted netlist, or on a netlist given as path, while designing."""
    from aster_keeper import study
    corner = specification.corner(corner_name)
    path = Path(path) if path else study.netlist_path(cell, netlist)
    label = label or netlist
    folder = Path("build") / "sim" / "hysteresis" / label / corner_name / f"{cell}_ramp_{ramp * 1e6:g}us"
    print(f"hysteresis: {cell} on {path} at {corner_name}, ramp {ramp * 1e6:g} us each way", flush=True)
    found = run(path, cell, corner, folder, ramp=ramp)
    figures = found.figures()
    print(f"hysteresis: {cell} {label} {corner_name}: rise {figures['threshold_rise_mV']:.2f} mV, fall "
          f"{figures['threshold_fall_mV']:.2f} mV, hysteresis {figures['hysteresis_mV']:.2f} mV", flush=True)
    return found
