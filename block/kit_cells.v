// -----------------------------------------------------------------------------
// kit_cells.v  ocring cells of the RTL on the kit's cells
// -----------------------------------------------------------------------------
module ocring_buf_1 (input A, output X);
  sg13g2_buf_1 cell (.A(A), .X(X));
endmodule

module ocring_inv_1 (input A, output Y);
  sg13g2_inv_1 cell (.A(A), .Y(Y));
endmodule

module ocring_inv_4 (input A, output Y);
  sg13g2_inv_4 cell (.A(A), .Y(Y));
endmodule

module ocring_nand2_1 (input A, input B, output Y);
  sg13g2_nand2_1 cell (.A(A), .B(B), .Y(Y));
endmodule

module ocring_mux2_1 (input A0, input A1, input S, output X);
  sg13g2_mux2_1 cell (.A0(A0), .A1(A1), .S(S), .X(X));
endmodule

module ocring_dfrq_1 (input CLK, input D, input RESET_B, output Q);
  sg13g2_dfrbp_1 cell (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N());
endmodule
