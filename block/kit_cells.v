// -----------------------------------------------------------------------------
// kit_cells.v  ocring cells of the RTL on the kit's cells
// -----------------------------------------------------------------------------
module ocring_buf_1 (input A, output X);
  sg13g2_buf_1 cell (.A(A), .X(X));
endmodule
