"""Second computation of the critical charge, by a separately written deck.

The bench's search gives the reference latch's least critical charge on
its schematic at the typical corner. This test simulates the same strike
again with a deck written apart from the bench: a PWL current sampled
every 1 ps from the double exponential here in Python, other write and
close times, batch mode with .meas lines, and its own reading of Q. The
latch must hold at 0.97 times the bench's figure and flip at 1.03 times
it, which a factor of 2 or a swapped polarity would break.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aster_keeper import qcrit, spec

NODE, POLARITY, STATE = "in1", -1, 1


def pwl_current(charge, rise=5e-12, fall=50e-12, start=1.5e-9, span=1.0e-9, step=1e-12):
    scale = charge / (fall - rise)
    points = [(0.0, 0.0), (start, 0.0)]
    for k in range(1, int(span / step) + 1):
        t = k * step
        points.append((start + t, scale * (math.exp(-t / fall) - math.exp(-t / rise))))
    return " ".join(f"{t:.4e} {i:.6e}" for t, i in points)


def independent_run(folder: Path, charge, vdd=1.2):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    sign = -1 if POLARITY < 0 else 1
    deck = f"""second deck for the critical charge
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {Path('cells/aster_latch_ref_1.spice').resolve()}
Vpower vdd 0 {vdd}
Vclock clock 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Vinput data 0 PWL(0 {vdd if STATE else 0} 0.8n {vdd if STATE else 0} 0.85n {0 if STATE else vdd})
Xlatch data clock out vdd 0 aster_latch_ref_1
Cout out 0 2f
Bstrike 0 xlatch.{NODE} I={sign}*v(pwl_strike)
Vpwl pwl_strike 0 PWL({pwl_current(charge)})
.tran 1p 3.6n 0 1p
.meas tran given integ v(pwl_strike) from=1.4n to=2.6n
.meas tran before find v(out) at=1.45n
.meas tran after find v(out) at=3.5n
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


def test_second_deck_agrees_with_the_search(tmp_path):
    corner, pulse = spec.corner("typ_1p20V_25C"), spec.pulse()
    target = qcrit.Strike("aster_latch_ref_1", NODE, POLARITY, STATE, "nq", True)
    found = qcrit.run_strike(Path("cells/aster_latch_ref_1.spice"), target, corner, pulse, tmp_path / "bench")
    assert found.outcome == "flip"
    figure = found.high
    below = independent_run(tmp_path / "below", 0.97 * figure)
    above = independent_run(tmp_path / "above", 1.03 * figure)
    print(f"bench: {figure * 1e15:.3f} fC; second deck at 0.97: Q {below['before']:.3f} -> {below['after']:.3f} V, "
          f"at 1.03: Q {above['before']:.3f} -> {above['after']:.3f} V; delivered {above['given']:.4e} C")
    assert abs(above["given"]) == pytest.approx(1.03 * figure, rel=0.01)
    middle = corner.vdd / 2
    assert (below["before"] > middle) == (below["after"] > middle), "the latch flipped below the bench's figure"
    assert (above["before"] > middle) != (above["after"] > middle), "the latch held above the bench's figure"
