`timescale 1ps / 1ps

module lane_check;

  logic        clk250 = 1'b0;
  logic        reset_n = 1'b0;
  logic [3:0]  even = '0;
  logic [3:0]  odd = '0;
  logic        clk125;
  logic [15:0] data;
  logic        word_strobe;
  logic        word_checked;
  logic [4:0]  word_errors;
  logic [15:0] error_count;

  word_stage words (
    .clk250, .reset_n, .even, .odd, .clk125, .data, .word_strobe, .latch()
  );

  prbs_check #(.FLUSH(4)) prbs (
    .clock(clk250), .reset_n, .word_strobe, .data, .pattern(1'b0), .flush(1'b0), .clear(1'b0),
    .word_checked, .word_errors, .error_count
  );

  // capture instants of each word's halves, to place it in the bench's own record
  longint      last_capture;
  longint      earlier_capture;
  longint      assembled_at;
  longint      strobed_at;
  logic [15:0] strobed;
  longint      checked_at;
  logic [15:0] checked_word;
  logic [4:0]  checked_errors;
  logic        counted = 1'b0;
  int          checked = 0;

  always @(negedge clk250) begin
    earlier_capture <= last_capture;
    last_capture    <= $time;
  end

  always @(posedge clk250) begin
    if (reset_n && clk125)
      assembled_at <= earlier_capture;
    if (word_strobe) begin
      strobed    <= data;
      strobed_at <= assembled_at;
    end
    // a checked word is printed on the edge on which the checker adds its errors to the count
    counted <= word_checked;
    if (word_checked) begin
      checked_at     <= strobed_at;
      checked_word   <= strobed;
      checked_errors <= word_errors;
    end
    if (counted) begin
      $display("word %0d %04h %0d", checked_at, checked_word, checked_errors);
      checked = checked + 1;
    end
  end

  // replay of the transistor lane's digitised outputs
  string  path;
  longint release_at;
  longint stop_at;
  longint when;
  int     file;
  int     net;
  int     level;
  int     fields;

  initial begin
    if (!$value$plusargs("events=%s", path) || !$value$plusargs("release=%d", release_at)
        || !$value$plusargs("stop=%d", stop_at)) begin
      $display("lane_check: needs +events=FILE +release=PS +stop=PS");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("lane_check: cannot open %s", path);
      $finish;
    end

    fork
      begin
        #(release_at) reset_n = 1'b1;
      end
      begin
        while (!$feof(file)) begin
          fields = $fscanf(file, "%d %d %d\n", when, net, level);
          if (fields != 3) begin
            $display("lane_check: garbled event line after %0d ps", $time);
            $finish;
          end
          if (when < $time) begin
            $display("lane_check: event at %0d ps out of time order", when);
            $finish;
          end
          #(when - $time);
          case (net)
            0:       clk250 = level[0];
            1, 2, 3, 4: even[net - 1] = level[0];
            5, 6, 7, 8: odd[net - 5] = level[0];
            default: begin
              $display("lane_check: no net %0d", net);
              $finish;
            end
          endcase
        end
        if (stop_at > $time)
          #(stop_at - $time);
        $display("words_checked = %0d", checked);
        $display("checker_errors = %0d", error_count);
        $finish(0);
      end
    join
  end

endmodule
