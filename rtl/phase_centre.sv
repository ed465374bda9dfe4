module phase_centre #(
  parameter int DWELL   = 16,
  parameter int TIMEOUT = 64 * (DWELL * 2 + 64)
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [5:0]  present_code,
  input  logic        settled,
  input  logic        word_checked,
  input  logic [4:0]  word_errors,
  output logic [5:0]  target_code,
  output logic        busy,
  output logic        done,
  output logic [1:0]  status,
  output logic [63:0] pass_map,
  output logic [5:0]  centre
);

  localparam logic [1:0] STATUS_OK = 2'd0;
  localparam logic [1:0] STATUS_NO_PASS = 2'd1;
  localparam logic [1:0] STATUS_TIMEOUT = 2'd2;

  typedef enum logic [3:0] {
    IDLE,
    MEASURE,
    WAIT,
    READ,
    ANALYSE,
    WEIGH,
    RECORD,
    HOLD,
    CHOOSE,
    MOVE
  } state_t;

  state_t                       state;
  logic [6:0]                   index;
  logic                         in_run;
  logic [5:0]                   run_start;
  logic [6:0]                   run_length;
  logic                         run_at_end;
  logic [6:0]                   inner_length;
  logic [5:0]                   inner_start;
  logic [6:0]                   edge_length;
  logic [5:0]                   edge_start;
  logic                         passing;
  logic                         inner_found;
  logic [5:0]                   code_after;
  logic                         edge_found;
  logic                         at_last;
  logic                         past_last;
  logic [63:0]                  unread;
  logic [6:0]                   ended_length;
  logic [5:0]                   ended_start;
  logic                         ended_at_end;
  logic                         longer_than_edge;
  logic                         longer_than_inner;
  logic                         expiring;
  logic                         test_start;
  logic                         test_done;
  logic                         test_pass;

  time_out #(.LIMIT(TIMEOUT)) timer (
    .clock, .reset_n, .restart(state == IDLE && start), .counting(busy), .expiring
  );

  dwell_test #(.DWELL(DWELL)) test (
    .clock, .reset_n, .start(test_start), .settled, .word_checked, .word_errors,
    .busy(), .done(test_done), .pass(test_pass)
  );

  assign run_at_end = (run_start == 6'd0) || past_last;

  // The pass bit of the code under analysis comes from a copy of the map that shifts one code a step, because
  // selecting it by index takes too long at the slow corner.
  // The index's end flags are registered too. The index stands still for more than a cycle wherever they are read.
  // Whether a run was found is registered from the runs, which stand still in HOLD, ahead of CHOOSE, and the next
  // code from the code, which stands still while a dwell runs.
  always_ff @(posedge clock or negedge reset_n) begin : lookup
    if (!reset_n) begin
      passing     <= 1'b0;
      at_last     <= 1'b0;
      past_last   <= 1'b0;
      inner_found <= 1'b0;
      edge_found  <= 1'b0;
      code_after  <= 6'd1;
    end else begin
      passing     <= !index[6] && unread[0];
      at_last     <= index == 7'd63;
      past_last   <= index == 7'd64;
      inner_found <= inner_length != 0;
      edge_found  <= edge_length != 0;
      code_after  <= target_code + 1'b1;
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin : centring
    if (!reset_n) begin
      state             <= IDLE;
      target_code       <= '0;
      busy              <= 1'b0;
      done              <= 1'b0;
      status            <= STATUS_OK;
      pass_map          <= '0;
      centre            <= '0;
      index             <= '0;
      in_run            <= 1'b0;
      run_start         <= '0;
      run_length        <= '0;
      unread            <= '0;
      inner_length      <= '0;
      inner_start       <= '0;
      edge_length       <= '0;
      edge_start        <= '0;
      ended_length      <= '0;
      ended_start       <= '0;
      ended_at_end      <= 1'b0;
      longer_than_edge  <= 1'b0;
      longer_than_inner <= 1'b0;
      test_start        <= 1'b0;
    end else begin
      test_start <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state       <= MEASURE;
            busy        <= 1'b1;
            done        <= 1'b0;
            status      <= STATUS_OK;
            index       <= '0;
            pass_map    <= '0;
            target_code <= '0;
          end
        end

        MEASURE: begin
          test_start <= 1'b1;
          state      <= WAIT;
        end

        WAIT: begin
          if (test_done) begin
            pass_map[index[5:0]] <= test_pass;
            if (at_last) begin
              state        <= READ;
              unread       <= {test_pass, pass_map[62:0]};
              index        <= '0;
              in_run       <= 1'b0;
              inner_length <= '0;
              edge_length  <= '0;
            end else begin
              index       <= index + 1'b1;
              target_code <= code_after;
              state       <= MEASURE;
            end
          end
        end

        // A code takes four cycles: its pass bit is read, a run that ends there is noted, the run is weighed
        // against the longest so far, and the result is recorded. A run ends at its first failing code or past
        // code 63, and its length is counted as it grows.
        READ: state <= ANALYSE;

        ANALYSE: begin
          ended_length <= '0;
          state        <= WEIGH;
          if (passing && !in_run) begin
            in_run     <= 1'b1;
            run_start  <= index[5:0];
            run_length <= 7'd1;
          end else if (passing) begin
            run_length <= run_length + 1'b1;
          end else if (in_run) begin
            in_run       <= 1'b0;
            ended_length <= run_length;
            ended_start  <= run_start;
            ended_at_end <= run_at_end;
          end
        end

        WEIGH: begin
          longer_than_edge  <= ended_length > edge_length;
          longer_than_inner <= ended_length > inner_length;
          state             <= RECORD;
        end

        RECORD: begin
          if (ended_at_end && longer_than_edge) begin
            edge_length <= ended_length;
            edge_start  <= ended_start;
          end else if (!ended_at_end && longer_than_inner) begin
            inner_length <= ended_length;
            inner_start  <= ended_start;
          end

          if (past_last)
            state <= HOLD;
          else begin
            state  <= READ;
            index  <= index + 1'b1;
            unread <= unread >> 1;
          end
        end

        // The runs stand still for this cycle, so that CHOOSE reads them two cycles after their last change. The
        // constraints give those paths two periods.
        HOLD: state <= CHOOSE;

        // the middle of an even run is taken on its lower-delay side
        CHOOSE: begin
          if (inner_found) begin
            centre      <= inner_start + 6'((inner_length - 1'b1) >> 1);
            target_code <= inner_start + 6'((inner_length - 1'b1) >> 1);
            state       <= MOVE;
          end else if (edge_found) begin
            centre      <= edge_start + 6'((edge_length - 1'b1) >> 1);
            target_code <= edge_start + 6'((edge_length - 1'b1) >> 1);
            state       <= MOVE;
          end else begin
            target_code <= centre;
            state       <= IDLE;
            busy        <= 1'b0;
            done        <= 1'b1;
            status      <= STATUS_NO_PASS;
          end
        end

        MOVE: begin
          if (present_code == target_code) begin
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase

      if (busy) begin
        if (expiring) begin
          state  <= IDLE;
          busy   <= 1'b0;
          done   <= 1'b1;
          status <= STATUS_TIMEOUT;
        end
      end
    end
  end

`ifndef SYNTHESIS
  always @(posedge clock) begin : end_check
    if (reset_n && ((state == WAIT && test_done) || state == ANALYSE || state == RECORD))
      assert (at_last == (index == 7'd63) && past_last == (index == 7'd64))
        else $error("phase_centre: end flags out of step with index %0d", index);
  end

  always @(posedge clock) begin : run_check
    if (reset_n && state != IDLE && state != MEASURE && state != WAIT && in_run)
      assert (run_start <= index) else $error("phase_centre: run starts after the code under analysis");
  end
`endif

endmodule
