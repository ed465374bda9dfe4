`timescale 1ps/1fs

module div4 (
  input  logic       clock,
  input  logic       sync,
  input  logic [1:0] load_state,
  input  logic [1:0] start_state,
  output logic [1:0] state
);
  import model_parameters::*;

  localparam real CLOCK_TO_Q = 150.0;

  logic [1:0] copy;

  initial begin
    wait (loaded);
    state = start_state;
    copy = start_state;
  end

  // the copy latch is transparent while clock is high, so it holds what it saw at the falling edge
  always @(negedge clock) copy = load_state;

  // johnson count: q0 takes not q1, q1 takes q0
  always @(posedge clock) begin
    assert ($realtime < 20000.0 || !$isunknown(sync)) else $error("div_sync is unknown at %t", $realtime);
    if (sync === 1'b1) state <= #(CLOCK_TO_Q) {copy[0], ~copy[1]};
    else state <= #(CLOCK_TO_Q) {state[0], ~state[1]};
  end

endmodule
