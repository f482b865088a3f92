"""Area against the kit latch, checked by hand calculation."""

import pytest

from aster_keeper import size
from aster_keeper.layout.columns import write_gds
from aster_keeper.library import generator


def test_kit_latch_boundary():
    # sg13g2_dlhq_1 is 17 sites of 0.48 um on one 3.78 um row: 30.84 um2
    assert size.boundary(size.kit_gds(), "sg13g2_dlhq_1") == (8.16, 3.78)


def test_reference_latch_against_hand_calculation(tmp_path):
    write_gds(generator("aster_latch_ref_1").build(), tmp_path / "aster_latch_ref_1.gds")
    table = size.report(tmp_path, ["aster_latch_ref_1"])
    print(table)
    # 4.80 um x 7.56 um = 36.288 um2; 36.288 / 30.8448 = 1.176
    row = [line for line in table.splitlines() if line.startswith("| aster_latch_ref_1")][0]
    assert row == "| aster_latch_ref_1 | 4.80 | 7.56 | 36.29 | 1.18 |"


def test_cell_without_boundary_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("bare")
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(size.SizeError, match="bare has no prBoundary"):
        size.boundary(tmp_path / "bare.gds", "bare")
