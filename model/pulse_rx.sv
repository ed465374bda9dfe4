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
  logic pending;
  real pending_cross;
  real pending_overdrive;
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
  real log_overdrive [];
  real delay_table [];
  int units;
  real sample_time;
  real sample_input;
  real overdrive;

  function automatic real uniform();
    return (($random(state_random) & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // delay against overdrive, linear in ln(overdrive) and extended below the first point
  function automatic real delay_ps(real overdrive);
    int points = log_overdrive.size();
    real x = $ln(overdrive);
    int segment = 0;
    if (x >= log_overdrive[points - 1]) return delay_table[points - 1];
    while (segment < points - 2 && x > log_overdrive[segment + 1]) segment++;
    return delay_table[segment] + (delay_table[segment + 1] - delay_table[segment]) * (x - log_overdrive[segment])
                                  / (log_overdrive[segment + 1] - log_overdrive[segment]);
  endfunction

  task automatic switch_output(real crossing, real overdrive, logic value);
    real when = crossing + delay_ps(overdrive);
    if (when < $realtime) when = $realtime;
    latch_out <= #(when - $realtime) value;
  endtask

  initial begin
    wait (loaded);
    latch_up = scalar("latch_up_v");
    hysteresis = scalar("latch_up_v") - scalar("latch_down_v");
    dac_unit = scalar("dac_unit_v");
    dac_lsb = scalar("dac_lsb_v");
    offset_per_volt = scalar("latch_offset_per_v");
    log_overdrive = new[size("latch_overdrive_v")];
    delay_table = new[size("latch_overdrive_v")];
    foreach (log_overdrive[i]) begin
      log_overdrive[i] = $ln(element("latch_overdrive_v", i));
      delay_table[i] = element("latch_delay_s", i) * 1.0e12;
    end
    state_random = 7919 * seed + 17;
    repeat (8) void'(uniform());
    decided = start_given ? start_state : (uniform() < 0.5);
    latch_out = decided;
    pending = 0;
    previous_input = 0.0;
    previous_time = 0.0;
    assert ((scalar("latch_hold") == 1.0) == (scalar("latch_up_v") > 0.0 && scalar("latch_down_v") < 0.0))
      else $fatal(1, "latch_hold disagrees with the thresholds latch_up_v and latch_down_v");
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

    // a bit that cannot cross the threshold facing the state is skipped
    if (pending || (decided ? block_low - 6.0 * noise_v < threshold_down : block_high + 6.0 * noise_v > threshold_up)) begin
      for (int m = 0; m < POINTS; m++)
        noisy[m] = (noise_v > 0.0) ? latch_input[m] + noise_v * normal() : latch_input[m];

      // crossings; the delay is taken at the overdrive reached by its peak or by the switching time
      for (int m = 0; m < POINTS; m++) begin
        sample_time = block_start + m * SPACING;
        sample_input = noisy[m];
        if (pending) begin
          overdrive = decided ? sample_input - threshold_up : threshold_down - sample_input;
          if (overdrive > pending_overdrive && sample_time < pending_cross + delay_ps(pending_overdrive))
            pending_overdrive = overdrive;
          else begin
            switch_output(pending_cross, pending_overdrive, decided);
            pending = 0;
          end
        end else if (!decided && sample_input > threshold_up) begin
          decided = 1;
          pending = 1;
          pending_cross = previous_time
                          + (sample_time - previous_time) * (threshold_up - previous_input) / (sample_input - previous_input);
          pending_overdrive = sample_input - threshold_up;
        end else if (decided && sample_input < threshold_down) begin
          decided = 0;
          pending = 1;
          pending_cross = previous_time
                          + (sample_time - previous_time) * (previous_input - threshold_down) / (previous_input - sample_input);
          pending_overdrive = threshold_down - sample_input;
        end
        previous_input = sample_input;
        previous_time = sample_time;
      end
    end else begin
      previous_input = latch_input[POINTS - 1];
      previous_time = block_start + (POINTS - 1) * SPACING;
    end
  end

endmodule
