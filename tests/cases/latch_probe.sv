`timescale 1ps/1fs

module latch_probe;
  import model_parameters::*;

  localparam int POINTS = 20;

  real block_start = 0.0;
  real latch_input [0:POINTS-1];
  real block_high = 0.0;
  real block_low = 0.0;
  logic block_ready = 0;
  logic latch_out;
  int kick_bits = 4;
  int quiet_bits = 120;
  real quiet_mv = -1.0;
  real level;
  int rises = 0;
  int falls = 0;
  real last_fall = -1.0;

  pulse_rx #(.POINTS(POINTS)) latch (.block_start, .latch_input, .block_high, .block_low, .block_ready,
                                     .offset_unit(15'h00ff), .offset_lsb(3'd0), .offset_v(0.0), .noise_v(0.0),
                                     .seed(1), .start_given(1'b1), .start_state(1'b0), .latch_out);

  always @(latch_out) begin
    if (latch_out === 1'b1) rises++;
    if (latch_out === 1'b0 && $realtime > 0) begin
      falls++;
      last_fall = $realtime;
    end
  end

  // one bit of a constant input
  task automatic drive(real value);
    block_start = $realtime;
    for (int m = 0; m < POINTS; m++) latch_input[m] = value;
    block_high = value;
    block_low = value;
    block_ready = !block_ready;
    #500;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "latch_probe needs +params=FILE");
    void'($value$plusargs("quiet_bits=%d", quiet_bits));
    void'($value$plusargs("quiet_mv=%f", quiet_mv));
    load(path);
    #1;
    level = (scalar("latch_up_v") + scalar("latch_down_v")) / 2.0 + quiet_mv * 1.0e-3;
    repeat (kick_bits) drive(scalar("latch_up_v") + 0.1);
    repeat (quiet_bits) drive(level);
    $display("rises = %0d", rises);
    $display("falls = %0d", falls);
    $display("last_fall_ps = %.1f", last_fall);
    $finish;
  end
endmodule
