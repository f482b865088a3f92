"""Gate-level bench of the Muller-pipeline block: figures, check rule, and Icarus runs on the block and its faults."""

import shutil
import subprocess
from pathlib import Path

import pytest

from aster_keeper import gate_level

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
ROOT = Path(__file__).parent.parent
PASSED = {"tokens_sent": 16, "tokens_passed": 16, "asym_steps_passed": 7, "spare_steps_passed": 8}


def test_figures_read():
    figures = gate_level.read_figures((CASES / "gate_level_passed.txt").read_text())
    print(f"figures: {figures}")
    assert figures == PASSED


@pytest.mark.parametrize("case, message", [
    ("gate_level_missing_figure.txt", "printed no figure spare_steps_passed"),
    ("gate_level_garbled_figure.txt", "unparsed figure line: 'asym_steps_passed = seven'"),
    ("gate_level_watchdog.txt", "ended early: watchdog, ack_out did not rise"),
])
def test_bad_output_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(gate_level.GateLevelError, match=message):
        gate_level.read_figures((CASES / case).read_text())


@pytest.mark.parametrize("changes, missed", [
    ({}, None),
    ({"tokens_sent": 15, "tokens_passed": 15}, "tokens_sent is 15, not the sequence's 16"),
    ({"tokens_passed": 15}, "tokens_passed is 15 of 16 sent"),
    ({"asym_steps_passed": 6}, "asym_steps_passed is 6 of 7"),
    ({"spare_steps_passed": 7}, "spare_steps_passed is 7 of 8"),
])
def test_check_just_short(changes, missed):
    found = gate_level.failures(PASSED | changes)
    print(f"{changes}: {found}")
    assert found == ([] if missed is None else [missed])


def test_netlist_with_power_pins_refused():
    with pytest.raises(gate_level.GateLevelError, match="VDD or VSS"):
        gate_level.check_netlist((CASES / "gate_level_powered.v").read_text())


def test_netlist_without_the_top_refused():
    with pytest.raises(gate_level.GateLevelError, match="no module"):
        gate_level.check_netlist("module other(a);\n  input a;\nendmodule\n")


def test_source_netlist_in_icarus(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    figures = gate_level.run("source", folder=tmp_path / "source")
    print(f"figures: {figures}")
    assert figures == PASSED
    assert gate_level.failures(figures) == []


# each wrong asymmetric cell and the asymmetric steps that it passes
@pytest.mark.parametrize("fault, message", [
    ("asym_swapped.patch", "asym_steps_passed is 5 of 7"),
    ("asym_bp_high.patch", "asym_steps_passed is 6 of 7"),
    ("asym_symmetric.patch", "asym_steps_passed is 6 of 7"),
])
def test_asymmetric_fault_in_icarus(tmp_path, monkeypatch, fault, message):
    monkeypatch.chdir(ROOT)
    source = gate_level.NETLISTS["source"]
    copy = tmp_path / "tree" / source
    copy.parent.mkdir(parents=True)
    shutil.copy(source, copy)

    # patch the copy
    print(f"applying tests/faults/{fault} to {copy}", flush=True)
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "--input", str(FAULTS / fault)],
                             cwd=tmp_path / "tree", capture_output=True, text=True, timeout=60)
    print(applied.stdout + applied.stderr, flush=True)
    assert applied.returncode == 0
    assert copy.read_text() != source.read_text()

    # bench on the copy
    figures = gate_level.run("source", path=copy, folder=tmp_path / "run")
    found = gate_level.failures(figures)
    print(f"{fault}: {figures}; {found}", flush=True)
    assert found == [message]
