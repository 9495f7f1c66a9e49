// Charge pump model
`timescale 1ps/1fs

module maistep_pump (
  input  real  vdd,
  input  real  vss,
  input  logic en,
  input  logic up,
  input  logic upb,
  input  logic dn,
  input  logic dnb,
  input  real  isrc,
  input  real  isnk,
  input  real  vctrl,
  output real  vctrl_current
);

  import maistep_fit_pkg::fit;
  import maistep_fit_pkg::fit_positive;

  localparam real VCENTRE = 0.45;

  real up_slope = 0.0;
  real down_slope = 0.0;
  real leakage;
  real up_current, down_current;

  initial begin
    // Average the relative slopes over the codes, which the pump does not see
    for (int c = 0; c < 16; c++) begin
      up_slope += fit($sformatf("pump_up_%0d_b", c)) / fit_positive($sformatf("pump_up_%0d_a", c)) / 16.0;
      down_slope += fit($sformatf("pump_dn_%0d_b", c)) / fit_positive($sformatf("pump_dn_%0d_a", c)) / 16.0;
    end
    leakage = fit("pump_leak_a");

    // Steer the DAC currents into vctrl
    forever begin
      if (en === 1'b1) begin
        up_current = up === 1'b1 ? isrc * (1.0 + up_slope * (vctrl - VCENTRE)) : 0.0;
        down_current = dn === 1'b1 ? isnk * (1.0 + down_slope * (vctrl - VCENTRE)) : 0.0;
        vctrl_current = up_current - down_current;
      end else
        vctrl_current = leakage;
      @(en or up or dn or isrc or isnk or vctrl);
    end
  end

endmodule
