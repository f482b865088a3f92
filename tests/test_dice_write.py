"""DICE write margin: the write nets overpower the interlock at the slow corner.

aster_latch_dice_1 writes all four nodes at once, each through a
transmission gate that fights the node's interlocked pull-up or pull-down
until the ring turns over. The gates of x1 and x3 are fed by the buffer
inverter (d_inverted to d_buffered), those of x2 and x4 by the input
inverter (D to db), so D itself drives gates only. Here D is driven by
sg13g2_buf_1, the kit's smallest buffer, whose input holds the new value.
The cell starts closed in the old state (an operating point with node sets
on the four nodes); GATE then opens for 2 ns and closes. Each test scales
one group of devices with the kit models' multiplier and writes the
opposite value at slow_1p08V_125C: the cell must hold the new value with
the group at full width and lose it with the group at a fiftieth of its
width, and the least multiplier that still writes must lie at or below
the group's bound.
"""

import re
from pathlib import Path

import pytest

from aster_keeper import spec
from aster_keeper.ngspice import Session, header, prepare

SCHEMATIC = Path("cells/aster_latch_dice_1.spice")
# smallest multiplier tried; a group this weak must lose to the interlock
WEAKEST = 0.02

# device groups: lines scaled, their count, and the bound on the least multiplier that writes
GROUPS = {
    # four transmission gates, an NMOS and a PMOS each. Measured: the least
    # multiplier that writes lies between 0.425 and 0.452 for both values, a
    # margin of 2.2; a margin of at least 2 leaves the write gates room to
    # lose half their drive and still write.
    "write gates": (r"XM[NP]_w\d ", 8, 0.5),
    # the inverters that feed the write gates, db and d_buffered. Measured:
    # between 0.693 and 0.737 for both values, a margin of 1.4.
    "write-net inverters": (r"XM[NP][24] ", 4, 0.8),
}


def scaled(text, pattern, multiplier):
    """The schematic with the m of the lines that pattern matches set to multiplier, and the number set."""
    lines, changed = [], 0
    for line in text.splitlines():
        if re.match(pattern, line):
            line, count = re.subn(r"\bm=1\b", f"m={multiplier:g}", line)
            changed += count
        lines.append(line)
    return "\n".join(lines) + "\n", changed


def writes(folder: Path, group, multiplier, new_value, corner):
    """Whether a 2 ns write of new_value over the opposite stored value is kept after GATE falls."""
    pattern, devices, _ = GROUPS[group]
    vdd = corner.vdd
    folder = prepare(folder)
    text, changed = scaled(SCHEMATIC.read_text(), pattern, multiplier)
    assert changed == devices, f"m = {multiplier:g} set {changed} lines, not the {devices} devices of the {group}"
    (folder / "dice.spice").write_text(text)
    old = 1 - new_value
    levels = {"q": old, "xcell.x1": old, "xcell.x2": new_value, "xcell.x3": old, "xcell.x4": new_value}
    deck = (f"DICE write margin\n{header(corner)}.include sg13g2_stdcell.spice\n.include dice.spice\n"
            f"Vsupply vdd 0 {vdd:g}\n"
            f"Vgate gate 0 PWL(0 0 0.2n 0 0.25n {vdd:g} 2.2n {vdd:g} 2.25n 0)\n"
            f"Vinput input 0 {new_value * vdd:g}\n"
            f"Xdriver d input vdd 0 sg13g2_buf_1\n"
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


@pytest.mark.parametrize("group", GROUPS)
def test_scaling_changes_the_group_only(group):
    pattern, devices, _ = GROUPS[group]
    text = SCHEMATIC.read_text()
    new, changed = scaled(text, pattern, 0.5)
    print(f"{group}: m = 0.5 sets {changed} lines of {SCHEMATIC}")
    assert changed == devices
    assert sum(a != b for a, b in zip(text.splitlines(), new.splitlines())) == devices


@pytest.mark.parametrize("group", GROUPS)
def test_write_margin_at_the_slow_corner(tmp_path, group):
    bound = GROUPS[group][2]
    corner = spec.corner("slow_1p08V_125C")
    name = group.replace(" ", "_")
    for value in (1, 0):
        print(f"{group}, write {value}: at full width", flush=True)
        assert writes(tmp_path / f"{name}_full_{value}", group, 1.0, value, corner), \
            f"the cell cannot write {value} with its {group} at full width"
        low, high = WEAKEST, 1.0
        print(f"{group}, write {value}: at m = {low}", flush=True)
        assert not writes(tmp_path / f"{name}_low_{value}", group, low, value, corner), \
            f"write {value}: even m = {low} writes, so the {group} are not what writes"
        for step in range(6):
            middle = (low * high) ** 0.5
            if writes(tmp_path / f"{name}_step_{value}_{step}", group, middle, value, corner):
                high = middle
            else:
                low = middle
        print(f"{group}, write {value}: least multiplier between {low:.3f} and {high:.3f}; "
              f"margin {1 / high:.1f} at slow_1p08V_125C", flush=True)
        assert high <= bound, f"write {value}: the least multiplier that writes, {high:.3f}, is above {bound}"
