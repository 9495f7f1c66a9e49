// Core model lock testbench
`timescale 1ps/1fs

module maistep_lock_tb;

  import maistep_fit_pkg::*;

  localparam real VDD = 0.7;
  localparam real PERIOD = 4000.0;
  localparam real LONGEST = 1.0e9;
  localparam logic [4:0] CTRL = 5'h00;
  localparam logic [4:0] N = 5'h01;
  localparam logic [4:0] STATUS = 5'h0C;
  localparam logic [4:0] BAND = 5'h0D;
  localparam logic [4:0] ICP = 5'h0E;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic [4:0] reg_addr = 5'h00;
  logic [7:0] reg_wdata = 8'h00;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic reg_en, preset_en, pump_en, div_hold, gate, lock;
  logic [4:0] band;
  logic [3:0] icp;
  logic [2:0] nsel;
  logic clk_out, q0, q1, q2, fb;

  int divide;
  int edges = 0;
  real stop_time, landed;
  logic [7:0] value;
  logic reg_en_seen = 1'b0;

  maistep_ctrl ctrl (
    .clk_ref, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .reg_en, .preset_en, .pump_en, .div_hold, .band, .icp, .nsel, .gate,
    .q0, .q1, .q2, .fb, .lock
  );

  maistep_core core (
    VDD, 0.0, clk_ref, clk_out, reg_en, preset_en, pump_en, div_hold,
    band[0], band[1], band[2], band[3], band[4], icp[0], icp[1], icp[2], icp[3],
    nsel[0], nsel[1], nsel[2], gate, q0, q1, q2, fb
  );

  // Run the reference from time zero
  always #(PERIOD / 2.0) clk_ref = ~clk_ref;

  // Write on the falling edge, so the write lands on the next rising edge
  task automatic write_register(input logic [4:0] address, input logic [7:0] data, output real edge_time);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge clk_ref);
    edge_time = $realtime;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    #(1.0);
    data = reg_rdata;
  endtask

  initial begin
    // Read the run's settings
    divide = plusarg_code("n", 8, 15);
    stop_time = plusarg_in("stop_ns", 0.0, LONGEST) * 1.0e3;
    edges = $fopen(plusarg_path("edges"), "w");
    if (edges == 0)
      $fatal(1, "cannot write the edges file %s", plusarg_path("edges"));

    // Pulse the reset
    // It is asserted after time zero, because a start at 0 is no edge in Icarus and the
    // logic would stay unknown until the first clock edge.
    #(1.0);
    rst_n = 1'b0;
    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);

    // Set N and check that the logic took it
    write_register(N, 8'(divide), landed);
    read_register(N, value);
    if (value !== 8'(divide))
      $fatal(1, "register n reads %0d after a write of %0d", value, divide);

    // Enable
    write_register(CTRL, 8'h01, landed);
    $fdisplay(edges, "enable %.15g", landed * 1.0e-12);
    $display("lock run: N %0d, enabled at %.3f ns", divide, landed * 1.0e-3);

    // Stop and read the result through the register port
    if (stop_time <= $realtime)
      $fatal(1, "+stop_ns=%g ends before the enable", stop_time * 1.0e-3);
    #(stop_time - $realtime);
    read_register(BAND, value);
    $fdisplay(edges, "band %0d", value);
    read_register(ICP, value);
    $fdisplay(edges, "icp %0d", value);
    read_register(STATUS, value);
    $fdisplay(edges, "status %0d", value);
    $fclose(edges);
    $display("lock run: stopped at %.3f ns, status 0x%02h", $realtime * 1.0e-3, value);
    $finish;
  end

  // Record the edges
  always @(posedge reg_en)
    if (!reg_en_seen) begin
      reg_en_seen = 1'b1;
      $fdisplay(edges, "reg_en %.15g", $realtime * 1.0e-12);
    end

  always @(posedge clk_ref)
    $fdisplay(edges, "ref %.15g", $realtime * 1.0e-12);

  always @(posedge fb)
    $fdisplay(edges, "fb %.15g", $realtime * 1.0e-12);

  // Log each band the search sets
  // X is skipped, because band is unknown until the reset reaches the logic.
  always @(band)
    if (edges != 0 && !$isunknown(band))
      $fdisplay(edges, "search %.15g %0d", $realtime * 1.0e-12, band);

  always @(posedge lock) begin
    $fdisplay(edges, "lock %.15g", $realtime * 1.0e-12);
    $display("lock run: lock at %.3f ns", $realtime * 1.0e-3);
  end

endmodule
