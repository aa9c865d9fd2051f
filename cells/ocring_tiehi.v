// -----------------------------------------------------------------------------
// ocring_tiehi.v  functional model of the tie-high cell
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_tiehi (L_HI);
  output L_HI;

  assign L_HI = 1'b1;
endmodule

`endcelldefine
