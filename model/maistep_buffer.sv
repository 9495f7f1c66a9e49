// Output buffer model
`timescale 1ps/1fs

// The buffer's delay is not fitted. It only moves clk_out, which nothing in the loop sees.
module maistep_buffer (
  input  real  vdd,
  input  real  vss,
  input  logic in,
  output logic out
);

  localparam real DELAY = 10.0;

  initial out = 1'b0;

  always @(in)
    out <= #(DELAY) in;

endmodule
