`timescale 1ps/1fs

module channel #(parameter int POINTS = 20) (
  input  logic tx_bit,
  input  logic dead,
  output logic bit_tick,
  output logic sent_bit,
  output real  block_start,
  output real  latch_input [0:POINTS-1],
  output real  block_high,
  output real  block_low,
  output logic block_ready
);
  import model_parameters::*;

  localparam real UNIT = 500.0;
  localparam int LONGEST_SPANS = 12;

  int spans;
  int patterns;
  int history;
  int row;
  real window [];
  real window_high [];
  real window_low [];

  function automatic real step(real time_ps);
    real position = time_ps / (scalar("step_dt") * 1.0e12);
    int below = $floor(position);
    int last = size("step_response") - 1;
    if (position < 0.0) return 0.0;
    if (below >= last) return element("step_response", last);
    return element("step_response", below)
           + (element("step_response", below + 1) - element("step_response", below)) * (position - below);
  endfunction

  // v(t) = sum_k (b_k - b_k-1)/2 step(t - k UI), tabulated over the last spans + 1 bits (bit 0 newest) by
  // adding one older transition at a time, in place from the highest pattern down
  task automatic tabulate();
    real step_table [];
    int rows, mask, newer, older;
    step_table = new[spans * POINTS];
    for (int n = 0; n < spans; n++)
      for (int m = 0; m < POINTS; m++) step_table[n * POINTS + m] = step(n * UNIT + m * UNIT / POINTS);
    for (int m = 0; m < 2 * POINTS; m++) window[m] = 0.0;
    for (int n = 0; n < spans; n++) begin
      rows = 1 << (n + 2);
      mask = (1 << (n + 1)) - 1;
      for (int pattern = rows - 1; pattern >= 0; pattern--) begin
        newer = (pattern >> n) & 1;
        older = (pattern >> (n + 1)) & 1;
        for (int m = 0; m < POINTS; m++)
          window[pattern * POINTS + m] = window[(pattern & mask) * POINTS + m]
                                         + (newer - older) * step_table[n * POINTS + m];
      end
    end
    for (int pattern = 0; pattern < patterns; pattern++) begin
      window_high[pattern] = window[pattern * POINTS];
      window_low[pattern] = window[pattern * POINTS];
      for (int m = 0; m < POINTS; m++) begin
        assert (window[pattern * POINTS + m] == window[pattern * POINTS + m] && window[pattern * POINTS + m] < 10.0
                && window[pattern * POINTS + m] > -10.0)
          else $fatal(1, "latch input %g V is not a level", window[pattern * POINTS + m]);
        if (window[pattern * POINTS + m] > window_high[pattern]) window_high[pattern] = window[pattern * POINTS + m];
        if (window[pattern * POINTS + m] < window_low[pattern]) window_low[pattern] = window[pattern * POINTS + m];
      end
    end
  endtask

  initial begin
    bit_tick = 0;
    block_ready = 0;
    sent_bit = 0;
    wait (loaded);
    spans = $ceil(size("step_response") * scalar("step_dt") * 1.0e12 / UNIT) + 1;
    assert (spans <= LONGEST_SPANS) else $fatal(1, "step_response longer than %0d bits", LONGEST_SPANS - 1);
    patterns = 1 << (spans + 1);
    window = new[patterns * POINTS];
    window_high = new[patterns];
    window_low = new[patterns];
    tabulate();
    history = tx_bit ? patterns - 1 : 0;

    forever begin
      sent_bit = tx_bit;
      assert (!$isunknown(sent_bit)) else $fatal(1, "tx_bit is unknown at %t", $realtime);
      history = ((history << 1) | sent_bit) & (patterns - 1);
      row = dead ? (sent_bit ? patterns - 1 : 0) : history;
      for (int m = 0; m < POINTS; m++) latch_input[m] = window[row * POINTS + m];
      block_high = window_high[row];
      block_low = window_low[row];
      block_start = $realtime;
      block_ready = ~block_ready;
      bit_tick = 1;
      #(UNIT / 2) bit_tick = 0;
      #(UNIT / 2);
    end
  end

endmodule
