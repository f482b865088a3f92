"""Liberty sum of the handshake's two paths.

A second computation of the figures behind the request margin of
aster_keeper.handshake. block/path_report.tcl prints, stage by stage, the
data path din[0] to dout[0] (latest arrival) and the request path req_in
to req_out (earliest rise) of the routed block at one corner: each cell's
input and output pins and edges, the transition at its input, the load on
its output net, sta's delays and the arrivals. This module runs that
script the way the handshake check runs block/data_valid.tcl, keeps its
output as a report file, and sums along each path the delay that the
Liberty tables give: cell_rise or cell_fall of the stage's arc, by its
output edge, at the stage's transition and load. The tables are the kit's
for sg13g2 cells and the transparent view of the library's Liberty for the
library's cells, the same Liberty that sta read.

The sum leaves out the wire delays of the SPEF, which sta's arrival holds,
and looks each table up at the whole load on the net where sta's delay
calculator takes an effective capacitance. The two differ from sta's
arrival by a few ps; TOLERANCE bounds that difference. A missing file, a
line that does not parse, a report without its end marker, or a stage
whose cell or arc has no table raises PathSumError.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from aster_keeper.handshake import CORNERS, ROOT, HandshakeError, kit_liberty, run_sta, sta_number, transparent_view
from aster_keeper.liberty import DELAY_TYPES, LibertyError, interpolate, read_tables

SCRIPT = ROOT / "block" / "path_report.tcl"
CORNER = "typ_1p20V_25C"
PATHS = ("data", "request")
EDGES = ("rise", "fall")
# Sum against sta's arrival, in ns. Measured on the block of 2026-12-20 at typ_1p20V_25C: the
# table sums fall 1.8 ps (data) and 3.0 ps (request) short of sta's arrivals, whose wire delays
# come to 4.3 and 4.6 ps. 10 ps is over twice the larger wire sum and under an eighth of the least
# change that swapping every stage's rise and fall makes (79 ps, on the data path).
TOLERANCE = 0.010
# each printed figure is rounded to 1 fs; a stage's arrival is the sum of three of them
ROUNDING = 5e-6
MADE_BY = "make handshake-paths"

NAME = r"(data|request)"
EDGE = r"(rise|fall)"
NUMBER = r"(\S+)"
PATH_LINE = re.compile(rf"path_report path {NAME} (\S+) (\S+) (max|min)")
STAGE_LINE = re.compile(rf"path_stage {NAME} (\S+) (\S+) (\S+) (\S+) {EDGE} {EDGE}" + rf" {NUMBER}" * 5)
ARRIVAL_LINE = re.compile(rf"path_report arrival {NAME} (\S+) {EDGE} {NUMBER} {NUMBER}")
BEGIN, END = "path_report begin", "path_report end"


class PathSumError(HandshakeError):
    """A sum that cannot be made: missing input, failed sta run, unreadable report or missing table."""


# inputs

def read_text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise PathSumError(f"no {what} at {path}") from None


def kit_path(corner: str) -> Path:
    try:
        return kit_liberty(corner)
    except HandshakeError as error:
        raise PathSumError(str(error)) from None


# report

@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    transition: float   # at the input pin, ns
    load: float         # on the output net, for the output edge, pF
    wire: float         # sta's wire delay up to the input pin, ns
    delay: float        # sta's delay from input to output, ns
    arrival: float      # sta's arrival at the output, ns


@dataclass
class TimingPath:
    name: str
    start: str
    end: str
    analysis: str                     # max or min
    stages: list[Stage]
    end_edge: str | None = None
    end_wire: float | None = None     # wire delay from the last stage to the end port, ns
    arrival: float | None = None      # sta's arrival at the end port, ns


def figure(text: str, line: str) -> float:
    return sta_number(text, line, PathSumError, "path report")


def parse_report(text: str) -> dict[str, TimingPath]:
    """The paths that block/path_report.tcl prints. Before its begin line only sta's banner
    and comments may stand; after it, every line must be a path line, up to the end line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if BEGIN not in lines:
        raise PathSumError(f"path report: no {BEGIN!r} line")
    start = lines.index(BEGIN)
    for line in lines[:start]:
        if line.startswith(("Warning", "Error", "path_")):
            raise PathSumError(f"path report: {line!r} before the report")
    if lines[-1] != END:
        raise PathSumError(f"path report: no {END!r} as its last line")
    paths: dict[str, TimingPath] = {}
    for line in lines[start + 1:-1]:
        if match := PATH_LINE.fullmatch(line):
            name, begin, end, analysis = match.groups()
            if name in paths:
                raise PathSumError(f"path report: path {name} twice")
            paths[name] = TimingPath(name, begin, end, analysis, [])
        elif match := STAGE_LINE.fullmatch(line):
            name, *names, input_edge, output_edge = match.groups()[:7]
            path = open_path(paths, name, line)
            numbers = [figure(value, line) for value in match.groups()[7:]]
            path.stages.append(Stage(*names, input_edge, output_edge, *numbers))
        elif match := ARRIVAL_LINE.fullmatch(line):
            name, end, edge, wire, arrival = match.groups()
            path = open_path(paths, name, line)
            if end != path.end:
                raise PathSumError(f"path report: {name} ends at {path.end}, not {end}")
            path.end_edge, path.end_wire, path.arrival = edge, figure(wire, line), figure(arrival, line)
        else:
            raise PathSumError(f"path report: cannot read {line!r}")
    missing = [name for name in PATHS if name not in paths]
    if missing:
        raise PathSumError(f"path report: no {' or '.join(missing)} path")
    for path in paths.values():
        check_path(path)
    return paths


def open_path(paths: dict[str, TimingPath], name: str, line: str) -> TimingPath:
    path = paths.get(name)
    if path is None or path.arrival is not None:
        raise PathSumError(f"path report: {line!r} outside its path")
    return path


def check_path(path: TimingPath):
    """Stages present, and each arrival the one before plus sta's wire and stage delay."""
    if not path.stages:
        raise PathSumError(f"path report: {path.name} has no stage")
    if path.arrival is None:
        raise PathSumError(f"path report: {path.name} has no arrival line")
    before = 0.0
    for stage in path.stages:
        if abs(before + stage.wire + stage.delay - stage.arrival) > ROUNDING:
            raise PathSumError(f"path report: {path.name} {stage.instance}: arrival {stage.arrival} is not "
                               f"{before} + {stage.wire} + {stage.delay}")
        before = stage.arrival
    if abs(before + path.end_wire - path.arrival) > ROUNDING:
        raise PathSumError(f"path report: {path.name}: arrival {path.arrival} is not {before} + {path.end_wire}")


def read_report(file: Path) -> dict[str, TimingPath]:
    return parse_report(read_text(file, "path report"))


# tables

def path_tables(lib_folder: Path, corner: str) -> dict[tuple, object]:
    """Timing tables of the library's cells, in the transparent view that sta read, and of the kit's."""
    liberty_path = Path(lib_folder) / f"aster_{corner}.lib"
    liberty = read_text(liberty_path, "library Liberty")
    kit = read_text(kit_path(corner), "kit Liberty")
    library = read_tables(transparent_view(liberty, [], f"transparent view of {liberty_path}"))
    kit_tables = read_tables(kit)
    both = {key[0] for key in library} & {key[0] for key in kit_tables}
    if both:
        raise PathSumError(f"cells in both Liberty files: {', '.join(sorted(both))}")
    return library | kit_tables


def stage_table(stage: Stage, tables: dict):
    """cell_rise or cell_fall of the stage's arc, by its output edge."""
    if stage.output_edge not in EDGES:
        raise PathSumError(f"{stage.instance}: unknown output edge {stage.output_edge!r}")
    name = f"cell_{stage.output_edge}"
    if not any(key[0] == stage.cell for key in tables):
        raise PathSumError(f"{stage.instance}: no timing table of cell {stage.cell}")
    found = [table for key, table in tables.items()
             if key[:3] == (stage.cell, stage.output_pin, stage.input_pin) and key[3] in DELAY_TYPES
             and key[5] == name]
    if len(found) != 1:
        raise PathSumError(f"{stage.instance}: {len(found)} {name} tables of {stage.cell} from "
                           f"{stage.input_pin} to {stage.output_pin}, expected one")
    return found[0]


def stage_delay(stage: Stage, tables: dict) -> float:
    return interpolate(stage_table(stage, tables), stage.transition, stage.load)


# sums

@dataclass
class PathSum:
    name: str
    table: float        # sum of the Liberty tables' delays, ns
    sta_cells: float    # sum of sta's stage delays
    sta_wires: float    # sum of sta's wire delays
    arrival: float      # sta's arrival at the end port

    @property
    def difference(self) -> float:
        return self.table - self.arrival

    @property
    def agrees(self) -> bool:
        return abs(self.difference) <= TOLERANCE


def sum_path(path: TimingPath, tables: dict) -> PathSum:
    table = sum(stage_delay(stage, tables) for stage in path.stages)
    cells = sum(stage.delay for stage in path.stages)
    wires = sum(stage.wire for stage in path.stages) + path.end_wire
    return PathSum(path.name, table, cells, wires, path.arrival)


def stage_lines(path: TimingPath, tables: dict) -> list[str]:
    lines = [f"path-sum: {path.name} ({path.start} to {path.end}, {path.analysis}): stage, cell, arc, "
             "transition ns, load pF, table and sta delay ns"]
    for stage in path.stages:
        lines.append(f"path-sum:   {stage.instance} {stage.cell} {stage.input_pin} {stage.input_edge} to "
                     f"{stage.output_pin} {stage.output_edge}  {stage.transition:.6f} {stage.load:.6f}  "
                     f"{stage_delay(stage, tables):.6f} {stage.delay:.6f}")
    return lines


def sum_line(found: PathSum) -> str:
    return (f"path-sum: {found.name}: Liberty sum {found.table:.4f} ns, sta arrival {found.arrival:.4f} ns "
            f"(cells {found.sta_cells:.4f}, wires {found.sta_wires:.4f}), difference "
            f"{found.difference * 1000:+.1f} ps; {'within' if found.agrees else 'OUTSIDE'} "
            f"{TOLERANCE * 1000:.0f} ps")


# sta run

def run_report(corner: str, netlist: Path, spef: Path, lib_folder: Path, out: Path) -> str:
    """sta on the routed block with block/path_report.tcl, in out/corner; its output."""
    return run_sta(SCRIPT, corner, netlist, spef, lib_folder, out, "aster_keeper.path_sum",
                   PathSumError)


def report_text(output: str, corner: str, netlist: Path, spef: Path) -> str:
    """The report file: a generated-by line, then sta's lines from begin to end."""
    parse_report(output)
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    kept = lines[lines.index(BEGIN):]
    header = (f"# Generated by {MADE_BY} (block/path_report.tcl through aster_keeper.path_sum, {corner}, "
              f"on {netlist} with {spef}); do not edit.")
    return "\n".join([header] + kept) + "\n"


# command line

def add_arguments(parser):
    parser.add_argument("--netlist", default="build/block/6_final.v")
    parser.add_argument("--spef", default="build/block/6_final.spef")
    parser.add_argument("--lib", default="lib", help="folder of the library's Liberty files")
    parser.add_argument("--corner", choices=CORNERS, default=CORNER)
    parser.add_argument("--run", default="build/handshake_paths", help="run folder, one per corner")
    parser.add_argument("--out", help="report file that the sta run writes")
    parser.add_argument("--report", help="sum this report file instead of running sta")


def check(args) -> int:
    """Both paths' sums; 0 when both agree with sta, 1 when one does not, 2 when the sum cannot be made."""
    try:
        if args.report:
            file = Path(args.report)
            print(f"path-sum: reading {file}", flush=True)
        else:
            if not args.out:
                raise PathSumError("give --out for the report of the sta run, or --report to read one")
            folder = Path(args.run) / args.corner
            print(f"path-sum: {args.corner}: sta with {SCRIPT.relative_to(ROOT)} in {folder}", flush=True)
            output = run_report(args.corner, args.netlist, args.spef, args.lib, args.run)
            file = Path(args.out)
            file.write_text(report_text(output, args.corner, Path(args.netlist), Path(args.spef)))
            print(f"path-sum: wrote {file}", flush=True)
        paths = read_report(file)
        tables = path_tables(args.lib, args.corner)
        found = []
        for name in PATHS:
            for line in stage_lines(paths[name], tables):
                print(line, flush=True)
            found.append(sum_path(paths[name], tables))
            print(sum_line(found[-1]), flush=True)
    except (HandshakeError, LibertyError) as error:
        print(f"path-sum: cannot sum: {error}", flush=True)
        return 2
    outside = [item.name for item in found if not item.agrees]
    if outside:
        print(f"path-sum: FAIL, {', '.join(outside)} outside {TOLERANCE * 1000:.0f} ps of sta", flush=True)
        return 1
    print(f"path-sum: pass, both paths within {TOLERANCE * 1000:.0f} ps of sta", flush=True)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aster_keeper.path_sum",
                                     description="Liberty sum of the handshake's data and request paths, "
                                                 "against sta's arrivals on the routed block")
    add_arguments(parser)
    return check(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
