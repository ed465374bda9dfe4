`timescale 1ps/1fs

module clock_path (
  input  logic [62:0] phase_unit,
  input  real         skew_ps,
  input  real         jitter_ps,
  input  int          seed,
  output logic        clk,
  output logic        clkb
);
  import model_parameters::*;

  localparam real PERIOD = 1000.0;

  int state_random;
  int phase_code;
  int edge_count;
  real edge_time;
  real spacing;
  real per_volt;
  real code_delay [0:63];

  function automatic real uniform();
    return (($random(state_random) & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  initial begin
    clk = 0;
    clkb = 0;
    wait (loaded);
    state_random = 104729 * seed + 3;
    repeat (8) void'(uniform());
    spacing = scalar("clkb_spacing_s") * 1.0e12;
    per_volt = scalar("clock_delay_per_v") * 1.0e12;
    for (int code = 0; code < 64; code++) code_delay[code] = interpolate("clock_codes", "clock_delay_s", code) * 1.0e12;
    edge_count = 0;

    // forwarded clock rises at the driver at every second bit boundary
    forever begin
      if ($isunknown(phase_unit)) begin
        assert ($realtime < 20000.0) else $error("phase code is unknown at %t", $realtime);
        phase_code = 0;
      end else begin
        phase_code = $countones(phase_unit);
        assert (phase_unit == (63'h7fffffffffffffff >> (63 - phase_code)))
          else $error("phase_unit %b is no thermometer code", phase_unit);
      end
      edge_time = edge_count * PERIOD + skew_ps + code_delay[phase_code] + per_volt * supply_ripple(edge_count * PERIOD);
      if (jitter_ps > 0.0) edge_time += jitter_ps * normal();
      edge_count++;
      if (edge_time >= $realtime) begin
        #(edge_time - $realtime);
        clk = 1;
        clk <= #(PERIOD / 2) 0;
        clkb <= #(jitter_ps > 0.0 ? spacing + jitter_ps * normal() : spacing) 1;
        clkb <= #(spacing + PERIOD / 2) 0;
      end
    end
  end

endmodule
