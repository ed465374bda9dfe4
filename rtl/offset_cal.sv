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
    MIDPOINT,
    TRIM,
    FINISH
  } state_t;

  state_t                       state;
  logic [$clog2(SETTLE+2)-1:0]  settle_count;
  logic [$clog2(TIMEOUT+2)-1:0] elapsed;
  logic                         expiring;
  logic                         counting;
  logic                         arrived;
  logic                         settled;
  logic [7:0]                   sum;
  logic [6:0]                   code_above;
  logic [6:0]                   code_below;
  logic                         at_top;
  logic                         at_bottom;

  // A code that has stood at its target for SETTLE cycles is still there, because the target moves only where the
  // count restarts, so settled needs no second comparison. That holds while SETTLE is longer than the cycles the
  // slew takes to see a new target (two in gabrel_logic, none when the slew is driven directly).
  assign arrived = (present_code == target_code);

  // Neighbours of the present code and the midpoint's sum are registered each cycle. A code is settled only after
  // it has stood for SETTLE cycles, so these are exact wherever the search reads them.
  always_ff @(posedge clock or negedge reset_n) begin : neighbours
    if (!reset_n) begin
      code_above <= MIDDLE + 1'b1;
      code_below <= MIDDLE - 1'b1;
      at_top     <= 1'b0;
      at_bottom  <= 1'b0;
      sum        <= 8'(2 * MIDDLE);
    end else begin
      code_above <= present_code + 1'b1;
      code_below <= present_code - 1'b1;
      at_top     <= present_code == 7'd127;
      at_bottom  <= present_code == 7'd0;
      sum        <= {1'b0, code_up} + {1'b0, code_down};
    end
  end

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
      settled      <= 1'b0;
      elapsed      <= '0;
      expiring     <= 1'b0;
      counting     <= 1'b0;
    end else begin
      // settled is settle_count == SETTLE, found a cycle ahead; every reset of the count below clears it too
      if (!arrived)
        settle_count <= '0;
      else if (settle_count != SETTLE)
        settle_count <= settle_count + 1'b1;
      settled <= arrived && settle_count >= ($clog2(SETTLE+2))'(SETTLE - 1);

      // counting is busy && state != FINISH and expiring is elapsed == TIMEOUT, each found a cycle ahead
      expiring <= 1'b0;
      if (counting) begin
        elapsed  <= elapsed + 1'b1;
        expiring <= elapsed == ($clog2(TIMEOUT+2))'(TIMEOUT - 1);
        if (expiring) begin
          state       <= FINISH;
          counting    <= 1'b0;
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
            expiring     <= 1'b0;
            counting     <= 1'b1;
            settle_count <= '0;
            settled      <= 1'b0;
          end
        end

        TO_ZERO: begin
          if (settled && !expiring) begin
            settle_count <= '0;
            settled      <= 1'b0;
            if (latch) begin
              state       <= FINISH;
              counting    <= 1'b0;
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
          if (settled && !expiring) begin
            settle_count <= '0;
            settled      <= 1'b0;
            if (latch) begin
              state       <= DOWN;
              code_up     <= present_code;
              target_code <= code_below;
            end else if (at_top) begin
              state       <= FINISH;
              counting    <= 1'b0;
              status      <= STATUS_NEVER_ONE;
              target_code <= MIDDLE;
              trim        <= MIDDLE;
            end else begin
              target_code <= code_above;
            end
          end
        end

        // a latch that still reads 1 at code 0 on the way down is the first failure again
        DOWN: begin
          if (settled && !expiring) begin
            settle_count <= '0;
            settled      <= 1'b0;
            if (!latch) begin
              state     <= MIDPOINT;
              code_down <= present_code;
            end else if (at_bottom) begin
              state       <= FINISH;
              counting    <= 1'b0;
              status      <= STATUS_ONE_AT_ZERO;
              target_code <= MIDDLE;
              trim        <= MIDDLE;
            end else begin
              target_code <= code_below;
            end
          end
        end

        // the midpoint's sum is formed in this cycle
        MIDPOINT: begin
          if (!expiring)
            state <= TRIM;
        end

        // A half code is rounded down. A DAC cell that turns off kicks the latch toward 0 harder than one that turns
        // on kicks it toward 1, and every step down turns a cell off, so code_down can err high and so can the
        // midpoint. The front end's layout keeps that kick small; the rounding leaves what remains unbiased.
        TRIM: begin
          if (!expiring) begin
            state       <= FINISH;
            counting    <= 1'b0;
            trim        <= sum[7:1];
            target_code <= sum[7:1];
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
  initial begin : settle_check
    assert (SETTLE >= 1) else $error("offset_cal: SETTLE below 1 lets the registered neighbours lag the code");
  end

  always @(posedge clock) begin : counting_check
    if (reset_n)
      assert (counting == (busy && state != FINISH)) else $error("offset_cal: time-out count out of step with the search");
  end

  always @(posedge clock) begin : settled_check
    if (reset_n && (state == TO_ZERO || state == UP || state == DOWN) && settled)
      assert (arrived) else $error("offset_cal: settled at code %0d away from the target %0d", present_code, target_code);
  end

  always @(posedge clock) begin : trim_check
    if (reset_n && state == FINISH && status == STATUS_OK)
      assert (code_down < code_up && trim >= code_down && trim <= code_up)
        else $error("offset_cal: trim %0d outside the thresholds %0d and %0d", trim, code_down, code_up);
  end
`endif

endmodule
