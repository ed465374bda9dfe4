module gabrel_logic #(
  parameter int SETTLE       = 8,
  parameter int FLUSH        = 4,
  parameter int DWELL        = 16,
  parameter int HOST_TIMEOUT = 65535
) (
  input  logic        clk250,
  input  logic        reset_n,
  input  logic [3:0]  even,
  input  logic [3:0]  odd,
  input  logic        reg_write,
  input  logic [6:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [14:0] offset_unit,
  output logic [2:0]  offset_lsb,
  output logic [62:0] phase_unit,
  output logic        div_sync,
  output logic        clk125,
  output logic [15:0] data
);

  logic        reset_sync_n;
  logic        reset_meta_n;
  logic        word_strobe;
  logic        latch;
  logic        start_training;
  logic        prbs_running;
  logic        pattern;
  logic        start_scan;
  logic        host_clear;
  logic        sequencer_clear;
  logic        manual;
  logic [6:0]  manual_offset_next;
  logic [5:0]  manual_phase_next;
  logic [6:0]  offset_target;
  logic [6:0]  offset_present;
  logic [6:0]  offset_previous;
  logic [5:0]  phase_target;
  logic [5:0]  phase_present;
  logic [5:0]  phase_previous;
  logic        changing;
  logic        offset_steady;
  logic        phase_steady;
  logic        settled;
  logic        word_checked;
  logic [4:0]  word_errors;
  logic [15:0] error_count;
  logic        calibration_start;
  logic [6:0]  calibration_target;
  logic        calibration_busy;
  logic        calibration_done;
  logic [1:0]  calibration_status;
  logic [6:0]  code_up;
  logic [6:0]  code_down;
  logic [6:0]  trim;
  logic        centring_start;
  logic [5:0]  centring_target;
  logic        centring_busy;
  logic        centring_done;
  logic [1:0]  centring_status;
  logic [63:0] pass_map;
  logic [5:0]  centre;
  logic        scan_start;
  logic [6:0]  scan_offset;
  logic [5:0]  scan_phase;
  logic        scan_busy;
  logic        scan_finished;
  logic        scan_timed_out;
  logic [15:0] contour;
  logic [63:0] contour_select;
  logic        sync_request;
  logic [3:0]  state_code;
  logic [3:0]  status_code;
  logic        trained;
  logic        scan_done;
  logic        waiting_for_host;
  logic        sequencer_busy;
  logic [7:0]  status_held;
  logic [14:0] offset_unit_next;
  logic [2:0]  offset_lsb_next;
  logic [62:0] phase_unit_next;

  // reset release
  always_ff @(posedge clk250 or negedge reset_n) begin : reset_release
    if (!reset_n) begin
      reset_meta_n <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_sync_n <= reset_meta_n;
    end
  end

  word_stage words (
    .clk250, .reset_n(reset_sync_n), .even, .odd, .clk125, .data, .word_strobe, .latch
  );

  registers register_block (
    .clock(clk250), .reset_n(reset_sync_n), .write(reg_write), .address(reg_address),
    .write_data(reg_write_data), .read_data(reg_read_data),
    .start_training, .prbs_running, .pattern, .start_scan, .clear_errors(host_clear), .manual,
    .manual_offset_next, .manual_phase_next,
    .status({4'd0, status_held[7:4], status_code, status_held[3:0]}),
    .offset_code(offset_present), .phase_code(phase_present), .trim_code(trim),
    .threshold_up_code(code_up), .threshold_down_code(code_down), .error_count, .pass_map,
    .centre_code(centre), .contour_valid(scan_finished && !scan_timed_out), .contour_select, .contour
  );

  // The sequencer writes its status code a cycle after a step ends, so the rest of the status word is held for a
  // cycle too, and a read sees all of it from one moment.
  always_ff @(posedge clk250) begin : status_snapshot
    status_held <= {sequencer_busy, waiting_for_host, scan_done, trained, state_code};
  end

  // code targets; a manual target is taken as the host's write makes it, so that a write moves the code no later
  always_comb begin
    if (manual) begin
      offset_target = manual_offset_next;
      phase_target  = manual_phase_next;
    end else if (scan_busy) begin
      offset_target = scan_offset;
      phase_target  = scan_phase;
    end else begin
      offset_target = calibration_target;
      phase_target  = centring_target;
    end
  end

`ifndef SYNTHESIS
  always @(posedge clk250) begin : single_owner_check
    if (reset_sync_n)
      assert ((32'(calibration_busy) + 32'(centring_busy) + 32'(scan_busy)) <= 1)
        else $error("gabrel_logic: more than one block drives the code targets");
  end
`endif

  // The slews register their targets, and the settled flag is registered, because the target selection and the
  // comparisons behind it do not fit one clk250 period at the slow corner. A code therefore starts to move two
  // cycles after its target, and settled falls two cycles after a target moves.
  code_slew #(.WIDTH(7), .START(64), .AHEAD(1)) offset_slew (
    .clock(clk250), .reset_n(reset_sync_n), .target(offset_target), .present(offset_present), .steady(offset_steady)
  );

  code_slew #(.WIDTH(6), .START(0), .AHEAD(1)) phase_slew (
    .clock(clk250), .reset_n(reset_sync_n), .target(phase_target), .present(phase_present), .steady(phase_steady)
  );

  // a code step or a divider sync disturbs the words for a while, so the checker flushes
  always_ff @(posedge clk250) begin : code_history
    offset_previous <= offset_present;
    phase_previous  <= phase_present;
  end

  assign changing = (offset_present != offset_previous) || (phase_present != phase_previous) || div_sync;

  always_ff @(posedge clk250 or negedge reset_sync_n) begin : settling
    if (!reset_sync_n)
      settled <= 1'b0;
    else
      settled <= !changing && offset_steady && phase_steady;
  end

  offset_encode offset_encoder (.code(offset_present), .offset_unit(offset_unit_next), .offset_lsb(offset_lsb_next));

  phase_encode phase_encoder (.code(phase_present), .phase_unit(phase_unit_next));

  // code outputs
  always_ff @(posedge clk250 or negedge reset_sync_n) begin : code_outputs
    if (!reset_sync_n) begin
      offset_unit <= 15'h00ff;
      offset_lsb  <= '0;
      phase_unit  <= '0;
      div_sync    <= 1'b0;
    end else begin
      offset_unit <= offset_unit_next;
      offset_lsb  <= offset_lsb_next;
      phase_unit  <= phase_unit_next;
      div_sync    <= sync_request;
    end
  end

  prbs_check #(.FLUSH(FLUSH)) prbs (
    .clock(clk250), .reset_n(reset_sync_n), .word_strobe, .data, .pattern, .flush(changing),
    .clear(host_clear || sequencer_clear), .word_checked, .word_errors, .error_count
  );

  offset_cal #(.SETTLE(SETTLE)) calibration (
    .clock(clk250), .reset_n(reset_sync_n), .start(calibration_start), .latch,
    .present_code(offset_present), .target_code(calibration_target), .busy(calibration_busy),
    .done(calibration_done), .status(calibration_status), .code_up, .code_down, .trim
  );

  phase_centre #(.DWELL(DWELL)) centring (
    .clock(clk250), .reset_n(reset_sync_n), .start(centring_start), .present_code(phase_present),
    .settled, .word_checked, .word_errors, .target_code(centring_target), .busy(centring_busy),
    .done(centring_done), .status(centring_status), .pass_map, .centre
  );

  eye_scan #(.DWELL(DWELL)) scan (
    .clock(clk250), .reset_n(reset_sync_n), .start(scan_start), .trim, .centre,
    .present_offset(offset_present), .present_phase(phase_present), .settled, .word_checked,
    .word_errors, .read_select(contour_select), .read_data(contour), .target_offset(scan_offset),
    .target_phase(scan_phase), .busy(scan_busy), .done(scan_finished), .timed_out(scan_timed_out)
  );

  sequencer #(.DWELL(DWELL), .HOST_TIMEOUT(HOST_TIMEOUT)) control (
    .clock(clk250), .reset_n(reset_sync_n), .start_training, .start_scan, .prbs_running, .manual,
    .settled, .word_checked, .word_errors, .calibration_done, .calibration_status, .centring_done,
    .centring_status, .scan_finished, .scan_timed_out, .calibration_start, .centring_start,
    .scan_start, .div_sync(sync_request), .clear_errors(sequencer_clear), .state_code, .status_code,
    .trained, .scan_done, .waiting_for_host, .busy(sequencer_busy)
  );

endmodule
