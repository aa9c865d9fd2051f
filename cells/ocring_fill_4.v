// -----------------------------------------------------------------------------
// ocring_fill_4.v  fill cell, no logic
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_fill_4 ();
endmodule

`endcelldefine
