// -----------------------------------------------------------------------------
// ocring_dfq_1.v  functional model of the D flip-flop
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_dfq_1 (CLK, D, Q);
  input      CLK;
  input      D;
  output reg Q;

  always @(posedge CLK)
    Q <= D;
endmodule

`endcelldefine
