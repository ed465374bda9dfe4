module eye_scan #(
  parameter int DWELL   = 16,
  parameter int TIMEOUT = 64 * 2 * 10 * (DWELL * 2 + 160)
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [6:0]  trim,
  input  logic [5:0]  centre,
  input  logic [6:0]  present_offset,
  input  logic [5:0]  present_phase,
  input  logic        settled,
  input  logic        word_checked,
  input  logic [4:0]  word_errors,
  input  logic [5:0]  read_address,
  output logic [15:0] read_data,
  output logic [6:0]  target_offset,
  output logic [5:0]  target_phase,
  output logic        busy,
  output logic        done,
  output logic        timed_out
);

  typedef enum logic [2:0] {
    IDLE,
    SIDE,
    TEST,
    WAIT,
    STORE,
    RESTORE
  } state_t;

  state_t                       state;
  logic [15:0]                  contour [64];
  logic [6:0]                   trim_held;
  logic [5:0]                   centre_held;
  logic [5:0]                   phase;
  logic                         down;
  logic signed [8:0]            limit;
  logic signed [8:0]            lower;
  logic signed [8:0]            upper;
  logic signed [8:0]            distance;
  logic signed [8:0]            step;
  logic                         galloping;
  logic                         bisecting;
  logic                         falling;
  logic signed [8:0]            last_up;
  logic signed [8:0]            last_down;
  logic [7:0]                   up_field;
  logic [$clog2(TIMEOUT+2)-1:0] elapsed;
  logic                         test_start;
  logic                         test_done;
  logic                         test_pass;
  logic signed [8:0]            lower_next;
  logic signed [8:0]            upper_next;
  logic signed [8:0]            gallop_down;
  logic signed [8:0]            gallop_up;
  logic signed [8:0]            guess;
  logic signed [8:0]            side_limit;

  dwell_test #(.DWELL(DWELL)) test (
    .clock, .reset_n, .start(test_start), .settled, .word_checked, .word_errors,
    .busy(), .done(test_done), .pass(test_pass)
  );

  assign read_data = contour[read_address];

  // failure grows with the distance from the trim, so the first failing distance is bracketed
  assign lower_next = test_pass ? distance : lower;
  assign upper_next = test_pass ? upper : distance;
  assign gallop_down = (upper_next - 2 * step > lower_next) ? upper_next - 2 * step : lower_next + 1;
  assign gallop_up = (lower_next + 2 * step < upper_next) ? lower_next + 2 * step : upper_next - 1;
  assign guess = down ? last_down : last_up;
  assign side_limit = down ? {2'b00, trim_held} : {2'b00, 7'd127 - trim_held};

  always_ff @(posedge clock or negedge reset_n) begin : scan
    if (!reset_n) begin
      state         <= IDLE;
      trim_held     <= 7'd64;
      centre_held   <= '0;
      phase         <= '0;
      down          <= 1'b0;
      limit         <= '0;
      lower         <= '0;
      upper         <= '0;
      distance      <= '0;
      step          <= '0;
      galloping     <= 1'b0;
      bisecting     <= 1'b0;
      falling       <= 1'b0;
      last_up       <= '0;
      last_down     <= '0;
      up_field      <= '0;
      elapsed       <= '0;
      test_start    <= 1'b0;
      target_offset <= 7'd64;
      target_phase  <= '0;
      busy          <= 1'b0;
      done          <= 1'b0;
      timed_out     <= 1'b0;
      for (int p = 0; p < 64; p++)
        contour[p] <= '0;
    end else begin
      test_start <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state        <= SIDE;
            trim_held    <= trim;
            centre_held  <= centre;
            phase        <= '0;
            target_phase <= '0;
            down         <= 1'b0;
            last_up      <= '0;
            last_down    <= '0;
            busy         <= 1'b1;
            done         <= 1'b0;
            timed_out    <= 1'b0;
            elapsed      <= '0;
          end else begin
            target_offset <= trim;
            target_phase  <= centre;
          end
        end

        SIDE: begin
          limit     <= side_limit;
          lower     <= -9'sd1;
          upper     <= side_limit + 9'sd1;
          distance  <= (guess > side_limit) ? side_limit : guess;
          step      <= 9'sd1;
          galloping <= 1'b0;
          bisecting <= 1'b0;
          state     <= TEST;
        end

        TEST: begin
          target_offset <= down ? trim_held - distance[6:0] : trim_held + distance[6:0];
          test_start    <= 1'b1;
          state         <= WAIT;
        end

        WAIT: begin
          if (test_done) begin
            lower <= lower_next;
            upper <= upper_next;

            if (upper_next - lower_next <= 9'sd1)
              state <= STORE;
            else begin
              state <= TEST;
              if (!galloping && !bisecting) begin
                galloping <= 1'b1;
                falling   <= !test_pass;
                step      <= 9'sd1;
                distance  <= test_pass ? distance + 9'sd1 : distance - 9'sd1;
              end else if (galloping && falling && !test_pass) begin
                step     <= 2 * step;
                distance <= gallop_down;
              end else if (galloping && !falling && test_pass) begin
                step     <= 2 * step;
                distance <= gallop_up;
              end else begin
                galloping <= 1'b0;
                bisecting <= 1'b1;
                distance  <= (lower_next + upper_next) >>> 1;
              end
            end
          end
        end

        STORE: begin
          if (!down) begin
            last_up  <= (upper > limit) ? limit : upper;
            up_field <= (upper > limit) ? 8'h80 | 8'd127 : {1'b0, trim_held + upper[6:0]};
            down     <= 1'b1;
            state    <= SIDE;
          end else begin
            last_down      <= (upper > limit) ? limit : upper;
            contour[phase] <= {(upper > limit) ? 8'h80 : {1'b0, trim_held - upper[6:0]}, up_field};
            down           <= 1'b0;
            if (phase == 6'd63) begin
              state         <= RESTORE;
              target_offset <= trim_held;
              target_phase  <= centre_held;
            end else begin
              phase        <= phase + 1'b1;
              target_phase <= phase + 1'b1;
              state        <= SIDE;
            end
          end
        end

        RESTORE: begin
          if (present_offset == target_offset && present_phase == target_phase) begin
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase

      if (busy && state != RESTORE) begin
        elapsed <= elapsed + 1'b1;
        if (elapsed == TIMEOUT) begin
          state         <= RESTORE;
          timed_out     <= 1'b1;
          target_offset <= trim_held;
          target_phase  <= centre_held;
        end
      end
    end
  end

`ifndef SYNTHESIS
  always @(posedge clock) begin : bracket_check
    if (reset_n && state == TEST)
      assert (distance > lower && distance < upper && distance >= 0 && distance <= limit)
        else $error("eye_scan: distance %0d outside the bracket %0d..%0d", distance, lower, upper);
  end
`endif

endmodule
