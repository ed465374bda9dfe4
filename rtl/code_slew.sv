module code_slew #(
  parameter int WIDTH = 7,
  parameter int START = 64
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] target,
  output logic [WIDTH-1:0] present
);

  // The reset is taken synchronously, so that the code leaves a register without a reset, whose clock-to-output
  // delay is the shorter one at the slow corner. The reset release holds the reset for two clock edges, which
  // load the start code.
  always_ff @(posedge clock) begin : step
    if (!reset_n)
      present <= WIDTH'(START);
    else if (target > present)
      present <= present + 1'b1;
    else if (target < present)
      present <= present - 1'b1;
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
