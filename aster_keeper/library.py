"""The library's cells and their generators."""

import importlib

# cells in build order: name -> layout generator module
CELLS = {
    "aster_latch_ref_1": "aster_keeper.layout.aster_latch_ref_1",
}

# the kit's nearest latch, measured beside the library
KIT_LATCH = "sg13g2_dlhq_1"


class LibraryError(KeyError):
    """A cell that the library does not hold."""


def generator(name):
    """The layout generator module of a cell."""
    if name not in CELLS:
        raise LibraryError(f"{name} is not a cell of the library; cells: {', '.join(CELLS)}")
    return importlib.import_module(CELLS[name])
