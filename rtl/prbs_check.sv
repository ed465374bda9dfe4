module prbs_check #(
  parameter int FLUSH = 4
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        word_strobe,
  input  logic [15:0] data,
  input  logic        pattern,
  input  logic        flush,
  input  logic        clear,
  output logic        word_checked,
  output logic [4:0]  word_errors,
  output logic [15:0] error_count
);

  logic [30:0]                 history;
  logic [15:0]                 taps31;
  logic [5:0]                  taps7;
  logic [46:0]                 stream;
  logic [15:0]                 mismatch;
  logic [1:0]                  zero_words;
  logic                        zero_error;
  logic [$clog2(FLUSH+1)-1:0]  flush_left;
  logic [2:0]                  quarters [4];
  logic                        check_pending;
  logic                        just_cleared;
  logic                        adding;
  logic [5:0]                  low_sum;
  logic [10:0]                 high_next;
  logic                        high_full;

  // history[30] is the latest bit before this word, data[0] the earliest bit of it
  assign stream = {data, history};

  // The two taps of a bit that both lie in the history are XORed as the history is taken, into taps31 (every
  // PRBS31 bit) and taps7 (the first six PRBS7 bits), so that the word's own bit is the last one added.
  always_comb begin
    for (int j = 0; j < 16; j++) begin
      if (pattern)
        mismatch[j] = data[j] ^ taps31[j];
      else if (j < 6)
        mismatch[j] = data[j] ^ taps7[j];
      else
        mismatch[j] = stream[31 + j] ^ stream[31 + j - 6] ^ stream[31 + j - 7];
    end
  end

  // an all-zero stream satisfies both polynomials
  assign zero_error = (data == 16'd0) && (zero_words == 2'd2 || zero_words == 2'd3);

  // A word's mismatches are counted by quarters and summed a cycle later, so that each step fits a clk250 period
  // at the slow corner. The first quarter takes the all-zero error too. The quarters are counted every cycle but
  // match the word only on its strobe, and word_errors, a cycle later, holds that word's sum only while
  // word_checked, two cycles after the strobe, is high. The history, the quarters and word_errors are read only
  // under word_checked, which the flush holds low until a whole history has come in, so they and the taps need no
  // reset.
  always_ff @(posedge clock) begin : count_quarters
    word_errors <= (5'(quarters[0]) + 5'(quarters[1])) + (5'(quarters[2]) + 5'(quarters[3]));
    for (int q = 0; q < 4; q++)
      quarters[q] <= 3'(mismatch[4*q]) + 3'(mismatch[4*q + 1]) + 3'(mismatch[4*q + 2]) + 3'(mismatch[4*q + 3])
                     + 3'(q == 0 && zero_error);
    if (word_strobe) begin
      history <= stream[46:16];
      for (int j = 0; j < 16; j++)
        taps31[j] <= stream[16 + j + 3] ^ stream[16 + j];
      for (int j = 0; j < 6; j++)
        taps7[j] <= stream[16 + j + 25] ^ stream[16 + j + 24];
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin : check
    if (!reset_n) begin
      zero_words    <= '0;
      flush_left    <= ($clog2(FLUSH+1))'(FLUSH);
      check_pending <= 1'b0;
      word_checked  <= 1'b0;
    end else begin
      check_pending <= 1'b0;
      word_checked  <= check_pending;

      if (word_strobe) begin
        if (data != 16'd0)
          zero_words <= '0;
        else if (zero_words != 2'd3)
          zero_words <= zero_words + 1'b1;
      end

      if (flush)
        flush_left <= ($clog2(FLUSH+1))'(FLUSH);
      else if (word_strobe && flush_left != 0)
        flush_left <= flush_left - 1'b1;
      else if (word_strobe)
        check_pending <= 1'b1;
    end
  end

  // Checked words come at most every other cycle, so a word's errors are added to the low five bits of the count
  // in the cycle after its check and taken in the cycle after that, before the next word's sum reads the count.
  // The count above its low five bits is incremented a cycle ahead and taken only on a carry. A word whose check
  // falls in the cycle of a clear or in the cycle on either side of it is not counted. The sums are reloaded every
  // cycle and taken only under adding, so they need no reset.
  always_ff @(posedge clock) begin : count_ahead
    low_sum   <= {1'b0, error_count[4:0]} + 6'(word_errors);
    high_next <= error_count[15:5] + 1'b1;
    high_full <= error_count[15:5] == 11'h7ff;
  end

  always_ff @(posedge clock or negedge reset_n) begin : count
    if (!reset_n) begin
      error_count  <= '0;
      just_cleared <= 1'b0;
      adding       <= 1'b0;
    end else if (clear) begin
      error_count  <= '0;
      just_cleared <= 1'b1;
      adding       <= 1'b0;
    end else begin
      just_cleared <= 1'b0;
      adding       <= word_checked && !just_cleared;
      if (adding) begin
        if (low_sum[5] && high_full)
          error_count <= 16'hffff;
        else if (low_sum[5])
          error_count <= {high_next, low_sum[4:0]};
        else
          error_count[4:0] <= low_sum[4:0];
      end
    end
  end

`ifndef SYNTHESIS
  always @(posedge clock) begin : taps_check
    if (reset_n && word_strobe && !$isunknown(history))
      for (int j = 0; j < 16; j++)
        assert (taps31[j] == (history[j + 3] ^ history[j])
                && (j >= 6 || taps7[j] == (history[j + 25] ^ history[j + 24])))
          else $error("prbs_check: the taps of bit %0d do not match the history", j);
  end

  logic [15:0] previous_count;
  logic        cleared;
  logic        checked_before;

  always @(posedge clock or negedge reset_n) begin : saturation_check
    if (!reset_n) begin
      previous_count <= '0;
      cleared        <= 1'b1;
      checked_before <= 1'b0;
    end else begin
      previous_count <= error_count;
      cleared        <= clear;
      checked_before <= word_checked;
      if (!cleared)
        assert (error_count >= previous_count)
          else $error("prbs_check: error count fell from %0d to %0d without a clear", previous_count, error_count);
      if (!$isunknown({word_checked, checked_before}))
        assert (!(word_checked && checked_before))
          else $error("prbs_check: words checked on two cycles in a row, before the high byte's carry was ready");
    end
  end
`endif

endmodule
