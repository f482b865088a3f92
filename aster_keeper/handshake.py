"""Handshake timing of the routed block.

The bundling rule of the Muller pipeline: the output request must reach
req_out after the slowest data reaches dout, at every corner, and at each
stage the data must reach a latch's D at least its setup time before the
latch's GATE falls. The worst case is an empty pipeline, where all four
stages' latches are transparent and a token's data and its request start
together at din and req_in.

OpenSTA does not trace data through a cell with a latch group when no
clock is defined, so the check times the block against a transparent view
of the library's Liberty, in which every latch is a buffer from D to Q.
block/data_valid.tcl prints the arrivals at one corner; this module writes
the view, runs sta at each corner in build/handshake/CORNER/, and turns
the arrivals into margins. Setup times come from the real Liberty, at the
transitions that sta finds on each latch's D and GATE.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from aster_keeper.kit import kit_root
from aster_keeper.liberty import Group, LibertyError, children, interpolate, parse, read_tables, serialise

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
STAGES = 4
BITS = 2
DELAY_BUFFERS = 8
ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "data_valid.tcl"
# the script's output: "data_valid KIND NAME NUMBER", and a last line "data_valid end"
OUTPUT_LINE = re.compile(r"data_valid (latest|earliest_rise|earliest_fall|slew|slew_fall|cell|through) (\S+) (\S+)")


class HandshakeError(ValueError):
    """A check that cannot run: missing input, failed sta run or unreadable output."""


# transparent view

def make_transparent(cell: Group):
    """Turn one latch cell into a buffer from its data pin to its outputs, in place."""
    name = cell.arguments[0]
    latches = children(cell, "latch")
    if len(latches) != 1 or len(latches[0].arguments) < 1:
        raise LibertyError(f"cell {name}: expected one latch group, found {len(latches)}")
    state = latches[0].arguments[0]
    data = latches[0].attribute("data_in")
    pins = {pin.arguments[0]: pin for pin in children(cell, "pin")}
    if data not in pins:
        raise LibertyError(f"cell {name}: the latch's data_in {data!r} is not one of its pins")
    outputs = [pin for pin in pins.values() if pin.attribute("direction") == "output"]
    if not outputs:
        raise LibertyError(f"cell {name}: no output pin")
    for pin in pins.values():
        arcs = children(pin, "timing")
        kept = [arc for arc in arcs if arc.attribute("related_pin") == data
                and arc.attribute("timing_type") in (None, "combinational")]
        if pin.attribute("direction") == "output":
            if pin.attribute("function") != state:
                raise LibertyError(f"cell {name} pin {pin.arguments[0]}: function "
                                   f"{pin.attribute('function')!r} is not the latch's {state}")
            if not kept:
                raise LibertyError(f"cell {name} pin {pin.arguments[0]}: no timing arc from {data}")
            pin.attributes["function"] = [data]
        else:
            kept = []
        pin.groups = [child for child in pin.groups if child.kind != "timing" or child in kept]
    cell.groups = [child for child in cell.groups if child.kind not in ("latch", "statetable")]


def transparent_view(text: str, cells, comment: str) -> str:
    """The Liberty text with every latch cell a buffer from D to Q, for STA only.

    cells are the cells the caller needs from this library; each must be in
    the text. Unreadable text, a missing cell or a latch without a D to Q arc
    raises LibertyError."""
    top = parse(text)
    found = {cell.arguments[0]: cell for cell in children(top, "cell") if cell.arguments}
    missing = sorted(set(cells) - set(found))
    if missing:
        raise LibertyError(f"no cell {', '.join(missing)} in the Liberty text")
    for cell in found.values():
        if children(cell, "latch"):
            make_transparent(cell)
    return serialise(top, comment)


# setup times

def setup_times(text: str, arrivals: "Arrivals") -> dict[str, float]:
    """Each stage latch's setup (ns): the larger of its setup_falling rise and fall
    constraints, looked up at the transitions that sta finds on its D and GATE."""
    tables = read_tables(text)
    setups = {}
    for name, latch in arrivals.latches.items():
        found = [interpolate(table, latch.data_slew, latch.gate_slew) for key, table in tables.items()
                 if key[0] == latch.cell and key[1] == "D" and key[2] == "GATE" and key[3] == "setup_falling"]
        if not found:
            raise HandshakeError(f"no setup_falling table for {latch.cell} in the Liberty")
        setups[name] = max(found)
    return setups


# sta output

@dataclass
class Latch:
    cell: str | None = None
    data: float | None = None      # latest arrival at D
    gate: float | None = None      # earliest fall at GATE
    data_slew: float | None = None  # largest transition at D
    gate_slew: float | None = None  # largest falling transition at GATE


@dataclass
class Arrivals:
    outputs: dict[str, float] = field(default_factory=dict)   # latest data arrival by dout bit
    request: float | None = None                                # earliest rise at req_out
    latches: dict[str, Latch] = field(default_factory=dict)
    through: dict[str, list[str]] = field(default_factory=dict)


def latch_names(stages: int = STAGES, bits: int = BITS) -> list[str]:
    return [f"stage_{stage}.bit_{bit}" for stage in range(stages) for bit in range(bits)]


def sta_number(text: str, line: str, error=HandshakeError, source="sta output") -> float:
    """A number of a line that sta or a block script printed; sta prints inf where there is no path behind it."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{source}: {text!r} is not a number in {line!r}") from None
    if not math.isfinite(value):
        raise error(f"{source}: {text!r} is no finite figure (no path behind it?) in {line!r}")
    return value


def parse_output(text: str, stages: int = STAGES, bits: int = BITS) -> Arrivals:
    """The figures that block/data_valid.tcl prints. Before its "data_valid begin" line
    only sta's banner may stand; after it, every line must be a figure, up to "data_valid end"."""
    arrivals = Arrivals()
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if "data_valid begin" not in lines:
        raise HandshakeError("sta output: no 'data_valid begin' line")
    start = lines.index("data_valid begin")
    for line in lines[:start]:
        if line.startswith(("Warning", "Error")) or line.startswith("data_valid"):
            raise HandshakeError(f"sta output: {line!r} while reading the inputs")
    if lines[-1] != "data_valid end":
        raise HandshakeError("sta output: no 'data_valid end' as its last line")
    seen = set()
    for line in lines[start + 1:-1]:
        match = OUTPUT_LINE.fullmatch(line)
        if match is None:
            raise HandshakeError(f"sta output: cannot read {line!r}")
        kind, name, value = match.groups()
        if (kind, name) in seen:
            raise HandshakeError(f"sta output: {kind} {name} twice")
        seen.add((kind, name))
        latch, _, pin = name.partition("/")
        if kind == "through":
            arrivals.through[name] = value.split(",")
        elif kind == "cell":
            arrivals.latches.setdefault(name, Latch()).cell = value
        elif kind == "latest" and pin == "D":
            arrivals.latches.setdefault(latch, Latch()).data = sta_number(value, line)
        elif kind == "earliest_fall" and pin == "GATE":
            arrivals.latches.setdefault(latch, Latch()).gate = sta_number(value, line)
        elif kind == "slew" and pin == "D":
            arrivals.latches.setdefault(latch, Latch()).data_slew = sta_number(value, line)
        elif kind == "slew_fall" and pin == "GATE":
            arrivals.latches.setdefault(latch, Latch()).gate_slew = sta_number(value, line)
        elif kind == "latest" and re.fullmatch(r"dout\[\d+\]", name):
            arrivals.outputs[name] = sta_number(value, line)
        elif kind == "earliest_rise" and name == "req_out":
            arrivals.request = sta_number(value, line)
        else:
            raise HandshakeError(f"sta output: unexpected figure {line!r}")
    # every figure of the design
    missing = [f"dout[{bit}]" for bit in range(bits) if f"dout[{bit}]" not in arrivals.outputs]
    missing += ["req_out"] if arrivals.request is None else []
    for name in latch_names(stages, bits):
        latch = arrivals.latches.get(name, Latch())
        missing += [f"{name} {what}" for what, value in (("cell", latch.cell), ("D", latch.data),
                                                         ("GATE", latch.gate), ("D slew", latch.data_slew),
                                                         ("GATE slew", latch.gate_slew)) if value is None]
    extra = sorted(set(arrivals.outputs) - {f"dout[{bit}]" for bit in range(bits)})
    extra += sorted(set(arrivals.latches) - set(latch_names(stages, bits)))
    if missing or extra:
        raise HandshakeError(f"sta output: missing {', '.join(missing) or 'nothing'}; "
                             f"unexpected {', '.join(extra) or 'nothing'}")
    return arrivals


def check_routes(arrivals: Arrivals, stages: int = STAGES, bits: int = BITS):
    """Each figure's path runs through the cells it is meant to; sta breaks the
    handshake's loops somewhere, and a cut there would time another path."""
    expected = {"req_out": [f"stage_{stage}.control" for stage in range(stages)]
                + [f"output_request.delay_{index}" for index in range(DELAY_BUFFERS)]}
    for bit in range(bits):
        expected[f"dout[{bit}]"] = [f"stage_{stage}.bit_{bit}" for stage in range(stages)]
        for stage in range(stages):
            name = f"stage_{stage}.bit_{bit}"
            expected[f"{name}/D"] = [f"stage_{before}.bit_{bit}" for before in range(stage + 1)]
            expected[f"{name}/GATE"] = [f"stage_{before}.control" for before in range(stage + 1)] + \
                                       [f"stage_{stage}.gate_invert", name]
    for name, instances in expected.items():
        through = arrivals.through.get(name)
        if through is None:
            raise HandshakeError(f"sta output: no path listed for {name}")
        on_path = [instance for instance in through if instance in instances]
        if on_path != instances:
            raise HandshakeError(f"the path to {name} runs through {', '.join(through)}; "
                                 f"expected {', '.join(instances)} in that order")


# margins

def margins(arrivals: Arrivals, setups: dict[str, float]) -> dict[str, float]:
    """Request margin and each latch's setup margin, in ns; negative fails."""
    found = {"request_margin": arrivals.request - max(arrivals.outputs.values())}
    for name, latch in arrivals.latches.items():
        if name not in setups:
            raise HandshakeError(f"no setup time for {name} ({latch.cell})")
        found[f"{name}.setup_margin"] = latch.gate - latch.data - setups[name]
    return found


def worst(found: dict[str, float]) -> tuple[str, float]:
    """The least margin and its name."""
    if not found:
        raise HandshakeError("no margin to judge")
    name = min(found, key=lambda key: found[key])
    return name, found[name]


def failures(found: dict[str, float]) -> list[str]:
    return [name for name, value in found.items() if value < 0]


# one corner

@dataclass
class CornerResult:
    corner: str
    arrivals: Arrivals
    setups: dict[str, float]
    margins: dict[str, float]

    @property
    def passed(self) -> bool:
        return not failures(self.margins)

    def figures(self) -> list[tuple[str, float]]:
        found = [(f"{name}.latest_arrival", value) for name, value in sorted(self.arrivals.outputs.items())]
        found.append(("req_out.earliest_rise", self.arrivals.request))
        for name, latch in self.arrivals.latches.items():
            found += [(f"{name}.D.latest_arrival", latch.data), (f"{name}.GATE.earliest_fall", latch.gate),
                      (f"{name}.D.slew", latch.data_slew), (f"{name}.GATE.fall_slew", latch.gate_slew),
                      (f"{name}.setup", self.setups[name])]
        found += list(self.margins.items())
        return [(f"{self.corner}.{name}", value) for name, value in found]


def library_cells(netlist_text: str) -> list[str]:
    """The library's cells that a netlist instantiates."""
    return sorted(set(re.findall(r"^\s*(aster_\w+)\s", netlist_text, re.M)))


def kit_liberty(corner: str) -> Path:
    return kit_root(HandshakeError) / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def read_input(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise HandshakeError(f"no {what} at {path}") from None


def run_sta(script: Path, corner: str, netlist: Path, spef: Path, lib_folder: Path, out: Path, writer: str,
            error=HandshakeError) -> str:
    """One of the block's sta scripts on the routed block at one corner, in out/corner; sta's output.

    The script reads the kit's Liberty, the transparent view of the
    library's, the netlist and the SPEF through block/read_block.tcl, from
    BLOCK_STA_KIT_LIBERTY, BLOCK_STA_LIBERTY, BLOCK_STA_NETLIST and
    BLOCK_STA_SPEF.
    """
    netlist, spef = Path(netlist).resolve(), Path(spef).resolve()
    try:
        cells = library_cells(read_input(netlist, "routed netlist"))
        liberty_path = Path(lib_folder) / f"aster_{corner}.lib"
        liberty = read_input(liberty_path, "library Liberty")
    except HandshakeError as problem:
        raise error(str(problem)) from None
    if not spef.is_file():
        raise error(f"no SPEF at {spef}")
    kit = kit_liberty(corner)
    if not kit.is_file():
        raise error(f"no kit Liberty at {kit}")
    if shutil.which("sta") is None:
        raise error("sta is not on PATH")
    # run folder
    folder = Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)
    view = folder / f"aster_{corner}_transparent.lib"
    view.write_text(transparent_view(liberty, cells, f"Transparent view of {liberty_path} for STA only, "
                                                     f"written by {writer}; do not edit."))
    variables = {"BLOCK_STA_KIT_LIBERTY": str(kit), "BLOCK_STA_LIBERTY": str(view.resolve()),
                 "BLOCK_STA_NETLIST": str(netlist), "BLOCK_STA_SPEF": str(spef)}
    return sta_script(script, variables, folder, error, corner)


STA_SECONDS = 600  # only turns a hung sta into a failure


def sta_script(script: Path, variables: dict, folder: Path, error=HandshakeError, label="sta") -> str:
    """sta running a script in folder with these environment variables; its output, kept in folder/sta.log."""
    command = ["sta", "-no_init", "-exit", str(script)]
    try:
        done = subprocess.run(command, cwd=folder, env=dict(os.environ, **variables), capture_output=True, text=True,
                              timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise error(f"{label}: sta ran over {STA_SECONDS} s") from None
    log = Path(folder) / "sta.log"
    log.write_text(done.stdout + done.stderr)
    # sta reports its warnings and errors on stdout; anything on stderr is a failure too
    if done.returncode != 0 or done.stderr.strip():
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise error(f"{label}: sta failed (exit {done.returncode}); {log} ends:\n{tail}")
    return done.stdout


def run_corner(corner: str, netlist: Path, spef: Path, lib_folder: Path, out: Path) -> CornerResult:
    """sta on the routed block at one corner, in out/corner."""
    output = run_sta(SCRIPT, corner, netlist, spef, lib_folder, out, "aster_keeper.handshake")
    liberty = read_input(Path(lib_folder) / f"aster_{corner}.lib", "library Liberty")
    arrivals = parse_output(output)
    check_routes(arrivals)
    setups = setup_times(liberty, arrivals)
    return CornerResult(corner, arrivals, setups, margins(arrivals, setups))


# command line

def add_arguments(parser):
    parser.add_argument("--netlist", default="build/block/6_final.v")
    parser.add_argument("--spef", default="build/block/6_final.spef")
    parser.add_argument("--lib", default="lib", help="folder of the library's Liberty files")
    parser.add_argument("--corner", choices=CORNERS + ("all",), default="all")
    parser.add_argument("--out", default="build/handshake", help="run folders, one per corner")


def check(args) -> int:
    """Every corner's margins; 0 when none is negative, 1 when one is, 2 when the check cannot run."""
    corners = CORNERS if args.corner == "all" else (args.corner,)
    found = {}
    print("handshake: times in ns; each latch's setup is the larger of its setup_falling constraints "
          "at the transitions on its D and GATE", flush=True)
    try:
        for corner in corners:
            print(f"handshake: {corner}: sta in {Path(args.out) / corner}", flush=True)
            result = run_corner(corner, args.netlist, args.spef, args.lib, args.out)
            for name, value in result.figures():
                print(f"{name} = {value:.4f}", flush=True)
            found.update({f"{corner}.{name}": value for name, value in result.margins.items()})
    except (HandshakeError, LibertyError) as error:
        print(f"handshake: cannot check: {error}", flush=True)
        return 2
    name, value = worst(found)
    failed = failures(found)
    if failed:
        print(f"handshake: FAIL, {len(failed)} negative margin(s); least {name} = {value:.4f}", flush=True)
        return 1
    print(f"handshake: pass, no negative margin; least {name} = {value:.4f}", flush=True)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aster_keeper.handshake",
                                     description="Output request after the slowest data, and each latch's "
                                                 "setup, on the routed Muller-pipeline block")
    add_arguments(parser)
    return check(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
