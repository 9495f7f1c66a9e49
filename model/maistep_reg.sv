// Ring supply regulator model
`timescale 1ps/1fs

module maistep_reg (
  input  real  vdd,
  input  real  vss,
  input  logic en,
  input  real  ibias,
  input  real  vctrl,
  output real  vring
);

  import maistep_fit_pkg::fit;
  import maistep_fit_pkg::fit_positive;

  localparam real TICK = 5.0;

  real gain, offset, wn, zeta;
  real slope = 0.0;
  real held_target, held_error;
  real error_error, error_slope, slope_error, slope_slope;

  // Settle vring for the present vctrl, for a testbench that starts at the lock point
  // The task reads the fit itself, because a testbench can call it before the initial block runs.
  task automatic preload(input real vctrl_start);
    vring = fit("reg_gain") * vctrl_start + fit("reg_offset_v");
    slope = 0.0;
  endtask

  // Build the exact one-tick step of the second-order response
  // The error from the target decays as e'' + 2 zeta wn e' + wn^2 e = 0 while the target holds.
  task automatic transition(input real step);
    real damping, rate, cosine, sine;
    damping = zeta * wn;
    if (zeta < 1.0) begin
      rate = wn * $sqrt(1.0 - zeta * zeta);
      cosine = $cos(rate * step);
      sine = $sin(rate * step) / rate;
    end else if (zeta > 1.0) begin
      rate = wn * $sqrt(zeta * zeta - 1.0);
      cosine = $cosh(rate * step);
      sine = $sinh(rate * step) / rate;
    end else begin
      cosine = 1.0;
      sine = step;
    end
    error_error = $exp(-damping * step) * (cosine + damping * sine);
    error_slope = $exp(-damping * step) * sine;
    slope_error = -$exp(-damping * step) * wn * wn * sine;
    slope_slope = $exp(-damping * step) * (cosine - damping * sine);
  endtask

  initial begin
    gain = fit("reg_gain");
    offset = fit("reg_offset_v");
    wn = fit_positive("reg_wn");
    zeta = fit_positive("reg_zeta");
    transition(TICK * 1.0e-12);

    // Hold the target sampled at each tick over the next one
    // The first sample waits one tick, so that a testbench can preload vring at time zero.
    #(TICK);
    forever begin
      held_target = en === 1'b1 && ibias > 0.0 ? gain * vctrl + offset : 0.0;
      #(TICK);
      held_error = vring - held_target;
      vring = held_target + error_error * held_error + error_slope * slope;
      slope = slope_error * held_error + slope_slope * slope;
    end
  end

endmodule
