// Bias model
`timescale 1ps/1fs

module maistep_bias (
  input  real  vdd,
  input  real  vss,
  input  logic en,
  output real  ibias
);

  localparam real IBIAS = 10.0e-6;

  assign ibias = en === 1'b1 ? IBIAS : 0.0;

endmodule
