`timescale 1ps/1fs

module logic_bench;

  localparam logic [6:0] CONTROL        = 7'h00;
  localparam logic [6:0] STATUS         = 7'h01;
  localparam logic [6:0] OFFSET_CODE    = 7'h02;
  localparam logic [6:0] PHASE_CODE     = 7'h03;
  localparam logic [6:0] TRIM_CODE      = 7'h04;
  localparam logic [6:0] THRESHOLD_UP   = 7'h05;
  localparam logic [6:0] THRESHOLD_DOWN = 7'h06;
  localparam logic [6:0] ERROR_COUNT    = 7'h07;
  localparam logic [6:0] PASS_MAP       = 7'h08;
  localparam logic [6:0] CENTRE_CODE    = 7'h0c;
  localparam logic [6:0] CONTOUR        = 7'h40;

  localparam logic [15:0] START_TRAINING = 16'h0001;
  localparam logic [15:0] PRBS_RUNNING   = 16'h0002;
  localparam logic [15:0] PRBS31         = 16'h0004;
  localparam logic [15:0] START_SCAN     = 16'h0008;
  localparam logic [15:0] CLEAR_ERRORS   = 16'h0010;
  localparam logic [15:0] MANUAL         = 16'h0020;

  // a read's address is taken at a rising edge and its word at the fourth rising edge after it
  localparam int READ_LATENCY = 4;

  localparam int IDLE_STATE = 0;
  localparam int WAIT_HOST_STATE = 3;
  localparam int RUN_STATE = 7;

  logic        tx_bit;
  logic        bit_tick;
  logic [14:0] offset_unit;
  logic [2:0]  offset_lsb;
  logic [62:0] phase_unit;
  logic        div_sync;
  logic [3:0]  even;
  logic [3:0]  odd;
  logic        clk250;
  logic        reset_n;
  logic        reg_write;
  logic [6:0]  reg_address;
  logic [15:0] reg_write_data;
  logic [15:0] reg_read_data;
  logic        clk125;
  logic [15:0] data;
  logic [2:0]  host_pattern;

  string       case_name;
  int          problems;
  real         expected_trim;
  real         expected_half_width;
  real         half_width_tolerance;
  int          expect_end_rule;

  lane_model lane (
    .tx_bit, .bit_tick, .offset_unit, .offset_lsb, .phase_unit, .div_sync, .even, .odd, .clk250
  );

  host_tx host (.bit_tick, .pattern(host_pattern), .record(1'b0), .tx_bit);

  gabrel_logic logic_under_test (
    .clk250, .reset_n, .even, .odd, .reg_write, .reg_address, .reg_write_data, .reg_read_data,
    .offset_unit, .offset_lsb, .phase_unit, .div_sync, .clk125, .data
  );

  // code outputs move one step a cycle
  int          offset_previous;
  int          phase_previous;
  int          slew_violations;
  int          offset_now;
  int          phase_now;

  always @(posedge clk250) begin : slew_monitor
    #1;
    offset_now = 8 * $countones(offset_unit) + offset_lsb;
    phase_now = $countones(phase_unit);
    if (reset_n === 1'b1) begin
      if (offset_now - offset_previous > 1 || offset_previous - offset_now > 1 ||
          phase_now - phase_previous > 1 || phase_previous - phase_now > 1)
        slew_violations++;
      for (int i = 1; i < 15; i++)
        if (offset_unit[i] && !offset_unit[i-1]) slew_violations++;
      for (int i = 1; i < 63; i++)
        if (phase_unit[i] && !phase_unit[i-1]) slew_violations++;
    end
    offset_previous = offset_now;
    phase_previous = phase_now;
  end

  // own reference checker on the data word, with no flush
  logic [30:0] reference_history;
  int          reference_errors;
  logic        reference_on;
  logic        reference_pattern;
  logic [46:0] reference_stream;
  logic        predicted;

  always @(posedge clk125) begin : reference_check
    #1;
    reference_stream = {data, reference_history};
    for (int j = 0; j < 16; j++) begin
      if (reference_pattern)
        predicted = reference_stream[3 + j] ^ reference_stream[j];
      else
        predicted = reference_stream[25 + j] ^ reference_stream[24 + j];
      if (reference_on && predicted != reference_stream[31 + j]) reference_errors++;
    end
    reference_history = reference_stream[46:16];
  end

  task automatic fail(input string message);
    problems++;
    $display("problem: %s", message);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk250);
  endtask

  task automatic write_register(input logic [6:0] address, input logic [15:0] value);
    @(negedge clk250);
    reg_address = address;
    reg_write_data = value;
    reg_write = 1'b1;
    @(negedge clk250);
    reg_write = 1'b0;
  endtask

  // the word is sampled half a cycle ahead of the edge at which the host takes it, while it stands
  task automatic read_register(input logic [6:0] address, output logic [15:0] value);
    @(negedge clk250);
    reg_address = address;
    repeat (READ_LATENCY) @(posedge clk250);
    @(negedge clk250);
    value = reg_read_data;
  endtask

  // A new address every cycle, each word taken at the earliest edge the read's latency allows, against the word
  // that a read on its own returns.
  logic [6:0]  burst [128];
  logic [15:0] alone [128];

  task automatic check_read_burst(input int count);
    logic [15:0] value;
    for (int k = 0; k < count; k++) begin
      read_register(burst[k], value);
      alone[k] = value;
    end
    for (int i = 0; i < count + READ_LATENCY; i++) begin
      @(negedge clk250);
      if (i >= READ_LATENCY && reg_read_data !== alone[i - READ_LATENCY])
        fail($sformatf("register %02h read back to back gives %04h, alone %04h", burst[i - READ_LATENCY],
                       reg_read_data, alone[i - READ_LATENCY]));
      if (i < count)
        reg_address = burst[i];
    end
    $display("burst_reads = %0d", count);
  endtask

  logic [15:0] control_now;

  task automatic set_control(input logic [15:0] value);
    control_now = value & (PRBS_RUNNING | PRBS31 | MANUAL);
    write_register(CONTROL, value);
  endtask

  task automatic read_status(output int state, output int status, output logic trained,
                             output logic scan_done, output logic waiting);
    logic [15:0] value;
    read_register(STATUS, value);
    state = value[3:0];
    status = value[7:4];
    trained = value[8];
    scan_done = value[9];
    waiting = value[10];
  endtask

  // training through the registers; the host keeps the line idle until the sequencer waits for it
  task automatic train(input logic prbs31, input int host_delay, output logic trained,
                       output int status, output int cycles_taken);
    int state;
    logic scan_done;
    logic waiting;
    int waited;
    logic [15:0] pattern_bit;
    pattern_bit = prbs31 ? PRBS31 : 16'h0000;
    host_pattern = 3'd0;
    cycles_taken = 0;
    set_control(pattern_bit | START_TRAINING);
    cycles(4);
    waiting = 1'b0;
    trained = 1'b0;
    state = 1;
    while (!waiting && state != IDLE_STATE && cycles_taken < 20000) begin
      read_status(state, status, trained, scan_done, waiting);
      cycles_taken += READ_LATENCY + 1;
    end
    if (waiting) begin
      waited = 0;
      while (waited < host_delay) begin
        read_status(state, status, trained, scan_done, waiting);
        if (!waiting || state != WAIT_HOST_STATE) fail($sformatf("left the wait before the host started (state %0d)", state));
        waited += READ_LATENCY + 1;
        cycles_taken += READ_LATENCY + 1;
      end
      host_pattern = prbs31 ? 3'd2 : 3'd1;
      cycles(64);
      set_control(pattern_bit | PRBS_RUNNING);
      state = WAIT_HOST_STATE;
      while (state != IDLE_STATE && state != RUN_STATE && cycles_taken < 40000) begin
        read_status(state, status, trained, scan_done, waiting);
        cycles_taken += READ_LATENCY + 1;
      end
    end
    read_status(state, status, trained, scan_done, waiting);
    $display("training_cycles = %0d", cycles_taken);
    $display("trained = %0d", trained);
    $display("status = %0d", status);
    $display("state = %0d", state);
  endtask

  task automatic show_codes(output int trim, output int up, output int down, output int centre);
    logic [15:0] value;
    read_register(TRIM_CODE, value); trim = value;
    read_register(THRESHOLD_UP, value); up = value;
    read_register(THRESHOLD_DOWN, value); down = value;
    read_register(CENTRE_CODE, value); centre = value;
    $display("trim_code = %0d", trim);
    $display("threshold_up_code = %0d", up);
    $display("threshold_down_code = %0d", down);
    $display("centre_code = %0d", centre);
  endtask

  task automatic read_pass_map(output logic [63:0] map);
    logic [15:0] value;
    for (int k = 0; k < 4; k++) begin
      read_register(PASS_MAP + k, value);
      map[16*k +: 16] = value;
    end
    $display("pass_map = %016h", map);
  endtask

  // the centring rule, written again from its description
  function automatic int expected_centre(input logic [63:0] map);
    int inner_length = 0, inner_start = 0, edge_length = 0, edge_start = 0, start = 0, length;
    logic in_run = 0;
    for (int i = 0; i <= 64; i++) begin
      if (i < 64 && map[i]) begin
        if (!in_run) start = i;
        in_run = 1;
      end else if (in_run) begin
        in_run = 0;
        length = i - start;
        if (start == 0 || i == 64) begin
          if (length > edge_length) begin edge_length = length; edge_start = start; end
        end else if (length > inner_length) begin
          inner_length = length; inner_start = start;
        end
      end
    end
    if (inner_length != 0) return inner_start + (inner_length - 1) / 2;
    if (edge_length != 0) return edge_start + (edge_length - 1) / 2;
    return -1;
  endfunction

  // the trim rule: the midpoint, a half code rounded down
  function automatic int expected_trim_code(input int up, input int down);
    return (up + down) / 2;
  endfunction

  function automatic logic inner_run_exists(input logic [63:0] map);
    logic found;
    logic in_run;
    int start;
    found = 1'b0;
    in_run = 1'b0;
    start = 0;
    for (int i = 0; i < 64; i++) begin
      if (map[i] && !in_run) start = i;
      if (!map[i] && in_run && start != 0) found = 1'b1;
      in_run = map[i];
    end
    return found;
  endfunction

  // errors counted by the logic over a run at the present codes
  task automatic count_errors(input int words, output int logic_errors, output int own_errors);
    logic [15:0] value;
    write_register(CONTROL, control_now | CLEAR_ERRORS);
    reference_errors = 0;
    reference_on = 1'b1;
    cycles(2 * words);
    reference_on = 1'b0;
    read_register(ERROR_COUNT, value);
    logic_errors = value;
    own_errors = reference_errors;
  endtask

  task automatic check_trained_run(input logic prbs31, input int host_delay);
    logic trained;
    int status, cycles_taken, trim, up, down, centre, logic_errors, own_errors, chosen;
    logic [63:0] map;
    logic end_rule;
    reference_pattern = prbs31;
    train(prbs31, host_delay, trained, status, cycles_taken);
    show_codes(trim, up, down, centre);
    read_pass_map(map);
    if (!trained || status != 0) begin
      fail($sformatf("training ended untrained with status %0d", status));
      return;
    end
    chosen = expected_centre(map);
    end_rule = (chosen >= 0) && !inner_run_exists(map);
    $display("end_rule = %0d", end_rule);
    if (expect_end_rule != 0 && !end_rule) fail("the skew meant to leave no passing run clear of both ends left one");
    if (chosen != centre) fail($sformatf("centre %0d, the rule gives %0d", centre, chosen));
    if (trim != expected_trim_code(up, down))
      fail($sformatf("trim %0d, the rule gives %0d from %0d and %0d", trim, expected_trim_code(up, down), up, down));
    count_errors(512, logic_errors, own_errors);
    $display("run_words = 512");
    $display("run_errors = %0d", logic_errors);
    $display("reference_errors = %0d", own_errors);
    if (logic_errors != 0 || own_errors != 0)
      fail($sformatf("%0d errors (reference %0d) at the trained codes", logic_errors, own_errors));
  endtask

  task automatic case_calibration_fails;
    logic trained;
    int status, cycles_taken, trim, up, down, centre;
    logic [15:0] value;
    train(1'b0, 0, trained, status, cycles_taken);
    show_codes(trim, up, down, centre);
    cycles(200);
    read_register(OFFSET_CODE, value);
    $display("offset_code = %0d", value);
    if (trained) fail("trained although calibration cannot succeed");
    if (status < 1 || status > 3) fail($sformatf("status %0d is not a calibration failure", status));
    if (value != 64 || trim != 64) fail($sformatf("offset code %0d and trim %0d, not 64", value, trim));
  endtask

  task automatic case_latch_start;
    logic trained;
    int status, cycles_taken, trim, up, down, centre;
    real error;
    check_trained_run(1'b0, 0);
    show_codes(trim, up, down, centre);
    error = trim - expected_trim;
    $display("expected_trim = %0.2f", expected_trim);
    if (error > 1.0 || error < -1.0) fail($sformatf("trim %0d is more than one LSB from %0.2f", trim, expected_trim));
  endtask

  task automatic case_dead_pad;
    logic trained;
    int status, cycles_taken, trim, up, down, centre;
    logic [63:0] map;
    logic [15:0] value;
    train(1'b0, 0, trained, status, cycles_taken);
    read_pass_map(map);
    read_register(ERROR_COUNT, value);
    $display("error_count = %0d", value);
    $display("data = %04h", data);
    if (trained || status == 0) fail($sformatf("dead pad trained (status %0d)", status));
    if (map != 0) fail("a phase code passed with a dead pad");
    if (value == 0) fail("no error counted on a dead pad");
    if (data != 16'h0000) fail("the dead pad's words are not all zero, so the all-zero rule was not what failed it");
  endtask

  task automatic case_steps_in_traffic;
    logic [15:0] value;
    int centre, trim, up, down, logic_errors, arrival, first_move, code;
    int steps[8];
    check_trained_run(1'b0, 0);
    if (problems != 0) return;
    show_codes(trim, up, down, centre);
    set_control(PRBS_RUNNING | MANUAL);
    write_register(CONTROL, control_now | CLEAR_ERRORS);
    reference_errors = 0;
    reference_on = 1'b1;
    steps = '{1, 0, -1, 0, 1, 0, -1, 0};
    for (int k = 0; k < 8; k++) begin
      if (k < 4)
        write_register(PHASE_CODE, centre + steps[k]);
      else
        write_register(OFFSET_CODE, trim + steps[k]);
      cycles(200);
    end
    reference_on = 1'b0;
    read_register(ERROR_COUNT, value);
    logic_errors = value;
    $display("step_errors = %0d", logic_errors);
    $display("step_reference_errors = %0d", reference_errors);
    if (logic_errors != 0 || reference_errors != 0)
      fail($sformatf("%0d errors (reference %0d) while codes stepped", logic_errors, reference_errors));

    // A jump of eight codes moves the offset output at the fifth edge after the one that takes the write (decoded
    // write, held target, step direction, code, output register) and then one code a cycle.
    write_register(OFFSET_CODE, trim + 8);
    first_move = -1;
    arrival = -1;
    for (int edge_count = 1; edge_count <= 20 && arrival < 0; edge_count++) begin
      @(posedge clk250);
      #1;
      code = 8 * $countones(offset_unit) + offset_lsb;
      if (code != trim && first_move < 0) first_move = edge_count;
      if (code == trim + 8) arrival = edge_count;
    end
    $display("slew_first_move_edge = %0d", first_move);
    $display("slew_cycles_for_eight = %0d", arrival - first_move + 1);
    if (first_move != 5 || arrival - first_move + 1 != 8)
      fail($sformatf("eight codes moved from edge %0d to edge %0d", first_move, arrival));
    write_register(OFFSET_CODE, trim);
    cycles(20);
  endtask

  task automatic case_eye_scan;
    logic [15:0] value;
    int state, status, centre, trim, up, down, first, last, waited;
    logic trained, scan_done, waiting;
    logic [63:0] map;
    int up_code[64], down_code[64];
    real half[64], error;
    check_trained_run(1'b0, 0);
    if (problems != 0) return;
    show_codes(trim, up, down, centre);
    read_pass_map(map);
    set_control(PRBS_RUNNING | START_SCAN);
    scan_done = 0;
    waited = 0;
    while (!scan_done && waited < 400000) begin
      cycles(100);
      waited += 100;
      read_status(state, status, trained, scan_done, waiting);
    end
    $display("scan_cycles = %0d", waited);
    if (!scan_done) begin
      fail($sformatf("scan did not finish (status %0d)", status));
      return;
    end
    for (int p = 0; p < 64; p++) begin
      read_register(CONTOUR + p, value);
      up_code[p] = value[6:0];
      down_code[p] = value[14:8];
      half[p] = (value[7] || value[15]) ? -1.0 : (up_code[p] - down_code[p]) / 2.0;
      $display("contour %0d %0d %0d", p, value[7] ? -1 : up_code[p], value[15] ? -1 : down_code[p]);
    end
    for (int a = 0; a <= 12; a++) burst[a] = 7'(a);
    for (int p = 0; p < 64; p++) burst[13 + p] = CONTOUR + 7'(p);
    check_read_burst(13 + 64);
    read_register(OFFSET_CODE, value);
    if (value != trim) fail($sformatf("offset code %0d after the scan, trim %0d", value, trim));
    read_register(PHASE_CODE, value);
    if (value != centre) fail($sformatf("phase code %0d after the scan, centre %0d", value, centre));

    // half width at the centre phases against min(h, A - h)
    for (int p = centre - 1; p <= centre + 1; p++) begin
      if (p < 0 || p > 63) continue;
      error = half[p] - expected_half_width;
      $display("half_width %0d = %0.1f", p, half[p]);
      if (error > half_width_tolerance || error < -half_width_tolerance)
        fail($sformatf("half width %0.1f at phase %0d, expected %0.1f +- %0.1f", half[p], p,
                       expected_half_width, half_width_tolerance));
    end

    // narrower toward the edges of the centre's passing run
    first = centre;
    last = centre;
    while (first > 0 && map[first - 1]) first--;
    while (last < 63 && map[last + 1]) last++;
    $display("run = %0d %0d", first, last);
    if (half[first] >= half[centre] && half[last] >= half[centre])
      fail("the contour does not narrow toward the edges of the eye");
    for (int p = 0; p < 64; p++)
      if (!map[p] && half[p] > half[centre]) fail($sformatf("a failing phase %0d is wider than the centre", p));
  endtask

  task automatic case_registers;
    logic [15:0] value, original;
    logic [6:0] read_only [13];
    read_register(CONTROL, value);
    if (value != 0) fail($sformatf("control reads %04h after reset", value));
    set_control(PRBS_RUNNING | PRBS31 | MANUAL | CLEAR_ERRORS);
    read_register(CONTROL, value);
    if (value != (PRBS_RUNNING | PRBS31 | MANUAL)) fail($sformatf("control reads %04h", value));
    write_register(OFFSET_CODE, 16'h002a);
    write_register(PHASE_CODE, 16'h0015);
    cycles(80);
    read_register(OFFSET_CODE, value);
    if (value != 16'h002a) fail($sformatf("offset_code reads %04h", value));
    read_register(PHASE_CODE, value);
    if (value != 16'h0015) fail($sformatf("phase_code reads %04h", value));
    // the idle line keeps the error count rising, so the burst leaves it out
    for (int a = 0; a <= 12; a++) burst[a] = 7'(a);
    burst[ERROR_COUNT] = 7'h0d;
    burst[13] = 7'h3f;
    burst[14] = CONTOUR;
    burst[15] = 7'h7f;
    check_read_burst(16);
    write_register(OFFSET_CODE, 16'hff40);
    write_register(PHASE_CODE, 16'hffc0);
    cycles(80);
    read_register(OFFSET_CODE, value);
    if (value != 16'h0040) fail($sformatf("offset_code reads %04h after a write with high bits", value));
    read_register(PHASE_CODE, value);
    if (value != 16'h0000) fail($sformatf("phase_code reads %04h after a write with high bits", value));
    read_only = '{STATUS, TRIM_CODE, THRESHOLD_UP, THRESHOLD_DOWN, ERROR_COUNT, 7'h08, 7'h09, 7'h0a, 7'h0b,
                  CENTRE_CODE, CONTOUR, 7'h5f, 7'h7f};
    for (int k = 0; k < 13; k++) begin
      read_register(read_only[k], original);
      write_register(read_only[k], read_only[k] == ERROR_COUNT ? 16'h0000 : ~original);
      read_register(read_only[k], value);
      // the idle line keeps the error count rising
      if (read_only[k] == ERROR_COUNT ? value < original : value != original) fail($sformatf("read-only register %02h changed from %04h to %04h", read_only[k], original, value));
    end
    set_control(16'h0000);
    read_register(CONTROL, value);
    if (value != 0) fail($sformatf("control reads %04h after clearing", value));
    $display("registers_checked = %0d", 3 + 13);
  endtask

  initial begin
    reset_n = 1'b0;
    reg_write = 1'b0;
    reg_address = '0;
    reg_write_data = '0;
    host_pattern = 3'd0;
    reference_on = 1'b0;
    reference_pattern = 1'b0;
    reference_history = '0;
    reference_errors = 0;
    slew_violations = 0;
    problems = 0;
    control_now = '0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_bench needs +case=NAME");
    if (!$value$plusargs("expected_trim=%f", expected_trim)) expected_trim = -1.0;
    if (!$value$plusargs("expected_half_width=%f", expected_half_width)) expected_half_width = -1.0;
    if (!$value$plusargs("half_width_tolerance=%f", half_width_tolerance)) half_width_tolerance = 0.0;
    if (!$value$plusargs("expect_end_rule=%d", expect_end_rule)) expect_end_rule = 0;
    #20000;
    reset_n = 1'b1;
    cycles(10);

    if (case_name == "train_prbs7" || case_name == "train_prbs7_ff") check_trained_run(1'b0, 0);
    else if (case_name == "train_prbs31") check_trained_run(1'b1, 0);
    else if (case_name == "calibration_fails") case_calibration_fails();
    else if (case_name == "latch_start_one") case_latch_start();
    else if (case_name == "dead_pad") case_dead_pad();
    else if (case_name == "late_host") check_trained_run(1'b0, 3000);
    else if (case_name == "steps_in_traffic") case_steps_in_traffic();
    else if (case_name == "eye_scan") case_eye_scan();
    else if (case_name == "registers") case_registers();
    else if (case_name.len() > 5 && case_name.substr(0, 4) == "skew_") check_trained_run(1'b0, 0);
    else $fatal(1, "unknown case %s", case_name);

    $display("slew_violations = %0d", slew_violations);
    if (slew_violations != 0) fail("a code output moved more than one step in a cycle");
    $display("verdict %s %s %0d", case_name, problems == 0 ? "pass" : "fail", problems);
    $finish;
  end

endmodule
