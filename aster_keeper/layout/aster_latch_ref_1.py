"""Layout of aster_latch_ref_1, the transmission-gate reference latch.

Bottom half: the GATE buffer (GATE -> clkb -> clk) and the two
transmission gates, T2 (lo1 to in1) and T1 (in1 to D). Top half: the
storage inverters I1 (in1 -> nq) and I2 (nq -> lo1) and the output
inverter I3 (nq -> Q). in1 and lo1 cross the middle rail in Metal2.

clk reaches the transmission gates in GatPoly under the Metal1 of clkb,
so the two clock phases cross without Metal2; the drain of the clk
inverter joins its NMOS and PMOS through a GatPoly strap for the same
reason.
"""

from aster_keeper.layout.columns import HalfRow, assemble
from aster_keeper.layout import template as tp

NAME = "aster_latch_ref_1"
WIDTH = 4.80
DIRECTIONS = {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT"}

# sizes (um), as in doc/sizing.rst
SIZES = {
    "clock_n": 0.50, "clock_p": 0.74,
    "gate_n": 0.50, "gate_p": 0.74,
    "storage_n": 0.50, "storage_p": 0.74,
    "output_n": 0.74, "output_p": 1.12,
}

PITCH = 0.40
FIRST = 0.32


def slot(index):
    return round(FIRST + PITCH * index, 3)


def bottom_half():
    half = HalfRow()
    s = [slot(i) for i in range(11)]
    # clock buffer chain: clkb | GATE | supply | clkb | clk
    clock_n, clock_p = half.chain_pair([s[0], s[2], s[4]], [s[1], s[3]], SIZES["clock_n"], SIZES["clock_p"])
    # transmission gates: lo1 | T2 | in1 | T1 | D
    gate_n, gate_p = half.chain_pair([s[6], s[8], s[10]], [s[7], s[9]], SIZES["gate_n"], SIZES["gate_p"])
    n_top = tp.NMOS_BOTTOM + SIZES["gate_n"]
    p_bottom = tp.PMOS_TOP - SIZES["gate_p"]

    # supplies
    half.rail_strap(clock_n[1])
    half.rail_strap(clock_p[1])

    # GATE: continuous gate, pin bar on the 0.42 um track
    half.poly_vertical(s[1], n_top, p_bottom)
    half.poly_contact(s[1], 1.26, pad="h")
    half.pin("GATE", 0.59, 1.155, 1.585, 1.365)

    # clkb: drain strap, gate of the clk inverter, T2 NMOS, T1 PMOS
    half.drain_strap(clock_n[0], clock_p[0])
    half.poly_vertical(s[3], n_top, p_bottom)
    half.poly_contact(s[3], 1.72, pad="h")
    half.metal1_horizontal(1.72, clock_n[0][0], s[9] + 0.08)
    half.poly_vertical(s[7], n_top, 1.20)
    half.poly_contact(s[7], 1.20)
    half.metal1_vertical(s[7], 1.07, 1.80)
    half.poly_vertical(s[9], 2.24, p_bottom)
    half.poly_contact(s[9], 2.24)
    half.metal1_vertical(s[9], 1.64, 2.37)

    # clk: GatPoly strap from drain to drain, then to T2 PMOS and T1 NMOS
    half.poly_contact(s[4], 1.20)
    half.poly_contact(s[4], 2.24)
    half.poly_vertical(s[4], 1.20, 2.24)
    half.metal1_vertical(s[4], clock_n[2][1], 1.33)
    half.metal1_vertical(s[4], 2.11, clock_p[2][3])
    half.poly_horizontal(1.72, s[4], s[9])
    half.poly_vertical(s[7], 1.72, p_bottom)
    half.poly_vertical(s[9], n_top, 1.72)

    # lo1 and in1: both pads to Metal2, the lower one grown to the least Metal1 area
    for index in (6, 8):
        half.pads_to_metal2(s[index])

    # D: drain strap is the pin
    half.pin("D", 4.215, gate_n[2][1], 4.425, gate_p[2][3])
    return half


def top_half():
    half = HalfRow()
    # output inverter I3: Q | nq | supply
    out_n, out_p = half.chain_pair([0.48, 1.28], [0.88], SIZES["output_n"], SIZES["output_p"])
    # storage inverters: lo1 | I2 (nq) | supply | I1 (in1) | nq
    s = [slot(i) for i in range(11)]
    store_n, store_p = half.chain_pair([s[6], s[8], s[10]], [s[7], s[9]], SIZES["storage_n"], SIZES["storage_p"])
    n_top = tp.NMOS_BOTTOM + SIZES["storage_n"]
    p_bottom = tp.PMOS_TOP - SIZES["storage_p"]

    # supplies
    for pad in (out_n[1], out_p[1], store_n[1], store_p[1]):
        half.rail_strap(pad)

    # Q: drain strap is the pin
    half.pin("Q", 0.375, out_n[0][1], 0.585, out_p[0][3])

    # nq: I1 drain strap, contact on the I2 gate, GatPoly on to the I3 gate
    half.drain_strap(store_n[2], store_p[2])
    half.poly_vertical(0.88, tp.NMOS_BOTTOM + SIZES["output_n"], tp.PMOS_TOP - SIZES["output_p"])
    half.poly_vertical(s[7], n_top, p_bottom)
    half.poly_horizontal(1.68, 0.88, s[7])
    half.poly_contact(s[7], 1.26, pad="h")
    half.metal1_horizontal(1.26, s[7] - 0.13, store_n[2][2])

    # lo1: I2 drain strap, Metal2 from below
    half.drain_strap(store_n[0], store_p[0])
    half.via1(s[6], 2.10)

    # in1: Metal2 from below onto the I1 gate
    half.poly_vertical(s[9], n_top, p_bottom)
    half.poly_contact(s[9], 2.10, pad="h")
    half.via1(s[8], 2.10, pad="h")
    half.metal1_horizontal(2.10, s[8], s[9], width=0.21)
    return half


def crossings():
    """Metal2 of the nets that cross the middle rail, in cell coordinates."""
    top_via = tp.HEIGHT - 2.10
    half = 0.10
    return [
        (slot(6) - half, 0.73, slot(6) + half, top_via),
        (slot(8) - half, 0.73, slot(8) + half, top_via),
    ]


def build():
    return assemble(NAME, WIDTH, bottom_half(), top_half(), crossings())
