`timescale 1ps/1fs

module deser4 (
  input  logic       clock,
  input  logic       data,
  input  logic [1:0] state,
  output logic [3:0] word
);
  localparam real CLOCK_TO_Q = 150.0;

  // shift[0] is the newest bit
  logic [3:0] shift;

  initial begin
    shift = 4'b0000;
    word = 4'b0000;
  end

  // word bit 0 is the earliest; the load edge is the one that leaves state 00
  always @(posedge clock) begin
    if (state == 2'b00) word <= #(CLOCK_TO_Q) {shift[0], shift[1], shift[2], shift[3]};
    shift <= #(CLOCK_TO_Q) {shift[2:0], data};
  end

endmodule
