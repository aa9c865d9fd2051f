// -----------------------------------------------------------------------------
// ocring_demo.v  hit register of the demonstration block
// -----------------------------------------------------------------------------
module ocring_demo (
  input  wire       CLK,
  input  wire       HIT,
  input  wire       READ,
  output wire [7:0] HITS_B,
  output wire [1:0] ID
);

  reg  [7:0] shift;
  reg  [7:0] held;
  wire       read_buffered;

  // shift register
  always @(posedge CLK)
    shift <= {shift[6:0], HIT};

  // READ fans out to the whole bank, and synthesis keeps no buffer of its own
  ocring_buf_1 read_buffer (.A(READ), .X(read_buffered));

  // holding bank, transparent while READ is high
  always @*
    if (read_buffered)
      held = shift;

  assign HITS_B = ~held;

  // block identity, from the tie cells
  assign ID = 2'b10;

endmodule
