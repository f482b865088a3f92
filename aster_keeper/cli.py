"""aster-keeper command line."""

import argparse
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
                study.measure(name, netlist, corner, Path(args.out), args.workers)


def command_qcrit_signoff(args):
    from aster_keeper import study
    study.signoff_bench(args.cell)


def command_qcrit_tables(args):
    import json
    from aster_keeper import spacing, spec, study
    cells = [library.KIT_LATCH, *library.CELLS]
    spacings = {library.KIT_LATCH: spacing.kit_spacing().distance}
    spacings |= {name: spacing.cell_spacing(Path(args.gds), name).distance for name in library.CELLS}
    signed = set(args.signoff_cells or [])
    for corner in spec.corners():
        rows, runs = [], [f"schematic rows and the extracted rows of {', '.join(c for c in cells if c not in signed)}: "
                          f"`aster-keeper qcrit` ({args.made_by})",
                          f"node spacing: `aster-keeper spacing` on the GDS of `make gds`"]
        for name in cells:
            for netlist in study.NETLISTS:
                if netlist == "extracted" and name in signed:
                    row = study.from_signoff(Path(args.signoff), args.bench, name, corner.name)
                else:
                    path = study.result_path(Path(args.out), netlist, corner.name, name)
                    if not path.is_file():
                        raise FileNotFoundError(f"there is no result {path}; run `aster-keeper qcrit {name} "
                                                f"--netlist {netlist} --corner {corner.name}`")
                    row = json.loads(path.read_text())["least"]
                rows.append((name, netlist, row))
        if signed:
            runs.insert(1, f"extracted rows of {', '.join(sorted(signed))}: bench {args.bench} of "
                           f"`signoff run signoff/aster.toml`, read from its spec/values.csv and the bench's log")
        text = study.table(corner.name, rows, spacings, runs)
        target = Path(args.study) / f"qcrit_{corner.name}.md"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(text, flush=True)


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
    qcrit_parser.set_defaults(run=command_qcrit)
    signoff_parser = sub.add_parser("qcrit-signoff", help="signoff's bench: least critical charge on its netlist")
    signoff_parser.add_argument("cell")
    signoff_parser.set_defaults(run=command_qcrit_signoff)
    tables = sub.add_parser("qcrit-tables", help="write the study's critical-charge tables")
    tables.add_argument("--out", default="build/qcrit")
    tables.add_argument("--gds", default="build/gds")
    tables.add_argument("--study", default="study")
    tables.add_argument("--signoff", default="build/signoff/aster", help="signoff's run folder")
    tables.add_argument("--bench", default="qcrit_ref")
    tables.add_argument("--signoff-cells", nargs="*", default=[])
    tables.add_argument("--made-by", default="make study")
    tables.set_defaults(run=command_qcrit_tables)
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
