module offset_encode (
  input  logic [6:0]  code,
  output logic [14:0] offset_unit,
  output logic [2:0]  offset_lsb
);

  logic [3:0] units;

  assign units = code[6:3];
  assign offset_lsb = code[2:0];

  for (genvar i = 0; i < 15; i++) begin : unit
    assign offset_unit[i] = (units > 4'(i));
  end

endmodule
