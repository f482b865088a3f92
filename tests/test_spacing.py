"""Storage-node spacing against drawn cases and the two latches."""

import math
from pathlib import Path

import klayout.db as db
import pytest

from aster_keeper import spacing
from aster_keeper.layout.columns import write_gds
from aster_keeper.library import cell as library_cell, generator
from aster_keeper.technology import LAYERS

CELLS = Path(__file__).resolve().parent.parent / "cells"

# drawn NMOS strip, nm: source/drain 400 long, gate 130, diffusion 500 high
DIFFUSION = 400
GATE = 130
STRIP = 2 * DIFFUSION + GATE
HEIGHT = 500


def box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))


def label(cell, layout, text, x, y):
    cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.Text(text, db.Trans(x, y)))


def contact_pad(cell, layout, net, x, y):
    """Contact with a Metal1 pad and a label, centred on (x, y)."""
    box(cell, layout, "Cont", x - 80, y - 80, x + 80, y + 80)
    box(cell, layout, "Metal1", x - 100, y - 150, x + 100, y + 150)
    label(cell, layout, net, x, y)


def draw_cell(path, name, strips):
    """NMOS strips in one row over a substrate tie; strips are (x nm, left net, gate net, right net)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for x, left, gate, right in strips:
        box(cell, layout, "Activ", x, 0, x + STRIP, HEIGHT)
        box(cell, layout, "GatPoly", x + DIFFUSION, -180, x + DIFFUSION + GATE, 900)
        box(cell, layout, "GatPoly", x + DIFFUSION - 40, 700, x + DIFFUSION + GATE + 40, 900)
        contact_pad(cell, layout, left, x + DIFFUSION // 2, HEIGHT // 2)
        contact_pad(cell, layout, right, x + STRIP - DIFFUSION // 2, HEIGHT // 2)
        contact_pad(cell, layout, gate, x + DIFFUSION + GATE // 2, 800)
    # substrate tie under the row, labelled VSS
    left_edge = min(s[0] for s in strips)
    right_edge = max(s[0] for s in strips) + STRIP
    box(cell, layout, "Activ", left_edge, -1000, right_edge, -700)
    box(cell, layout, "pSD", left_edge - 100, -1100, right_edge + 100, -600)
    contact_pad(cell, layout, "VSS", left_edge + 200, -850)
    layout.write(str(path))
    return path


def write_schematic(path, name, strips, width="0.5u"):
    """One NMOS per strip; the left terminal is the source when it is VSS."""
    lines = [f".subckt {name} " + " ".join(sorted({n for s in strips for n in s[1:]}))]
    for index, (_, left, gate, right) in enumerate(strips):
        drain, source = (right, left) if left == "VSS" else (left, right)
        lines.append(f"XMN{index} {drain} {gate} {source} VSS sg13_lv_nmos w={width} l=0.13u ng=1 m=1")
    lines.append(f".ends {name}")
    path.write_text("\n".join(lines) + "\n")
    return path


def pair_strips(gap):
    """Drain A facing drain B across gap nm: VSS | G1 | A  gap  B | G2 | VSS."""
    return [(0, "VSS", "G1", "A"), (STRIP + gap, "B", "G2", "VSS")]


def triple_strips(gap_ca, gap_ab):
    """C | A | B in a row: C's drain faces A's source, A's drain faces B's drain."""
    return [(0, "VSS", "G3", "C"),
            (STRIP + gap_ca, "VSS", "G1", "A"),
            (2 * STRIP + gap_ca + gap_ab, "B", "G2", "VSS")]


def drawn(tmp_path, name, strips):
    gds = draw_cell(tmp_path / f"{name}.gds", name, strips)
    schematic = write_schematic(tmp_path / f"{name}.spice", name, strips)
    return gds, schematic


# drawn cases
@pytest.mark.parametrize("gap, expected", [(500, 0.50), (505, 0.505)])
def test_two_drains(tmp_path, gap, expected):
    print(f"drawing A and B drains {gap} nm apart", flush=True)
    gds, schematic = drawn(tmp_path, "pair", pair_strips(gap))
    result = spacing.storage_spacing(gds, schematic, "pair", ["A", "B"])
    print(f"tool: {result.distance} um between {result.nets}", flush=True)
    assert result.distance == pytest.approx(expected, abs=1e-9)
    assert result.nets == ("A", "B")


# C's drain to A's drain crosses A's source and gate: gap_ca + 400 + 130 nm
@pytest.mark.parametrize("gap_ca, gap_ab, nodes, expected, nets", [
    (1000, 500, ["C", "A", "B"], 0.50, ("A", "B")),   # closest pair last
    (200, 1000, ["C", "A", "B"], 0.73, ("C", "A")),   # closest pair first
    (1000, 500, ["B", "A", "C"], 0.50, ("B", "A")),   # closest pair first, reversed order
])
def test_least_of_three(tmp_path, gap_ca, gap_ab, nodes, expected, nets):
    print(f"drawing C-A gap {gap_ca} nm, A-B gap {gap_ab} nm, nodes {nodes}", flush=True)
    gds, schematic = drawn(tmp_path, "triple", triple_strips(gap_ca, gap_ab))
    result = spacing.storage_spacing(gds, schematic, "triple", nodes)
    print(f"tool: {result.distance} um between {result.nets}", flush=True)
    assert result.distance == pytest.approx(expected, abs=1e-9)
    assert result.nets == nets


# inputs that must fail
def test_missing_gds_fails(tmp_path):
    _, schematic = drawn(tmp_path, "pair", pair_strips(500))
    print("measuring a GDS that does not exist", flush=True)
    with pytest.raises(spacing.SpacingError, match="there is no GDS file"):
        spacing.storage_spacing(tmp_path / "absent.gds", schematic, "pair", ["A", "B"])


def test_garbled_gds_fails(tmp_path):
    _, schematic = drawn(tmp_path, "pair", pair_strips(500))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file" * 4)
    print("measuring a garbled GDS", flush=True)
    with pytest.raises(spacing.SpacingError, match="cannot be read"):
        spacing.storage_spacing(garbled, schematic, "pair", ["A", "B"])


def test_missing_cell_fails(tmp_path):
    gds, schematic = drawn(tmp_path, "pair", pair_strips(500))
    print("measuring cell nokit, which the GDS does not hold", flush=True)
    with pytest.raises(spacing.SpacingError, match="holds no"):
        spacing.storage_spacing(gds, schematic, "nokit", ["A", "B"])


def test_storage_node_not_in_schematic_fails(tmp_path):
    gds, schematic = drawn(tmp_path, "pair", pair_strips(500))
    print("asking for storage node Z, which the schematic lacks", flush=True)
    with pytest.raises(spacing.SpacingError, match="storage node Z is not a net of the schematic"):
        spacing.storage_spacing(gds, schematic, "pair", ["A", "Z"])


def test_node_without_diffusion_fails(tmp_path):
    gds, schematic = drawn(tmp_path, "pair", pair_strips(500))
    print("asking for G1, a gate net with no diffusion", flush=True)
    with pytest.raises(spacing.SpacingError, match="storage node G1 has no drain diffusion"):
        spacing.storage_spacing(gds, schematic, "pair", ["A", "G1"])


def test_schematic_with_other_device_fails(tmp_path):
    gds, schematic = drawn(tmp_path, "pair", pair_strips(500))
    lines = schematic.read_text().splitlines()
    lines.insert(1, "R0 A B 1k")
    schematic.write_text("\n".join(lines) + "\n")
    print("reading a schematic that holds a resistor", flush=True)
    with pytest.raises(spacing.SpacingError, match="cannot read schematic.*R0"):
        spacing.storage_spacing(gds, schematic, "pair", ["A", "B"])


def test_layout_against_other_schematic_fails(tmp_path):
    gds, _ = drawn(tmp_path, "pair", pair_strips(500))
    # both gates on G1 in the schematic; the layout has G1 and G2
    schematic = write_schematic(tmp_path / "other.spice", "pair",
                                [(0, "VSS", "G1", "A"), (0, "B", "G1", "VSS")])
    print("comparing the pair layout with a schematic that ties both gates", flush=True)
    with pytest.raises(spacing.SpacingError, match="layout does not match schematic"):
        spacing.storage_spacing(gds, schematic, "pair", ["A", "B"])


def test_layout_against_wider_schematic_fails(tmp_path):
    gds, _ = drawn(tmp_path, "pair", pair_strips(500))
    schematic = write_schematic(tmp_path / "wide.spice", "pair", pair_strips(500), width="0.6u")
    print("comparing the pair layout (W 0.5 um) with a schematic of W 0.6 um", flush=True)
    with pytest.raises(spacing.SpacingError, match="layout does not match schematic"):
        spacing.storage_spacing(gds, schematic, "pair", ["A", "B"])


# the latches
def test_reference_latch(tmp_path):
    gds = write_gds(generator("aster_latch_ref_1").build(), tmp_path / "aster_latch_ref_1.gds")
    print(f"built {gds}", flush=True)
    nodes = library_cell("aster_latch_ref_1").storage
    print(f"storage nodes: {nodes}", flush=True)
    result = spacing.storage_spacing(gds, CELLS / "aster_latch_ref_1.spice", "aster_latch_ref_1", nodes)
    print(f"tool: {result.distance} um between {result.nets}", flush=True)
    # T2 gate at x = 3.12 um, 0.13 um long: lo1 ends at 3.055, in1 starts at 3.185
    assert result.distance == pytest.approx(0.13, abs=1e-9)
    assert set(result.nets) == {"in1", "lo1"}


def test_kit_latch():
    """qint and the input stack node net4 are drain and source of one PMOS, a 0.13 um gate apart."""
    result = spacing.kit_spacing()
    print(f"sg13g2_dlhq_1: {result.distance} um between {result.nets}", flush=True)
    assert result.distance == pytest.approx(0.13, abs=1e-9)
    assert result.nets == ("qint", "net4")


def test_report(tmp_path):
    write_gds(generator("aster_latch_ref_1").build(), tmp_path / "aster_latch_ref_1.gds")
    table = spacing.report(tmp_path, ["aster_latch_ref_1"])
    print(table, flush=True)
    assert "| aster_latch_ref_1 | 0.130 | in1, lo1 |" in table.splitlines()
    assert any(line.startswith("| sg13g2_dlhq_1 | ") for line in table.splitlines())


# Drain diffusion (Activ less GatPoly) of the kit's sg13g2_dlhq_1, nm:
#   qint NMOS, MN5 and MN3, contact (3295, 1155):  x 3130..3565, y 965..1385 (645..1385 from x 3335)
#   qint PMOS, MP4 and MP6, contact (3385, 2275):  x 3275..3615, y 2180..3180 (to x 3685 from y 2760)
#   qint_b NMOS, MN7, contacts (4790, 615/1055):   x 4720..5060, y 545..1285
#   qint_b PMOS, MP7, contact (4550, 1990):        x 4480..4820, y 1905..3025
# qint NMOS corner (3565, 1385) to qint_b PMOS corner (4480, 1905): 915 by 520
QINT_N_TO_QINT_B_P = math.hypot(915, 520) / 1000
# qint PMOS corner (3615, 2180) to qint_b NMOS corner (4720, 1285): 1105 by 895
QINT_P_TO_QINT_B_N = math.hypot(1105, 895) / 1000


def test_collecting_drains_in_both_orders():
    """qint holds 1 and qint_b 0: a negative strike on qint meets an NMOS drain, a positive one on qint_b a PMOS."""
    gds, cdl = spacing.kit_paths()
    forward = spacing.collecting_spacing(gds, cdl, "sg13g2_dlhq_1", ("qint", -1), ("qint_b", 1))
    backward = spacing.collecting_spacing(gds, cdl, "sg13g2_dlhq_1", ("qint_b", 1), ("qint", -1))
    other = spacing.collecting_spacing(gds, cdl, "sg13g2_dlhq_1", ("qint", 1), ("qint_b", -1))
    print(f"qint NMOS to qint_b PMOS {forward.distance:.6f} um (drawn {QINT_N_TO_QINT_B_P:.6f}), "
          f"qint PMOS to qint_b NMOS {other.distance:.6f} um (drawn {QINT_P_TO_QINT_B_N:.6f})", flush=True)
    assert forward.distance == pytest.approx(QINT_N_TO_QINT_B_P, abs=1e-6)
    assert backward.distance == pytest.approx(QINT_N_TO_QINT_B_P, abs=1e-6)
    assert other.distance == pytest.approx(QINT_P_TO_QINT_B_N, abs=1e-6)
    assert forward.distance >= spacing.kit_spacing().distance


def test_collecting_spacing_of_one_node_fails():
    gds, cdl = spacing.kit_paths()
    with pytest.raises(spacing.SpacingError, match="two different nodes"):
        spacing.collecting_spacing(gds, cdl, "sg13g2_dlhq_1", ("qint", -1), ("qint", 1))
