"""Second review, case R2: setup at the bare capture limit leaves Q late.

On the reference latch's extracted netlist at the typical corner, the
setup search runs twice for a rising D at 18.6 ps: once with the bare
capture rule (Q only has to end at the new value) and once with the
characteriser's rule (its D to Q delay within 10% of the delay with GATE
held high). At the bare limit Q is more than 10% late; at the stated
setup it is not.
"""

import math
from pathlib import Path

import pytest

from aster_keeper import characterise, spec, waves

NETLIST = Path("build/extracted/aster_latch_ref_1.spice")


def test_bare_capture_limit_is_late(tmp_path, monkeypatch):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run `make extract` first")
    corner = spec.corner("typ_1p20V_25C")
    bench = characterise.Bench(NETLIST, "aster_latch_ref_1", corner, tmp_path, None)
    try:
        reference = characterise.combinational(bench, 0.0186, characterise.LOADS[0])["cell_rise"]
        stated = characterise.setup_search(bench, 0.0186, 0.0186, True, reference)
        monkeypatch.setattr(characterise.measures, "DELAY_PUSH_OUT", math.inf)
        bare = characterise.setup_search(bench, 0.0186, 0.0186, True, reference)
        monkeypatch.setattr(characterise.measures, "DELAY_PUSH_OUT", 0.10)

        def late_at(gap):
            d, g = 0.0186e-9, 0.0186e-9
            data = characterise.Edge("d", 0, True, d)
            data_at, clock_at = characterise.edge_times(gap, data.ramp, characterise.Edge("gate", 0, True, g).ramp)
            clock = characterise.Edge("gate", clock_at, False, g)
            wave = bench.run(0, [characterise.Edge("d", data_at, True, d)], 1, [clock], characterise.LOADS[0],
                             max(data_at, clock_at) + characterise.phase(g))
            return waves.delay(wave, "v(d)", "v(q)", corner.vdd, True, True, data_at - data.ramp)

        at_bare, at_stated = late_at(bare), late_at(stated)
    finally:
        bench.close()
    print(f"table D to Q {reference * 1e12:.1f} ps; bare capture limit {bare * 1e12:.1f} ps gives "
          f"{at_bare * 1e12:.1f} ps; stated setup {stated * 1e12:.1f} ps gives {at_stated * 1e12:.1f} ps")
    assert bare < stated
    assert at_bare > 1.10 * reference
    assert at_stated <= 1.10 * reference
