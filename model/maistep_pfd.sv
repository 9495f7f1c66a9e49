// Phase-frequency detector model
`timescale 1ps/1fs

// The port ref is a SystemVerilog keyword, so it is written as the escaped name \ref .
module maistep_pfd (
  input  real  vdd,
  input  real  vss,
  input  logic \ref ,
  input  logic fb,
  output logic up,
  output logic upb,
  output logic dn,
  output logic dnb
);

  import maistep_fit_pkg::fit_delay;

  real reset_delay;
  logic resetting = 1'b0;

  assign upb = ~up;
  assign dnb = ~dn;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    reset_delay = fit_delay("pfd_reset_s");
  end

  // Set each side on its rising edge
  always @(posedge \ref )
    if (!resetting)
      up = 1'b1;

  always @(posedge fb)
    if (!resetting)
      dn = 1'b1;

  // Clear both one reset pulse after both are set
  // Edges that arrive during the pulse are lost, as in the latches, which are held in reset.
  always @(up or dn)
    if (up && dn && !resetting) begin
      resetting = 1'b1;
      #(reset_delay);
      up = 1'b0;
      dn = 1'b0;
      resetting = 1'b0;
    end

endmodule
