// aster_latch_ref_1: transparent-high D latch, functional model
// Q follows D while GATE is high and holds while GATE is low.
// The specify block comes with the Liberty view.
`timescale 1ns/10ps
`celldefine
module aster_latch_ref_1 (D, GATE, Q);
  input D;
  input GATE;
  output Q;
  reg state;

  always @(D or GATE)
    if (GATE)
      state <= D;

  assign Q = state;
endmodule
`endcelldefine
