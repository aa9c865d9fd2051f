// -----------------------------------------------------------------------------
// ocring_inv_4.v  functional model of the inverter, drive 4
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_inv_4 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;
endmodule

`endcelldefine
