"""DICE write margin: the write gates overpower the interlock at the slow corner.

aster_latch_dice_1 writes all four nodes at once, each through a
transmission gate that fights the node's interlocked pull-up or pull-down
until the ring turns over. The test scales the four write gates with the
kit models' multiplier and writes the opposite value while GATE is high
for 2 ns at slow_1p08V_125C. The cell starts closed in the old state (an
operating point with node sets on the four nodes), D at the new value;
GATE then opens for 2 ns and closes. The cell must hold the new value
with its write gates at full width, and the least multiplier that still
writes is printed as the margin.
"""

import re
from pathlib import Path

from aster_keeper import spec
from aster_keeper.ngspice import Session, header, prepare

SCHEMATIC = Path("cells/aster_latch_dice_1.spice")


def scaled(text, multiplier):
    """The schematic with the write gates' m set to multiplier."""
    lines = []
    for line in text.splitlines():
        if re.match(r"XM[NP]_w\d ", line):
            line = re.sub(r"\bm=1\b", f"m={multiplier:g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def writes(folder: Path, multiplier, new_value, corner):
    """Whether a 2 ns write of new_value over the opposite stored value is kept after GATE falls."""
    vdd = corner.vdd
    folder = prepare(folder)
    (folder / "dice.spice").write_text(scaled(SCHEMATIC.read_text(), multiplier))
    old = 1 - new_value
    levels = {"q": old, "xcell.x1": old, "xcell.x2": new_value, "xcell.x3": old, "xcell.x4": new_value}
    deck = (f"DICE write margin\n{header(corner)}.include dice.spice\n"
            f"Vsupply vdd 0 {vdd:g}\n"
            f"Vgate gate 0 PWL(0 0 0.2n 0 0.25n {vdd:g} 2.2n {vdd:g} 2.25n 0)\n"
            f"Vdata d 0 {new_value * vdd:g}\n"
            f"Xcell d gate q vdd 0 aster_latch_dice_1\nCload q 0 2f\n"
            f".nodeset {' '.join(f'v({node})={level * vdd:g}' for node, level in levels.items())}\n.end\n")
    (folder / "write.sp").write_text(deck)
    with Session(folder / "write.sp") as session:
        output = session.command("tran 5p 4n 0 5p\nmeas tran late find v(q) at=3.9n\n"
                                 "meas tran early find v(q) at=0.15n\necho WRITE $&early $&late")
    line = [l for l in output.splitlines() if l.startswith("WRITE ")]
    assert len(line) == 1, output[-2000:]
    early, late = (float(word) for word in line[0].split()[1:])
    assert (early > vdd / 2) == bool(old), f"the cell did not start at {old}: Q {early:.3f} V"
    return (late > vdd / 2) == bool(new_value)


def test_write_margin_at_the_slow_corner(tmp_path):
    corner = spec.corner("slow_1p08V_125C")
    for value in (1, 0):
        assert writes(tmp_path / f"full_{value}", 1.0, value, corner), f"the write gates cannot write {value}"
        low, high = 0.02, 1.0
        if writes(tmp_path / f"low_{value}", low, value, corner):
            print(f"write {value}: even m = {low} writes; margin above {1 / low:.0f}")
            continue
        for step in range(6):
            middle = (low * high) ** 0.5
            if writes(tmp_path / f"step_{value}_{step}", middle, value, corner):
                high = middle
            else:
                low = middle
        print(f"write {value}: least write-gate multiplier between {low:.3f} and {high:.3f}; "
              f"margin {1 / high:.1f} at slow_1p08V_125C")
