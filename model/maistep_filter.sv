// Loop filter model
`timescale 1ps/1fs

module maistep_filter (
  output real  vctrl,
  output real  vc1,
  input  real  vss,
  input  real  vctrl_current,
  input  logic vctrl_forced,
  input  real  vctrl_force,
  input  real  vc1_force
);

  import maistep_fit_pkg::fit_positive;

  localparam real TICK = 10.0;

  real r, c1, c2, tau;
  real current = 0.0;
  real last = 0.0;

  // Set the state, for a testbench that starts at the lock point
  task automatic preload(input real vctrl_start, input real vc1_start);
    vctrl = vctrl_start;
    vc1 = vc1_start;
    last = $realtime;
  endtask

  // Bring both nodes up to now at the held current
  // The charge on C1 and C2 grows by i dt, and their difference relaxes towards i tau / C2.
  task automatic advance();
    real step, charge, difference, target;
    step = ($realtime - last) * 1.0e-12;
    last = $realtime;
    if (vctrl_forced === 1'b1) begin
      vctrl = vctrl_force;
      vc1 = vc1_force;
    end else if (step > 0.0) begin
      charge = c1 * vc1 + c2 * vctrl + current * step;
      difference = vctrl - vc1;
      target = current * tau / c2;
      difference = target + (difference - target) * $exp(-step / tau);
      vctrl = (charge + c1 * difference) / (c1 + c2);
      vc1 = (charge - c2 * difference) / (c1 + c2);
    end
  endtask

  initial begin
    r = fit_positive("filter_r");
    c1 = fit_positive("filter_c1");
    c2 = fit_positive("filter_c2");
    tau = r * c1 * c2 / (c1 + c2);
    current = vctrl_current;
    last = $realtime;

    // Advance on every change of the input and on a regular tick
    fork
      forever begin
        @(vctrl_current or vctrl_forced or vctrl_force or vc1_force);
        advance();
        current = vctrl_current;
      end
      forever begin
        #(TICK);
        advance();
      end
    join
  end

endmodule
