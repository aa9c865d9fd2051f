// -----------------------------------------------------------------------------
// ocring_dfrq_1.v  functional model of the D flip-flop with reset
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_dfrq_1 (CLK, D, RESET_B, Q);
  input      CLK;
  input      D;
  input      RESET_B;
  output reg Q;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;
endmodule

`endcelldefine
