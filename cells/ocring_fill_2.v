// -----------------------------------------------------------------------------
// ocring_fill_2.v  fill cell, no logic
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_fill_2 ();
endmodule

`endcelldefine
