`timescale 1ps / 1ps

module lane_scan;

  localparam int DWELL = 16;
  localparam int FLUSH = 4;
  localparam int UNKNOWN = 0, PASS = 1, FAIL = 2;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic [6:0]  trim;
  logic [5:0]  centre;
  logic [6:0]  target_offset;
  logic [5:0]  target_phase;
  logic [6:0]  present_offset;
  logic [5:0]  present_phase;
  logic [6:0]  previous_offset;
  logic [5:0]  previous_phase;
  logic        changing;
  logic        settled;
  logic        word_strobe;
  logic        word_checked;
  logic [4:0]  word_errors;
  logic [2:0]  flush_left;
  logic [5:0]  read_address = '0;
  logic [15:0] read_data;
  logic        busy;
  logic        done;
  logic        timed_out;
  logic [1:0]  verdicts [64 * 128];
  logic [1:0]  verdict;

  always #2000 clock = !clock;

  eye_scan #(.DWELL(DWELL)) scan (
    .clock, .reset_n, .start, .trim, .centre, .present_offset, .present_phase, .settled, .word_checked,
    .word_errors, .read_select(64'd1 << read_address), .read_data, .target_offset, .target_phase, .busy, .done,
    .timed_out
  );

  code_slew #(.WIDTH(7), .START(64)) offset_slew (
    .clock, .reset_n, .target(target_offset), .present(present_offset)
  );

  code_slew #(.WIDTH(6), .START(0)) phase_slew (
    .clock, .reset_n, .target(target_phase), .present(present_phase)
  );

  // settling as in the logic, without the divider sync
  always_ff @(posedge clock or negedge reset_n) begin : code_history
    if (!reset_n) begin
      previous_offset <= 7'd64;
      previous_phase  <= '0;
    end else begin
      previous_offset <= present_offset;
      previous_phase  <= present_phase;
    end
  end

  assign changing = (present_offset != previous_offset) || (present_phase != previous_phase);
  assign settled = !changing && (present_offset == target_offset) && (present_phase == target_phase);
  assign verdict = verdicts[{present_phase, present_offset}];

  // words at the checker's rate and flush, their errors from the verdict table
  always_ff @(posedge clock or negedge reset_n) begin : words
    if (!reset_n) begin
      word_strobe  <= 1'b0;
      word_checked <= 1'b0;
      word_errors  <= '0;
      flush_left   <= 3'(FLUSH);
    end else begin
      word_strobe  <= !word_strobe;
      word_checked <= 1'b0;
      word_errors  <= '0;
      if (changing)
        flush_left <= 3'(FLUSH);
      else if (word_strobe && flush_left != 0)
        flush_left <= flush_left - 1'b1;
      else if (word_strobe && verdict != UNKNOWN) begin
        word_checked <= 1'b1;
        word_errors  <= (verdict == FAIL) ? 5'd1 : 5'd0;
      end
    end
  end

  // a pair without a verdict stops the run when the dwell test would take its words
  always @(posedge clock) begin : requests
    if (reset_n && word_strobe && flush_left == 0 && !changing && settled && verdict == UNKNOWN
        && (scan.test.busy || scan.test_start)) begin
      $display("request %0d %0d", present_phase, present_offset);
      $finish(0);
    end
  end

  always @(posedge clock) begin : dwell_results
    if (reset_n && scan.test_done)
      $display("dwell %0d %0d %0d", present_phase, present_offset, scan.test_pass);
  end

  string path;
  int    trim_code;
  int    centre_code;
  int    cycles;

  initial begin
    if (!$value$plusargs("table=%s", path) || !$value$plusargs("trim=%d", trim_code)
        || !$value$plusargs("centre=%d", centre_code))
      $fatal(1, "lane_scan: needs +table=FILE +trim=CODE +centre=CODE");
    if (trim_code < 0 || trim_code > 127 || centre_code < 0 || centre_code > 63)
      $fatal(1, "lane_scan: trim %0d or centre %0d out of range", trim_code, centre_code);
    trim = 7'(trim_code);
    centre = 6'(centre_code);
    for (int index = 0; index < 64 * 128; index++)
      verdicts[index] = 2'd3;
    $readmemh(path, verdicts);
    for (int index = 0; index < 64 * 128; index++)
      if (verdicts[index] > 2'(FAIL) || $isunknown(verdicts[index]))
        $fatal(1, "lane_scan: verdict %0d of the table is missing or garbled", index);

    repeat (4) @(posedge clock);
    reset_n = 1'b1;
    repeat (4) @(posedge clock);
    @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;

    cycles = 0;
    while (!done && cycles < 2 * scan.TIMEOUT) begin
      @(negedge clock);
      cycles++;
    end
    if (!done)
      $fatal(1, "lane_scan: the eye scan did not end in %0d cycles", cycles);

    $display("scan_timed_out = %0d", timed_out);
    for (int phase = 0; phase < 64; phase++) begin
      read_address = 6'(phase);
      @(posedge clock);
      #1;
      $display("contour %0d %0d %0d", phase, read_data[6:0], read_data[14:8]);
    end
    $finish(0);
  end

endmodule
