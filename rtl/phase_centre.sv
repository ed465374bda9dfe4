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

  typedef enum logic [2:0] {
    IDLE,
    MEASURE,
    WAIT,
    ANALYSE,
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
  logic [$clog2(TIMEOUT+2)-1:0] elapsed;
  logic                         test_start;
  logic                         test_done;
  logic                         test_pass;

  dwell_test #(.DWELL(DWELL)) test (
    .clock, .reset_n, .start(test_start), .settled, .word_checked, .word_errors,
    .busy(), .done(test_done), .pass(test_pass)
  );

  assign passing = (index < 7'd64) && pass_map[index[5:0]];
  assign run_length = index - {1'b0, run_start};
  assign run_at_end = (run_start == 6'd0) || (index == 7'd64);

  always_ff @(posedge clock or negedge reset_n) begin : centring
    if (!reset_n) begin
      state        <= IDLE;
      target_code  <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      status       <= STATUS_OK;
      pass_map     <= '0;
      centre       <= '0;
      index        <= '0;
      in_run       <= 1'b0;
      run_start    <= '0;
      inner_length <= '0;
      inner_start  <= '0;
      edge_length  <= '0;
      edge_start   <= '0;
      elapsed      <= '0;
      test_start   <= 1'b0;
    end else begin
      test_start <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state       <= MEASURE;
            busy        <= 1'b1;
            done        <= 1'b0;
            status      <= STATUS_OK;
            elapsed     <= '0;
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
            if (index == 7'd63) begin
              state        <= ANALYSE;
              index        <= '0;
              in_run       <= 1'b0;
              inner_length <= '0;
              edge_length  <= '0;
            end else begin
              index       <= index + 1'b1;
              target_code <= target_code + 1'b1;
              state       <= MEASURE;
            end
          end
        end

        // one code a cycle, and a run ends at the first failing code or past code 63
        ANALYSE: begin
          if (passing && !in_run) begin
            in_run    <= 1'b1;
            run_start <= index[5:0];
          end else if (!passing && in_run) begin
            in_run <= 1'b0;
            if (run_at_end && run_length > edge_length) begin
              edge_length <= run_length;
              edge_start  <= run_start;
            end else if (!run_at_end && run_length > inner_length) begin
              inner_length <= run_length;
              inner_start  <= run_start;
            end
          end

          if (index == 7'd64)
            state <= CHOOSE;
          else
            index <= index + 1'b1;
        end

        // the middle of an even run is taken on its lower-delay side
        CHOOSE: begin
          if (inner_length != 0) begin
            centre      <= inner_start + 6'((inner_length - 1'b1) >> 1);
            target_code <= inner_start + 6'((inner_length - 1'b1) >> 1);
            state       <= MOVE;
          end else if (edge_length != 0) begin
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
        elapsed <= elapsed + 1'b1;
        if (elapsed == TIMEOUT) begin
          state  <= IDLE;
          busy   <= 1'b0;
          done   <= 1'b1;
          status <= STATUS_TIMEOUT;
        end
      end
    end
  end

`ifndef SYNTHESIS
  always @(posedge clock) begin : run_check
    if (reset_n && state == ANALYSE && in_run)
      assert (run_start <= index) else $error("phase_centre: run starts after the code under analysis");
  end
`endif

endmodule
