// Ideal 8-bit backend over the residue range of -0.5 V to +0.5 V

module backend (
  input  real        residue,
  output logic [7:0] code
);

  int level;

  always_comb begin
    level = int'($floor((residue + 0.5) * 256.0));
    if (level < 0) code = 8'd0;
    else if (level > 255) code = 8'd255;
    else code = 8'(level);
  end

endmodule
