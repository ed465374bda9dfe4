`timescale 1ps/1fs

module train;

  localparam logic [6:0] CONTROL = 7'h00, STATUS = 7'h01, OFFSET_CODE = 7'h02, PHASE_CODE = 7'h03,
                         TRIM_CODE = 7'h04, THRESHOLD_UP = 7'h05, THRESHOLD_DOWN = 7'h06, CENTRE_CODE = 7'h0c,
                         CONTOUR = 7'h40;
  localparam logic [2:0] IDLE = 3'd0, PRBS7 = 3'd1, PRBS31 = 3'd2, LONG_RUNS = 3'd3;

  logic tx_bit;
  logic bit_tick;
  logic [14:0] offset_unit;
  logic [2:0] offset_lsb;
  logic [62:0] phase_unit;
  logic div_sync;
  logic [3:0] even;
  logic [3:0] odd;
  logic clk250;

  logic reset_n = 0;
  logic reg_write = 0;
  logic [6:0] reg_address = 0;
  logic [15:0] reg_write_data = 0;
  logic [15:0] reg_read_data;
  logic [14:0] logic_offset_unit;
  logic [2:0] logic_offset_lsb;
  logic [62:0] logic_phase_unit;
  logic logic_div_sync;
  logic clk125;
  logic [15:0] data;

  logic no_logic = 0;
  logic [14:0] fixed_offset_unit;
  logic [2:0] fixed_offset_lsb;
  logic [62:0] fixed_phase_unit;
  logic fixed_div_sync = 1;

  logic [2:0] pattern = IDLE;
  logic record = 0;
  logic capture = 0;
  logic received [$];

  int trace_file = 0;
  string trace_name;

  lane_model lane (.tx_bit, .bit_tick, .offset_unit, .offset_lsb, .phase_unit, .div_sync, .even, .odd, .clk250);

  host_tx host (.bit_tick, .pattern, .record, .tx_bit);

  gabrel_logic logic_block (
    .clk250, .reset_n, .even, .odd, .reg_write, .reg_address, .reg_write_data, .reg_read_data,
    .offset_unit(logic_offset_unit), .offset_lsb(logic_offset_lsb), .phase_unit(logic_phase_unit),
    .div_sync(logic_div_sync), .clk125, .data
  );

  assign offset_unit = no_logic ? fixed_offset_unit : logic_offset_unit;
  assign offset_lsb = no_logic ? fixed_offset_lsb : logic_offset_lsb;
  assign phase_unit = no_logic ? fixed_phase_unit : logic_phase_unit;
  assign div_sync = no_logic ? fixed_div_sync : logic_div_sync;

  // words as the logic takes them: falling clk250, even bit first
  always @(negedge clk250) if (capture)
    for (int i = 0; i < 4; i++) begin
      received.push_back(even[i]);
      received.push_back(odd[i]);
    end

  // codes and sequencer state against time, while the register port rests on status
  int traced_offset = -1, traced_phase = -1, traced_state = -1;
  int offset_now, phase_now, state_now;
  always @(negedge clk250) if (trace_file != 0 && !$isunknown(offset_unit) && !$isunknown(offset_lsb) && !$isunknown(phase_unit)) begin
    offset_now = 8 * $countones(offset_unit) + offset_lsb;
    phase_now = $countones(phase_unit);
    state_now = (!no_logic && reg_address == STATUS && !$isunknown(reg_read_data)) ? reg_read_data[3:0] : traced_state;
    if (offset_now != traced_offset || phase_now != traced_phase || state_now != traced_state)
      $fdisplay(trace_file, "%.3f %0d %0d %0d", $realtime / 1000.0, offset_now, phase_now, state_now);
    traced_offset = offset_now;
    traced_phase = phase_now;
    traced_state = state_now;
  end

  task automatic write_register(logic [6:0] address, logic [15:0] value);
    @(negedge clk250);
    #1;
    reg_address = address;
    reg_write_data = value;
    reg_write = 1;
    @(negedge clk250);
    #1;
    reg_write = 0;
    reg_address = STATUS;
  endtask

  // the read port returns a word at the fourth rising edge after the one that takes its address
  task automatic read_register(logic [6:0] address, output logic [15:0] value);
    @(negedge clk250);
    #1;
    reg_address = address;
    repeat (4) @(posedge clk250);
    @(negedge clk250);
    value = reg_read_data;
    reg_address = STATUS;
    assert (!$isunknown(value)) else $error("register %h reads unknown", address);
  endtask

  // alignment of the received bits with the bits sent, found on the first bits and counted over all
  task automatic compare(input int latency_limit, output int checked, output int errors, output int latency);
    int count, probe;
    probe = received.size() < 256 ? received.size() : 256;
    errors = -1;
    latency = -1;
    checked = received.size();
    for (int shift = 0; shift <= latency_limit; shift++) begin
      if (shift + received.size() > host.sent.size()) break;
      count = 0;
      for (int i = 0; i < probe; i++) if (received[i] !== host.sent[i + shift]) count++;
      if (errors < 0 || count < errors) begin
        errors = count;
        latency = shift;
      end
    end
    if (errors < 0) $fatal(1, "%0d bits received against %0d sent leave nothing to compare", received.size(),
                           host.sent.size());
    errors = 0;
    for (int i = 0; i < received.size(); i++) if (received[i] !== host.sent[i + latency]) errors++;
  endtask

  // recording leads the capture by 64 bits, longer than the lane's latency
  task automatic capture_bits(input int count, output int checked, output int errors, output int latency);
    record = 1;
    lane.eye.start();
    repeat (64) @(posedge bit_tick);
    capture = 1;
    repeat (count) @(posedge bit_tick);
    capture = 0;
    repeat (64) @(posedge bit_tick);
    record = 0;
    compare(256, checked, errors, latency);
  endtask

  task automatic print_eye();
    real height, width;
    int bits_used;
    lane.eye.finish(height, width, bits_used);
    $display("eye_bits = %0d", bits_used);
    $display("eye_height_mv = %.1f", height * 1.0e3);
    $display("eye_width_ui = %.3f", width);
    $display("data_crossing_ps = %.1f", lane.eye.crossing_ps);
  endtask

  // fixed codes, no logic
  task automatic plain_run();
    int offset_code = 64, phase_code = 0, bits = 2000, checked, errors, latency;
    void'($value$plusargs("offset_code=%d", offset_code));
    void'($value$plusargs("phase_code=%d", phase_code));
    void'($value$plusargs("bits=%d", bits));
    assert (offset_code >= 0 && offset_code <= 127) else $fatal(1, "+offset_code must lie within 0 to 127");
    assert (phase_code >= 0 && phase_code <= 63) else $fatal(1, "+phase_code must lie within 0 to 63");
    fixed_offset_unit = 15'h7fff >> (15 - offset_code / 8);
    fixed_offset_lsb = offset_code % 8;
    fixed_phase_unit = phase_code == 0 ? 63'd0 : 63'h7fffffffffffffff >> (63 - phase_code);
    pattern = PRBS7;
    fixed_div_sync = 1;
    repeat (8) @(posedge clk250);
    fixed_div_sync = 0;
    repeat (4) @(posedge clk250);
    capture_bits(bits, checked, errors, latency);
    $display("offset_code = %0d", offset_code);
    $display("phase_code = %0d", phase_code);
    $display("bit_errors = %0d", errors);
    $display("bits_checked = %0d", checked);
    $display("latency_bits = %0d", latency);
    print_eye();
  endtask

  task automatic wait_status(input int bit_mask, input int limit, output logic [15:0] status);
    int cycles = 0;
    do begin
      read_register(STATUS, status);
      cycles++;
    end while ((status & bit_mask) == 0 && status[7:4] == 0 && cycles < limit);
  endtask

  // the long run on the codes held at the failure, so that a failed lane still shows its errors; no eye, as the
  // limiter may not switch at all
  task automatic fail_training(logic [15:0] status, string reason);
    logic [15:0] value;
    $display("trained = 0");
    $display("status = %0d", status[7:4]);
    $display("state = %0d", status[3:0]);
    read_register(OFFSET_CODE, value);
    $display("held_offset_code = %0d", value[6:0]);
    read_register(PHASE_CODE, value);
    $display("held_phase_code = %0d", value[5:0]);
    long_run();
    $fatal(1, "training failed: %s", reason);
  endtask

  function automatic int longest_run(int first, int count);
    int best = 0, run = 0;
    for (int i = first; i < first + count && i < host.sent.size(); i++) begin
      run = (i > first && host.sent[i] == host.sent[i - 1]) ? run + 1 : 1;
      if (run > best) best = run;
    end
    return best;
  endfunction

  task automatic long_run();
    int long_bits = 1500, checked, errors, latency;
    void'($value$plusargs("long_bits=%d", long_bits));
    pattern = LONG_RUNS;
    repeat (32) @(posedge bit_tick);
    host.sent.delete();
    received.delete();
    capture_bits(long_bits, checked, errors, latency);
    $display("cid_run_bits = %0d", longest_run(latency, checked));
    $display("cid_errors = %0d", errors);
    $display("long_run_bits = %0d", checked);
  endtask

  task automatic training_run();
    logic [15:0] status, value, contour;
    logic [15:0] pattern_bit;
    logic [2:0] training_pattern;
    string pattern_name;
    realtime started;

    training_pattern = PRBS7;
    pattern_bit = 0;
    if ($value$plusargs("pattern=%s", pattern_name)) begin
      if (pattern_name == "prbs31") begin
        training_pattern = PRBS31;
        pattern_bit = 16'h0004;
      end else if (pattern_name != "prbs7") $fatal(1, "+pattern=%s: training runs on prbs7 or prbs31", pattern_name);
    end

    // reset, calibration on an idle line
    pattern = IDLE;
    reg_address = STATUS;
    reset_n = 0;
    repeat (4) @(posedge clk250);
    reset_n = 1;
    repeat (4) @(posedge clk250);
    started = $realtime;
    write_register(CONTROL, 16'h0001 | pattern_bit);

    // the host starts PRBS when the sequencer asks for it
    wait_status(16'h0500, 100000, status);
    if (status[7:4] != 0) fail_training(status, "calibration");
    if (status[10] == 0) fail_training(status, "the sequencer never waited for the host");
    pattern = training_pattern;
    repeat (64) @(posedge bit_tick);
    write_register(CONTROL, 16'h0002 | pattern_bit);
    wait_status(16'h0100, 400000, status);
    if (status[7:4] != 0 || status[8] == 0) fail_training(status, "centring");

    $display("trained = 1");
    $display("training_us = %.3f", ($realtime - started) / 1.0e6);
    $display("status = %0d", status[7:4]);
    $display("state = %0d", status[3:0]);
    read_register(OFFSET_CODE, value);
    $display("offset_code = %0d", value[6:0]);
    read_register(PHASE_CODE, value);
    $display("phase_code = %0d", value[5:0]);
    read_register(TRIM_CODE, value);
    $display("trim_code = %0d", value[6:0]);
    read_register(THRESHOLD_UP, value);
    $display("threshold_up_code = %0d", value[6:0]);
    read_register(THRESHOLD_DOWN, value);
    $display("threshold_down_code = %0d", value[6:0]);
    read_register(CENTRE_CODE, value);
    $display("centre_code = %0d", value[5:0]);

    long_run();
    print_eye();

    // eye scan
    pattern = training_pattern;
    repeat (64) @(posedge bit_tick);
    write_register(CONTROL, 16'h000a | pattern_bit);
    wait_status(16'h0200, 2000000, status);
    if (status[7:4] != 0 || status[9] == 0) $fatal(1, "eye scan failed with status %0d", status[7:4]);
    for (int p = 0; p < 64; p++) begin
      read_register(CONTOUR + p, contour);
      $display("contour %0d %0d %0d", p, contour[6:0], contour[14:8]);
    end
  endtask

  initial begin
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0) $fatal(1, "trace file %s cannot be opened", trace_name);
    end
    no_logic = $test$plusargs("no_logic");
    if (no_logic) plain_run();
    else training_run();
    if (trace_file != 0) $fclose(trace_file);
    $finish;
  end

endmodule
