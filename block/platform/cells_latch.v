// -----------------------------------------------------------------------------
// cells_latch.v  latch map of synthesis to the ocring cells
// -----------------------------------------------------------------------------
module $_DLATCH_P_ (input E, input D, output Q);
  ocring_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule
