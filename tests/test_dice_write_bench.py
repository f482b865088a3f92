"""DICE write bench: its count of wrong writes, on ideal stand-in cells.

benches/dice_write.sp counts the writes after which Q is not within 10% of
the new rail. Here the deck runs as signoff runs it, but with the cells
replaced by ideal sources: the drivers copy or invert their input, and the
DICE stand-in gives Q = scale * D + offset * VDD. A cell that follows D has
no wrong write; one that never writes a 1 has two wrong writes of four for
each driver, as the unrepaired cell had; and each threshold is tried just
inside and just outside its limit.
"""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path("benches/dice_write.sp")
DRIVERS = ("buf", "inv", "st")
VDD = 1.2

STAND_INS = """.subckt sg13g2_buf_1 X A VDD VSS
Ecopy X 0 A 0 1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
Binvert Y 0 V=V(VDD)-V(A)
.ends
.subckt aster_latch_st_1 D GATE Q VDD VSS
Ecopy Q 0 D 0 1
.ends
.subckt aster_latch_dice_1 D GATE Q VDD VSS
Bq Q 0 V={scale}*V(D)+{offset}*V(VDD)
.ends
"""


def wrong_writes(folder: Path, scale, offset, stand_ins=STAND_INS):
    """The deck's count of wrong writes for each driver, with the DICE stand-in's Q = scale * D + offset * VDD."""
    folder.mkdir(parents=True, exist_ok=True)
    title, rest = DECK.read_text().split("\n", 1)
    header = f".param vdd={VDD:g} scale={scale:g} offset={offset:g}\n{stand_ins}"
    (folder / "bench.sp").write_text(f"{title}\n{header}{rest}")
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    found = {}
    for driver in DRIVERS:
        lines = re.findall(rf"^dice_write_wrong_{driver} = (\S+)$", output, re.M)
        assert len(lines) == 1, f"{driver}: no single count in the output:\n{output[-2000:]}"
        found[driver] = float(lines[0])
    print(f"dice-write bench: Q = {scale:g} D + {offset:g} VDD gives {found}", flush=True)
    return found


def test_cell_that_follows_d_has_no_wrong_write(tmp_path):
    assert wrong_writes(tmp_path, 1, 0) == {driver: 0 for driver in DRIVERS}


def test_cell_that_never_writes_a_one_has_two_wrong_writes(tmp_path):
    assert wrong_writes(tmp_path, 0, 0) == {driver: 2 for driver in DRIVERS}


@pytest.mark.parametrize("scale, wrong", [(0.91, 0), (0.89, 2)])
def test_high_level_just_inside_and_outside(tmp_path, scale, wrong):
    """A 1 counts as written at 90% of VDD or above."""
    assert wrong_writes(tmp_path, scale, 0) == {driver: wrong for driver in DRIVERS}


@pytest.mark.parametrize("offset, wrong", [(0.09, 0), (0.11, 2)])
def test_low_level_just_inside_and_outside(tmp_path, offset, wrong):
    """A 0 counts as written at 10% of VDD or below; the scale keeps a written 1 at VDD."""
    scale = 1 - offset
    assert wrong_writes(tmp_path, scale, offset) == {driver: wrong for driver in DRIVERS}


def test_missing_cell_gives_no_count(tmp_path):
    """Without the DICE cell, ngspice stops and prints no count, which fails the run."""
    stand_ins = STAND_INS[:STAND_INS.index(".subckt aster_latch_dice_1")]
    with pytest.raises(AssertionError, match="no single count"):
        wrong_writes(tmp_path, 1, 0, stand_ins)
