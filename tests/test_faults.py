"""Fault copies: a patch applied to copies of a cell's schematic and generator."""

from pathlib import Path

import pytest

from aster_keeper import faults

FAULTS = Path(__file__).parent / "faults"


def test_fault_copy_is_drawn_and_extracted_apart(tmp_path):
    intact = Path("build/extracted/aster_latch_ref_1.spice")
    assert intact.is_file(), "run `make extract` first"
    before = intact.stat().st_mtime_ns
    schematic, extracted = faults.build(FAULTS / "ref_output_narrow.patch", "aster_latch_ref_1", tmp_path / "copy")
    text = extracted.read_text()
    print(f"fault copy: {extracted}")
    assert "w=1.1u" in text and "w=1.12u" not in text
    assert "w=1.10u" in schematic.read_text()
    assert intact.stat().st_mtime_ns == before
    assert "w=1.12u" in intact.read_text()


def test_patch_of_one_source_fails(tmp_path):
    with pytest.raises(faults.FaultError, match="must change both"):
        faults.apply(FAULTS / "ref_schematic_only.patch", "aster_latch_ref_1", tmp_path / "copy")


def test_patch_of_another_cell_fails(tmp_path):
    with pytest.raises(faults.FaultError, match="does not apply"):
        faults.apply(FAULTS / "ref_output_narrow.patch", "aster_latch_st_1", tmp_path / "copy")


def test_missing_patch_fails(tmp_path):
    with pytest.raises(faults.FaultError, match="there is no patch"):
        faults.apply(FAULTS / "nokit.patch", "aster_latch_ref_1", tmp_path / "copy")
