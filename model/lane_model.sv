`timescale 1ps/1fs

module lane_model (
  input  logic        tx_bit,
  output logic        bit_tick,
  input  logic [14:0] offset_unit,
  input  logic [2:0]  offset_lsb,
  input  logic [62:0] phase_unit,
  input  logic        div_sync,
  output logic [3:0]  even,
  output logic [3:0]  odd,
  output logic        clk250
);
  import model_parameters::*;

  localparam int POINTS = 20;
  localparam real WORD_CLOCK_BUFFER = 60.0;

  string parameter_file;
  int seed = 1;
  int latch_start;
  logic start_given = 0;
  logic start_state = 0;
  logic dead = 0;
  int dead_flag;
  real skew_ps = 0.0;
  real offset_v = 0.0;
  real noise_v = 0.0;
  real jitter_ps = 0.0;
  real plusarg_value;
  logic [1:0] odd_start;
  int start_random;

  real block_start;
  real latch_input [0:POINTS-1];
  real block_high;
  real block_low;
  logic block_ready;
  logic sent_bit;
  logic latch_out;
  logic data_sign;
  logic clk;
  logic clkb;
  logic bit_even;
  logic bit_odd;
  logic [1:0] count_even;
  logic [1:0] count_odd;

  // plusargs, then the parameter file
  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "lane_model needs +params=FILE");
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("latch_start=%d", latch_start)) begin
      assert (latch_start == 0 || latch_start == 1) else $fatal(1, "+latch_start must be 0 or 1");
      start_given = 1;
      start_state = latch_start[0];
    end
    if ($value$plusargs("dead=%d", dead_flag)) dead = (dead_flag != 0);
    if ($value$plusargs("skew_ps=%f", plusarg_value)) skew_ps = plusarg_value;
    if ($value$plusargs("offset_mv=%f", plusarg_value)) offset_v = plusarg_value * 1.0e-3;
    if ($value$plusargs("noise_mv=%f", plusarg_value)) noise_v = plusarg_value * 1.0e-3;
    if ($value$plusargs("jitter_ps=%f", plusarg_value)) jitter_ps = plusarg_value;
    if ($value$plusargs("ripple_mvpp=%f", plusarg_value)) ripple_amplitude = plusarg_value * 0.5e-3;
    if ($value$plusargs("ripple_mhz=%f", plusarg_value)) ripple_frequency = plusarg_value * 1.0e6;
    assert (noise_v >= 0.0 && noise_v < 0.1) else $fatal(1, "+noise_mv is out of range");
    assert (jitter_ps >= 0.0 && jitter_ps < 100.0) else $fatal(1, "+jitter_ps is out of range");
    assert (ripple_amplitude >= 0.0 && ripple_amplitude < 0.2) else $fatal(1, "+ripple_mvpp is out of range");
    assert (ripple_frequency > 0.0) else $fatal(1, "+ripple_mhz must be positive");
    start_random = 31337 * seed + 5;
    repeat (8) void'($random(start_random));
    odd_start = $random(start_random);
    load(parameter_file);
  end

  channel #(.POINTS(POINTS)) data_channel (
    .tx_bit, .dead, .bit_tick, .sent_bit, .block_start, .latch_input, .block_high, .block_low, .block_ready
  );

  pulse_rx #(.POINTS(POINTS)) receiver (
    .block_start, .latch_input, .block_high, .block_low, .block_ready, .offset_unit, .offset_lsb, .offset_v, .noise_v, .seed,
    .start_given, .start_state, .latch_out
  );

  limiter limiter_stages (.latch_out, .data_sign);

  eye_monitor eye (.data_sign, .bit_tick, .sent_bit);

  clock_path clocks (.phase_unit, .skew_ps, .jitter_ps, .seed, .clk, .clkb);

  strongarm sample_even (.clock(clk), .data_sign, .decision(bit_even));
  strongarm sample_odd (.clock(clkb), .data_sign, .decision(bit_odd));

  div4 divide_even (.clock(clk), .sync(1'b0), .load_state(count_odd), .start_state(2'b00), .state(count_even));
  div4 divide_odd (.clock(clkb), .sync(div_sync), .load_state(count_even), .start_state(odd_start), .state(count_odd));

  deser4 deserialise_even (.clock(clk), .data(bit_even), .state(count_even), .word(even));
  deser4 deserialise_odd (.clock(clkb), .data(bit_odd), .state(count_odd), .word(odd));

  always @(count_even[0]) clk250 <= #(WORD_CLOCK_BUFFER) count_even[0];

endmodule
