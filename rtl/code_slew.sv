module code_slew #(
  parameter int WIDTH = 7,
  parameter int START = 64,
  parameter bit AHEAD = 0
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] target,
  output logic [WIDTH-1:0] present,
  output logic             steady
);

  if (AHEAD) begin : ahead
    logic [WIDTH-1:0] held;
    logic [WIDTH-1:0] above;
    logic [WIDTH-1:0] below;
    logic             up;
    logic             down;

    // The target is registered, and the direction of each step is decided a cycle ahead, from the held target and
    // the code that the step about to be taken will leave: the present code or one of its neighbours, which are
    // kept in registers of their own. No cycle both compares and steps, and the target reaches the comparisons
    // through no arithmetic. The code therefore follows the target two cycles late. The held target is reloaded
    // every cycle, also during the two cycles that the reset release holds the logic in reset, so it needs no
    // reset. A neighbour beyond either end of the range wraps, and it is read only while the code steps toward it,
    // so never then.
    always_ff @(posedge clock) begin : hold
      held <= target;
    end

    always_ff @(posedge clock or negedge reset_n) begin : step
      if (!reset_n) begin
        present <= WIDTH'(START);
        above   <= WIDTH'(START + 1);
        below   <= WIDTH'(START - 1);
        up      <= 1'b0;
        down    <= 1'b0;
      end else if (up) begin
        present <= above;
        above   <= above + 1'b1;
        below   <= present;
        up      <= held > above;
        down    <= held < above;
      end else if (down) begin
        present <= below;
        above   <= present;
        below   <= below - 1'b1;
        up      <= held > below;
        down    <= held < below;
      end else begin
        up   <= held > present;
        down <= held < present;
      end
    end

    assign steady = !up && !down && present == held;
  end else begin : direct
    always_ff @(posedge clock or negedge reset_n) begin : step
      if (!reset_n)
        present <= WIDTH'(START);
      else if (target > present)
        present <= present + 1'b1;
      else if (target < present)
        present <= present - 1'b1;
    end

    assign steady = present == target;
  end

`ifndef SYNTHESIS
  logic [WIDTH-1:0] previous;
  logic             started;

  always @(posedge clock or negedge reset_n) begin : single_step_check
    if (!reset_n) begin
      previous <= WIDTH'(START);
      started  <= 1'b0;
    end else begin
      previous <= present;
      started  <= 1'b1;
      if (started)
        assert (present == previous || present == previous + 1'b1 || present == previous - 1'b1)
          else $error("code_slew: code moved from %0d to %0d in one cycle", previous, present);
    end
  end
`endif

endmodule
