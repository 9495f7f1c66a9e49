// Ring oscillator model
`timescale 1ps/1fs

module maistep_ring (
  input  real  vring,
  input  real  vss,
  input  real  vdd,
  input  logic band0,
  input  logic band1,
  input  logic band2,
  input  logic band3,
  input  logic band4,
  output logic out
);

  import maistep_fit_pkg::fit;

  localparam real VSTART = 0.2;
  localparam real VCENTRE = 0.45;

  real a0, a1, a2, b0, b1, b2;
  real next_edge, half;
  logic [4:0] band;

  assign band = {band4, band3, band2, band1, band0};

  // Give the bank equation's period in seconds
  function automatic real period(input real supply, input int code);
    real x;
    x = supply - VCENTRE;
    return (a0 + a1 * x + a2 * x * x) + (b0 + b1 * x + b2 * x * x) * code;
  endfunction

  initial begin
    out = 1'b0;
    a0 = fit("ring_a0");
    a1 = fit("ring_a1");
    a2 = fit("ring_a2");
    b0 = fit("ring_b0");
    b1 = fit("ring_b1");
    b2 = fit("ring_b2");

    forever begin
      // Hold out until vring can start the ring
      while (vring < VSTART)
        @(vring);

      // Toggle every half period at the present vring and band
      // Edge times are kept as reals, so the rounding of each delay to 1 fs does not build up.
      next_edge = $realtime;
      while (vring >= VSTART) begin
        if (^band === 1'bx)
          $fatal(1, "ring band is unknown at %.3f ns", $realtime * 1.0e-3);
        half = period(vring, band) / 2.0 * 1.0e12;
        if (!(half > 0.0 && half < 1.0e6))
          $fatal(1, "bank equation gives a period of %g s at vring %g V, band %0d", period(vring, band), vring,
                 band);
        next_edge += half;
        #(next_edge - $realtime);
        out = ~out;
      end
    end
  end

endmodule
