// -----------------------------------------------------------------------------
// ocring_nand2_1.v  functional model of the two-input NAND
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_nand2_1 (A, B, Y);
  input  A;
  input  B;
  output Y;

  assign Y = ~(A & B);
endmodule

`endcelldefine
