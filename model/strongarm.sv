`timescale 1ps/1fs

module strongarm (
  input  logic clock,
  input  logic data_sign,
  output logic decision
);
  import model_parameters::*;

  // regeneration to the set-reset latch output, well inside the half period
  localparam real REGENERATION = 200.0;

  real aperture;

  initial begin
    decision = 0;
    wait (loaded);
    aperture = scalar("sampler_aperture_s") * 1.0e12;
  end

  always @(posedge clock) begin
    #(aperture);
    assert (!$isunknown(data_sign)) else $error("sampler input is unknown at %t", $realtime);
    decision <= #(REGENERATION) data_sign;
  end

endmodule
