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
  input  logic [63:0] read_select,
  output logic [15:0] read_data,
  output logic [6:0]  target_offset,
  output logic [5:0]  target_phase,
  output logic        busy,
  output logic        done,
  output logic        timed_out
);

  typedef enum logic [3:0] {
    IDLE,
    SIDE,
    BRACKET,
    CLIP,
    AIM,
    TEST,
    WAIT,
    PLAN,
    SPAN,
    COMPARE,
    DECIDE,
    CHOOSE,
    STORE,
    RETURN,
    LAND,
    RESTORE
  } state_t;

  state_t                       state;
  logic [15:0]                  contour [64];
  logic [15:0]                  read_groups [8];
  logic [6:0]                   trim_held;
  logic [5:0]                   centre_held;
  logic [5:0]                   phase;
  logic [5:0]                   phase_after;
  logic                         last_phase;
  logic                         arrived;
  logic                         counting;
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
  logic signed [8:0]            guess;
  logic [7:0]                   up_field;
  logic                         expiring;
  logic                         test_start;
  logic                         test_done;
  logic                         test_pass;
  logic                         passed;
  logic                         narrow;
  logic                         gallop_fits;
  logic                         guess_beyond;
  logic signed [8:0]            lower_above;
  logic signed [8:0]            upper_below;
  logic signed [8:0]            distance_above;
  logic signed [8:0]            distance_below;
  logic signed [8:0]            span;
  logic                         over_limit;
  logic [7:0]                   contour_row;
  logic [7:0]                   contour_column;
  logic [15:0]                  contour_word;

  // a nine-bit sum kept as its low five bits with their carry and the high four bits for either carry
  typedef struct packed {
    logic [3:0] high;
    logic [3:0] high_carried;
    logic [5:0] low;
  } split_sum_t;

  split_sum_t width;
  split_sum_t margin;
  split_sum_t down_candidate;
  split_sum_t up_candidate;
  split_sum_t bracket_sum;
  split_sum_t offset_above;
  split_sum_t offset_below;
  split_sum_t code_above;
  split_sum_t code_below;

  function automatic split_sum_t split_add(input logic [8:0] a, input logic [8:0] b, input logic carry);
    split_sum_t sum;
    sum.low          = 6'(a[4:0]) + 6'(b[4:0]) + 6'(carry);
    sum.high         = a[8:5] + b[8:5];
    sum.high_carried = a[8:5] + b[8:5] + 1'b1;
    return sum;
  endfunction

  function automatic logic signed [8:0] joined(input split_sum_t sum);
    return {sum.low[5] ? sum.high_carried : sum.high, sum.low[4:0]};
  endfunction

  assign counting = busy && state != RETURN && state != LAND && state != RESTORE;

  time_out #(.LIMIT(TIMEOUT)) timer (
    .clock, .reset_n, .restart(state == IDLE && start), .counting, .expiring
  );

  dwell_test #(.DWELL(DWELL)) test (
    .clock, .reset_n, .start(test_start), .settled, .word_checked, .word_errors,
    .busy(), .done(test_done), .pass(test_pass)
  );

  // The read port selects its word by AND and OR from a one-hot select rather than a tree of four-way
  // multiplexers, which take over a nanosecond a level at the slow corner. Each group of eight words is selected
  // into a register, so read_data follows read_select by one clock edge. The groups are reloaded every cycle and
  // read only through the register block's select, so they need no reset.
  always_ff @(posedge clock) begin : read_port
    logic [15:0] group;
    for (int g = 0; g < 8; g++) begin
      group = '0;
      for (int c = 0; c < 8; c++)
        group |= contour[8*g + c] & {16{read_select[8*g + c]}};
      read_groups[g] <= group;
    end
  end

  always_comb begin
    read_data = '0;
    for (int g = 0; g < 8; g++)
      read_data |= read_groups[g];
  end

  // Every sum that a step needs is registered each cycle from the bracket, distance and step, which change at
  // most once in three cycles, so that no step adds and selects in the same clk250 period at the slow corner.
  // These registers are reloaded every cycle and read only in the steps of a scan, so they need no reset.
  // The wider ones are split, and the state that reads one picks its high bits by the carry. The offset codes are
  // formed in nine bits and cut to seven, which wraps them as the seven-bit sums did.
  always_ff @(posedge clock) begin : sums
    width          <= split_add(upper, ~lower, 1'b1);
    down_candidate <= split_add(upper, ~9'(2 * step), 1'b1);
    up_candidate   <= split_add(lower, 9'(2 * step), 1'b0);
    bracket_sum    <= split_add(lower, upper, 1'b0);
    lower_above    <= lower + 9'sd1;
    upper_below    <= upper - 9'sd1;
    distance_above <= distance + 9'sd1;
    distance_below <= distance - 9'sd1;
    offset_above   <= split_add({2'b00, trim_held}, {2'b00, distance[6:0]}, 1'b0);
    offset_below   <= split_add({2'b00, trim_held}, ~{2'b00, distance[6:0]}, 1'b1);
    code_above     <= split_add({2'b00, trim_held}, {2'b00, upper[6:0]}, 1'b0);
    code_below     <= split_add({2'b00, trim_held}, ~{2'b00, upper[6:0]}, 1'b1);
    over_limit     <= upper > limit;
    span           <= joined(width);
    guess_beyond   <= guess > limit;
    phase_after    <= phase + 1'b1;
    last_phase     <= phase == 6'd63;
    arrived        <= present_offset == target_offset && present_phase == target_phase;
  end

  // The contour memory is written a cycle after its word is formed, at the word that the row and column select.
  // Both are decoded from the phase when the word is formed, and the row is all zero when nothing is written.
  // The words need no reset, because the register block reads them only once a scan has written all of them.
  always_ff @(posedge clock) begin : memory
    for (int p = 0; p < 64; p++)
      if (contour_row[p / 8] && contour_column[p % 8])
        contour[p] <= contour_word;
  end

  // The bracket is set in BRACKET and narrowed by each dwell's outcome. The sums above are read only after it is
  // set, so it needs no reset, and it leaves registers whose clock-to-output delay is the shorter one.
  always_ff @(posedge clock) begin : bracket
    if (state == BRACKET) begin
      lower <= -9'sd1;
      upper <= limit + 9'sd1;
    end else if (state == WAIT && test_done) begin
      if (test_pass)
        lower <= distance;
      else
        upper <= distance;
    end
  end

  // failure grows with the distance from the trim, so the first failing distance is bracketed
  always_ff @(posedge clock or negedge reset_n) begin : scan
    if (!reset_n) begin
      state          <= IDLE;
      trim_held      <= 7'd64;
      centre_held    <= '0;
      phase          <= '0;
      down           <= 1'b0;
      limit          <= '0;
      distance       <= '0;
      step           <= '0;
      galloping      <= 1'b0;
      bisecting      <= 1'b0;
      falling        <= 1'b0;
      last_up        <= '0;
      last_down      <= '0;
      guess          <= '0;
      up_field       <= '0;
      test_start     <= 1'b0;
      passed         <= 1'b0;
      narrow         <= 1'b0;
      margin         <= '0;
      gallop_fits    <= 1'b0;
      contour_row    <= '0;
      contour_column <= '0;
      contour_word   <= '0;
      target_offset  <= 7'd64;
      target_phase   <= '0;
      busy           <= 1'b0;
      done           <= 1'b0;
      timed_out      <= 1'b0;
    end else begin
      test_start  <= 1'b0;
      contour_row <= '0;

      case (state)
        IDLE: begin
          phase <= '0;
          if (start) begin
            state        <= SIDE;
            trim_held    <= trim;
            centre_held  <= centre;
            target_phase <= '0;
            down         <= 1'b0;
            last_up      <= '0;
            last_down    <= '0;
            busy         <= 1'b1;
            done         <= 1'b0;
            timed_out    <= 1'b0;
          end else begin
            target_offset <= trim;
            target_phase  <= centre;
          end
        end

        SIDE: begin
          limit     <= down ? {2'b00, trim_held} : {2'b00, ~trim_held};
          guess     <= down ? last_down : last_up;
          step      <= 9'sd1;
          galloping <= 1'b0;
          bisecting <= 1'b0;
          state     <= BRACKET;
        end

        // guess_beyond is formed from the guess and the limit in this cycle
        BRACKET: state <= CLIP;

        CLIP: begin
          distance <= guess_beyond ? limit : guess;
          state    <= AIM;
        end

        // the offset codes for the new distance are formed in this cycle
        AIM: state <= TEST;

        TEST: begin
          target_offset <= down ? 7'(joined(offset_below)) : 7'(joined(offset_above));
          test_start    <= 1'b1;
          state         <= WAIT;
        end

        WAIT: begin
          if (test_done) begin
            passed <= test_pass;
            state  <= PLAN;
          end
        end

        // the candidates for the next distance are formed from the new bracket in this cycle, its width in the next
        PLAN: state <= SPAN;

        SPAN: state <= COMPARE;

        // The bracket is one code wide once its width upper - lower is 1, and a gallop of 2 * step stays inside it
        // while the width less 2 * step is positive. Steps reach 128 at most, so nine bits hold that margin.
        COMPARE: begin
          narrow <= (span <= 9'sd1);
          margin <= split_add(span, ~9'(2 * step), 1'b1);
          state  <= DECIDE;
        end

        DECIDE: begin
          gallop_fits <= (joined(margin) > 9'sd0);
          state       <= CHOOSE;
        end

        CHOOSE: begin
          if (narrow)
            state <= STORE;
          else begin
            state <= AIM;
            if (!galloping && !bisecting) begin
              galloping <= 1'b1;
              falling   <= !passed;
              step      <= 9'sd1;
              distance  <= passed ? distance_above : distance_below;
            end else if (galloping && falling && !passed) begin
              step     <= 2 * step;
              distance <= gallop_fits ? joined(down_candidate) : lower_above;
            end else if (galloping && !falling && passed) begin
              step     <= 2 * step;
              distance <= gallop_fits ? joined(up_candidate) : upper_below;
            end else begin
              galloping <= 1'b0;
              bisecting <= 1'b1;
              distance  <= joined(bracket_sum) >>> 1;
            end
          end
        end

        STORE: begin
          if (!down) begin
            last_up  <= over_limit ? limit : upper;
            up_field <= over_limit ? 8'h80 | 8'd127 : {1'b0, 7'(joined(code_above))};
            down     <= 1'b1;
            state    <= SIDE;
          end else begin
            last_down      <= over_limit ? limit : upper;
            contour_row    <= 8'(1) << phase[5:3];
            contour_column <= 8'(1) << phase[2:0];
            contour_word   <= {over_limit ? 8'h80 : {1'b0, 7'(joined(code_below))}, up_field};
            down           <= 1'b0;
            if (last_phase) begin
              state <= RETURN;
            end else begin
              phase        <= phase_after;
              target_phase <= phase_after;
              state        <= SIDE;
            end
          end
        end

        // The end of the scan and a time-out both come here, so that neither selects a target by itself. arrived
        // is a cycle old, so it is first read two cycles after the targets move.
        RETURN: begin
          state         <= LAND;
          target_offset <= trim_held;
          target_phase  <= centre_held;
        end

        LAND: state <= RESTORE;

        RESTORE: begin
          if (arrived) begin
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase

      if (counting && expiring) begin
        state     <= RETURN;
        timed_out <= 1'b1;
      end
    end
  end

`ifndef SYNTHESIS
  always @(posedge clock) begin : bracket_check
    if (reset_n && state == TEST)
      assert (distance > lower && distance < upper && distance >= 0 && distance <= limit)
        else $error("eye_scan: distance %0d outside the bracket %0d..%0d", distance, lower, upper);
    if (reset_n && state == COMPARE)
      assert (step >= 1 && step <= 128) else $error("eye_scan: step %0d outside 1..128", step);
    if (reset_n && state == CHOOSE)
      assert (gallop_fits == (upper - 2 * step > lower) && narrow == (upper - lower <= 1))
        else $error("eye_scan: bracket %0d..%0d judged wrongly at step %0d", lower, upper, step);
  end
`endif

endmodule
