// -----------------------------------------------------------------------------
// trial_dfrq.v  functional model of the flip-flop with reset
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module trial_dfrq (CLK, D, RESET_B, Q);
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
