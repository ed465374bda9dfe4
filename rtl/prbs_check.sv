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
  logic [46:0]                 stream;
  logic [15:0]                 mismatch;
  logic [4:0]                  mismatches;
  logic [1:0]                  zero_words;
  logic                        zero_error;
  logic [$clog2(FLUSH+1)-1:0]  flush_left;
  logic [16:0]                 error_sum;

  // history[30] is the latest bit before this word, data[0] the earliest bit of it
  assign stream = {data, history};

  always_comb begin
    mismatches = '0;
    for (int j = 0; j < 16; j++) begin
      if (pattern)
        mismatch[j] = stream[31 + j] ^ stream[31 + j - 28] ^ stream[31 + j - 31];
      else
        mismatch[j] = stream[31 + j] ^ stream[31 + j - 6] ^ stream[31 + j - 7];
      mismatches = mismatches + 5'(mismatch[j]);
    end
  end

  // an all-zero stream satisfies both polynomials
  assign zero_error = (data == 16'd0) && (zero_words == 2'd2 || zero_words == 2'd3);

  assign error_sum = {1'b0, error_count} + 17'(word_errors);

  always_ff @(posedge clock or negedge reset_n) begin : check
    if (!reset_n) begin
      history      <= '0;
      zero_words   <= '0;
      flush_left   <= ($clog2(FLUSH+1))'(FLUSH);
      word_checked <= 1'b0;
      word_errors  <= '0;
    end else begin
      word_checked <= 1'b0;
      word_errors  <= '0;

      if (word_strobe) begin
        history <= stream[46:16];

        if (data != 16'd0)
          zero_words <= '0;
        else if (zero_words != 2'd3)
          zero_words <= zero_words + 1'b1;
      end

      if (flush)
        flush_left <= ($clog2(FLUSH+1))'(FLUSH);
      else if (word_strobe && flush_left != 0)
        flush_left <= flush_left - 1'b1;
      else if (word_strobe) begin
        word_checked <= 1'b1;
        word_errors  <= mismatches + 5'(zero_error);
      end
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin : count
    if (!reset_n)
      error_count <= '0;
    else if (clear)
      error_count <= '0;
    else if (word_checked)
      error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
  end

`ifndef SYNTHESIS
  logic [15:0] previous_count;
  logic        cleared;

  always @(posedge clock or negedge reset_n) begin : saturation_check
    if (!reset_n) begin
      previous_count <= '0;
      cleared        <= 1'b1;
    end else begin
      previous_count <= error_count;
      cleared        <= clear;
      if (!cleared)
        assert (error_count >= previous_count)
          else $error("prbs_check: error count fell from %0d to %0d without a clear", previous_count, error_count);
    end
  end
`endif

endmodule
