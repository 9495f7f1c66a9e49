// Ripple replay into the control logic
`timescale 1ps/1fs

// The transistor ripple's q0..q2 edges are replayed into maistep_ctrl, timed from the logic's own
// gate rise, so that the logic's upper counter and compare decode the waveforms that the ripple
// bench recorded. The edge file holds the levels before the window, then one edge a line.
module maistep_ripple_replay_tb;

  localparam int HALF_PERIOD = 2000;
  localparam int WINDOW_LIMIT = 400;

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
  logic q0, q1, q2;
  logic fb = 1'b0;

  maistep_ctrl ctrl (
    .clk_ref, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .reg_en, .preset_en, .pump_en, .div_hold, .band, .icp, .nsel, .gate,
    .q0, .q1, .q2, .fb, .lock
  );

  always #(HALF_PERIOD) clk_ref = ~clk_ref;

  task automatic write_register(input logic [4:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_addr = 5'h00;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [7:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = 5'h00;
  endtask

  integer file, fields, divide, initial_q0, initial_q1, initial_q2, bit_index, level;
  real offset_ps;
  realtime opened;
  string path;
  logic [7:0] count_low, count_high;

  initial begin
    if (!$value$plusargs("edges=%s", path)) begin
      $display("ERROR: no +edges=FILE");
      $finish;
    end
    if (!$value$plusargs("n=%d", divide)) begin
      $display("ERROR: no +n=N");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR: cannot open %s", path);
      $finish;
    end
    fields = $fscanf(file, "%d %d %d\n", initial_q0, initial_q1, initial_q2);
    if (fields != 3) begin
      $display("ERROR: %s: no levels line", path);
      $finish;
    end
    q0 = initial_q0[0];
    q1 = initial_q1[0];
    q2 = initial_q2[0];

    // Start the logic by register writes
    repeat (3) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    write_register(5'h01, 8'(divide));
    write_register(5'h00, 8'h01);

    // Replay the edges from the logic's gate rise
    @(posedge gate);
    opened = $realtime;
    $display("replay: gate opened at %0.1f ns, N = %0d", opened / 1000.0, divide);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%f %d %d\n", offset_ps, bit_index, level);
      if (fields == -1)
        break;
      if (fields != 3 || bit_index < 0 || bit_index > 2 || level < 0 || level > 1) begin
        $display("ERROR: %s: garbled edge line", path);
        $finish;
      end
      if (offset_ps < 0.0 || opened + offset_ps < $realtime) begin
        $display("ERROR: %s: edges out of order at %0.1f ps", path, offset_ps);
        $finish;
      end
      #(opened + offset_ps - $realtime);
      case (bit_index)
        0: q0 = level[0];
        1: q1 = level[0];
        default: q2 = level[0];
      endcase
    end
    $fclose(file);

    // Read the count once the window has ended
    if (gate !== 1'b1) begin
      $display("ERROR: the gate closed before the last replayed edge");
      $finish;
    end
    @(negedge gate);
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref);
    read_register(5'h0F, count_low);
    read_register(5'h10, count_high);
    $display("replay: count = %0d", {count_high[0], count_low});
    $finish;
  end

  // Stop a run that never opens or closes its window
  initial begin
    #(WINDOW_LIMIT * 2 * HALF_PERIOD);
    $display("ERROR: the window did not end within %0d reference cycles", WINDOW_LIMIT);
    $finish;
  end

endmodule
