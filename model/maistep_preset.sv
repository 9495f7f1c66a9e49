// Filter preset model
`timescale 1ps/1fs

module maistep_preset (
  input  real  vdd,
  input  real  vss,
  input  logic en,
  input  real  ibias,
  input  real  vctrl,
  input  real  vc1,
  output logic vctrl_forced,
  output real  vctrl_force,
  output real  vc1_force
);

  import maistep_fit_pkg::fit;
  import maistep_fit_pkg::fit_delay;

  localparam real TICK = 10.0;

  real target, tau;
  real start, vctrl_start, vc1_start, decay;

  initial begin
    vctrl_forced = 1'b0;
    target = fit("preset_v");
    tau = fit_delay("preset_tau_s");
    if (!(tau > 0.0))
      $fatal(1, "fit value preset_tau_s must be positive");

    forever begin
      // Wait for the enable and the bias
      while (!(en === 1'b1 && ibias > 0.0))
        @(en or ibias);

      // Force both nodes from their values towards the target
      start = $realtime;
      vctrl_start = vctrl;
      vc1_start = vc1;
      while (en === 1'b1 && ibias > 0.0) begin
        decay = $exp(-($realtime - start) / tau);
        vctrl_force = target + (vctrl_start - target) * decay;
        vc1_force = target + (vc1_start - target) * decay;
        vctrl_forced = 1'b1;
        fork : hold
          #(TICK);
          @(en or ibias);
        join_any
        disable hold;
      end

      // Let go of both nodes
      vctrl_forced = 1'b0;
    end
  end

endmodule
