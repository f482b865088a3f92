"""Second computation of the critical charge, by a separately written deck.

The bench's search gives a latch's least critical charge on its schematic
at the typical corner. This test simulates the same strike again with a
deck written apart from the bench: a PWL current sampled every 1 ps from
the double exponential here in Python, a behavioural source, batch mode
with .meas lines, and its own reading of Q. The latch must hold at 0.97
times the bench's figure and flip at 1.03 times it, which a factor of 2
or a swapped polarity would break.

Two cases: the reference latch's weakest strike, which the bench holds
from an operating point while this deck writes the state with its own
times, and the cascode ST latch's weakest strike with the state written
by the latch's inputs, where this deck writes at the bench's times,
because that figure depends on how long ago GATE fell. The written case
must also flip where the operating-point bench holds: the charge that
the write leaves on the feedback stack node fb1 lowers the figure.
"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from aster_keeper import qcrit, spec


@dataclass(frozen=True)
class Case:
    cell: str
    node: str
    polarity: int
    state: int
    written: bool
    gate_fall: float    # 50% of GATE's fall in this deck (s)
    data_move: float    # 50% of D's move to the other value (s)
    strike: float       # start of the strike (s)


CASES = [
    Case("aster_latch_ref_1", "in1", -1, 1, False, 0.525e-9, 0.825e-9, 1.5e-9),
    Case("aster_latch_cascst_1", "nq", -1, 0, True, qcrit.WRITE_GATE_FALL, qcrit.WRITE_DATA_MOVE,
         qcrit.WRITE_STRIKE),
]


def pwl_current(charge, start, rise=5e-12, fall=50e-12, span=1.0e-9, step=1e-12):
    scale = charge / (fall - rise)
    points = [(0.0, 0.0), (start, 0.0)]
    for k in range(1, int(span / step) + 1):
        t = k * step
        points.append((start + t, scale * (math.exp(-t / fall) - math.exp(-t / rise))))
    return " ".join(f"{t:.4e} {i:.6e}" for t, i in points)


def independent_run(folder: Path, case: Case, charge, vdd=1.2):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    sign = -1 if case.polarity < 0 else 1
    written, other = (vdd, 0) if case.state else (0, vdd)
    edge = 25e-12
    stop = case.strike + 2.1e-9
    deck = f"""second deck for the critical charge
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {Path(f'cells/{case.cell}.spice').resolve()}
Vpower vdd 0 {vdd}
Vclock clock 0 PWL(0 {vdd} {case.gate_fall - edge:.4e} {vdd} {case.gate_fall + edge:.4e} 0)
Vinput data 0 PWL(0 {written} {case.data_move - edge:.4e} {written} {case.data_move + edge:.4e} {other})
Xlatch data clock out vdd 0 {case.cell}
Cout out 0 2f
Bstrike 0 xlatch.{case.node} I={sign}*v(pwl_strike)
Vpwl pwl_strike 0 PWL({pwl_current(charge, case.strike)})
.tran 1p {stop:.4e} 0 1p
.meas tran given integ v(pwl_strike) from={case.strike - 0.1e-9:.4e} to={case.strike + 1.1e-9:.4e}
.meas tran before find v(out) at={case.strike - 0.05e-9:.4e}
.meas tran after find v(out) at={stop - 0.1e-9:.4e}
.end
"""
    (folder / "second.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    text = done.stdout + done.stderr
    if done.returncode or re.search(r"(?im)^\s*error|failed", text):
        raise AssertionError(f"the second deck failed:\n{text[-2000:]}")
    found = dict(re.findall(r"(?m)^(given|before|after)\s*=\s*(\S+)", text))
    if set(found) != {"given", "before", "after"}:
        raise AssertionError(f"the second deck printed no measures:\n{text[-2000:]}")
    return {key: float(value) for key, value in found.items()}


def bench_figure(folder: Path, case: Case, written: bool):
    """The bench's search for the case's strike, with the state written or held by an operating point."""
    corner, pulse = spec.corner("typ_1p20V_25C"), spec.pulse()
    target = qcrit.Strike(case.cell, case.node, case.polarity, case.state, "nq", True, written=written)
    found = qcrit.run_strike(Path(f"cells/{case.cell}.spice"), target, corner, pulse, folder)
    assert found.outcome == "flip"
    print(f"bench, {target.describe()}: {found.high * 1e15:.3f} fC", flush=True)
    return found.high


def flipped(result, vdd=1.2):
    return (result["before"] > vdd / 2) != (result["after"] > vdd / 2)


@pytest.mark.parametrize("case", CASES, ids=[case.cell for case in CASES])
def test_second_deck_agrees_with_the_search(tmp_path, case):
    figure = bench_figure(tmp_path / "bench", case, case.written)
    below = independent_run(tmp_path / "below", case, 0.97 * figure)
    above = independent_run(tmp_path / "above", case, 1.03 * figure)
    print(f"second deck at 0.97: Q {below['before']:.3f} -> {below['after']:.3f} V, "
          f"at 1.03: Q {above['before']:.3f} -> {above['after']:.3f} V; delivered {above['given']:.4e} C", flush=True)
    assert abs(above["given"]) == pytest.approx(1.03 * figure, rel=0.01)
    assert not flipped(below), "the latch flipped below the bench's figure"
    assert flipped(above), "the latch held above the bench's figure"


def test_written_state_lowers_the_cascode_figure(tmp_path):
    """Halfway between the written and the operating-point figures the written deck flips."""
    case = CASES[1]
    written = bench_figure(tmp_path / "written", case, True)
    held = bench_figure(tmp_path / "held", case, False)
    assert written < held * (1 - 2 * spec.pulse().bracket)
    middle = math.sqrt(written * held)
    found = independent_run(tmp_path / "middle", case, middle)
    print(f"second deck, written, at {middle * 1e15:.3f} fC: Q {found['before']:.3f} -> {found['after']:.3f} V",
          flush=True)
    assert flipped(found), "the written state does not flip below the operating point's figure"
