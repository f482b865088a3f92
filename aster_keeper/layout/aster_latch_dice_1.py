"""Layout of aster_latch_dice_1, the DICE latch.

Bottom half: the buffer inverter (d_inverted -> d_buffered) and the clk
inverter (clkb -> clk) on one chain, the four write gates (d_buffered to
x1 and x3, db to x2 and x4), and the input inverters (D -> db, D ->
d_inverted), whose chain shares its db drain with the fourth write
gate. Top half: the GATE inverter (GATE -> clkb), the interlocked ring
of x1 to x4 and the output inverter (x4 -> Q). x1, x2, x3 and x4 each
cross the middle rail in one straight Metal2 line, and clkb at x =
0.795. The lines of x1, x2 and x3 run over their node columns; x4's runs
at x = 4.825, 0.05 left of its node column's Via1, so that a Via1 on the
Q pin at x = 5.28 keeps the Metal2 spacing from it.

Bottom half columns (x in um):

  =====  ===========================  ===========================
  x      NMOS row                     PMOS row
  =====  ===========================  ===========================
  0.285  d_buffered, Via1 above       d_buffered
  0.54   gate d_inverted              gate d_inverted
  0.795  VSS                          VDD
  1.05   gate clkb                    gate clkb
  1.305  clk                          clk
  1.815  d_buffered                   d_buffered, Via1 below
  2.07   gate clk (w1)                gate clkb (w1)
  2.325  x1, Via1                     x1, Via1
  2.835  db                           db
  3.09   gate clk (w2)                gate clkb (w2)
  3.345  x2, Via1                     x2, Via1
  3.855  x3, Via1                     x3, Via1
  4.11   gate clk (w3)                gate clkb (w3)
  4.365  d_buffered                   d_buffered
  4.875  x4, Via1                     x4, Via1
  5.13   gate clk (w4)                gate clkb (w4)
  5.385  db                           db
  5.64   gate D                       gate D
  5.895  VSS                          VDD
  6.15   gate D                       gate D
  6.405  d_inverted, Via1             d_inverted
  =====  ===========================  ===========================

Top half columns:

  =====  ===========================  ===========================
  x      NMOS row                     PMOS row
  =====  ===========================  ===========================
  0.795  clkb, Via1                   clkb, Via1
  1.05   gate GATE                    gate GATE
  1.305  VSS                          VDD
  2.325  x1, Via1                     x1, Via1
  2.58   gate x2 (x1 pull-down)       gate x4 (x1 pull-up)
  2.835  VSS                          VDD
  3.09   gate x3 (x2 pull-down)       gate x1 (x2 pull-up)
  3.345  x2, Via1                     x2, Via1
  3.855  x3, Via1                     x3, Via1
  4.11   gate x4 (x3 pull-down)       gate x2 (x3 pull-up)
  4.365  VSS                          VDD
  4.62   gate x1 (x4 pull-down)       gate x3 (x4 pull-up)
  4.875  x4, Via1                     x4, Via1
  5.385  Q (pin)                      Q
  5.64   gate x4 (output)             gate x4 (output)
  5.895  VSS                          VDD
  =====  ===========================  ===========================

Terminals stand 0.255 um from their gates, the least that the contact
to gate space allows, and 0.51 um apart across a diffusion break; that
fits the cell in 14 sites, with 0.285 um from the left side to the
first terminal.

In the bottom half four GatPoly lines cross the gap between the write
gates: clk (y = 1.115) to the write gates' NMOS gates, d_buffered (y =
1.51, 1.68 at its left end) between its two write-gate columns, db (y =
1.905), and clkb (y = 2.30) from the clk inverter's gate to the write
gates' PMOS gates. The buffer inverter's d_buffered reaches the first
write gate's column in Metal2 at y = 1.71. d_inverted runs in Metal2
from its column at the right, along y = 0.25 under the NMOS row's Via1s,
and up to a contact on the buffer inverter's gate. The D pin holds the
contact that joins the two input gates over their shared supply column.

In the top half each ring gate column is cut between its NMOS and PMOS
gates. The node columns carry no Metal1 strap across the gap: each
node's two drains are joined by its Metal2, so Metal1 tracks can pass
over them. x4 runs in GatPoly at y = 1.72 from x1's pull-up gate to
the output gate, contacted over its node column; x1 runs on a Metal1
track at y = 1.59 from its node column to x4's pull-down gate; x2 and
x3 each reach one gate in Metal1 and the other in GatPoly. The ring's
gate contacts sit at y = 1.20 above the NMOS row and y = 2.22 below
the PMOS row; where a contact would crowd a node's Metal1 or the next
gate, it moves along its GatPoly, off the gate column.
"""

from aster_keeper.layout.columns import NMOS_VIA_Y, HalfRow, assemble, cell_y, nmos_top, pmos_bottom
from aster_keeper.layout import template as tp

NAME = "aster_latch_dice_1"
WIDTH = 6.72
DIRECTIONS = {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT"}

# sizes (um), as in doc/sizing.rst
SIZES = {
    "clock_n": 0.50, "clock_p": 0.74,
    "input_n": 0.50, "input_p": 0.74,
    "buffer_n": 0.50, "buffer_p": 0.74,
    "write_n": 0.50, "write_p": 0.74,
    "ring_n": 0.50, "ring_p": 0.74,
    "output_n": 0.74, "output_p": 1.12,
}

# node columns of x1, x2, x3, x4, the same in both halves
NODE_X = (2.325, 3.345, 3.855, 4.875)
# Metal2 lines of the nodes; x4's stands left of the Q pin's Via1 track
CROSSING_X = (2.325, 3.345, 3.855, 4.825)

# bottom columns
BUFFERED_X, BUFFER_GATE_X = 0.285, 0.54
BUFFER_RAIL_X, CLK_GATE_X, CLK_X = 0.795, 1.05, 1.305
BUFFERED_LEFT_X, DB_LEFT_X, BUFFERED_RIGHT_X, DB_RIGHT_X = 1.815, 2.835, 4.365, 5.385
WRITE_X = (2.07, 3.09, 4.11, 5.13)          # write gates of x1, x2, x3, x4
INPUT_GATE_X = (5.64, 6.15)                 # gates of the db and d_inverted inverters
INPUT_RAIL_X, INVERTED_X = 5.895, 6.405

# top columns
CLKB_X, GATE_X, GATE_RAIL_X = 0.795, 1.05, 1.305
RING_GATE_X = (2.58, 3.09, 4.11, 4.62)      # gates of the devices of x1, x2, x3, x4
RING_RAIL_X = (2.835, 4.365)
Q_X, OUTPUT_GATE_X, OUTPUT_RAIL_X = 5.385, 5.64, 5.895

# bottom heights (half-row coordinates)
CLK_LINE_Y = 1.115      # clk GatPoly, 0.07 above the NMOS rows
CLK_CONTACT = (1.465, 1.20)  # its Metal1 pad meets the clk strap
BUFFERED_LINE_Y = 1.51
BUFFERED_LEFT_Y = 1.68  # d_buffered contact on the left column, clear of the clk contact
DB_LINE_Y = 1.905
DB_CONTACT_X = 5.165    # db contact beside its column, clear of the input gate
CLKB_LINE_Y = 2.30
CLKB_CONTACT = (0.935, 2.18)  # on the clk inverter's gate, clear of the buffer gate and the supply pad
INVERTED_CONTACT = (0.655, 1.20)  # on the buffer inverter's gate, towards its supply column
INVERTED_TRACK_Y = 0.25  # Metal2 under the NMOS row's Via1s
BUFFERED_TRACK_Y = 1.71  # Metal2 between the d_inverted and clkb Via1s
BUFFERED_VIA_Y = 2.00   # Via1 on the first write gate's d_buffered strap, above its contact
INPUT_Y = 1.68          # GatPoly and contact joining the two input gates

# top heights (half-row coordinates)
LOW_Y = 1.20            # NMOS gate contacts
X1_TRACK_Y = 1.59
X4_LINE_Y = 1.72
HIGH_Y = 2.22           # PMOS gate contacts
GATE_Y = 1.68

# gate contacts moved off their gate columns
X1_PULLUP_CONTACT_X = RING_GATE_X[1] - 0.105    # x1 on x2's pull-up gate
X1_PULLDOWN_CONTACT_X = RING_GATE_X[3] - 0.105  # x1 on x4's pull-down gate
X2_PULLUP_CONTACT_X = NODE_X[1] + 0.16          # x2 on x3's pull-up gate, over GatPoly
X3_PULLDOWN_CONTACT_X = NODE_X[2] - 0.15        # x3 on x2's pull-down gate, clear of x3's pull-down gate

# pins: Via1 tracks that the pin bars cover
D_PIN_X = 5.76
GATE_PIN_X = 1.44
Q_PIN_X = 5.28


def chain_sizes(*groups):
    """NMOS and PMOS widths of a chain that holds devices of these size groups, which must agree."""
    widths = {(SIZES[f"{group}_n"], SIZES[f"{group}_p"]) for group in groups}
    if len(widths) != 1:
        raise tp.TemplateError(f"one diffusion chain holds {', '.join(groups)}, whose sizes differ")
    return widths.pop()


def extend_up(half, pad, y):
    """Metal1 from an NMOS terminal pad up to y."""
    half.metal1(pad[0], pad[3], pad[2], y)


def extend_down(half, pad, y):
    """Metal1 from a PMOS terminal pad down to y."""
    half.metal1(pad[0], y, pad[2], pad[1])


def bottom_half():
    half = HalfRow()
    n_width, p_width = chain_sizes("write")
    # buffer and clk inverters: d_buffered | d_inverted | supply | clkb | clk
    buffer_n, buffer_p = half.chain_pair([BUFFERED_X, BUFFER_RAIL_X, CLK_X], [BUFFER_GATE_X, CLK_GATE_X],
                                         *chain_sizes("buffer", "clock"))
    # write gates: d_buffered | w1 | x1, db | w2 | x2, x3 | w3 | d_buffered
    write1_n, write1_p = half.chain_pair([BUFFERED_LEFT_X, NODE_X[0]], [WRITE_X[0]], n_width, p_width)
    write2_n, write2_p = half.chain_pair([DB_LEFT_X, NODE_X[1]], [WRITE_X[1]], n_width, p_width)
    write3_n, write3_p = half.chain_pair([NODE_X[2], BUFFERED_RIGHT_X], [WRITE_X[2]], n_width, p_width)
    # w4 and the input inverters: x4 | w4 | db | D | supply | D | d_inverted
    last_n, last_p = half.chain_pair([NODE_X[3], DB_RIGHT_X, INPUT_RAIL_X, INVERTED_X],
                                     [WRITE_X[3], *INPUT_GATE_X], *chain_sizes("write", "input"))
    top, bottom = nmos_top(n_width), pmos_bottom(p_width)
    track = half.rules.metal1_width / 2

    # supplies
    for pad in (buffer_n[1], buffer_p[1], last_n[2], last_p[2]):
        half.rail_strap(pad)

    # drain straps: d_buffered, clk, d_buffered, db, x3's d_buffered, db, d_inverted
    for pads_n, pads_p, index in ((buffer_n, buffer_p, 0), (buffer_n, buffer_p, 2),
                                  (write1_n, write1_p, 0), (write2_n, write2_p, 0),
                                  (write3_n, write3_p, 1), (last_n, last_p, 1), (last_n, last_p, 3)):
        half.drain_strap(pads_n[index], pads_p[index])

    # nodes: both pads to Metal2
    for x in NODE_X:
        half.pads_to_metal2(x)

    # clkb: clk inverter gate, contact and Via1 on it, GatPoly on to the write gates' PMOS gates
    half.poly_vertical(CLK_GATE_X, top, bottom)
    x, y = CLKB_CONTACT
    half.poly_contact(x, y)
    half.via1(x, y)
    half.metal1(x - 0.105, 1.86, x + 0.105, y)  # least Metal1 area
    half.metal2(CLKB_X - 0.10, y - 0.145, x + 0.10, y + 0.145)  # Via1 to the crossing line
    half.poly_horizontal(CLKB_LINE_Y, CLK_GATE_X, WRITE_X[3])
    for gate in WRITE_X:
        half.poly_vertical(gate, CLKB_LINE_Y, bottom)

    # clk: contact beside the drain strap, GatPoly to the write gates' NMOS gates
    x, y = CLK_CONTACT
    half.poly_contact(x, y)
    half.poly_horizontal(CLK_LINE_Y, x, WRITE_X[3])
    for gate in WRITE_X:
        half.poly_vertical(gate, top, CLK_LINE_Y)

    # d_buffered: GatPoly between its write-gate columns
    half.poly_contact(BUFFERED_LEFT_X, BUFFERED_LEFT_Y)
    half.poly_horizontal(BUFFERED_LEFT_Y, BUFFERED_LEFT_X, NODE_X[0])
    half.poly_vertical(NODE_X[0], BUFFERED_LINE_Y, BUFFERED_LEFT_Y)
    half.poly_horizontal(BUFFERED_LINE_Y, NODE_X[0], BUFFERED_RIGHT_X)
    half.poly_contact(BUFFERED_RIGHT_X, BUFFERED_LINE_Y)

    # d_buffered: Metal2 from the buffer inverter to the first write gate's column
    half.via1(BUFFERED_X, BUFFERED_TRACK_Y, pad="h")
    half.via1(BUFFERED_LEFT_X, BUFFERED_VIA_Y)
    line = half.rules.metal2_width / 2
    half.metal2(BUFFERED_X, BUFFERED_TRACK_Y - line, BUFFERED_LEFT_X + line, BUFFERED_TRACK_Y + line)
    half.metal2_vertical(BUFFERED_LEFT_X, BUFFERED_TRACK_Y - line, BUFFERED_VIA_Y)

    # db: both db columns
    half.poly_horizontal(DB_LINE_Y, DB_LEFT_X, DB_CONTACT_X)
    half.poly_contact(DB_LEFT_X, DB_LINE_Y)
    half.poly_contact(DB_CONTACT_X, DB_LINE_Y, pad="h")
    half.metal1_horizontal(DB_LINE_Y, DB_CONTACT_X, DB_RIGHT_X)

    # d_inverted: buffer inverter gate and contact, Metal2 track from the right column
    half.poly_vertical(BUFFER_GATE_X, top, bottom)
    x, y = INVERTED_CONTACT
    half.poly_horizontal(y, BUFFER_GATE_X, x, width=0.30)
    half.poly_contact(x, y)
    half.via1(x, y)
    half.metal1(x - 0.105, y - 0.145, x + 0.245, y + 0.145)  # least Metal1 area
    half.nmos_pad_via(INVERTED_X)
    half.metal2(x - line, INVERTED_TRACK_Y - line, INVERTED_X + line, INVERTED_TRACK_Y + line)
    half.metal2_vertical(x, INVERTED_TRACK_Y - line, y)
    half.metal2_vertical(INVERTED_X, INVERTED_TRACK_Y - line, NMOS_VIA_Y)

    # D: both input gates, joined over their supply column, where the pin takes the contact
    for gate in INPUT_GATE_X:
        half.poly_vertical(gate, top, bottom)
    half.poly_horizontal(INPUT_Y, INPUT_GATE_X[0], INPUT_GATE_X[1], width=0.30)
    half.poly_contact(INPUT_RAIL_X, INPUT_Y)
    # a pin bar under 1 um long keeps the plain Metal1 space from the db strap
    half.pin("D", D_PIN_X - 0.105, 1.39, INPUT_RAIL_X + track, 2.25)
    return half


def top_half():
    half = HalfRow()
    n_width, p_width = SIZES["ring_n"], SIZES["ring_p"]
    gates = RING_GATE_X
    # GATE inverter: clkb | GATE | supply
    gate_n, gate_p = half.chain_pair([CLKB_X, GATE_RAIL_X], [GATE_X], SIZES["clock_n"], SIZES["clock_p"])
    # ring: x1 | supply | x2, x3 | supply | x4
    left_n, left_p = half.chain_pair([NODE_X[0], RING_RAIL_X[0], NODE_X[1]], [gates[0], gates[1]], n_width, p_width)
    right_n, right_p = half.chain_pair([NODE_X[2], RING_RAIL_X[1], NODE_X[3]], [gates[2], gates[3]], n_width, p_width)
    # output inverter: Q | x4 | supply
    output_n, output_p = half.chain_pair([Q_X, OUTPUT_RAIL_X], [OUTPUT_GATE_X], SIZES["output_n"], SIZES["output_p"])
    top, bottom = nmos_top(n_width), pmos_bottom(p_width)
    track = half.rules.metal1_width / 2

    # supplies
    for pad in (gate_n[1], gate_p[1], left_n[1], left_p[1], right_n[1], right_p[1], output_n[1], output_p[1]):
        half.rail_strap(pad)

    # clkb and the nodes: both pads to Metal2
    half.pads_to_metal2(CLKB_X)
    for x in NODE_X:
        half.pads_to_metal2(x)

    # GATE: continuous gate, pin bar over the Via1 track beside it
    half.poly_vertical(GATE_X, nmos_top(SIZES["clock_n"]), pmos_bottom(SIZES["clock_p"]))
    half.poly_contact(GATE_X, GATE_Y, pad="h")
    half.metal1_horizontal(GATE_Y, GATE_X, GATE_PIN_X)
    half.pin("GATE", GATE_PIN_X - 0.105, 1.10, GATE_PIN_X + 0.105, 2.26)

    # x4: GatPoly from x1's pull-up gate to x3's pull-down gate and the output gate
    half.poly_vertical(gates[0], X4_LINE_Y, bottom)
    half.poly_vertical(gates[2], top, X4_LINE_Y)
    half.poly_vertical(OUTPUT_GATE_X, nmos_top(SIZES["output_n"]), pmos_bottom(SIZES["output_p"]))
    half.poly_horizontal(X4_LINE_Y, gates[0], OUTPUT_GATE_X)
    half.poly_contact(NODE_X[3], X4_LINE_Y)
    extend_up(half, right_n[2], X4_LINE_Y + 0.13)

    # x1: x2's pull-up gate, track to x4's pull-down gate
    half.poly_vertical(gates[1], HIGH_Y, bottom)
    half.poly_contact(X1_PULLUP_CONTACT_X, HIGH_Y)
    half.metal1_horizontal(HIGH_Y, NODE_X[0] - track, X1_PULLUP_CONTACT_X + track)
    half.metal1_vertical(NODE_X[0], X1_TRACK_Y - track, left_p[0][1])
    half.metal1_horizontal(X1_TRACK_Y, NODE_X[0] - track, X1_PULLDOWN_CONTACT_X + track)
    half.poly_vertical(gates[3], top, LOW_Y)
    half.poly_contact(X1_PULLDOWN_CONTACT_X, LOW_Y)
    half.metal1_vertical(X1_PULLDOWN_CONTACT_X, LOW_Y, X1_TRACK_Y + track)

    # x2: x1's pull-down gate on the low track; x3's pull-up gate in GatPoly
    half.poly_vertical(gates[0], top, LOW_Y)
    half.poly_contact(gates[0], LOW_Y, pad="h")
    half.metal1_horizontal(LOW_Y, gates[0], NODE_X[1] + track)
    extend_up(half, left_n[2], LOW_Y + track)
    half.poly_vertical(gates[2], HIGH_Y, bottom)
    half.poly_horizontal(HIGH_Y, X2_PULLUP_CONTACT_X, gates[2])
    half.poly_contact(X2_PULLUP_CONTACT_X, HIGH_Y)
    half.metal1(left_p[2][0], HIGH_Y - track, X2_PULLUP_CONTACT_X + track, HIGH_Y + track)
    extend_down(half, left_p[2], HIGH_Y)

    # x3: x2's pull-down gate in GatPoly; x4's pull-up gate on the high track
    half.poly_vertical(gates[1], top, LOW_Y)
    half.poly_horizontal(LOW_Y, gates[1], X3_PULLDOWN_CONTACT_X)
    half.poly_contact(X3_PULLDOWN_CONTACT_X, LOW_Y)
    half.metal1(X3_PULLDOWN_CONTACT_X - track, LOW_Y - track, right_n[0][2], LOW_Y + track)
    extend_up(half, right_n[0], LOW_Y)
    half.poly_vertical(gates[3], HIGH_Y, bottom)
    half.poly_contact(gates[3], HIGH_Y, pad="h")
    half.metal1_horizontal(HIGH_Y, NODE_X[2] - track, gates[3])
    extend_down(half, right_p[0], HIGH_Y)

    # Q: drain strap, pin widened over the Via1 track beside it
    half.drain_strap(output_n[0], output_p[0])
    half.pin("Q", Q_PIN_X - 0.105, output_n[0][1], output_n[0][2], output_p[0][3])
    return half


def crossings():
    """Metal2 of the nets that cross the middle rail, in cell coordinates."""
    half = 0.10
    top_via = cell_y(NMOS_VIA_Y)
    return [
        # x1 to x4: bottom NMOS pads to top NMOS pads
        *[(x - half, NMOS_VIA_Y, x + half, top_via) for x in CROSSING_X],
        # clkb: bottom gate contact to the top drains
        (CLKB_X - half, CLKB_CONTACT[1], CLKB_X + half, top_via),
    ]


def build():
    return assemble(NAME, WIDTH, bottom_half(), top_half(), crossings())
