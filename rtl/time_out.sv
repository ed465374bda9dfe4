module time_out #(
  parameter int LIMIT = 1024
) (
  input  logic clock,
  input  logic reset_n,
  input  logic restart,
  input  logic counting,
  output logic expiring
);

  localparam int WIDTH = $clog2(LIMIT + 2);
  localparam int LOW = WIDTH / 2;

  logic [WIDTH-1:0] elapsed;
  logic             low_full;
  logic             restarting;
  logic             running;

  // The restart and the count's enable are registered, because each block forms them from its state, so the
  // count and its time-out run a cycle behind the block.
  always_ff @(posedge clock or negedge reset_n) begin : controls
    if (!reset_n) begin
      restarting <= 1'b0;
      running    <= 1'b0;
    end else begin
      restarting <= restart;
      running    <= counting;
    end
  end

  // The count is split in two halves, and the high half steps on a carry found a cycle ahead, so that no cycle
  // holds a long increment. The count is read only after its restart, so it needs no reset.
  always_ff @(posedge clock) begin : count
    if (restarting) begin
      elapsed  <= '0;
      low_full <= 1'b0;
    end else begin
      low_full <= running ? (elapsed[LOW-1:0] == {{(LOW-1){1'b1}}, 1'b0}) : (elapsed[LOW-1:0] == '1);
      if (running) begin
        elapsed[LOW-1:0] <= elapsed[LOW-1:0] + 1'b1;
        if (low_full)
          elapsed[WIDTH-1:LOW] <= elapsed[WIDTH-1:LOW] + 1'b1;
      end
    end
  end

  // high in the cycle after the count reaches LIMIT - 1
  always_ff @(posedge clock or negedge reset_n) begin : expiry
    if (!reset_n)
      expiring <= 1'b0;
    else
      expiring <= !restarting && running && elapsed == WIDTH'(LIMIT - 1);
  end

`ifndef SYNTHESIS
  logic [WIDTH-1:0] reference;

  always @(posedge clock) begin : count_check
    if (restarting)
      reference <= '0;
    else if (running)
      reference <= reference + 1'b1;
    if (reset_n && !restarting && !$isunknown(reference))
      assert (elapsed == reference) else $error("time_out: count %0d, expected %0d", elapsed, reference);
  end
`endif

endmodule
