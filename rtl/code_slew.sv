module code_slew #(
  parameter int WIDTH = 7,
  parameter int START = 64
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] target,
  output logic [WIDTH-1:0] present,
  output logic             steady
);

  logic [WIDTH-1:0] held;
  logic [WIDTH:0]   held_above;
  logic [WIDTH:0]   held_below;
  logic             held_zero;
  logic             up;
  logic             down;

  // The target is registered with its neighbours, and the direction of each step is decided a cycle ahead from the
  // held target and the code that the step about to be taken will leave, so that no cycle both compares and steps.
  // The code therefore follows the target two cycles late. The held copies are reloaded every cycle, also during
  // the two cycles that the reset release holds the logic in reset, so they need no reset.
  always_ff @(posedge clock) begin : hold
    held       <= target;
    held_above <= {1'b0, target} + 1'b1;
    held_below <= {1'b0, target} - 1'b1;
    held_zero  <= target == '0;
  end

  always_ff @(posedge clock or negedge reset_n) begin : step
    if (!reset_n) begin
      present <= WIDTH'(START);
      up      <= 1'b0;
      down    <= 1'b0;
    end else begin
      if (up)
        present <= present + 1'b1;
      else if (down)
        present <= present - 1'b1;

      // up is held > the next code and down is held < the next code
      if (up) begin
        up   <= !held_zero && held_below[WIDTH-1:0] > present;
        down <= !(held > present);
      end else if (down) begin
        up   <= !(present > held);
        down <= held_above < {1'b0, present};
      end else begin
        up   <= held > present;
        down <= held < present;
      end
    end
  end

  assign steady = !up && !down && present == held;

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
