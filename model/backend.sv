// Ideal 8-bit backend over the residue range of -0.5 V to +0.5 V, sampled as p2 falls

module backend (
  input  logic       p2,
  input  real        residue,
  output logic [7:0] code
);

  int level;

  always @(negedge p2) begin
    level = int'($floor((residue + 0.5) * 256.0));
    if (level < 0) code <= 8'd0;
    else if (level > 255) code <= 8'd255;
    else code <= 8'(level);
  end

endmodule
