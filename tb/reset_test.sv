`timescale 1ps/1fs

module reset_test;

  logic        clk250;
  logic        reset_n;
  logic [3:0]  even;
  logic [3:0]  odd;
  logic        reg_write;
  logic [6:0]  reg_address;
  logic [15:0] reg_write_data;
  logic [15:0] reg_read_data;
  logic [14:0] offset_unit;
  logic [2:0]  offset_lsb;
  logic [62:0] phase_unit;
  logic        div_sync;
  logic        clk125;
  logic [15:0] data;
  int          unknown;

  gabrel_logic logic_under_test (
    .clk250, .reset_n, .even, .odd, .reg_write, .reg_address, .reg_write_data, .reg_read_data,
    .offset_unit, .offset_lsb, .phase_unit, .div_sync, .clk125, .data
  );

  function automatic int unknown_bits(input logic [127:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic clock_cycle;
    #2000 clk250 = 1'b1;
    #2000 clk250 = 1'b0;
  endtask

  // Every output, and the read port at every address. The port is registered, so with the clock stopped it
  // shows the word of its reset at every address, and with the clock running each address is held for the
  // four edges a read takes.
  task automatic count_unknown(input string moment, input logic clocked);
    int found = 0;
    for (int address = 0; address < 128; address++) begin
      reg_address = address;
      if (clocked)
        repeat (4) clock_cycle();
      #1;
      found += unknown_bits(reg_read_data, 16);
    end
    reg_address = '0;
    #1;
    found += unknown_bits(offset_unit, 15);
    found += unknown_bits(offset_lsb, 3);
    found += unknown_bits(phase_unit, 63);
    found += unknown_bits(div_sync, 1);
    found += unknown_bits(clk125, 1);
    found += unknown_bits(data, 16);
    $display("unknown_outputs_%s = %0d", moment, found);
    unknown += found;
  endtask

  initial begin
    unknown = 0;
    clk250 = 1'b0;
    even = 4'b0101;
    odd = 4'b0011;
    reg_write = 1'b0;
    reg_address = '0;
    reg_write_data = '0;
    reset_n = 1'b1;
    #1000;
    reset_n = 1'b0;
    #1000;
    count_unknown("in_reset", 1'b0);
    reset_n = 1'b1;
    #1000;
    count_unknown("after_release", 1'b0);
    repeat (8) clock_cycle();
    count_unknown("after_clocks", 1'b1);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
