"""Probe: rails, ties, NWell and pSD of kit cells.

Prints the merged shapes of the layers that the double-height template
copies (Activ, pSD, NWell, Metal1 pins, prBoundary) for each kit cell
named on the command line, in um.

    python probes/kit_template.py sg13g2_inv_1 sg13g2_nand2_1 sg13g2_dlhq_1
"""

import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1.pin": (8, 2), "prBoundary": (189, 4)}


def main(cells):
    gds = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    layout = db.Layout()
    layout.read(str(gds))
    for name in cells:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"{gds} holds no cell {name}")
        print(f"{name}")
        for key, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            region = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
            boxes = sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: (b.bottom, b.left))
            print(f"  {key:11s} " + "  ".join(f"({b.left:g},{b.bottom:g};{b.right:g},{b.top:g})" for b in boxes))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1:])
