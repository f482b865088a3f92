"""The library's cells, their generators and their storage nodes."""

import importlib
from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    generator: str | None   # layout generator module; None for a kit cell
    storage: tuple          # storage nodes, as the schematic names them
    state: str              # the main state node, which drives the output stage
    state_inverted: bool    # the state node holds the complement of Q
    moved: tuple = (None,)  # a C-element's inputs that move to disagree while it holds; (None,) for a latch
    bench: str | None = None  # signoff's critical-charge bench of the cell
    pairs: tuple = ()       # sensitive pairs: two storage nodes that, struck together, flip the cell
    complement: tuple = ()  # storage nodes of the pairs that hold the complement of Q


# cells in build order
CELLS = {
    "aster_latch_ref_1": Cell("aster_keeper.layout.aster_latch_ref_1", ("in1", "nq", "lo1"), "nq", True,
                              bench="qcrit_ref"),
    "aster_latch_st_1": Cell("aster_keeper.layout.aster_latch_st_1", ("in1", "nq", "lo1", "st1", "st2"), "nq", True,
                             bench="qcrit_st"),
    "aster_latch_cascst_1": Cell("aster_keeper.layout.aster_latch_cascst_1",
                                 ("in1", "nq", "st1", "st2", "fb1", "fb2"), "nq", True, bench="qcrit_cascst"),
    "aster_latch_dice_1": Cell("aster_keeper.layout.aster_latch_dice_1", ("x1", "x2", "x3", "x4"), "x4", True,
                               bench="qcrit_dice", pairs=(("x1", "x3"), ("x2", "x4")), complement=("x2", "x4")),
    # p1 and n1, the input stacks' inner nodes, pass a strike to x through whichever stack device is on
    "aster_muller2_cascst_1": Cell("aster_keeper.layout.aster_muller2_cascst_1",
                                   ("x", "st1", "st2", "k1", "k2", "p1", "n1"), "x", True, moved=("A", "B"),
                                   bench="qcrit_celement"),
    "aster_muller2_asym_1": Cell("aster_keeper.layout.aster_muller2_asym_1", ("x", "Q", "n1", "p1"), "x", True,
                                 moved=("A", "BP")),
}

# cells whose critical charge the study measures: those with a sign-off bench
STUDIED = [name for name, record in CELLS.items() if record.bench]

# the cell that the study's ratios are taken against
REFERENCE = "aster_latch_ref_1"

# the kit's nearest latch, measured beside the library
KIT_LATCH = "sg13g2_dlhq_1"
# net4 and net7 are the input stack's inner nodes, net8 and net9 the feedback stack's
KIT_CELLS = {
    KIT_LATCH: Cell(None, ("qint", "qint_b", "net4", "net7", "net8", "net9"), "qint_b", True,
                    pairs=(("qint", "qint_b"),), complement=("qint_b",)),
}


class LibraryError(KeyError):
    """A cell that the library does not hold."""


def cell(name):
    """The record of a library cell or of the kit latch."""
    found = CELLS.get(name) or KIT_CELLS.get(name)
    if found is None:
        raise LibraryError(f"{name} is not a cell of the library; cells: {', '.join([*CELLS, *KIT_CELLS])}")
    return found


def generator(name):
    """The layout generator module of a cell."""
    if name not in CELLS:
        raise LibraryError(f"{name} is not a cell of the library; cells: {', '.join(CELLS)}")
    return importlib.import_module(CELLS[name].generator)
