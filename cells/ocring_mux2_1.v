// -----------------------------------------------------------------------------
// ocring_mux2_1.v  functional model of the 2:1 multiplexer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_mux2_1 (A0, A1, S, X);
  input  A0;
  input  A1;
  input  S;
  output X;

  assign X = S ? A1 : A0;
endmodule

`endcelldefine
