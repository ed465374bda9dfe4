`timescale 1ps/1fs

module pulse_rx #(parameter int POINTS = 20) (
  input  real         block_start,
  input  real         latch_input [0:POINTS-1],
  input  real         block_high,
  input  real         block_low,
  input  logic        block_ready,
  input  logic [14:0] offset_unit,
  input  logic [2:0]  offset_lsb,
  input  real         offset_v,
  input  real         noise_v,
  input  int          seed,
  input  logic        start_given,
  input  logic        start_state,
  output logic        latch_out
);
  import model_parameters::*;

  localparam real UNIT = 500.0;
  localparam real SPACING = UNIT / POINTS;

  int state_random;
  logic decided;
  real regeneration;
  real previous_input;
  real previous_time;
  real threshold_up;
  real threshold_down;
  real noisy [0:POINTS-1];
  real latch_up;
  real hysteresis;
  real dac_unit;
  real dac_lsb;
  real offset_per_volt;
  real output_delay;
  real time_constant;
  real overdrive_scale;
  int units;
  real sample_input;
  real facing_previous;
  real facing;
  real sample_time;
  real flip;
  real switch_time;
  bit holds;
  real hold_time;
  real refreshed;
  real middle;

  function automatic real uniform();
    return (($random(state_random) & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // dy/dt = y / tau + u / (a tau) over h ps, u linear from u0 to u1
  function automatic real advance(real y, real u0, real u1, real h);
    real growth = $exp(h / time_constant) - 1.0;
    if (h <= 0.0) return y;
    return y * (growth + 1.0)
           + (u0 * growth + (u1 - u0) * (time_constant / h) * (growth - h / time_constant)) / overdrive_scale;
  endfunction

  // one sample span; the flip time, or -1 without a flip
  function automatic real integrate(real t0, real u0, real t1, real u1);
    real low, high, middle, span, start;
    real flip = -1.0;
    if (regeneration <= 0.0 && u0 <= 0.0 && u1 <= 0.0) begin
      regeneration = 0.0;
    end else begin
      start = t0;
      if (regeneration <= 0.0 && u0 < 0.0) begin
        start = t0 + (t1 - t0) * (-u0) / (u1 - u0);
        u0 = 0.0;
        regeneration = 0.0;
      end
      span = t1 - start;
      if (span > 0.0 && advance(regeneration, u0, u1, span) >= 1.0) begin
        low = 0.0;
        high = 1.0;
        for (int i = 0; i < 12; i++) begin
          middle = 0.5 * (low + high);
          if (advance(regeneration, u0, u0 + (u1 - u0) * middle, middle * span) >= 1.0) high = middle;
          else low = middle;
        end
        flip = start + high * span;
        regeneration = 0.0;
      end else if (span > 0.0) begin
        regeneration = advance(regeneration, u0, u1, span);
        if (regeneration < 0.0) regeneration = 0.0;
      end
    end
    return flip;
  endfunction

  initial begin
    wait (loaded);
    latch_up = scalar("latch_up_v");
    hysteresis = scalar("latch_up_v") - scalar("latch_down_v");
    dac_unit = scalar("dac_unit_v");
    dac_lsb = scalar("dac_lsb_v");
    offset_per_volt = scalar("latch_offset_per_v");
    output_delay = scalar("latch_output_delay_s") * 1.0e12;
    time_constant = scalar("latch_time_constant_s") * 1.0e12;
    overdrive_scale = scalar("latch_overdrive_scale_v");
    hold_time = scalar("latch_hold_time_s") * 1.0e12;
    holds = scalar("latch_hold_time_s") >= scalar("latch_hold_window_s");
    $display("latch_output_delay_ps = %.1f", output_delay);
    $display("latch_time_constant_ps = %.1f", time_constant);
    $display("latch_overdrive_scale_mv = %.2f", overdrive_scale * 1.0e3);
    state_random = 7919 * seed + 17;
    repeat (8) void'(uniform());
    decided = start_given ? start_state : (uniform() < 0.5);
    latch_out = decided;
    regeneration = 0.0;
    previous_input = 0.0;
    previous_time = 0.0;
    refreshed = 0.0;
    assert ((scalar("latch_hold") == 1.0) == holds)
      else $fatal(1, "latch_hold disagrees with latch_hold_time_s and latch_hold_window_s");
    assert (!holds || (scalar("latch_up_v") > 0.0 && scalar("latch_down_v") < 0.0))
      else $fatal(1, "a latch that holds needs latch_up_v above 0 and latch_down_v below 0");
  end

  always @(block_ready) begin
    // thresholds at this bit
    if ($isunknown(offset_unit) || $isunknown(offset_lsb)) begin
      assert ($realtime < 20000.0) else $error("offset code is unknown at %t", $realtime);
      units = 8;
    end else begin
      units = $countones(offset_unit);
      assert (offset_unit == (15'h7fff >> (15 - units))) else $error("offset_unit %b is no thermometer code", offset_unit);
    end
    threshold_up = latch_up - dac_unit * (units - 8) - dac_lsb * offset_lsb + offset_v
                   + offset_per_volt * supply_ripple($realtime);
    threshold_down = threshold_up - hysteresis;
    middle = threshold_up - hysteresis / 2.0;

    // a bit at rest that cannot cross the threshold facing the state is skipped, unless the state can fade
    if (regeneration > 0.0 || !holds
        || (decided ? block_low - 6.0 * noise_v < threshold_down : block_high + 6.0 * noise_v > threshold_up)) begin
      for (int m = 0; m < POINTS; m++)
        noisy[m] = (noise_v > 0.0) ? latch_input[m] + noise_v * normal() : latch_input[m];

      // regeneration, output t0 after a flip
      for (int m = 0; m < POINTS; m++) begin
        sample_time = block_start + m * SPACING;
        sample_input = noisy[m];
        facing_previous = decided ? threshold_down - previous_input : previous_input - threshold_up;
        facing = decided ? threshold_down - sample_input : sample_input - threshold_up;
        flip = integrate(previous_time, facing_previous, sample_time, facing);
        if (flip >= 0.0) begin
          decided = !decided;
          switch_time = flip + output_delay;
          if (switch_time < $realtime) switch_time = $realtime;
          latch_out <= #(switch_time - $realtime) decided;
          refreshed = flip;
        end else if (!holds) begin
          // an input beyond the state's own threshold renews the state; once the state has faded for longer
          // than the hold time, the latch follows the sign of its input as one without hysteresis would
          if (decided ? sample_input > threshold_up : sample_input < threshold_down) begin
            refreshed = sample_time;
          end else if (sample_time - refreshed > hold_time && (sample_input > middle) != decided) begin
            decided = !decided;
            regeneration = 0.0;
            switch_time = sample_time + output_delay;
            if (switch_time < $realtime) switch_time = $realtime;
            latch_out <= #(switch_time - $realtime) decided;
          end
        end
        previous_input = sample_input;
        previous_time = sample_time;
      end
    end else begin
      regeneration = 0.0;
      previous_input = latch_input[POINTS - 1];
      previous_time = block_start + (POINTS - 1) * SPACING;
    end
  end

endmodule
