`timescale 1ps/1fs

module eye_monitor (
  input logic data_sign,
  input logic bit_tick,
  input logic sent_bit
);
  import model_parameters::*;

  localparam real UNIT = 500.0;
  localparam int PHASES = 100;
  localparam int LATENCIES = 16;

  logic recording = 0;
  logic start_level;
  real start_time;
  real edge_times [$];
  logic edge_levels [$];
  logic bits [$];
  int settled;
  real settled_level;
  real swing;
  real ramp;
  real crossing_ps = -1.0;
  real ones_low [0:PHASES-1];
  real zeros_high [0:PHASES-1];

  always @(posedge bit_tick) if (recording) bits.push_back(sent_bit);

  always @(data_sign) if (recording) begin
    edge_times.push_back($realtime);
    edge_levels.push_back(data_sign);
  end

  task start();
    edge_times.delete();
    edge_levels.delete();
    bits.delete();
    start_level = data_sign;
    start_time = $realtime;
    recording = 1;
  endtask

  // limiter output as ramps of 0 to 100 % time edge / 0.6 centred on each zero crossing
  task finish(output real height, output real width, output int bits_used);
    recording = 0;
    height = -1.0;
    width = 0.0;
    bits_used = 0;
    if (edge_times.size() < 16 || bits.size() < 64)
      $error("eye: %0d limiter edges and %0d bits are too few to measure the eye", edge_times.size(), bits.size());
    else measure(height, width, bits_used);
  endtask

  task measure(output real height, output real width, output int bits_used);
    real origin, angle_sin, angle_cos, crossing_phase, first_bit_time;
    int misses [0:LATENCIES-1];
    int latency, windows, first_window, run, best_run;
    real value, instant;

    swing = scalar("limiter_swing_v");
    ramp = scalar("limiter_edge_s") * 1.0e12 / 0.6;

    // eye centre from the mean crossing phase
    angle_sin = 0.0;
    angle_cos = 0.0;
    foreach (edge_times[j]) begin
      angle_sin += $sin(6.283185307179586 * edge_times[j] / UNIT);
      angle_cos += $cos(6.283185307179586 * edge_times[j] / UNIT);
    end
    crossing_phase = $atan2(angle_sin, angle_cos) * UNIT / 6.283185307179586;
    if (crossing_phase < 0.0) crossing_phase += UNIT;
    crossing_ps = crossing_phase;
    first_bit_time = start_time - UNIT;
    origin = $floor(start_time / UNIT) * UNIT + crossing_phase;
    while (origin < first_bit_time) origin += UNIT;
    first_window = LATENCIES + 2;
    windows = bits.size() - LATENCIES - 4;

    // latency from the bits carried at the window centres
    for (int n = 0; n < LATENCIES; n++) misses[n] = 0;
    settled = 0;
    settled_level = start_level ? swing : -swing;
    for (int k = first_window; k < first_window + windows; k++) begin
      instant = origin + (k + 0.5) * UNIT;
      value = level(instant, swing, ramp);
      for (int n = 0; n < LATENCIES; n++)
        if ((value > 0.0) != bits[k - n]) misses[n]++;
    end
    latency = 0;
    for (int n = 1; n < LATENCIES; n++) if (misses[n] < misses[latency]) latency = n;

    // fold
    for (int p = 0; p < PHASES; p++) begin
      ones_low[p] = swing;
      zeros_high[p] = -swing;
    end
    settled = 0;
    settled_level = start_level ? swing : -swing;
    for (int k = first_window; k < first_window + windows; k++) fold(origin + k * UNIT, bits[k - latency]);

    height = -1.0e9;
    run = 0;
    best_run = 0;
    for (int p = 0; p < PHASES; p++) begin
      if (ones_low[p] - zeros_high[p] > height) height = ones_low[p] - zeros_high[p];
      run = (ones_low[p] > 0.0 && zeros_high[p] < 0.0) ? run + 1 : 0;
      if (run > best_run) best_run = run;
    end
    width = real'(best_run) / PHASES;
    bits_used = windows;
  endtask

  // phases away from every edge sit at a rail, so only ramps and rails of the wrong sign are visited
  task fold(real start, logic carried);
    real ramp_start, ramp_end, rail;
    int p, first_ramp_phase, next;
    p = 0;
    void'(level(start, swing, ramp));
    rail = settled_level;
    next = settled;
    while (p < PHASES) begin
      if (next < edge_times.size() && edge_times[next] - ramp / 2 < start + UNIT) begin
        ramp_start = edge_times[next] - ramp / 2;
        ramp_end = edge_times[next] + ramp / 2;
        first_ramp_phase = $ceil((ramp_start - start) * PHASES / UNIT - 0.5);
        if (first_ramp_phase > PHASES) first_ramp_phase = PHASES;
        for (; p < first_ramp_phase; p++) take(p, rail, carried);
        for (; p < PHASES && start + (p + 0.5) * UNIT / PHASES < ramp_end; p++)
          take(p, level(start + (p + 0.5) * UNIT / PHASES, swing, ramp), carried);
        rail = edge_levels[next] ? swing : -swing;
        next++;
      end else
        for (; p < PHASES; p++) take(p, rail, carried);
    end
  endtask

  task take(int p, real value, logic carried);
    if (carried) begin
      if (value < ones_low[p]) ones_low[p] = value;
    end else if (value > zeros_high[p]) zeros_high[p] = value;
  endtask

  // instants must not decrease between resets of settled
  function automatic real level(real instant, real swing, real ramp);
    real value;
    while (settled < edge_times.size() && edge_times[settled] + ramp / 2 <= instant) begin
      settled_level = edge_levels[settled] ? swing : -swing;
      settled++;
    end
    value = settled_level;
    for (int j = settled; j < edge_times.size() && edge_times[j] - ramp / 2 < instant; j++)
      value += (edge_levels[j] ? 2.0 : -2.0) * swing * (instant - edge_times[j] + ramp / 2) / ramp;
    return value;
  endfunction

endmodule
