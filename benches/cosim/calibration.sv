`timescale 1ps/1ps
module calibration (
  input  logic [1:0]  in,
  output logic [18:0] out
);
  logic clock, latch, reset_n, start, busy, done, reported;
  logic [1:0] status;
  logic [6:0] target_code, present_code, code_up, code_down, trim;
  logic [14:0] offset_unit;
  logic [2:0] offset_lsb;
  logic [3:0] cycle = 0;

  assign clock = in[1];
  assign latch = in[0];
  assign out = {reported, offset_lsb, offset_unit};

  // reset for two cycles, then one start pulse
  always_ff @(posedge clock)
    if (cycle != 4'd15) cycle <= cycle + 1;
  assign reset_n = cycle >= 4'd2;
  assign start = cycle == 4'd4;

  // The sampler's set-reset latch is the flop on the rising edge that the
  // latch input needs, so one settling cycle gives the code a whole clock
  // period before the sampler decides. The default of four would double the
  // transistor run's CPU time.
  offset_cal #(.SETTLE(1)) calibrate (
    .clock, .reset_n, .start, .latch, .present_code, .target_code,
    .busy, .done, .status, .code_up, .code_down, .trim);
  code_slew slew (.clock, .reset_n, .target(target_code), .present(present_code));
  offset_encode encode (.code(present_code), .offset_unit, .offset_lsb);

  always @(posedge clock or negedge reset_n)
    if (!reset_n) reported <= 0;
    else if (done && !reported) begin
      reported <= 1;
      $display("calibration status %0d trim %0d up %0d down %0d at %0t", status, trim, code_up, code_down, $time);
      $fflush;
    end
endmodule
