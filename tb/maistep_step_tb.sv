// Core model step testbench
`timescale 1ps/1fs

module maistep_step_tb;

  import maistep_fit_pkg::*;

  localparam real VDD = 0.7;
  localparam real PERIOD = 4000.0;
  localparam real LONGEST = 1.0e9;

  logic ref_in = 1'b0;
  logic reg_en = 1'b1;
  logic preset_en = 1'b0;
  logic pump_en = 1'b0;
  logic div_hold = 1'b1;
  logic gate = 1'b0;
  logic [4:0] band = 5'd0;
  logic [3:0] icp = 4'd0;
  logic [2:0] nsel = 3'd0;
  logic clk_out, q0, q1, q2, fb;

  int edges = 0;
  real vctrl_start, vc1_start;
  real release_time, first_ref, pump_time, stop_time;

  maistep_core core (
    VDD, 0.0, ref_in, clk_out, reg_en, preset_en, pump_en, div_hold,
    band[0], band[1], band[2], band[3], band[4], icp[0], icp[1], icp[2], icp[3],
    nsel[0], nsel[1], nsel[2], gate, q0, q1, q2, fb
  );

  initial begin
    // Read the run's settings
    nsel = plusarg_code("n", 8, 15) - 8;
    band = plusarg_code("band", 0, 31);
    icp = plusarg_code("icp", 0, 15);
    vctrl_start = plusarg_in("vctrl", 0.0, VDD);
    vc1_start = plusarg_in("vc1", 0.0, VDD);
    release_time = plusarg_in("release_ns", 0.0, LONGEST) * 1.0e3;
    stop_time = plusarg_in("stop_ns", 0.0, LONGEST) * 1.0e3;
    first_ref = plusarg("first_ref_ns");
    if (is_number(first_ref))
      first_ref = plusarg_in("first_ref_ns", 0.0, LONGEST) * 1.0e3;
    pump_time = plusarg("pump_ns");
    if (is_number(pump_time))
      pump_time = plusarg_in("pump_ns", 0.0, LONGEST) * 1.0e3;
    edges = $fopen(plusarg_path("edges"), "w");
    if (edges == 0)
      $fatal(1, "cannot write the edges file %s", plusarg_path("edges"));

    // Start at the lock point with vring settled
    // The preload waits for the delta cycle in which the settings reach the core, because the
    // ring takes its first half period from the band as soon as vring is up.
    #0;
    core.xfilter.preload(vctrl_start, vc1_start);
    core.xreg.preload(vctrl_start);
    $display("step run: N %0d, band %0d, code %0d, vctrl %.6f V, vc1 %.6f V", nsel + 8, band, icp, vctrl_start,
             vc1_start);

    fork
      // Release the divider
      begin
        #(release_time);
        div_hold = 1'b0;
      end

      // Run the reference from its first edge
      if (is_number(first_ref)) begin
        #(first_ref);
        forever begin
          ref_in = 1'b1;
          #(PERIOD / 2.0);
          ref_in = 1'b0;
          #(PERIOD / 2.0);
        end
      end

      // Enable the pump
      if (is_number(pump_time)) begin
        #(pump_time);
        pump_en = 1'b1;
      end

      // Stop and record vc1
      begin
        #(stop_time);
        core.xfilter.advance();
        $fdisplay(edges, "vc1 %.15g %.15g", vc1_start, core.vc1);
        $fclose(edges);
        $display("step run: stopped at %.3f ns", $realtime * 1.0e-3);
        $finish;
      end
    join
  end

  // Record the rising edges
  always @(posedge ref_in)
    $fdisplay(edges, "ref %.15g", $realtime * 1.0e-12);

  always @(posedge fb)
    $fdisplay(edges, "fb %.15g", $realtime * 1.0e-12);

endmodule
