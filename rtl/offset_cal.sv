module offset_cal #(
  parameter int SETTLE  = 4,
  parameter int TIMEOUT = 320 * (SETTLE + 3)
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       latch,
  input  logic [6:0] present_code,
  output logic [6:0] target_code,
  output logic       busy,
  output logic       done,
  output logic [1:0] status,
  output logic [6:0] code_up,
  output logic [6:0] code_down,
  output logic [6:0] trim
);

  localparam logic [6:0] MIDDLE = 7'd64;

  localparam logic [1:0] STATUS_OK = 2'd0;
  localparam logic [1:0] STATUS_ONE_AT_ZERO = 2'd1;
  localparam logic [1:0] STATUS_NEVER_ONE = 2'd2;
  localparam logic [1:0] STATUS_TIMEOUT = 2'd3;

  typedef enum logic [2:0] {
    IDLE,
    TO_ZERO,
    UP,
    DOWN,
    FINISH
  } state_t;

  state_t                       state;
  logic [$clog2(SETTLE+2)-1:0]  settle_count;
  logic [$clog2(TIMEOUT+2)-1:0] elapsed;
  logic                         arrived;
  logic                         settled;
  logic [7:0]                   sum;

  assign arrived = (present_code == target_code);
  assign settled = arrived && (settle_count == SETTLE);
  assign sum = {1'b0, code_up} + {1'b0, present_code} + 8'd1;

  always_ff @(posedge clock or negedge reset_n) begin : search
    if (!reset_n) begin
      state        <= IDLE;
      target_code  <= MIDDLE;
      busy         <= 1'b0;
      done         <= 1'b0;
      status       <= STATUS_OK;
      code_up      <= MIDDLE;
      code_down    <= MIDDLE;
      trim         <= MIDDLE;
      settle_count <= '0;
      elapsed      <= '0;
    end else begin
      if (!arrived)
        settle_count <= '0;
      else if (settle_count != SETTLE)
        settle_count <= settle_count + 1'b1;

      if (busy && state != FINISH) begin
        elapsed <= elapsed + 1'b1;
        if (elapsed == TIMEOUT) begin
          state       <= FINISH;
          status      <= STATUS_TIMEOUT;
          target_code <= MIDDLE;
          trim        <= MIDDLE;
        end
      end

      case (state)
        IDLE: begin
          if (start) begin
            state        <= TO_ZERO;
            target_code  <= 7'd0;
            busy         <= 1'b1;
            done         <= 1'b0;
            status       <= STATUS_OK;
            elapsed      <= '0;
            settle_count <= '0;
          end
        end

        TO_ZERO: begin
          if (settled && elapsed != TIMEOUT) begin
            settle_count <= '0;
            if (latch) begin
              state       <= FINISH;
              status      <= STATUS_ONE_AT_ZERO;
              target_code <= MIDDLE;
              trim        <= MIDDLE;
            end else begin
              state       <= UP;
              target_code <= 7'd1;
            end
          end
        end

        UP: begin
          if (settled && elapsed != TIMEOUT) begin
            settle_count <= '0;
            if (latch) begin
              state       <= DOWN;
              code_up     <= present_code;
              target_code <= present_code - 1'b1;
            end else if (present_code == 7'd127) begin
              state       <= FINISH;
              status      <= STATUS_NEVER_ONE;
              target_code <= MIDDLE;
              trim        <= MIDDLE;
            end else begin
              target_code <= present_code + 1'b1;
            end
          end
        end

        // a latch that still reads 1 at code 0 on the way down is the first failure again
        DOWN: begin
          if (settled && elapsed != TIMEOUT) begin
            settle_count <= '0;
            if (!latch) begin
              state       <= FINISH;
              code_down   <= present_code;
              trim        <= sum[7:1];
              target_code <= sum[7:1];
            end else if (present_code == 7'd0) begin
              state       <= FINISH;
              status      <= STATUS_ONE_AT_ZERO;
              target_code <= MIDDLE;
              trim        <= MIDDLE;
            end else begin
              target_code <= present_code - 1'b1;
            end
          end
        end

        FINISH: begin
          if (arrived) begin
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

`ifndef SYNTHESIS
  always @(posedge clock) begin : trim_check
    if (reset_n && state == FINISH && status == STATUS_OK)
      assert (code_down < code_up && trim >= code_down && trim <= code_up)
        else $error("offset_cal: trim %0d outside the thresholds %0d and %0d", trim, code_down, code_up);
  end
`endif

endmodule
