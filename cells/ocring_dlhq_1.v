// -----------------------------------------------------------------------------
// ocring_dlhq_1.v  functional model of the D latch
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_dlhq_1 (D, GATE, Q);
  input      D;
  input      GATE;
  output reg Q;

  // transparent while GATE = 1
  always @(D or GATE)
    if (GATE) Q = D;
endmodule

`endcelldefine
