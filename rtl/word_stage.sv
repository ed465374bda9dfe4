module word_stage (
  input  logic        clk250,
  input  logic        reset_n,
  input  logic [3:0]  even,
  input  logic [3:0]  odd,
  output logic        clk125,
  output logic [15:0] data,
  output logic        word_strobe,
  output logic        latch
);

  logic [3:0] even_captured;
  logic [3:0] odd_captured;
  logic [7:0] half;
  logic [7:0] first_half;

  // the deserialisers change their words on the rising edge of clk250
  always_ff @(negedge clk250 or negedge reset_n) begin : capture
    if (!reset_n) begin
      even_captured <= '0;
      odd_captured  <= '0;
    end else begin
      even_captured <= even;
      odd_captured  <= odd;
    end
  end

  for (genvar i = 0; i < 4; i++) begin : interleave
    assign half[2*i]     = even_captured[i];
    assign half[2*i + 1] = odd_captured[i];
  end

  // A word changes on the clk250 edge on which clk125 falls, so that a register on the rising edge of clk125
  // takes it half a clk125 period after it changed and half a period before it changes again.
  always_ff @(posedge clk250 or negedge reset_n) begin : assemble
    if (!reset_n) begin
      clk125      <= 1'b0;
      data        <= '0;
      word_strobe <= 1'b0;
    end else begin
      clk125      <= !clk125;
      word_strobe <= clk125;
      if (clk125)
        data <= {half, first_half};
    end
  end

  // the first half only ever reaches the word with the half after it
  always_ff @(posedge clk250) begin : halves
    latch <= even_captured[0];
    if (!clk125)
      first_half <= half;
  end

endmodule
