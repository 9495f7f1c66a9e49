// Clock restorer model
`timescale 1ps/1fs

module maistep_restore (
  input  real  vdd,
  input  real  vss,
  input  logic in,
  output logic out
);

  import maistep_fit_pkg::fit_delay;

  real delay = 0.0;

  initial begin
    out = 1'b0;
    delay = fit_delay("restore_delay_s");
  end

  always @(in)
    out <= #(delay) in;

endmodule
