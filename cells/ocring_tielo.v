// -----------------------------------------------------------------------------
// ocring_tielo.v  functional model of the tie-low cell
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_tielo (L_LO);
  output L_LO;

  assign L_LO = 1'b0;
endmodule

`endcelldefine
