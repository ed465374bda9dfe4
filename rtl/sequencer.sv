module sequencer #(
  parameter int SYNC_CYCLES       = 8,
  parameter int SYNC_TIMEOUT      = 512,
  parameter int CALIBRATE_TIMEOUT = 8192,
  parameter int HOST_TIMEOUT      = 65535,
  parameter int CENTRE_TIMEOUT    = 16384,
  parameter int CONFIRM_TIMEOUT   = 1024,
  parameter int SCAN_TIMEOUT      = 1048575,
  parameter int DWELL             = 16
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start_training,
  input  logic       start_scan,
  input  logic       prbs_running,
  input  logic       manual,
  input  logic       settled,
  input  logic       word_checked,
  input  logic [4:0] word_errors,
  input  logic       calibration_done,
  input  logic [1:0] calibration_status,
  input  logic       centring_done,
  input  logic [1:0] centring_status,
  input  logic       scan_finished,
  input  logic       scan_timed_out,
  output logic       calibration_start,
  output logic       centring_start,
  output logic       scan_start,
  output logic       div_sync,
  output logic       clear_errors,
  output logic [3:0] state_code,
  output logic [3:0] status_code,
  output logic       trained,
  output logic       scan_done,
  output logic       waiting_for_host,
  output logic       busy
);

  typedef enum logic [3:0] {
    IDLE       = 4'd0,
    SYNC       = 4'd1,
    CALIBRATE  = 4'd2,
    WAIT_HOST  = 4'd3,
    CENTRE     = 4'd4,
    SYNC_AGAIN = 4'd5,
    CONFIRM    = 4'd6,
    RUN        = 4'd7,
    SCAN       = 4'd8
  } state_t;

  localparam logic [3:0] OK                    = 4'd0;
  localparam logic [3:0] CALIBRATION_ONE_AT_ZERO = 4'd1;
  localparam logic [3:0] CALIBRATION_NEVER_ONE = 4'd2;
  localparam logic [3:0] CALIBRATION_TIMEOUT   = 4'd3;
  localparam logic [3:0] HOST_TIMED_OUT        = 4'd4;
  localparam logic [3:0] CENTRING_NO_PASS      = 4'd5;
  localparam logic [3:0] CENTRING_TIMEOUT      = 4'd6;
  localparam logic [3:0] SYNC_TIMED_OUT        = 4'd7;
  localparam logic [3:0] CONFIRM_ERRORS        = 4'd8;
  localparam logic [3:0] CONFIRM_TIMED_OUT     = 4'd9;
  localparam logic [3:0] SCAN_TIMED_OUT        = 4'd10;

  (* fsm_encoding = "one-hot" *) state_t state;
  logic [19:0] elapsed;
  logic [19:0] last_count;
  logic        expiring;
  logic        synced;
  logic        restarted;
  logic        low_full;
  logic [3:0]  status_next;
  logic        status_written;
  logic [3:0]  left_code;
  logic        left_calibrated;
  logic        left_centred;
  logic        left_confirmed;
  logic        checking;
  logic        confirm_start;
  logic        confirm_done;
  logic        confirm_pass;

  dwell_test #(.DWELL(DWELL)) confirm (
    .clock, .reset_n, .start(confirm_start), .settled, .word_checked, .word_errors,
    .busy(), .done(confirm_done), .pass(confirm_pass)
  );

  // A block clears its done one edge after its start, so done is read from the second cycle on. The starts are
  // registered, high in a step's first cycle, because each fans out to most of its block.

  // The code is formed by comparing the state, not copied from it, so that synthesis may re-encode the state
  // register, one flip-flop a state, and decode it in one gate.
  always_comb begin
    case (state)
      SYNC:       state_code = 4'd1;
      CALIBRATE:  state_code = 4'd2;
      WAIT_HOST:  state_code = 4'd3;
      CENTRE:     state_code = 4'd4;
      SYNC_AGAIN: state_code = 4'd5;
      CONFIRM:    state_code = 4'd6;
      RUN:        state_code = 4'd7;
      SCAN:       state_code = 4'd8;
      default:    state_code = 4'd0;
    endcase
  end
  assign waiting_for_host = (state == WAIT_HOST);
  assign busy = (state != IDLE) && (state != RUN);

  // The count before each step's time-out is registered from the state. It is compared only from the second
  // cycle after a restart, and the state changes only at a restart, so it is always the present step's.
  // A restart takes effect on elapsed a cycle late, where it starts at 1, so that the count is not held up by
  // the decision; the flags in steps cover the cycle between. The high half counts on a carry found a cycle
  // ahead. None of these is read before the first restart, which reset starts, so they need no reset.
  always_ff @(posedge clock) begin : count
    case (state)
      SYNC, SYNC_AGAIN: last_count <= 20'(SYNC_TIMEOUT - 1);
      CALIBRATE:        last_count <= 20'(CALIBRATE_TIMEOUT - 1);
      WAIT_HOST:        last_count <= 20'(HOST_TIMEOUT - 1);
      CENTRE:           last_count <= 20'(CENTRE_TIMEOUT - 1);
      CONFIRM:          last_count <= 20'(CONFIRM_TIMEOUT - 1);
      SCAN:             last_count <= 20'(SCAN_TIMEOUT - 1);
      default:          last_count <= 20'hffffe;
    endcase

    low_full <= !restarted && elapsed[9:0] == 10'd1022;
    if (restarted)
      elapsed <= 20'd1;
    else begin
      elapsed[9:0] <= elapsed[9:0] + 1'b1;
      if (low_full)
        elapsed[19:10] <= elapsed[19:10] + 1'b1;
    end
  end

  // the status of a step that has just ended
  always_comb begin
    case (left_code)
      4'd1, 4'd5: status_next = SYNC_TIMED_OUT;
      4'd2:       status_next = left_calibrated ? {2'b00, calibration_status} : CALIBRATION_TIMEOUT;
      4'd3:       status_next = HOST_TIMED_OUT;
      4'd4:       status_next = (left_centred && centring_status == 2'd1) ? CENTRING_NO_PASS : CENTRING_TIMEOUT;
      4'd6:       status_next = left_confirmed ? CONFIRM_ERRORS : CONFIRM_TIMED_OUT;
      4'd8:       status_next = SCAN_TIMED_OUT;
      default:    status_next = OK;
    endcase
  end

  always_ff @(posedge clock or negedge reset_n) begin : steps
    logic restart;
    if (!reset_n) begin
      state             <= IDLE;
      restarted         <= 1'b1;
      checking          <= 1'b0;
      expiring          <= 1'b0;
      synced            <= 1'b0;
      status_code       <= OK;
      status_written    <= 1'b0;
      left_code         <= '0;
      left_calibrated   <= 1'b0;
      left_centred      <= 1'b0;
      left_confirmed    <= 1'b0;
      trained           <= 1'b0;
      scan_done         <= 1'b0;
      div_sync          <= 1'b0;
      clear_errors      <= 1'b0;
      calibration_start <= 1'b0;
      centring_start    <= 1'b0;
      scan_start        <= 1'b0;
      confirm_start     <= 1'b0;
    end else begin
      clear_errors      <= 1'b0;
      div_sync          <= 1'b0;
      status_written    <= 1'b0;
      calibration_start <= 1'b0;
      centring_start    <= 1'b0;
      scan_start        <= 1'b0;
      confirm_start     <= 1'b0;
      restart = (state == IDLE || state == RUN);

      case (state)
        IDLE, RUN: begin
          if (start_training && !manual) begin
            state          <= SYNC;
            restart = 1'b1;
            status_written <= 1'b1;
            trained        <= 1'b0;
            scan_done      <= 1'b0;
          end else if (start_scan && !manual) begin
            state      <= SCAN;
            restart = 1'b1;
            scan_done  <= 1'b0;
            scan_start <= 1'b1;
          end
        end

        SYNC, SYNC_AGAIN: begin
          div_sync <= !synced;
          if (synced && settled) begin
            restart = 1'b1;
            if (state == SYNC) begin
              state             <= CALIBRATE;
              calibration_start <= 1'b1;
            end else begin
              state         <= CONFIRM;
              confirm_start <= 1'b1;
            end
          end else if (expiring) begin
            state          <= IDLE;
            status_written <= 1'b1;
          end
        end

        CALIBRATE: begin
          if (checking && calibration_done) begin
            restart = 1'b1;
            if (calibration_status == 2'd0)
              state <= WAIT_HOST;
            else begin
              state          <= IDLE;
              status_written <= 1'b1;
            end
          end else if (expiring) begin
            state          <= IDLE;
            status_written <= 1'b1;
          end
        end

        WAIT_HOST: begin
          if (prbs_running) begin
            state          <= CENTRE;
            restart = 1'b1;
            centring_start <= 1'b1;
          end else if (expiring) begin
            state          <= IDLE;
            status_written <= 1'b1;
          end
        end

        CENTRE: begin
          if (checking && centring_done) begin
            restart = 1'b1;
            case (centring_status)
              2'd0: state <= SYNC_AGAIN;
              2'd1: begin
                state          <= IDLE;
                status_written <= 1'b1;
              end
              default: begin
                state          <= IDLE;
                status_written <= 1'b1;
              end
            endcase
          end else if (expiring) begin
            state          <= IDLE;
            status_written <= 1'b1;
          end
        end

        CONFIRM: begin
          if (checking && confirm_done) begin
            restart = 1'b1;
            if (confirm_pass) begin
              state        <= RUN;
              trained      <= 1'b1;
              clear_errors <= 1'b1;
            end else begin
              state          <= IDLE;
              status_written <= 1'b1;
            end
          end else if (expiring) begin
            state          <= IDLE;
            status_written <= 1'b1;
          end
        end

        SCAN: begin
          if (checking && scan_finished) begin
            state     <= IDLE;
            scan_done <= !scan_timed_out;
            if (trained)
              state <= RUN;
            if (scan_timed_out) begin
              status_written <= 1'b1;
            end
          end else if (expiring) begin
            state          <= IDLE;
            status_written <= 1'b1;
            if (trained)
              state <= RUN;
          end
        end

        default: state <= IDLE;
      endcase

      // checking is elapsed != 0, expiring is elapsed at the step's time-out and synced is elapsed >= SYNC_CYCLES,
      // each found a cycle ahead; the state moves only where elapsed restarts or to a state without a time-out
      if (restart) begin
        checking <= 1'b0;
        expiring <= 1'b0;
        synced   <= 1'b0;
      end else if (restarted) begin
        checking <= 1'b1;
        expiring <= 1'b0;
        synced   <= 1'b0;
      end else begin
        checking <= 1'b1;
        expiring <= elapsed == last_count;
        synced   <= elapsed >= 20'(SYNC_CYCLES - 1);
      end

      restarted <= restart;

      // The status code is written a cycle after its step ends, from the step and the way it ended, so that
      // the decision to end a step carries no choice of code. The step is kept by its code, because a copy of the
      // state register would stop synthesis from re-encoding it.
      left_code       <= state_code;
      left_calibrated <= checking && calibration_done;
      left_centred    <= checking && centring_done;
      left_confirmed  <= checking && confirm_done;
      if (status_written)
        status_code <= status_next;
    end
  end

`ifndef SYNTHESIS
  logic [1:0] calibration_status_before;
  logic [1:0] centring_status_before;

  // a block's status stands for the cycle after its done, when the status code is formed from it
  always @(posedge clock) begin : ended_status_check
    calibration_status_before <= calibration_status;
    centring_status_before    <= centring_status;
    if (reset_n && status_written)
      assert (calibration_status == calibration_status_before && centring_status == centring_status_before)
        else $error("sequencer: a block's status changed while its step's code was formed");
  end

  always @(posedge clock) begin : trained_check
    if (reset_n && trained)
      assert (status_code == OK || status_code == SCAN_TIMED_OUT)
        else $error("sequencer: trained with status %0d", status_code);
  end
`endif

endmodule
