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

  state_t      state;
  logic [19:0] elapsed;
  logic [19:0] limit;
  logic        first;
  logic        checking;
  logic        confirm_start;
  logic        confirm_done;
  logic        confirm_pass;

  dwell_test #(.DWELL(DWELL)) confirm (
    .clock, .reset_n, .start(confirm_start), .settled, .word_checked, .word_errors,
    .busy(), .done(confirm_done), .pass(confirm_pass)
  );

  // a block clears its done one edge after its start, so done is read from the second cycle on
  assign first = (elapsed == 20'd0);
  assign checking = !first;
  assign calibration_start = (state == CALIBRATE) && first;
  assign centring_start = (state == CENTRE) && first;
  assign scan_start = (state == SCAN) && first;
  assign confirm_start = (state == CONFIRM) && first;

  assign state_code = state;
  assign waiting_for_host = (state == WAIT_HOST);
  assign busy = (state != IDLE) && (state != RUN);

  always_comb begin
    case (state)
      SYNC, SYNC_AGAIN: limit = 20'(SYNC_TIMEOUT);
      CALIBRATE:        limit = 20'(CALIBRATE_TIMEOUT);
      WAIT_HOST:        limit = 20'(HOST_TIMEOUT);
      CENTRE:           limit = 20'(CENTRE_TIMEOUT);
      CONFIRM:          limit = 20'(CONFIRM_TIMEOUT);
      SCAN:             limit = 20'(SCAN_TIMEOUT);
      default:          limit = 20'hfffff;
    endcase
  end

  always_ff @(posedge clock or negedge reset_n) begin : steps
    if (!reset_n) begin
      state        <= IDLE;
      elapsed      <= '0;
      status_code  <= OK;
      trained      <= 1'b0;
      scan_done    <= 1'b0;
      div_sync     <= 1'b0;
      clear_errors <= 1'b0;
    end else begin
      clear_errors <= 1'b0;
      div_sync     <= 1'b0;

      if (state == IDLE || state == RUN)
        elapsed <= '0;
      else
        elapsed <= elapsed + 1'b1;

      case (state)
        IDLE, RUN: begin
          if (start_training && !manual) begin
            state       <= SYNC;
            elapsed     <= '0;
            status_code <= OK;
            trained     <= 1'b0;
            scan_done   <= 1'b0;
          end else if (start_scan && !manual) begin
            state     <= SCAN;
            elapsed   <= '0;
            scan_done <= 1'b0;
          end
        end

        SYNC, SYNC_AGAIN: begin
          div_sync <= (elapsed < 20'(SYNC_CYCLES));
          if (elapsed >= 20'(SYNC_CYCLES) && settled) begin
            elapsed <= '0;
            if (state == SYNC)
              state <= CALIBRATE;
            else
              state <= CONFIRM;
          end else if (elapsed == limit) begin
            state       <= IDLE;
            status_code <= SYNC_TIMED_OUT;
          end
        end

        CALIBRATE: begin
          if (checking && calibration_done) begin
            elapsed <= '0;
            if (calibration_status == 2'd0)
              state <= WAIT_HOST;
            else begin
              state       <= IDLE;
              status_code <= {2'b00, calibration_status};
            end
          end else if (elapsed == limit) begin
            state       <= IDLE;
            status_code <= CALIBRATION_TIMEOUT;
          end
        end

        WAIT_HOST: begin
          if (prbs_running) begin
            state   <= CENTRE;
            elapsed <= '0;
          end else if (elapsed == limit) begin
            state       <= IDLE;
            status_code <= HOST_TIMED_OUT;
          end
        end

        CENTRE: begin
          if (checking && centring_done) begin
            elapsed <= '0;
            case (centring_status)
              2'd0: state <= SYNC_AGAIN;
              2'd1: begin
                state       <= IDLE;
                status_code <= CENTRING_NO_PASS;
              end
              default: begin
                state       <= IDLE;
                status_code <= CENTRING_TIMEOUT;
              end
            endcase
          end else if (elapsed == limit) begin
            state       <= IDLE;
            status_code <= CENTRING_TIMEOUT;
          end
        end

        CONFIRM: begin
          if (checking && confirm_done) begin
            elapsed <= '0;
            if (confirm_pass) begin
              state        <= RUN;
              trained      <= 1'b1;
              clear_errors <= 1'b1;
            end else begin
              state       <= IDLE;
              status_code <= CONFIRM_ERRORS;
            end
          end else if (elapsed == limit) begin
            state       <= IDLE;
            status_code <= CONFIRM_TIMED_OUT;
          end
        end

        SCAN: begin
          if (checking && scan_finished) begin
            state     <= IDLE;
            scan_done <= !scan_timed_out;
            if (trained)
              state <= RUN;
            if (scan_timed_out)
              status_code <= SCAN_TIMED_OUT;
          end else if (elapsed == limit) begin
            state       <= IDLE;
            status_code <= SCAN_TIMED_OUT;
            if (trained)
              state <= RUN;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

`ifndef SYNTHESIS
  always @(posedge clock) begin : trained_check
    if (reset_n && trained)
      assert (status_code == OK || status_code == SCAN_TIMED_OUT)
        else $error("sequencer: trained with status %0d", status_code);
  end
`endif

endmodule
