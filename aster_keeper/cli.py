"""aster-keeper command line."""

import argparse
import math
import sys
from pathlib import Path

from aster_keeper import library


def command_gds(args):
    from aster_keeper.layout.columns import write_gds
    for name in args.cells or list(library.CELLS):
        path = write_gds(library.generator(name).build(), Path(args.out) / f"{name}.gds")
        print(f"gds: {name} -> {path}", flush=True)


def command_lef(args):
    from aster_keeper import lef
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "aster_site.lef").write_text(lef.site_lef())
    print(f"lef: site -> {out / 'aster_site.lef'}", flush=True)
    for name in args.cells or list(library.CELLS):
        text = lef.cell_lef(Path(args.gds) / f"{name}.gds", name, library.generator(name).DIRECTIONS)
        (out / f"{name}.lef").write_text(text)
        print(f"lef: {name} -> {out / f'{name}.lef'}", flush=True)


def command_size(args):
    from aster_keeper import size
    print(size.report(Path(args.gds), args.cells or list(library.CELLS)), end="", flush=True)


def command_qcrit(args):
    from aster_keeper import spec, study
    corners = [c.name for c in spec.corners()] if args.corner == "all" else [args.corner]
    for netlist in args.netlist:
        for corner in corners:
            for name in args.cells:
                study.measure(name, netlist, corner, Path(args.out), args.workers, written=args.written)


def command_qcrit_fault(args):
    from aster_keeper import spec, study
    corners = [c.name for c in spec.corners()] if args.corner == "all" else [args.corner]
    for cell, fault in study.FAULT_COPIES:
        study.measure_fault(cell, fault, corners, Path(args.out), args.workers)


def command_qcrit_signoff(args):
    from aster_keeper import study
    study.signoff_bench(args.cell)


def command_hysteresis(args):
    from aster_keeper import hysteresis, spec
    corners = [c.name for c in spec.corners()] if args.corner == "all" else [args.corner]
    netlists = ["file"] if args.netlist_file else args.netlist
    rows = []
    for netlist in netlists:
        for corner in corners:
            for name in args.cells or list(hysteresis.TRIGGERS):
                found = hysteresis.measure(name, netlist, corner, args.netlist_file, args.ramp_us * 1e-6,
                                           args.label if args.netlist_file else None)
                rows.append((name, args.label if args.netlist_file else netlist, corner, found.figures()))
    print("| cell | netlist | corner | rise (mV) | fall (mV) | hysteresis (mV) |", flush=True)
    print("| --- | --- | --- | --- | --- | --- |", flush=True)
    for name, netlist, corner, figures in rows:
        print(f"| {name} | {netlist} | {corner} | {figures['threshold_rise_mV']:.2f} | "
              f"{figures['threshold_fall_mV']:.2f} | {figures['hysteresis_mV']:.2f} |", flush=True)


def command_hysteresis_signoff(args):
    from aster_keeper import hysteresis
    hysteresis.signoff_bench(args.cell)


def command_qcrit_tables(args):
    import json
    from aster_keeper import size, spacing, spec, study
    cells = [library.KIT_LATCH, *library.STUDIED]
    spacings = {library.KIT_LATCH: spacing.kit_spacing().distance}
    spacings |= {name: spacing.cell_spacing(Path(args.gds), name).distance for name in library.STUDIED}
    areas = {library.KIT_LATCH: math.prod(size.boundary(size.kit_gds(), library.KIT_LATCH))}
    areas |= {name: math.prod(size.boundary(Path(args.gds) / f"{name}.gds", name)) for name in library.STUDIED}
    signed = set(args.signoff_cells or [])
    for corner in spec.corners():
        rows, runs = [], [f"schematic rows and the extracted rows of {', '.join(c for c in cells if c not in signed)}: "
                          f"`aster-keeper qcrit` ({args.made_by})",
                          f"node spacing: `aster-keeper spacing` on the GDS of `make gds`; area: the cells' "
                          f"prBoundary in the same GDS and in the kit's"]
        labels = [(name, name) for name in cells]
        for cell, fault in study.FAULT_COPIES:
            if cell in library.STUDIED:
                labels.insert(labels.index((cell, cell)) + 1, (study.fault_label(cell, fault), cell))
        for name, cell in labels:
            for netlist in study.NETLISTS:
                if netlist == "extracted" and name in signed:
                    row = study.from_signoff(Path(args.signoff), library.cell(name).bench, name, corner.name)
                else:
                    path = study.result_path(Path(args.out), netlist, corner.name, name)
                    if not path.is_file():
                        raise FileNotFoundError(f"there is no result {path}; run `aster-keeper qcrit {name} "
                                                f"--netlist {netlist} --corner {corner.name}`")
                    row = json.loads(path.read_text())["least"]
                rows.append((name, netlist, row))
                spacings.setdefault(name, spacings[cell])
                areas.setdefault(name, areas[cell])
        for cell, fault in study.FAULT_COPIES:
            if cell in library.STUDIED:
                runs.append(f"rows of {study.fault_label(cell, fault)}: `aster-keeper qcrit-fault` ({args.made_by}), "
                            f"on copies of {cell}'s schematic and generator with tests/faults/{fault}.patch applied, "
                            f"drawn and extracted by `signoff extract` in build/fault/{fault}")
        if signed:
            benches = ", ".join(f"{library.cell(name).bench} ({name})" for name in sorted(signed))
            runs.insert(1, f"extracted rows of {', '.join(sorted(signed))}: benches {benches} of "
                           f"`signoff run signoff/aster.toml`, read from its spec/values.csv and each bench's log")
        text = study.table(corner.name, rows, spacings, areas, runs)
        target = Path(args.study) / f"qcrit_{corner.name}.md"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(text, flush=True)


def command_written_table(args):
    from aster_keeper import spec, study
    corners = [c.name for c in spec.corners()]
    rows = study.written_rows(Path(args.out), args.cells, corners)
    text = study.written_table(rows, [
        "operating-point rows: the results of `make study` saved in build/qcrit, from the same tree",
        f"written rows: `aster-keeper qcrit --written` ({args.made_by})"])
    target = Path(args.study) / "qcrit_written.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text, flush=True)


def command_study_compare(args):
    from aster_keeper import study
    found = study.compare_tables(Path(args.committed), Path(args.rebuilt), args.tables)
    for name in args.tables:
        print(f"study-compare: {name}: {sum(line.startswith(name) for line in found)} differences", flush=True)
    for line in found:
        print(f"study-compare:     {line}", flush=True)
    if found:
        raise study.StudyError(f"{len(found)} line(s) of the rebuilt study tables differ from the committed ones")


def command_pairs(args):
    from aster_keeper import study
    for name in args.cells:
        study.measure_pairs(name, Path(args.out), args.workers)


def command_pair_tables(args):
    import json
    from aster_keeper import spacing, study
    entries = []
    for name in args.cells:
        path = Path(args.out) / "pairs" / study.PAIR_CORNER / f"{name}.json"
        if not path.is_file():
            raise FileNotFoundError(f"there is no result {path}; run `aster-keeper pairs {name}`")
        gds, schematic = spacing.cell_paths(Path(args.gds), name)
        for row in json.loads(path.read_text())["rows"]:
            polarities = [1 if p == "+" else -1 for p in row["polarities"]]
            distance = spacing.collecting_spacing(gds, schematic, name, (row["nodes"][0], polarities[0]),
                                                  (row["nodes"][1], polarities[1])).distance
            entries.append((name, row, distance))
    text = study.pair_table(study.PAIR_CORNER, entries, [
        f"two-node searches: `aster-keeper pairs` on the extracted netlists ({args.made_by})",
        "spacing: `aster-keeper pair-tables`, the collecting drains in the GDS of `make gds` and the kit's"])
    target = Path(args.study) / f"two_node_{study.PAIR_CORNER}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text, flush=True)


def command_lib(args):
    import pickle
    from aster_keeper import characterise, liberty, size, spec, study
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    corners = [c.name for c in spec.corners()] if args.corner == "all" else [args.corner]
    for corner_name in corners:
        corner = spec.corner(corner_name)
        cells = []
        for name in args.cells:
            netlist = study.netlist_path(name, "extracted")
            if name in library.KIT_CELLS:
                area = size.boundary(size.kit_gds(), name)
            else:
                area = size.boundary(Path(args.gds) / f"{name}.gds", name)
            results = characterise.characterise(name, corner_name, netlist, Path("build/sim/char"), args.workers)
            saved = Path("build/char") / corner_name / f"{name}.pickle"
            saved.parent.mkdir(parents=True, exist_ok=True)
            saved.write_bytes(pickle.dumps(results))
            cells.append((name, round(area[0] * area[1], 4), results))
        text = liberty.write_library(characterise.library(corner, cells), "`make lib` (aster_keeper.characterise)")
        target = out / f"{args.prefix}_{corner_name}.lib"
        target.write_text(text)
        print(f"lib: {target}", flush=True)


def command_verilog(args):
    from aster_keeper import verilog
    text = Path(args.lib).read_text()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    generator = "`make verilog` (aster_keeper.verilog) from the typical Liberty"
    for name in args.cells or list(library.CELLS):
        if verilog.is_celement(text, name):
            kind = verilog.celement_kind(text, name)
            model = verilog.celement_model(name, kind, verilog.celement_timing(text, name), generator)
        else:
            model = verilog.latch_model(name, "D", "GATE", "Q", verilog.specify_timing(text, name), generator)
        (out / f"{name}.v").write_text(model)
        print(f"verilog: {name} -> {out / f'{name}.v'}", flush=True)


def command_report(args):
    from aster_keeper import characterise, report, spec, study, verilog
    library_text = Path(args.lib).read_text()
    cells = args.cells or list(library.CELLS)
    others = [name for name in cells if verilog.is_celement(library_text, name)]
    if others:
        print(f"report: {', '.join(others)} left out: the report compares latches with {library.KIT_LATCH}", flush=True)
    netlist = study.netlist_path(library.KIT_LATCH, "extracted")
    corner = spec.corner(args.corner)
    print(f"report: {library.KIT_LATCH} at {args.corner}, at the report's points", flush=True)
    results = characterise.measure(netlist, library.KIT_LATCH, corner, Path("build/sim/report") / args.corner,
                                   workers=args.workers, job_list=characterise.point_jobs(report.POINTS))
    text = report.characterisation_report(args.corner, Path(args.lib), report.measured_figures(results),
                                          [name for name in cells if name not in others],
                                          [f"{args.lib}: `make lib`", f"sg13g2_dlhq_1, project's characteriser: "
                                           "`make report`, on the kit latch's netlist from `signoff extract`",
                                           f"kit's Liberty: sg13g2_stdcell_{args.corner}.lib of the kit"])
    target = Path(args.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text, flush=True)


def command_gate_level(args):
    from aster_keeper import gate_level
    figures = gate_level.run(args.netlist)
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    missed = gate_level.failures(figures) if args.check else []
    if missed:
        raise gate_level.GateLevelError(f"the {args.netlist} netlist failed the check: {'; '.join(missed)}")


def command_block_check(args):
    from aster_keeper import block
    results = block.run(args.synth, args.layout, args.cells or list(library.CELLS))
    for result in results:
        verdict = "pass" if result.passed else "FAIL"
        print(f"block-check: {verdict}  {result.name}: {result.checked} checked, {len(result.problems)} problems",
              flush=True)
        for problem in result.problems:
            print(f"block-check:     {problem}", flush=True)
    failed = [result.name for result in results if not result.passed]
    if failed:
        raise block.BlockError(f"{len(failed)} check(s) of the block failed: {', '.join(failed)}")


def command_handshake(args):
    from aster_keeper import handshake
    status = handshake.check(args)
    if status:
        raise handshake.HandshakeError("the handshake check failed" if status == 1 else "the handshake check "
                                       "could not run")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aster-keeper", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    gds = sub.add_parser("gds", help="draw the cells' GDS")
    gds.add_argument("cells", nargs="*")
    gds.add_argument("--out", default="build/gds")
    gds.set_defaults(run=command_gds)
    lef_parser = sub.add_parser("lef", help="write the cells' LEF from their GDS")
    lef_parser.add_argument("cells", nargs="*")
    lef_parser.add_argument("--gds", default="build/gds")
    lef_parser.add_argument("--out", default="lef")
    lef_parser.set_defaults(run=command_lef)
    size_parser = sub.add_parser("size", help="cell sizes and areas against sg13g2_dlhq_1")
    size_parser.add_argument("cells", nargs="*")
    size_parser.add_argument("--gds", default="build/gds")
    size_parser.set_defaults(run=command_size)
    qcrit_parser = sub.add_parser("qcrit", help="critical-charge searches of cells")
    qcrit_parser.add_argument("cells", nargs="+")
    qcrit_parser.add_argument("--netlist", nargs="+", default=["schematic"], choices=["schematic", "extracted"])
    qcrit_parser.add_argument("--corner", default="all")
    qcrit_parser.add_argument("--out", default="build/qcrit")
    qcrit_parser.add_argument("--workers", type=int, default=None)
    qcrit_parser.add_argument("--written", action="store_true",
                              help="a latch's state written through D and GATE, not held by an operating point")
    qcrit_parser.set_defaults(run=command_qcrit)
    written_parser = sub.add_parser("qcrit-written-table", help="write the table of written against "
                                    "operating-point critical charges of latches")
    written_parser.add_argument("cells", nargs="+")
    written_parser.add_argument("--out", default="build/qcrit")
    written_parser.add_argument("--study", default="study")
    written_parser.add_argument("--made-by", default="make written")
    written_parser.set_defaults(run=command_written_table)
    fault_parser = sub.add_parser("qcrit-fault", help="critical-charge searches of the study's fault copies")
    fault_parser.add_argument("--corner", default="all")
    fault_parser.add_argument("--out", default="build/qcrit")
    fault_parser.add_argument("--workers", type=int, default=None)
    fault_parser.set_defaults(run=command_qcrit_fault)
    signoff_parser = sub.add_parser("qcrit-signoff", help="signoff's bench: least critical charge on its netlist")
    signoff_parser.add_argument("cell")
    signoff_parser.set_defaults(run=command_qcrit_signoff)
    from aster_keeper import hysteresis
    hysteresis_parser = sub.add_parser("hysteresis", help="Schmitt-trigger thresholds and hysteresis of cells")
    hysteresis_parser.add_argument("cells", nargs="*", help=f"default: {' '.join(hysteresis.TRIGGERS)}")
    hysteresis_parser.add_argument("--netlist", nargs="+", default=["schematic", "extracted"],
                                   choices=["schematic", "extracted"])
    hysteresis_parser.add_argument("--netlist-file", default=None, help="a netlist of the cell, such as a fault copy's")
    hysteresis_parser.add_argument("--label", default="file", help="the name of --netlist-file in the printout")
    hysteresis_parser.add_argument("--corner", default="all")
    hysteresis_parser.add_argument("--ramp-us", type=float, default=hysteresis.RAMP_S * 1e6,
                                   help="each half of the ramp (us)")
    hysteresis_parser.set_defaults(run=command_hysteresis)
    hysteresis_signoff = sub.add_parser("hysteresis-signoff", help="signoff's bench: trigger thresholds and "
                                        "hysteresis on its netlist")
    hysteresis_signoff.add_argument("cell")
    hysteresis_signoff.set_defaults(run=command_hysteresis_signoff)
    tables = sub.add_parser("qcrit-tables", help="write the study's critical-charge tables")
    tables.add_argument("--out", default="build/qcrit")
    tables.add_argument("--gds", default="build/gds")
    tables.add_argument("--study", default="study")
    tables.add_argument("--signoff", default="build/signoff/aster", help="signoff's run folder")
    tables.add_argument("--signoff-cells", nargs="*", default=[])
    tables.add_argument("--made-by", default="make study")
    tables.set_defaults(run=command_qcrit_tables)
    compare_parser = sub.add_parser("study-compare", help="the rebuilt study tables against the committed ones, "
                                    "the lines naming the runs aside")
    compare_parser.add_argument("tables", nargs="+")
    compare_parser.add_argument("--committed", required=True)
    compare_parser.add_argument("--rebuilt", default="study")
    compare_parser.set_defaults(run=command_study_compare)
    pairs_parser = sub.add_parser("pairs", help="two-node strikes on each sensitive pair of cells")
    pairs_parser.add_argument("cells", nargs="+")
    pairs_parser.add_argument("--out", default="build/qcrit")
    pairs_parser.add_argument("--workers", type=int, default=None)
    pairs_parser.set_defaults(run=command_pairs)
    pair_tables = sub.add_parser("pair-tables", help="write the study's two-node table")
    pair_tables.add_argument("cells", nargs="+")
    pair_tables.add_argument("--out", default="build/qcrit")
    pair_tables.add_argument("--gds", default="build/gds")
    pair_tables.add_argument("--study", default="study")
    pair_tables.add_argument("--made-by", default="make study")
    pair_tables.set_defaults(run=command_pair_tables)
    lib_parser = sub.add_parser("lib", help="characterise cells and write one Liberty library per corner")
    lib_parser.add_argument("cells", nargs="+")
    lib_parser.add_argument("--corner", default="all")
    lib_parser.add_argument("--gds", default="build/gds")
    lib_parser.add_argument("--out", default="build/lib")
    lib_parser.add_argument("--prefix", default="aster")
    lib_parser.add_argument("--workers", type=int, default=None)
    lib_parser.set_defaults(run=command_lib)
    verilog_parser = sub.add_parser("verilog", help="write the cells' Verilog models with specify delays")
    verilog_parser.add_argument("cells", nargs="*")
    verilog_parser.add_argument("--lib", default="build/lib/aster_typ_1p20V_25C.lib")
    verilog_parser.add_argument("--out", default="build/verilog")
    verilog_parser.set_defaults(run=command_verilog)
    report_parser = sub.add_parser("report", help="the characterisation report against sg13g2_dlhq_1")
    report_parser.add_argument("cells", nargs="*")
    report_parser.add_argument("--corner", default="typ_1p20V_25C")
    report_parser.add_argument("--lib", default="lib/aster_typ_1p20V_25C.lib")
    report_parser.add_argument("--workers", type=int, default=None)
    report_parser.add_argument("--out", default="study/characterisation_typ_1p20V_25C.md")
    report_parser.set_defaults(run=command_report)
    gate_parser = sub.add_parser("gate-level", help="the block's gate-level bench in Icarus Verilog")
    gate_parser.add_argument("--netlist", default="source", choices=["source", "routed"])
    gate_parser.add_argument("--check", action="store_true",
                             help="fail unless every token, asymmetric step and spare step passed")
    gate_parser.set_defaults(run=command_gate_level)
    block_parser = sub.add_parser("block-check", help="the project's checks of the routed block")
    block_parser.add_argument("cells", nargs="*")
    block_parser.add_argument("--synth", default="build/block/1_2_yosys.v")
    block_parser.add_argument("--layout", default="build/block/layout.json")
    block_parser.set_defaults(run=command_block_check)
    from aster_keeper import handshake
    handshake_parser = sub.add_parser("handshake", help="output request after the slowest data, and each "
                                      "latch's setup, on the routed block at both corners")
    handshake.add_arguments(handshake_parser)
    handshake_parser.set_defaults(run=command_handshake)
    from aster_keeper import spacing
    spacing.add_parser(sub)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"aster-keeper {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
