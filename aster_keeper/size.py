"""Cell size and area against the kit's latch.

Width and height are read from each cell's prBoundary in its GDS, the
kit latch's from the kit's GDS.
"""

from pathlib import Path

import klayout.db as db

from aster_keeper.gds import read_cell
from aster_keeper.kit import kit_root
from aster_keeper.library import KIT_LATCH
from aster_keeper.technology import LAYERS


class SizeError(ValueError):
    """A boundary that cannot be measured."""


def kit_gds() -> Path:
    return kit_root(SizeError) / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def boundary(gds: Path, name: str):
    """(width, height) in um of a cell's prBoundary."""
    layout, cell = read_cell(gds, name, SizeError)
    index = layout.find_layer(*LAYERS["prBoundary"])
    box = db.Region() if index is None else db.Region(cell.shapes(index))
    if box.is_empty():
        raise SizeError(f"{name} has no prBoundary in {gds}")
    bbox = box.bbox()
    return round(bbox.width() * layout.dbu, 3), round(bbox.height() * layout.dbu, 3)


def report(gds_folder: Path, cells) -> str:
    """A table of size and area, each cell against the kit latch."""
    kit_width, kit_height = boundary(kit_gds(), KIT_LATCH)
    kit_area = kit_width * kit_height
    rows = [f"| cell | width um | height um | area um2 | area / {KIT_LATCH} |",
            "| --- | --- | --- | --- | --- |",
            f"| {KIT_LATCH} | {kit_width:.2f} | {kit_height:.2f} | {kit_area:.2f} | 1.00 |"]
    for name in cells:
        width, height = boundary(Path(gds_folder) / f"{name}.gds", name)
        area = width * height
        rows.append(f"| {name} | {width:.2f} | {height:.2f} | {area:.2f} | {area / kit_area:.2f} |")
    return "\n".join(rows) + "\n"
