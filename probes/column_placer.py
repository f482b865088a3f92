"""Probe: the column placer's inverter, transmission gate and clocked inverter.

Draws each test circuit in the bottom half row (3.78 um, 0.48 um grid,
0.44 um rails) of the double-height template, with the top half empty,
runs the kit's KLayout DRC on it, and prints the rules broken per cell.

    python probes/column_placer.py RUN_FOLDER
"""

import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

from aster_keeper.layout.columns import HalfRow, assemble, write_gds

N_WIDTH, P_WIDTH = 0.50, 0.74
N_TOP, P_BOTTOM = 0.48 + N_WIDTH, 3.20 - P_WIDTH


def inverter():
    half = HalfRow()
    n = half.chain("n", [0.32, 1.12], [0.72], N_WIDTH)
    p = half.chain("p", [0.32, 1.12], [0.72], P_WIDTH)
    half.rail_strap(n[1])
    half.rail_strap(p[1])
    half.poly_vertical(0.72, N_TOP, P_BOTTOM)
    half.poly_contact(0.72, 1.68, pad="h")
    half.pin("A", 0.59, 1.50, 0.85, 1.86)
    half.pin("Y", n[0][0], n[0][1], p[0][2], p[0][3])
    return "probe_inverter", 1.44, half


def transmission_gate():
    half = HalfRow()
    n = half.chain("n", [0.32, 1.12], [0.72], N_WIDTH)
    p = half.chain("p", [0.32, 1.12], [0.72], P_WIDTH)
    half.poly_vertical(0.72, N_TOP, 1.20)
    half.poly_contact(0.72, 1.20)
    half.poly_vertical(0.72, 2.24, P_BOTTOM)
    half.poly_contact(0.72, 2.24)
    half.pin("C", 0.58, 1.07, 0.86, 1.40)
    half.pin("CN", 0.58, 2.04, 0.86, 2.37)
    half.pin("A", n[0][0], n[0][1], p[0][2], p[0][3])
    half.pin("B", n[1][0], n[1][1], p[1][2], p[1][3])
    return "probe_transmission_gate", 1.44, half


def clocked_inverter():
    half = HalfRow()
    n = half.chain("n", [0.32, 0.72 + 0.40, 1.92], [0.72, 1.52], N_WIDTH, bare={1})
    p = half.chain("p", [0.32, 0.72 + 0.40, 1.92], [0.72, 1.52], P_WIDTH, bare={1})
    half.rail_strap(n[2])
    half.rail_strap(p[2])
    half.poly_vertical(0.72, N_TOP, 1.20)
    half.poly_contact(0.72, 1.20)
    half.poly_vertical(0.72, 2.24, P_BOTTOM)
    half.poly_contact(0.72, 2.24)
    half.pin("CLK", 0.58, 1.07, 0.86, 1.40)
    half.pin("CLKB", 0.58, 2.04, 0.86, 2.37)
    half.poly_vertical(1.52, N_TOP, P_BOTTOM)
    half.poly_contact(1.52, 1.72, pad="h")
    half.pin("A", 1.37, 1.55, 1.67, 1.89)
    half.pin("Y", n[0][0], n[0][1], p[0][2], p[0][3])
    return "probe_clocked_inverter", 2.40, half


def drc(gds, name, folder):
    """Rules broken, {rule: count}, from the kit's deck with its extra rules."""
    import os
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    run = folder / f"drc_{name}"
    done = subprocess.run([sys.executable, str(deck), f"--path={gds}", f"--topcell={name}",
                           f"--run_dir={run}", "--no_density"], capture_output=True, text=True)
    reports = list(run.glob("*_full.lyrdb"))
    if not reports:
        raise RuntimeError(f"the DRC of {name} wrote no report:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    root = ElementTree.parse(reports[0]).getroot()
    items = root.find("items")
    if items is None:
        raise RuntimeError(f"the DRC report of {name} has no items section")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise RuntimeError(f"the DRC report of {name} has an item with no rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    print("| cell | width um | rules broken |\n| --- | --- | --- |")
    for build in (inverter, transmission_gate, clocked_inverter):
        name, width, half = build()
        gds = write_gds(assemble(name, width, half, HalfRow()), folder / f"{name}.gds")
        counts = drc(gds, name, folder)
        broken = ", ".join(f"{rule} ({count})" for rule, count in sorted(counts.items())) or "none"
        print(f"| {name} | {width:.2f} | {broken} |", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
