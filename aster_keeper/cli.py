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
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"aster-keeper {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
