// Gain decoder: thermometer lines for the DMGTR shunt bank, line k asserted while the code is below k.
module gdec (
    input  logic [3:0]  g,
    output logic [13:1] t
);

  always_comb begin
    for (int k = 1; k <= 13; k++) t[k] = (g < 4'(k));
  end

endmodule
