module phase_encode (
  input  logic [5:0]  code,
  output logic [62:0] phase_unit
);

  for (genvar i = 0; i < 63; i++) begin : unit
    assign phase_unit[i] = (code > 6'(i));
  end

endmodule
