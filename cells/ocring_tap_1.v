// -----------------------------------------------------------------------------
// ocring_tap_1.v  tap cell, no logic
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine

module ocring_tap_1 ();
endmodule

`endcelldefine
