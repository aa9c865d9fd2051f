// -----------------------------------------------------------------------------
// ocring_buf_1.v  functional model of the buffer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_buf_1 (A, X);
  input  A;
  output X;

  assign X = A;
endmodule

`endcelldefine
