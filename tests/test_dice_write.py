"""DICE write margin: the write gates overpower the interlock at the slow corner.

aster_latch_dice_1 writes all four nodes at once, each through a
transmission gate that fights the node's interlocked pull-up or pull-down
until the ring turns over. The test scales the four write gates with the
kit models' multiplier and writes the opposite value while GATE is high
for 2 ns at slow_1p08V_125C. The cell starts closed in the old state (an
operating point with node sets on the four nodes), D at the new value;
GATE then opens for 2 ns and closes. The cell must hold the new value
with its write gates at full width and lose it with the gates at a fiftieth
of their width, and the least multiplier that still writes must lie at or
below LEAST_WRITING.
"""

import re
from pathlib import Path

from aster_keeper import spec
from aster_keeper.ngspice import Session, header, prepare

SCHEMATIC = Path("cells/aster_latch_dice_1.spice")
# four transmission gates, an NMOS and a PMOS each
WRITE_DEVICES = 8
# smallest multiplier tried; a write gate this weak must lose to the interlock
WEAKEST = 0.02
# Measured: the least multiplier that writes lies between 0.261 and 0.277 for
# both values, a margin of 3.6. A margin of at least 2 leaves the write gates
# room to lose half their drive at the slow corner and still write.
LEAST_WRITING = 0.5


def scaled(text, multiplier):
    """The schematic with the write gates' m set to multiplier, and the number of lines it set."""
    lines, changed = [], 0
    for line in text.splitlines():
        if re.match(r"XM[NP]_w\d ", line):
            line, count = re.subn(r"\bm=1\b", f"m={multiplier:g}", line)
            changed += count
        lines.append(line)
    return "\n".join(lines) + "\n", changed


def writes(folder: Path, multiplier, new_value, corner):
    """Whether a 2 ns write of new_value over the opposite stored value is kept after GATE falls."""
    vdd = corner.vdd
    folder = prepare(folder)
    text, changed = scaled(SCHEMATIC.read_text(), multiplier)
    assert changed == WRITE_DEVICES, f"m = {multiplier:g} set {changed} lines, not the {WRITE_DEVICES} write devices"
    (folder / "dice.spice").write_text(text)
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


def test_scaling_changes_the_write_devices_only():
    text = SCHEMATIC.read_text()
    new, changed = scaled(text, 0.5)
    print(f"m = 0.5 sets {changed} lines of {SCHEMATIC}")
    assert changed == WRITE_DEVICES
    assert sum(a != b for a, b in zip(text.splitlines(), new.splitlines())) == WRITE_DEVICES


def test_write_margin_at_the_slow_corner(tmp_path):
    corner = spec.corner("slow_1p08V_125C")
    for value in (1, 0):
        print(f"write {value}: write gates at full width", flush=True)
        assert writes(tmp_path / f"full_{value}", 1.0, value, corner), f"the write gates cannot write {value}"
        low, high = WEAKEST, 1.0
        print(f"write {value}: write gates at m = {low}", flush=True)
        assert not writes(tmp_path / f"low_{value}", low, value, corner), \
            f"write {value}: even m = {low} writes, so the write gates are not what writes"
        for step in range(6):
            middle = (low * high) ** 0.5
            if writes(tmp_path / f"step_{value}_{step}", middle, value, corner):
                high = middle
            else:
                low = middle
        print(f"write {value}: least write-gate multiplier between {low:.3f} and {high:.3f}; "
              f"margin {1 / high:.1f} at slow_1p08V_125C", flush=True)
        assert high <= LEAST_WRITING, \
            f"write {value}: the least multiplier that writes, {high:.3f}, is above {LEAST_WRITING}"
