// Control logic reset test
`timescale 1ns/1ps

module maistep_reset_case #(
  parameter string NAME = "clocked",
  parameter bit STOP_CLOCK = 1'b0
);

  localparam real HALF_PERIOD = 2.0;
  localparam int ADDRESSES = 32;

  // rst_n starts unknown, so that asserting it is an edge, as at power-up
  logic clk_ref = 1'b0;
  logic clock_on = !STOP_CLOCK;
  logic rst_n = 1'bx;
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

  int unknown = 0;
  logic done = 1'b0;

  maistep_ctrl ctrl (
    .clk_ref, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .reg_en, .preset_en, .pump_en, .div_hold, .band, .icp, .nsel, .gate,
    .q0, .q1, .q2, .fb, .lock
  );

  always #(HALF_PERIOD)
    if (clock_on)
      clk_ref = ~clk_ref;

  function automatic int unknown_bits(input logic [7:0] value);
    int bits = 0;
    for (int index = 0; index < 8; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1)
        bits++;
    return bits;
  endfunction

  task automatic check(input string phase, input string signal, input logic [7:0] value, inout int found);
    int bits;
    bits = unknown_bits(value);
    if (bits > 0)
      $display("unknown: %s, %s: %s = %b", NAME, phase, signal, value);
    found += bits;
  endtask

  // Count unknown bits on every output and on reg_rdata at every address
  task automatic count_unknown(input string phase);
    int found = 0;
    check(phase, "reg_en", 8'(reg_en), found);
    check(phase, "preset_en", 8'(preset_en), found);
    check(phase, "pump_en", 8'(pump_en), found);
    check(phase, "div_hold", 8'(div_hold), found);
    check(phase, "band", 8'(band), found);
    check(phase, "icp", 8'(icp), found);
    check(phase, "nsel", 8'(nsel), found);
    check(phase, "gate", 8'(gate), found);
    check(phase, "lock", 8'(lock), found);
    for (int address = 0; address < ADDRESSES; address++) begin
      reg_addr = 5'(address);
      #0.1;
      check(phase, $sformatf("reg_rdata at 0x%02h", address), reg_rdata, found);
    end
    reg_addr = 5'h00;
    unknown += found;
    $display("reset test: %s, %s: %0d unknown bits", NAME, phase, found);
  endtask

  initial begin
    // Assert the reset with the clock running or stopped
    #1.0;
    rst_n = 1'b0;
    #(8.0 * HALF_PERIOD);
    count_unknown("reset asserted");

    // Release it, then run the clock past the synchroniser
    rst_n = 1'b1;
    #(2.0 * HALF_PERIOD);
    clock_on = 1'b1;
    #(8.0 * HALF_PERIOD);
    count_unknown("after release");
    done = 1'b1;
  end

endmodule


module maistep_reset_tb;

  maistep_reset_case #(.NAME("clocked"), .STOP_CLOCK(1'b0)) clocked ();
  maistep_reset_case #(.NAME("clock stopped in reset"), .STOP_CLOCK(1'b1)) stopped ();

  initial begin
    $display("reset test: two cases, clocked and with the clock stopped while the reset is asserted");
    wait (clocked.done && stopped.done);
    $display("unknown_outputs = %0d", clocked.unknown + stopped.unknown);
    $finish;
  end

endmodule
