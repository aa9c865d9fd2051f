// -----------------------------------------------------------------------------
// ocring_inv_1.v  functional model of the inverter
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_inv_1 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;
endmodule

`endcelldefine
