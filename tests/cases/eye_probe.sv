`timescale 1ps/1fs

module eye_probe;
  import model_parameters::*;

  logic bit_tick = 0;
  logic sent_bit = 0;
  logic data_sign = 0;
  logic [6:0] state = 7'h5a;
  int bits = 600;
  int spread_ps = 0;
  int delay_ps = 700;
  int inverted = 0;
  int edge_count = 0;
  real height, width;
  int bits_used;

  eye_monitor eye (.data_sign, .bit_tick, .sent_bit);

  // each edge of the data comes early or late by the spread, in turn
  always @(sent_bit) begin
    edge_count++;
    data_sign <= #(delay_ps + ((edge_count % 2) ? spread_ps : -spread_ps)) (inverted ? ~sent_bit : sent_bit);
  end

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "eye_probe needs +params=FILE");
    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("spread_ps=%d", spread_ps));
    void'($value$plusargs("inverted=%d", inverted));
    load(path);
    #1000;
    eye.start();
    repeat (bits) begin
      sent_bit = state[6] ^ state[5];
      state = {state[5:0], sent_bit};
      bit_tick = 1;
      #250 bit_tick = 0;
      #250;
    end
    #2000;
    eye.finish(height, width, bits_used);
    $display("eye_height_mv = %.1f", height * 1.0e3);
    $display("eye_width_ui = %.3f", width);
    $finish;
  end
endmodule
