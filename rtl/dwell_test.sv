module dwell_test #(
  parameter int DWELL = 16
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       settled,
  input  logic       word_checked,
  input  logic [4:0] word_errors,
  output logic       busy,
  output logic       done,
  output logic       pass
);

  logic [$clog2(DWELL+1)-1:0] words;
  logic                       failed;

  always_ff @(posedge clock or negedge reset_n) begin : window
    if (!reset_n) begin
      busy   <= 1'b0;
      done   <= 1'b0;
      pass   <= 1'b0;
      words  <= '0;
      failed <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        busy   <= 1'b1;
        words  <= '0;
        failed <= 1'b0;
      end else if (busy && !settled) begin
        words  <= '0;
        failed <= 1'b0;
      end else if (busy && word_checked) begin
        words  <= words + 1'b1;
        failed <= failed || (word_errors != 0);
        if (words == ($clog2(DWELL+1))'(DWELL - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
          pass <= !failed && (word_errors == 0);
        end
      end
    end
  end

`ifndef SYNTHESIS
  always @(posedge clock) begin : length_check
    if (reset_n && busy)
      assert (words < DWELL) else $error("dwell_test: counted past the dwell");
  end
`endif

endmodule
