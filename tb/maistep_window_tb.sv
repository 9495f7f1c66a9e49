// Lock detector window timing
`timescale 1ps/1fs

// The loop bench's transistor run drives the ripple's gate as maistep_ctrl does in lock. This run
// closes the loop through the band override, feeds fb in step with clk_ref, and prints the times
// of the clk_ref rises, the pump enable and the gate's edges, from which the bench takes its timing.
module maistep_window_tb;

  localparam int HALF_PERIOD = 2000;
  localparam int FEEDBACK_DELAY = 50;
  localparam int WINDOWS = 3;
  localparam int CYCLE_LIMIT = 200;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic [4:0] reg_addr = 5'h00;
  logic [7:0] reg_wdata = 8'h00;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic reg_en, preset_en, pump_en, div_hold, gate, lock;
  logic [4:0] band;
  logic [3:0] icp;
  logic [2:0] nsel;
  logic q0 = 1'b0;
  logic q1 = 1'b0;
  logic q2 = 1'b0;
  logic fb = 1'b0;

  maistep_ctrl ctrl (
    .clk_ref, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .reg_en, .preset_en, .pump_en, .div_hold, .band, .icp, .nsel, .gate,
    .q0, .q1, .q2, .fb, .lock
  );

  always #(HALF_PERIOD) clk_ref = ~clk_ref;

  // Follow clk_ref on fb once the divider runs
  always @(clk_ref)
    fb <= #(FEEDBACK_DELAY) clk_ref && !div_hold;

  task automatic write_register(input logic [4:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_addr = 5'h00;
  endtask

  // Print the events
  int windows = 0;
  logic released = 1'b0;

  always @(posedge clk_ref)
    if (released)
      $display("reference %0d", $time);

  always @(posedge pump_en)
    if (released)
      $display("pump %0d", $time);

  always @(posedge gate)
    if (released)
      $display("gate_rise %0d", $time);

  always @(negedge gate)
    if (released) begin
      $display("gate_fall %0d", $time);
      windows++;
    end

  initial begin
    int divide;
    if (!$value$plusargs("n=%d", divide))
      divide = 15;
    $display("window: N = %0d, band override 16, loop closed from the release", divide);

    // Start the logic by register writes
    repeat (3) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    write_register(5'h01, 8'(divide));
    write_register(5'h02, 8'h90);
    write_register(5'h00, 8'h01);

    // Record from the release to the third window's end
    @(negedge div_hold);
    released = 1'b1;
    fork
      wait (windows == WINDOWS);
      repeat (CYCLE_LIMIT) @(posedge clk_ref);
    join_any
    if (windows != WINDOWS)
      $display("ERROR: %0d windows ended within %0d cycles of the release", windows, CYCLE_LIMIT);
    $display("window: done");
    $finish;
  end

endmodule
