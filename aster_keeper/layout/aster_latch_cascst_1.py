"""Layout of aster_latch_cascst_1, the cascode Schmitt trigger latch.

Bottom half: the GATE buffer (GATE -> clkb -> clk), the clocked feedback
inverter (nq -> in1, on while clk is low) and T1 (D to in1). Top half:
the trigger's feedback pair, the trigger stacks (in1 -> nq) and the
output inverter I3 (nq -> Q). in1 crosses the middle rail in Metal2 at
x = 3.38 and nq at x = 2.35.

Bottom half columns (x in um):

  =====  ===========================  ===========================
  x      NMOS row                     PMOS row
  =====  ===========================  ===========================
  0.48   clk                          clk
  0.83   gate clkb                    gate clkb
  1.09   VSS                          VDD
  1.35   gate GATE (pin bar)          gate GATE
  1.83   clkb                         clkb
  2.35   VSS, nq Via1 above           VDD, nq Via1 below
  2.61   gate nq                      gate nq
  2.81   fb2, bare                    fb1, bare
  3.01   gate clkb                    gate clk
  3.38   in1, Via1                    in1, Via1
  3.64   gate clk (T1)                gate clkb (T1)
  3.98   D                            D (pin)
  =====  ===========================  ===========================

Top half columns:

  =====  ===========================  ===========================
  x      NMOS row                     PMOS row
  =====  ===========================  ===========================
  0.70   (VSS strap passes)           VSS
  1.10   VDD, strap up over the gate  gate nq
  1.50   gate nq                      st1
  1.84   st2                          .
  2.35   nq, Via1                     nq, Via1
  2.61   gate in1                     gate in1
  2.87   st2                          st1
  3.13   gate in1                     gate in1
  3.38   (in1 Via1 above the row)     .
  3.42   VSS                          VDD
  3.68   gate nq (I3)                 gate nq (I3)
  4.02   Q                            Q (pin)
  =====  ===========================  ===========================

In the bottom half clkb runs in GatPoly at y = 1.845 from the clkb
drains to both clocked gates, and clk in Metal1 at y = 1.67 above it.
T1's wider rows leave 0.86 um between them, so the gate contacts on
either side of that GatPoly sit at y = 1.45 and 2.24, and the nq gate
is cut there and contacted on both sides. The trigger's nq drains are
joined only through the nq Metal2, so the st2 and st1 links pass under
it in Metal1. The feedback pair is offset by one column between the
rows: the VDD strap of its NMOS runs up over its PMOS gate, and the VSS
strap of its PMOS runs down past the end of the NMOS row.
"""

from aster_keeper.layout.columns import HalfRow, assemble, nmos_top, pmos_bottom
from aster_keeper.layout import template as tp

NAME = "aster_latch_cascst_1"
WIDTH = 4.32
DIRECTIONS = {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT"}

# sizes (um), as in doc/sizing.rst
SIZES = {
    "clock_n": 0.50, "clock_p": 0.74,
    "input_n": 0.75, "input_p": 1.11,
    "feedback_n": 0.50, "feedback_p": 0.74,
    "trigger_n": 0.50, "trigger_p": 0.74,
    "output_n": 0.74, "output_p": 1.12,
}

# bottom columns
CLK_X, CLKB_GATE_X, BUFFER_RAIL_X, GATE_X, CLKB_X = 0.48, 0.83, 1.09, 1.35, 1.83
FEEDBACK_RAIL_X, FEEDBACK_GATE_X, FB_X, CLOCK_X, IN1_X, T1_X, D_X = 2.35, 2.61, 2.81, 3.01, 3.38, 3.64, 3.98

# top columns
PAIR_VSS_X, PAIR_VDD_X, PAIR_ST1_X, PAIR_ST2_X = 0.70, 1.10, 1.50, 1.84
NQ_X, UPPER_X, ST_X, LOWER_X, TRIGGER_RAIL_X, OUTPUT_X, Q_X = 2.35, 2.61, 2.87, 3.13, 3.42, 3.68, 4.02
IN1_STEP_X = 3.25       # in1 Metal1 from the contact down to its Via1

# Via1 track of the D and Q pins, which lie to the right of it
PIN_X = 3.84

# heights between the rows, half-row coordinates
LOW_Y = 1.20            # lowest gate contact above a 0.50 um NMOS row
HIGH_Y = 2.24           # highest gate contact below a 0.74 um PMOS row
GATE_Y = 1.26           # GATE pin track
CLK_Y = 1.67            # clk Metal1
CLKB_Y = 1.845          # clkb GatPoly
T1_CONTACT_Y = 1.45     # T1 clk contact, above T1's wider NMOS row
ST2_Y = 1.12            # st2 link
IN1_Y = 1.49            # in1 contact in the top half
NQ_Y = 1.86             # nq track in the top half
ST1_Y = 2.26            # st1 link


def bottom_half():
    half = HalfRow()
    # GATE buffer: clk | clkb | supply | GATE | clkb
    buffer_n, buffer_p = half.chain_pair([CLK_X, BUFFER_RAIL_X, CLKB_X], [CLKB_GATE_X, GATE_X], SIZES["clock_n"], SIZES["clock_p"])
    # clocked inverter: supply | nq | fb2, fb1 | clkb, clk | in1
    terminals, gates = [FEEDBACK_RAIL_X, FB_X, IN1_X], [FEEDBACK_GATE_X, CLOCK_X]
    feedback_n, feedback_p = half.chain_pair(terminals, gates, SIZES["feedback_n"], SIZES["feedback_p"], bare=(1,))
    # T1: in1 | clk, clkb | D, wider; in1 is contacted by the inverter's chain
    input_n, input_p = half.chain_pair([IN1_X, D_X], [T1_X], SIZES["input_n"], SIZES["input_p"], bare=(0,))
    clock_top, clock_bottom = nmos_top(SIZES["clock_n"]), pmos_bottom(SIZES["clock_p"])
    feedback_top, feedback_bottom = nmos_top(SIZES["feedback_n"]), pmos_bottom(SIZES["feedback_p"])

    # supplies
    for pad in (buffer_n[1], buffer_p[1], feedback_n[0], feedback_p[0]):
        half.rail_strap(pad)

    # GATE: continuous gate, pin bar over two Via1 positions
    half.poly_vertical(GATE_X, clock_top, clock_bottom)
    half.poly_contact(GATE_X, GATE_Y)
    half.pin("GATE", CLK_X + 0.26, GATE_Y - 0.145, CLKB_X - 0.26, GATE_Y + 0.145)

    # clk: drain strap and the track to the clocked gates
    half.drain_strap(buffer_n[0], buffer_p[0])
    half.metal1_horizontal(CLK_Y, CLK_X - 0.08, T1_X + 0.08)

    # clkb: gate of the clk inverter, wired from the drains below the PMOS row
    half.poly_vertical(CLKB_GATE_X, clock_top, clock_bottom)
    half.poly_contact(CLKB_GATE_X, HIGH_Y)
    half.metal1_horizontal(HIGH_Y, CLKB_GATE_X, CLKB_X)

    # clkb: GatPoly strap from drain to drain, then on under clk to both clocked gates
    half.poly_contact(CLKB_X, LOW_Y)
    half.poly_contact(CLKB_X, HIGH_Y)
    half.poly_vertical(CLKB_X, LOW_Y, HIGH_Y)
    half.metal1_vertical(CLKB_X, buffer_n[2][1], LOW_Y + 0.13)
    half.metal1_vertical(CLKB_X, HIGH_Y - 0.13, buffer_p[2][3])
    half.poly_horizontal(CLKB_Y, CLKB_X, T1_X)
    half.poly_vertical(CLOCK_X, feedback_top, CLKB_Y)
    half.poly_vertical(T1_X, CLKB_Y, pmos_bottom(SIZES["input_p"]))

    # clk: clocked inverter PMOS gate and T1 NMOS gate
    half.poly_vertical(CLOCK_X, HIGH_Y, feedback_bottom)
    half.poly_contact(CLOCK_X, HIGH_Y)
    half.metal1_vertical(CLOCK_X, CLK_Y - 0.08, HIGH_Y + 0.13)
    half.poly_vertical(T1_X, nmos_top(SIZES["input_n"]), T1_CONTACT_Y)
    half.poly_contact(T1_X, T1_CONTACT_Y)
    half.metal1_vertical(T1_X, T1_CONTACT_Y - 0.13, CLK_Y + 0.08)

    # nq: gate cut at the clkb wire, both parts to Metal2 over the supply column;
    # the upper pad grown to the least Metal1 area
    half.poly_vertical(FEEDBACK_GATE_X, feedback_top, LOW_Y)
    half.poly_contact(FEEDBACK_GATE_X, LOW_Y)
    half.via1(FEEDBACK_RAIL_X, LOW_Y, pad="h")
    half.metal1_horizontal(LOW_Y, FEEDBACK_RAIL_X, FEEDBACK_GATE_X, width=0.21)
    half.poly_vertical(FEEDBACK_GATE_X, HIGH_Y, feedback_bottom)
    half.poly_horizontal(HIGH_Y, FEEDBACK_RAIL_X, FEEDBACK_GATE_X, width=0.30)
    half.poly_contact(FEEDBACK_RAIL_X, HIGH_Y, pad="h")
    half.via1(FEEDBACK_RAIL_X, HIGH_Y, pad="h")
    half.metal1(FEEDBACK_RAIL_X - 0.145, CLK_Y + 0.27, FEEDBACK_RAIL_X + 0.145, HIGH_Y + 0.105)

    # in1: both pads to Metal2, the lower one grown to the least Metal1 area
    half.pads_to_metal2(IN1_X)

    # D: drain strap, pin from above the clk track to the top of its PMOS part
    half.drain_strap(input_n[1], input_p[1])
    half.pin("D", PIN_X - 0.105, CLK_Y + 0.27, input_p[1][2], input_p[1][3])
    return half


def top_half():
    half = HalfRow()
    # feedback pair, one column apart: VDD | nq | st2 and VSS | nq | st1
    pair_n = half.chain("n", [PAIR_VDD_X, PAIR_ST2_X], [PAIR_ST1_X], SIZES["trigger_n"])
    pair_p = half.chain("p", [PAIR_VSS_X, PAIR_ST1_X], [PAIR_VDD_X], SIZES["trigger_p"])
    # trigger stacks and I3: nq | in1 | st2, st1 | in1 | supply | nq | Q
    stack_n, stack_p = half.chain_pair([NQ_X, ST_X, TRIGGER_RAIL_X], [UPPER_X, LOWER_X], SIZES["trigger_n"], SIZES["trigger_p"])
    output_n, output_p = half.chain_pair([TRIGGER_RAIL_X, Q_X], [OUTPUT_X], SIZES["output_n"], SIZES["output_p"], bare=(0,))
    stack_top, stack_bottom = nmos_top(SIZES["trigger_n"]), pmos_bottom(SIZES["trigger_p"])

    # supplies
    half.rail_strap(stack_n[2])
    half.rail_strap(stack_p[2])

    # feedback supplies: VDD down to the NMOS row, VSS up to the PMOS row
    x0, y0, x1, _ = pair_n[0]
    half.metal1(x0, y0, x1, tp.ROW)
    x0, _, x1, y1 = pair_p[0]
    half.metal1(x0, 0.0, x1, y1)

    # Q: drain strap, pin on its PMOS part, clear of the I3 gate contact
    half.drain_strap(output_n[1], output_p[1])
    half.pin("Q", PIN_X - 0.105, NQ_Y + 0.34, output_p[1][2], output_p[1][3])

    # in1: both trigger gates, one GatPoly block with the contact over st
    for x in (UPPER_X, LOWER_X):
        half.poly_vertical(x, stack_top, stack_bottom)
    half.poly_horizontal(IN1_Y, UPPER_X, LOWER_X, width=0.30)
    half.poly_contact(ST_X, IN1_Y, pad="h")

    # in1: Metal1 round the st2 pad to Via1 beside the supply column
    half.metal1_horizontal(IN1_Y, ST_X, IN1_STEP_X + 0.08)
    half.metal1_vertical(IN1_STEP_X, LOW_Y - 0.105, IN1_Y + 0.08)
    half.via1(IN1_X, LOW_Y, pad="h")
    half.metal1_horizontal(LOW_Y, IN1_STEP_X - 0.08, IN1_X, width=0.21)

    # nq: both drains and the track to Metal2, the lower pad grown to the least Metal1 area
    half.via1(NQ_X, 0.73, pad="h")
    half.metal1(NQ_X - 0.145, 0.44, NQ_X + 0.145, 0.835)
    half.via1(NQ_X, NQ_Y, pad="h")
    half.via1(NQ_X, 2.83)
    half.metal1_horizontal(NQ_Y, PAIR_ST1_X, OUTPUT_X)

    # nq: I3 gate
    half.poly_vertical(OUTPUT_X, nmos_top(SIZES["output_n"]), pmos_bottom(SIZES["output_p"]))
    half.poly_contact(OUTPUT_X, NQ_Y)

    # nq: feedback gates, joined in GatPoly between the rows
    half.poly_vertical(PAIR_ST1_X, stack_top, NQ_Y)
    half.poly_horizontal(NQ_Y, PAIR_VDD_X, PAIR_ST1_X)
    half.poly_vertical(PAIR_VDD_X, NQ_Y, stack_bottom)
    half.poly_contact(PAIR_ST1_X, NQ_Y)

    # st2: stack to feedback NMOS, under the nq Metal2
    x0, y0, x1, _ = stack_n[1]
    half.metal1(x0, y0, x1, ST2_Y + 0.08)
    x0, y0, x1, _ = pair_n[1]
    half.metal1(x0, y0, x1, ST2_Y + 0.08)
    half.metal1_horizontal(ST2_Y, PAIR_ST2_X - 0.08, ST_X + 0.08)

    # st1: stack to feedback PMOS, under the nq Metal2
    x0, _, x1, y1 = stack_p[1]
    half.metal1(x0, ST1_Y - 0.08, x1, y1)
    x0, _, x1, y1 = pair_p[1]
    half.metal1(x0, ST1_Y - 0.08, x1, y1)
    half.metal1_horizontal(ST1_Y, PAIR_ST1_X - 0.08, ST_X + 0.08)
    return half


def crossings():
    """Metal2 of the nets that cross the middle rail, in cell coordinates."""
    half = 0.10
    return [
        # in1: bottom NMOS pad to the top Via1
        (IN1_X - half, 0.73, IN1_X + half, tp.HEIGHT - LOW_Y),
        # nq: bottom gate contacts to the top NMOS drain
        (NQ_X - half, LOW_Y, NQ_X + half, tp.HEIGHT - 0.73),
    ]


def build():
    return assemble(NAME, WIDTH, bottom_half(), top_half(), crossings())
