"""Reading one cell from a GDS file."""

from pathlib import Path

import klayout.db as db


def read_cell(gds, name: str, error=ValueError):
    """(layout, cell) of one cell; a missing or unreadable file or cell raises error."""
    gds = Path(gds)
    if not gds.is_file():
        raise error(f"there is no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise error(f"{gds} cannot be read: {problem}") from problem
    if not layout.has_cell(name):
        raise error(f"{gds} holds no cell {name}")
    return layout, layout.cell(name)
