// -----------------------------------------------------------------------------
// ocring_demo.v  hit register of the demonstration block
// -----------------------------------------------------------------------------
module ocring_demo (
  input  wire       CLK,
  input  wire       RESET_B,
  input  wire       HIT,
  input  wire       LIVE,
  output wire [7:0] HITS_B,
  output wire [1:0] ID
);

  reg  [7:0] shift;
  reg  [7:0] held;
  wire [3:0] phase;
  wire       phase_in;
  wire       clock_falling;
  wire       read_buffered;

  // shift register
  always @(posedge CLK)
    shift <= {shift[6:0], HIT};

  // Readout sequencer: a 4-bit Johnson counter that steps through eight
  // states. Its last bit opens the holding bank for four cycles in eight. The
  // counter steps on the falling edge of CLK, so that the bank closes half a
  // cycle away from the shift. The cells are instantiated so that the
  // constraints can name the counter.
  ocring_inv_4  clock_invert   (.A(CLK), .Y(clock_falling));
  ocring_inv_1  phase_feedback (.A(phase[3]), .Y(phase_in));
  ocring_dfrq_1 phase0 (.CLK(clock_falling), .D(phase_in), .RESET_B(RESET_B), .Q(phase[0]));
  ocring_dfrq_1 phase1 (.CLK(clock_falling), .D(phase[0]), .RESET_B(RESET_B), .Q(phase[1]));
  ocring_dfrq_1 phase2 (.CLK(clock_falling), .D(phase[1]), .RESET_B(RESET_B), .Q(phase[2]));
  ocring_dfrq_1 phase3 (.CLK(clock_falling), .D(phase[2]), .RESET_B(RESET_B), .Q(phase[3]));

  // the bank enable fans out to all eight latches
  ocring_buf_1 read_buffer (.A(phase[3]), .X(read_buffered));

  // holding bank, transparent while the counter's last bit is high
  always @*
    if (read_buffered)
      held = shift;

  // Readout select: LIVE puts the shift register itself on HITS_B in place
  // of the held bank, and every output reads 1 (no hit) while RESET_B is
  // asserted.
  genvar index;
  generate
    for (index = 0; index < 8; index = index + 1) begin : readout
      wire shown;
      ocring_mux2_1  select (.A0(held[index]), .A1(shift[index]), .S(LIVE), .X(shown));
      ocring_nand2_1 drive  (.A(shown), .B(RESET_B), .Y(HITS_B[index]));
    end
  endgenerate

  // block identity, from the tie cells
  assign ID = 2'b10;

endmodule
