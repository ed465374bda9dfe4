`timescale 1ps/1fs

module limiter (
  input  logic latch_out,
  output logic data_sign
);
  import model_parameters::*;

  real delay;
  real nominal;
  real per_volt;

  initial begin
    wait (loaded);
    nominal = scalar("limiter_delay_s") * 1.0e12;
    per_volt = scalar("data_ripple_delay_per_v") * 1.0e12;
  end

  // output sign changes at the output zero crossing
  always @(latch_out) begin
    delay = nominal + per_volt * supply_ripple($realtime);
    assert (delay >= 0.0) else $fatal(1, "limiter delay %g ps is negative", delay);
    data_sign <= #(delay) latch_out;
  end

endmodule
