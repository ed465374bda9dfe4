`timescale 1ps/1fs

module host_tx #(parameter int RUN = 72, parameter int RUN_SPACING = 254) (
  input  logic       bit_tick,
  input  logic [2:0] pattern,     // 0 idle, 1 PRBS7, 2 PRBS31, 3 long runs, 4 stuck; +tx_pattern=NAME overrides
  input  logic       record,
  output logic       tx_bit = 1'b0
);
  // idle holds 0, stuck holds 1, long runs put 72 ones and later 72 zeros into PRBS7
  localparam logic [2:0] IDLE = 3'd0, PRBS7 = 3'd1, PRBS31 = 3'd2, LONG_RUNS = 3'd3, STUCK = 3'd4;

  string pattern_name;
  logic [2:0] override;
  logic overridden = 0;
  logic [2:0] selected;
  logic [6:0] state7 = 7'h5a;
  logic [30:0] state31 = 31'h2a5a5a5a;
  int seed;
  int since_run = 0;
  int run_left = 0;
  logic run_level = 1'b0;
  logic next_bit;
  logic sent [$];

  initial begin
    if ($value$plusargs("tx_pattern=%s", pattern_name)) begin
      overridden = 1;
      if (pattern_name == "idle") override = IDLE;
      else if (pattern_name == "prbs7") override = PRBS7;
      else if (pattern_name == "prbs31") override = PRBS31;
      else if (pattern_name == "long_runs") override = LONG_RUNS;
      else if (pattern_name == "stuck") override = STUCK;
      else $fatal(1, "+tx_pattern=%s is not a pattern", pattern_name);
    end
    if ($value$plusargs("tx_seed=%d", seed)) begin
      state7 = seed[6:0];
      state31 = seed[30:0];
      assert (state7 != 0 && state31 != 0) else $fatal(1, "+tx_seed must leave a nonzero PRBS state");
    end
  end

  function automatic logic prbs7_step();
    logic feedback = state7[6] ^ state7[5];
    state7 = {state7[5:0], feedback};
    return feedback;
  endfunction

  function automatic logic prbs31_step();
    logic feedback = state31[30] ^ state31[27];
    state31 = {state31[29:0], feedback};
    return feedback;
  endfunction

  always @(posedge bit_tick) begin
    if (record) sent.push_back(tx_bit);
    selected = overridden ? override : pattern;
    case (selected)
      IDLE: next_bit = 1'b0;
      PRBS7: next_bit = prbs7_step();
      PRBS31: next_bit = prbs31_step();
      LONG_RUNS:
        if (run_left > 0) begin
          next_bit = run_level;
          run_left--;
        end else if (since_run == RUN_SPACING) begin
          since_run = 0;
          run_level = ~run_level;
          run_left = RUN - 1;
          next_bit = run_level;
        end else begin
          since_run++;
          next_bit = prbs7_step();
        end
      STUCK: next_bit = 1'b1;
      default: $fatal(1, "pattern %0d is not a pattern", selected);
    endcase
    tx_bit <= next_bit;
  end

endmodule
