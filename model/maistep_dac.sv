// Pump current DAC model
`timescale 1ps/1fs

module maistep_dac (
  input  real  vdd,
  input  real  vss,
  input  logic en,
  input  real  ibias,
  input  logic icp0,
  input  logic icp1,
  input  logic icp2,
  input  logic icp3,
  output real  isrc,
  output real  isnk
);

  import maistep_fit_pkg::fit_positive;

  real up_current[16];
  real down_current[16];
  logic [3:0] code;

  assign code = {icp3, icp2, icp1, icp0};

  initial begin
    // Read the currents at vctrl = 0.45 V
    for (int c = 0; c < 16; c++) begin
      up_current[c] = fit_positive($sformatf("pump_up_%0d_a", c));
      down_current[c] = fit_positive($sformatf("pump_dn_%0d_a", c));
    end

    // Give the coded currents while enabled and biased
    forever begin
      if (en === 1'b1 && ibias > 0.0) begin
        if (^code === 1'bx)
          $fatal(1, "DAC code is unknown at %.3f ns", $realtime * 1.0e-3);
        isrc = up_current[code];
        isnk = down_current[code];
      end else begin
        isrc = 0.0;
        isnk = 0.0;
      end
      @(en or ibias or code);
    end
  end

endmodule
