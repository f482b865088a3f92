"""Probe: column placer test cells.

    python probes/column_placer.py RUN_FOLDER

Draws an inverter, a transmission gate and a clocked inverter in the bottom
half row (3.78 um, 0.48 um grid, 0.44 um rails) of the double-height template,
with the top half empty, and writes each as one GDS cell into RUN_FOLDER.
DRC evidence for these cells, if it is needed again, comes from the project's
sign-off command (signoff), not from a wrapper of the kit's deck.
"""

import sys
from pathlib import Path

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


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    print("| cell | width um | GDS |\n| --- | --- | --- |")
    for build in (inverter, transmission_gate, clocked_inverter):
        name, width, half = build()
        gds = write_gds(assemble(name, width, half, HalfRow()), folder / f"{name}.gds")
        print(f"| {name} | {width:.2f} | {gds} |", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
