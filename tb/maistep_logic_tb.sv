// Control logic testbench
`timescale 1ps/1fs

module maistep_logic_tb;

  import maistep_fit_pkg::*;

  localparam real VDD = 0.7;
  localparam real HALF = 2000.0;
  localparam real PERIOD = 4000.0;
  localparam real RUN_LIMIT = 40.0e6;
  localparam int WINDOW = 16;
  localparam int LOCK_CYCLES = 2500;
  localparam int SEARCH_CYCLES = 400;
  localparam real STOP_TIME = 400.0e3;
  localparam real RUNT_WIDTH = 300.0;
  localparam real VC1_LIMIT = 15.0e-3;
  localparam int CAL_LIMIT_PERCENT = 13;

  // Register addresses
  localparam logic [4:0] CTRL = 5'h00;
  localparam logic [4:0] N_REG = 5'h01;
  localparam logic [4:0] BAND_OVERRIDE = 5'h02;
  localparam logic [4:0] ICP_OVERRIDE = 5'h03;
  localparam logic [4:0] STATUS = 5'h0C;
  localparam logic [4:0] BAND_REG = 5'h0D;
  localparam logic [4:0] ICP_REG = 5'h0E;
  localparam logic [4:0] COUNT_LOW = 5'h0F;
  localparam logic [4:0] COUNT_HIGH = 5'h10;
  localparam logic [4:0] LAST_REG = 5'h11;

  // Control and status bits
  localparam int ENABLE = 0;
  localparam int RECAL = 1;
  localparam int AUTO_RECAL = 2;
  localparam int LOCKED = 0;
  localparam int LOL = 1;
  localparam int CAL_FAIL = 2;
  localparam int SEARCH_DONE = 3;
  localparam int BAD_WRITE = 4;

  // Reference hold requests
  localparam int HOLD_NONE = 0;
  localparam int HOLD_HIGH = 1;
  localparam int HOLD_LOW = 2;

  // Default pump table, entry 0 in the low nibble
  localparam logic [63:0] DEFAULT_TABLE = 64'h5555_5555_5555_5566;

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
  logic clk_out, fb;
  logic core_q0, core_q1, core_q2;
  logic test_q0, test_q1, test_q2;
  logic q0, q1, q2;
  logic test_clk = 1'b0;
  bit test_ripple = 1'b0;

  string case_name;
  int divide;
  int checks = 0;
  int failed = 0;

  maistep_ctrl ctrl (
    .clk_ref, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .reg_en, .preset_en, .pump_en, .div_hold, .band, .icp, .nsel, .gate,
    .q0, .q1, .q2, .fb, .lock
  );

  maistep_core core (
    VDD, 0.0, clk_ref, clk_out, reg_en, preset_en, pump_en, div_hold,
    band[0], band[1], band[2], band[3], band[4], icp[0], icp[1], icp[2], icp[3],
    nsel[0], nsel[1], nsel[2], gate, core_q0, core_q1, core_q2, fb
  );

  // A second ripple model counts the test clock for the decode case
  maistep_ripple test_counter (VDD, 0.0, test_clk, gate, test_q0, test_q1, test_q2);

  assign {q2, q1, q0} = test_ripple ? {test_q2, test_q1, test_q0} : {core_q2, core_q1, core_q0};

  // Report each check
  task automatic check(input string name, input bit ok, input string reason);
    checks++;
    if (ok)
      $display("check %s pass", name);
    else begin
      failed++;
      $display("check %s FAIL: %s", name, reason);
    end
  endtask

  // Icarus mishandles string operands of ?: at run time, so reasons are picked by a function
  function automatic string pick(input bit first, input string a, input string b);
    if (first)
      return a;
    return b;
  endfunction

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  function automatic int table_code(input int chosen);
    return DEFAULT_TABLE[4 * (chosen >> 1) +: 4];
  endfunction

  function automatic real real_magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Reference clock
  // The generator holds the level on request, so the reference can stop high, stop low or carry a runt pulse.
  int hold_request = HOLD_NONE;
  bit runt_request = 1'b0;
  bit held = 1'b0;
  real last_rise = 0.0;
  real last_fall = 0.0;
  real returned_at = 0.0;
  real runt_at = -1.0;
  real vc1_at_rise = 0.0;
  real vc1_start = 0.0;
  int fb_since_rise = 0;
  event reference_held;

  task automatic hold_reference();
    hold_request = HOLD_NONE;
    held = 1'b1;
    vc1_start = vc1_at_rise;
    -> reference_held;
    #(STOP_TIME);
    held = 1'b0;
  endtask

  initial begin
    #(HALF);
    forever begin
      clk_ref = 1'b1;
      last_rise = $realtime;
      vc1_at_rise = core.vc1;
      fb_since_rise = 0;
      if (hold_request == HOLD_HIGH)
        hold_reference();
      #(HALF);
      clk_ref = 1'b0;
      last_fall = $realtime;
      if (hold_request == HOLD_LOW)
        hold_reference();
      if (runt_request) begin
        runt_request = 1'b0;
        #(HALF / 2.0 - RUNT_WIDTH / 2.0);
        runt_at = $realtime;
        clk_ref = 1'b1;
        #(RUNT_WIDTH);
        clk_ref = 1'b0;
        #(HALF / 2.0 - RUNT_WIDTH / 2.0);
      end else
        #(HALF);
    end
  end

  // Record the loop close and the watchdog's edges
  real hold_released_at = -1.0;
  real pump_enabled_at = -1.0;
  bit hold_released_on_rise = 1'b0;
  bit pump_enabled_on_fall = 1'b0;
  bit fourth_seen = 1'b0;
  logic pump_at_fourth, lock_at_fourth;
  real fourth_at;
  int output_edges = 0;

  always @(negedge div_hold)
    if (rst_n === 1'b1) begin
      hold_released_at = $realtime;
      hold_released_on_rise = clk_ref === 1'b1 && last_rise == $realtime;
    end

  always @(posedge pump_en) begin
    pump_enabled_at = $realtime;
    pump_enabled_on_fall = clk_ref === 1'b0 && last_fall == $realtime;
  end

  int pump_off_edge = -1;
  int lock_off_edge = -1;

  always @(negedge pump_en)
    if (held && pump_off_edge < 0)
      pump_off_edge = fb_since_rise;

  always @(negedge lock)
    if (held && lock_off_edge < 0)
      lock_off_edge = fb_since_rise;

  always @(posedge fb) begin
    fb_since_rise++;
    if (fb_since_rise == 4 && !fourth_seen) begin
      fourth_seen = 1'b1;
      fourth_at = $realtime;
      #(1.0);
      pump_at_fourth = pump_en;
      lock_at_fourth = lock;
    end
  end

  always @(posedge clk_out)
    output_edges++;

  // Watch every output for unknown values from the first reset on
  bit watch_unknown = 1'b0;
  int unknown_count = 0;
  string first_unknown = "";

  always @(reg_rdata or reg_en or preset_en or pump_en or div_hold or band or icp or nsel or gate or lock or
           watch_unknown)
    if (watch_unknown && ^{reg_rdata, reg_en, preset_en, pump_en, div_hold, band, icp, nsel, gate, lock} === 1'bx)
    begin
      if (unknown_count == 0)
        first_unknown = $sformatf("at %.3f ns: reg_rdata %b reg_en %b preset_en %b pump_en %b div_hold %b band %b icp %b nsel %b gate %b lock %b",
                                  $realtime * 1.0e-3, reg_rdata, reg_en, preset_en, pump_en, div_hold, band, icp,
                                  nsel, gate, lock);
      unknown_count++;
    end

  // Register port
  // Writes and reads share the port, so each access takes it first.
  bit port_busy = 1'b0;

  task automatic take_port();
    wait (!port_busy);
    port_busy = 1'b1;
  endtask

  task automatic write_register(input logic [4:0] address, input logic [7:0] data);
    take_port();
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
    port_busy = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [7:0] data);
    take_port();
    @(negedge clk_ref);
    reg_addr = address;
    #(1.0);
    data = reg_rdata;
    port_busy = 1'b0;
  endtask

  // Decode each counting window from the ripple outputs that the logic sees
  // As in the band search's ripple decode, the count starts once every stage reads 0 after the gate opens.
  // It adds 8 for each falling q2 and the state of q2 q1 q0 two reference cycles after the gate closes.
  bit searching = 1'b0;
  bit compare_count = 1'b0;
  int search_counts[32];
  bit search_counted[32];
  int windows = 0;
  int windows_at_preset = 0;
  int window_faults = 0;
  int decode_faults = 0;
  int expected_cycles = -1;
  int test_count_faults = 0;
  string first_window_fault = "";
  string first_test_fault = "";
  int last_count = 0;
  bit last_decoded = 1'b0;
  real last_open = 0.0;
  event window_done;

  initial begin : decode_windows
    int wraps;
    bit cleared;
    real opened, closed;
    int counted_band;
    bit at_preset;
    int count;
    forever begin
      @(posedge gate);
      opened = $realtime;
      wraps = 0;
      cleared = 1'b0;
      fork : decode
        begin
          wait ({q2, q1, q0} === 3'b000);
          cleared = 1'b1;
          forever begin
            @(negedge q2);
            wraps++;
          end
        end
        begin
          @(negedge gate);
          closed = $realtime;
          counted_band = band;
          at_preset = preset_en === 1'b1;
          repeat (2) @(posedge clk_ref);
          #(1.0);
        end
      join_any
      disable decode;

      count = 8 * wraps + {q2, q1, q0};
      windows++;
      if (at_preset)
        windows_at_preset++;
      if (real_magnitude(closed - opened - WINDOW * PERIOD) > 0.5) begin
        if (window_faults == 0)
          first_window_fault = $sformatf("the gate was high for %.3f ns at %.3f ns", (closed - opened) * 1.0e-3,
                                         opened * 1.0e-3);
        window_faults++;
      end
      if (!cleared)
        decode_faults++;
      else if (searching && at_preset) begin
        $display("count %0d %0d", counted_band, count);
        search_counts[counted_band] = count;
        search_counted[counted_band] = 1'b1;
      end
      if (test_ripple && expected_cycles >= 0 && (!cleared || count != expected_cycles)) begin
        if (test_count_faults == 0)
          first_test_fault = $sformatf("the test ripple counted %0d in the window at %.3f ns", count,
                                       opened * 1.0e-3);
        test_count_faults++;
      end
      last_count = count;
      last_decoded = cleared;
      last_open = opened;
      -> window_done;
    end
  end

  // Compare the count register with each decoded window
  // The register is read three and four cycles after the gate closes, inside the next settle phase.
  // A window that a restart cut short or followed closely is left out, and so is one whose read had to wait
  // for the port until the next window's count could have replaced it.
  int count_compared = 0;
  int count_mismatches = 0;
  string first_count_mismatch = "";
  real restart_at = -1.0;

  initial begin : compare_windows
    int expected;
    bit decoded;
    real opened;
    logic [7:0] low, high;
    forever begin
      @(window_done);
      expected = last_count;
      decoded = last_decoded;
      opened = last_open;
      if (compare_count && decoded) begin
        @(posedge clk_ref);
        read_register(COUNT_LOW, low);
        read_register(COUNT_HIGH, high);
        if (!(restart_at >= opened) && $realtime < opened + (2 * WINDOW + 6) * PERIOD) begin
          count_compared++;
          if ({high[0], low} !== 9'(expected) || high[7:1] !== 7'd0) begin
            if (count_mismatches == 0)
              first_count_mismatch = $sformatf("count registers read %0d (high 0x%02h) for a window of %0d at %.3f ns",
                                               {high[0], low}, high, expected, opened * 1.0e-3);
            count_mismatches++;
          end
        end
      end
    end
  end

  // Log each search
  task automatic begin_search(input int target);
    for (int b = 0; b < 32; b++)
      search_counted[b] = 1'b0;
    $display("search %0d", target);
    searching = 1'b1;
  endtask

  task automatic end_search(output int chosen);
    logic [7:0] value;
    searching = 1'b0;
    read_register(BAND_REG, value);
    chosen = value[4:0];
    $display("chosen %0d", chosen);
  endtask

  // Wait for events, each bounded by reference cycles
  task automatic wait_lock(input int cycles, output bit seen);
    seen = 1'b0;
    for (int k = 0; k < cycles && !seen; k++) begin
      @(negedge clk_ref);
      seen = lock === 1'b1;
    end
  endtask

  task automatic wait_status(input int bit_index, input int cycles, output bit seen);
    logic [7:0] value;
    seen = 1'b0;
    for (int k = 0; k < cycles && !seen; k++) begin
      read_register(STATUS, value);
      seen = value[bit_index] === 1'b1;
      @(posedge clk_ref);
    end
  endtask

  task automatic wait_windows_at_preset(input int count, input int cycles, output bit seen);
    int start;
    start = windows_at_preset;
    seen = 1'b0;
    for (int k = 0; k < cycles && !seen; k++) begin
      @(negedge clk_ref);
      seen = windows_at_preset - start >= count;
    end
  endtask

  // Count output cycles over one window
  task automatic output_cycles(output int cycles);
    int start;
    @(posedge clk_ref);
    start = output_edges;
    repeat (WINDOW) @(posedge clk_ref);
    cycles = output_edges - start;
  endtask

  // Enable and check the loop
  task automatic enable(input int target, input bit auto_recal);
    write_register(N_REG, 8'(target));
    write_register(CTRL, 8'((1 << ENABLE) | (auto_recal << AUTO_RECAL)));
  endtask

  task automatic check_status(input string prefix);
    logic [7:0] value;
    read_register(STATUS, value);
    check({prefix, "status"}, value[LOCKED] === 1'b1 && value[SEARCH_DONE] === 1'b1 && value[CAL_FAIL] === 1'b0,
          $sformatf("status reads 0x%02h, expected locked and search_done without cal_fail", value));
  endtask

  task automatic check_locked(input string prefix, input int target);
    int cycles;
    check_status(prefix);
    output_cycles(cycles);
    check({prefix, "frequency"}, magnitude(cycles - WINDOW * target) <= 1,
          $sformatf("%0d output cycles in %0d reference cycles, expected %0d", cycles, WINDOW, WINDOW * target));
  endtask

  task automatic check_pump_code(input string name, input int chosen, input int expected);
    logic [7:0] value;
    read_register(ICP_REG, value);
    check(name, icp === 4'(expected) && value === 8'(expected),
          $sformatf("pump code %0d (register 0x%02h) at band %0d, expected %0d", icp, value, chosen, expected));
  endtask

  task automatic check_close();
    check("loop_close", hold_released_at >= 0.0 && hold_released_on_rise && pump_enabled_on_fall &&
          real_magnitude(pump_enabled_at - hold_released_at - 1.5 * PERIOD) < 0.5,
          $sformatf("div_hold fell at %.3f ns (on a rising reference edge: %0d), pump_en rose at %.3f ns (on a falling edge: %0d)",
                    hold_released_at * 1.0e-3, hold_released_on_rise, pump_enabled_at * 1.0e-3,
                    pump_enabled_on_fall));
  endtask

  task automatic check_windows();
    check("window_length", windows > 0 && window_faults == 0,
          pick(windows == 0, "no counting window was seen", first_window_fault));
  endtask

  // Lock from enable, with the band at an extreme when +extreme is given
  task automatic lock_case();
    bit seen;
    int chosen, extreme, miss, miss_low, miss_high;
    extreme = -1;
    if (is_number(plusarg("extreme"))) begin
      extreme = plusarg_code("extreme", 0, 31);
      miss_low = plusarg_code("miss_low", -511, 511);
      miss_high = plusarg_code("miss_high", -511, 511);
    end

    begin_search(divide);
    enable(divide, 1'b0);
    wait_lock(LOCK_CYCLES, seen);
    check("lock", seen, $sformatf("no lock within %0d reference cycles of the enable", LOCK_CYCLES));
    end_search(chosen);

    // Check the extreme band's count against the case
    if (extreme >= 0) begin
      check("extreme_band", chosen == extreme, $sformatf("the search ended at band %0d, expected %0d", chosen, extreme));
      miss = search_counts[extreme] - WINDOW * divide;
      check("extreme_count", search_counted[extreme] && miss >= miss_low && miss <= miss_high,
            $sformatf("band %0d counted %0d against %0d (counted: %0d), expected a miss of %0d to %0d", extreme,
                      search_counts[extreme], WINDOW * divide, search_counted[extreme], miss_low, miss_high));
    end

    if (!seen) begin
      check_status("");
      return;
    end
    check_locked("", divide);
    check_pump_code("pump_code", chosen, table_code(chosen));
    check_close();
    check_windows();
  endtask

  // Target beyond the extreme band sets cal_fail and holds the loop open
  task automatic beyond_case();
    bit seen, open;
    int chosen, extreme, miss;
    logic [7:0] value;
    string reason;
    extreme = plusarg_code("extreme", 0, 31);

    begin_search(divide);
    enable(divide, 1'b0);
    wait_status(CAL_FAIL, SEARCH_CYCLES, seen);
    check("cal_fail", seen, $sformatf("cal_fail not set within %0d reference cycles of the enable", SEARCH_CYCLES));
    repeat (4) @(posedge clk_ref);
    end_search(chosen);
    check("extreme_band", chosen == extreme, $sformatf("the search ended at band %0d, expected %0d", chosen, extreme));
    miss = search_counts[extreme] - WINDOW * divide;
    check("extreme_count", search_counted[extreme] && 100 * magnitude(miss) > CAL_LIMIT_PERCENT * WINDOW * divide,
          $sformatf("band %0d counted %0d against %0d, which is inside the calibration limit", extreme,
                    search_counts[extreme], WINDOW * divide));

    // Watch the loop stay open
    open = 1'b1;
    reason = "";
    for (int k = 0; k < 200 && open; k++) begin
      @(negedge clk_ref);
      open = preset_en === 1'b1 && pump_en === 1'b0 && div_hold === 1'b1 && lock === 1'b0;
      if (!open)
        reason = $sformatf("at %.3f ns preset_en %b pump_en %b div_hold %b lock %b", $realtime * 1.0e-3,
                           preset_en, pump_en, div_hold, lock);
    end
    check("held_open", open, reason);
    read_register(STATUS, value);
    check("status", value[LOCKED] === 1'b0 && value[CAL_FAIL] === 1'b1,
          $sformatf("status reads 0x%02h, expected cal_fail without locked", value));
  endtask

  // N outside 8 to 15 is refused
  task automatic bad_n_case();
    logic [7:0] value, status;

    // Take both ends of the range
    write_register(N_REG, 8'd8);
    read_register(N_REG, value);
    read_register(STATUS, status);
    check("accept_8", value === 8'd8 && nsel === 3'd0 && status[BAD_WRITE] === 1'b0,
          $sformatf("n reads %0d, nsel %0d, status 0x%02h after a write of 8", value, nsel, status));
    write_register(N_REG, 8'd15);
    read_register(N_REG, value);
    read_register(STATUS, status);
    check("accept_15", value === 8'd15 && nsel === 3'd7 && status[BAD_WRITE] === 1'b0,
          $sformatf("n reads %0d, nsel %0d, status 0x%02h after a write of 15", value, nsel, status));
    write_register(N_REG, 8'd12);

    // Refuse 7 and 16, clearing bad_write after each
    for (int k = 0; k < 2; k++) begin
      int wrong;
      wrong = k == 0 ? 7 : 16;
      write_register(N_REG, 8'(wrong));
      read_register(N_REG, value);
      read_register(STATUS, status);
      check($sformatf("refuse_%0d", wrong), value === 8'd12 && nsel === 3'd4 && status[BAD_WRITE] === 1'b1,
            $sformatf("n reads %0d, nsel %0d, status 0x%02h after a write of %0d", value, nsel, status, wrong));
      write_register(STATUS, 8'(1 << BAD_WRITE));
      read_register(STATUS, status);
      check($sformatf("clear_bad_write_%0d", wrong), status[BAD_WRITE] === 1'b0,
            $sformatf("status reads 0x%02h after writing 1 to bad_write", status));
    end
  endtask

  // Restart by recal and by a new N while locked
  task automatic recal_case();
    bit seen;
    int chosen, new_divide;
    logic [7:0] value;
    new_divide = plusarg_code("new_n", 8, 15);

    begin_search(divide);
    enable(divide, 1'b0);
    wait_lock(LOCK_CYCLES, seen);
    check("lock", seen, $sformatf("no lock within %0d reference cycles of the enable", LOCK_CYCLES));
    end_search(chosen);
    if (!seen)
      return;

    // Restart by recal
    begin_search(divide);
    restart_at = $realtime;
    write_register(CTRL, 8'((1 << ENABLE) | (1 << RECAL)));
    read_register(CTRL, value);
    check("recal_clears", value[RECAL] === 1'b0 && value[ENABLE] === 1'b1,
          $sformatf("ctrl reads 0x%02h after the recal write", value));
    wait_windows_at_preset(5, SEARCH_CYCLES, seen);
    check("recal_search", seen, "fewer than five counting windows at the preset after recal");
    wait_lock(LOCK_CYCLES, seen);
    check("recal_lock", seen, "no lock after recal");
    end_search(chosen);
    if (!seen)
      return;
    check_locked("recal_", divide);

    // Restart by a new N
    begin_search(new_divide);
    restart_at = $realtime;
    write_register(N_REG, 8'(new_divide));
    wait_windows_at_preset(5, SEARCH_CYCLES, seen);
    check("n_search", seen, $sformatf("fewer than five counting windows at the preset after N = %0d", new_divide));
    wait_lock(LOCK_CYCLES, seen);
    check("n_lock", seen, $sformatf("no lock at N = %0d", new_divide));
    end_search(chosen);
    if (!seen)
      return;
    check_locked("n_", new_divide);
    check_pump_code("n_pump_code", chosen, table_code(chosen));
  endtask

  // Band override skips the search
  task automatic band_override_case();
    bit seen;
    int forced;
    logic [7:0] value;
    forced = plusarg_code("band", 0, 31);

    write_register(BAND_OVERRIDE, 8'(8'h80 | forced));
    enable(divide, 1'b0);
    wait_lock(LOCK_CYCLES, seen);
    check("lock", seen, $sformatf("no lock within %0d reference cycles with band %0d forced", LOCK_CYCLES, forced));
    check("search_skipped", windows_at_preset == 0,
          $sformatf("%0d counting windows ran at the preset", windows_at_preset));
    read_register(BAND_REG, value);
    check("band_override", band === 5'(forced) && value === 8'(forced),
          $sformatf("band %0d (register 0x%02h), expected %0d", band, value, forced));
    if (!seen)
      return;
    check_pump_code("pump_code", forced, table_code(forced));
    check_locked("", divide);
  endtask

  // Pump override sets the code after the search
  task automatic icp_override_case();
    bit seen;
    int forced, chosen;
    forced = plusarg_code("icp", 0, 15);

    write_register(ICP_OVERRIDE, 8'(8'h80 | forced));
    begin_search(divide);
    enable(divide, 1'b0);
    wait_lock(LOCK_CYCLES, seen);
    check("lock", seen, $sformatf("no lock within %0d reference cycles with code %0d forced", LOCK_CYCLES, forced));
    end_search(chosen);
    check_pump_code("icp_override", chosen, forced);
    if (!seen)
      return;
    check_locked("", divide);
  endtask

  // Reference stopped in lock
  function automatic string fell_at(input int edge_number);
    if (edge_number < 0)
      return "did not fall while the reference was stopped";
    return $sformatf("fell at feedback edge %0d", edge_number);
  endfunction

  task automatic ref_stop_case();
    bit seen;
    string stop;
    real deviation;
    logic [7:0] value;
    if (!$value$plusargs("stop=%s", stop))
      $fatal(1, "missing +stop=high, low, count, read or settle");

    enable(divide, 1'b1);
    wait_lock(LOCK_CYCLES, seen);
    check("lock", seen, $sformatf("no lock within %0d reference cycles of the enable", LOCK_CYCLES));
    if (!seen)
      return;
    repeat (2 * (WINDOW + 5)) @(posedge clk_ref);

    // Pick the last reference edge
    // Case statements on strings upset Icarus at run time, so the modes are compared one by one
    if (stop == "high") begin
      @(negedge clk_ref);
      hold_request = HOLD_HIGH;
    end else if (stop == "low") begin
      @(posedge clk_ref);
      hold_request = HOLD_LOW;
    end else if (stop == "count") begin
      @(posedge gate);
      repeat (7) @(posedge clk_ref);
      @(negedge clk_ref);
      hold_request = HOLD_HIGH;
    end else if (stop == "read") begin
      @(negedge gate);
      @(negedge clk_ref);
      hold_request = HOLD_LOW;
    end else if (stop == "settle") begin
      @(negedge gate);
      repeat (2) @(posedge clk_ref);
      @(negedge clk_ref);
      hold_request = HOLD_HIGH;
    end else
      $fatal(1, "+stop=%s is not high, low, count, read or settle", stop);
    fourth_seen = 1'b0;
    pump_off_edge = -1;
    lock_off_edge = -1;
    @(reference_held);
    $display("reference stopped %s: last rising edge at %.3f ns, gate %b, vc1 %.6f V", stop, last_rise * 1.0e-3,
             gate, vc1_start);

    // Track vc1 until the reference returns
    deviation = 0.0;
    while (held) begin
      if (real_magnitude(core.vc1 - vc1_start) > deviation)
        deviation = real_magnitude(core.vc1 - vc1_start);
      #(100.0);
    end
    @(posedge clk_ref);
    if (real_magnitude(core.vc1 - vc1_start) > deviation)
      deviation = real_magnitude(core.vc1 - vc1_start);
    returned_at = $realtime;
    $display("reference back at %.3f ns: vc1 moved by up to %.2f mV, pump_en %s", returned_at * 1.0e-3,
             deviation * 1.0e3, fell_at(pump_off_edge));

    check("pump_off", fourth_seen && pump_at_fourth === 1'b0,
          pick(fourth_seen, $sformatf("pump_en was %b at the fourth feedback edge (%.3f ns) and %s", pump_at_fourth,
                                      fourth_at * 1.0e-3, fell_at(pump_off_edge)),
               "fewer than four feedback edges while the reference was stopped"));
    check("lock_off", fourth_seen && lock_at_fourth === 1'b0,
          $sformatf("lock was %b at the fourth feedback edge and %s", lock_at_fourth, fell_at(lock_off_edge)));
    check("vc1_hold", deviation <= VC1_LIMIT,
          $sformatf("vc1 moved by %.2f mV while the reference was stopped", deviation * 1.0e3));

    // Check lol once the reference is back
    restart_at = $realtime;
    wait_status(LOL, 8, seen);
    read_register(STATUS, value);
    check("lol_on_return", seen && value[LOCKED] === 1'b0,
          $sformatf("status reads 0x%02h within 8 reference cycles of the return, expected lol without locked", value));
    write_register(STATUS, 8'(1 << LOL));
    read_register(STATUS, value);
    check("lol_clear", value[LOL] === 1'b0, $sformatf("status reads 0x%02h after writing 1 to lol", value));
    wait_lock(LOCK_CYCLES, seen);
    check("relock", seen, "no lock after the reference returned with auto_recal set");
  endtask

  // Runt reference pulse in lock
  task automatic runt_case();
    bit seen, dropped;
    enable(divide, 1'b0);
    wait_lock(LOCK_CYCLES, seen);
    check("lock", seen, $sformatf("no lock within %0d reference cycles of the enable", LOCK_CYCLES));
    if (!seen)
      return;
    repeat (WINDOW + 8) @(posedge clk_ref);
    @(posedge clk_ref);
    runt_request = 1'b1;
    @(negedge clk_ref);
    @(negedge clk_ref);
    $display("runt pulse of %.0f ps at %.3f ns", RUNT_WIDTH, runt_at * 1.0e-3);
    restart_at = $realtime;

    // Give the lock detector time to see the disturbed window, then wait for lock
    dropped = 1'b0;
    repeat (4 * (WINDOW + 5)) begin
      @(negedge clk_ref);
      if (lock !== 1'b1)
        dropped = 1'b1;
    end
    $display("lock %s after the runt pulse", pick(dropped, "dropped", "held"));
    wait_lock(LOCK_CYCLES, seen);
    check("runt_relock", seen, "no lock after the runt pulse");
    if (seen)
      check_locked("runt_", divide);
  endtask

  // Reset in lock
  logic [17:0] reset_outputs;
  logic [7:0] reset_registers[LAST_REG + 1];

  function automatic logic [17:0] outputs();
    return {reg_en, preset_en, pump_en, div_hold, band, icp, nsel, gate, lock};
  endfunction

  logic [7:0] register_values[LAST_REG + 1];

  task automatic read_registers();
    for (int a = 0; a <= LAST_REG; a++)
      read_register(5'(a), register_values[a]);
  endtask

  task automatic reset_case();
    bit seen, steady;
    int chosen, wrong;
    logic [17:0] now;
    string reason;

    begin_search(divide);
    enable(divide, 1'b0);
    wait_lock(LOCK_CYCLES, seen);
    check("lock", seen, $sformatf("no lock within %0d reference cycles of the enable", LOCK_CYCLES));
    end_search(chosen);
    if (!seen)
      return;

    // Assert reset between clock edges
    @(negedge clk_ref);
    #(300.0);
    restart_at = $realtime;
    rst_n = 1'b0;
    #(1000.0);
    now = outputs();
    check("reset_outputs", now === reset_outputs,
          $sformatf("outputs %b 1 ns after reset, reset values %b", now, reset_outputs));
    steady = 1'b1;
    reason = "";
    for (int k = 0; k < 20 && steady; k++) begin
      @(negedge clk_ref);
      if (outputs() !== reset_outputs) begin
        steady = 1'b0;
        reason = $sformatf("outputs %b at %.3f ns in reset", outputs(), $realtime * 1.0e-3);
      end
    end
    check("reset_held", steady, reason);
    read_registers();
    wrong = -1;
    for (int a = LAST_REG; a >= 0; a--)
      if (register_values[a] !== reset_registers[a])
        wrong = a;
    check("reset_registers", wrong < 0,
          pick(wrong < 0, "", $sformatf("register 0x%02h reads 0x%02h in reset, 0x%02h after the first reset",
                                        wrong, register_values[wrong], reset_registers[wrong])));

    // Release and lock again
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);
    begin_search(divide);
    enable(divide, 1'b0);
    wait_lock(LOCK_CYCLES, seen);
    check("relock", seen, "no lock after the reset was released and the logic enabled again");
    end_search(chosen);
    if (seen)
      check_locked("relock_", divide);
  endtask

  // Count register at a known number of cycles a window
  task automatic decode_case();
    bit seen;
    int chosen;
    real cycle, first;
    expected_cycles = plusarg_code("cycles", 1, 511);
    cycle = WINDOW * PERIOD / expected_cycles;

    // Start the test clock off the reference grid
    // Its edges fall on multiples of 4 ns / cycles from a reference edge, so a shift of half that step keeps
    // every edge at least 2 ns / cycles from a gate edge.
    first = HALF + 0.5 * PERIOD / expected_cycles;
    test_ripple = 1'b1;
    fork
      begin
        #(first - $realtime + cycle * $ceil(($realtime - first) / cycle));
        forever begin
          test_clk = 1'b1;
          #(cycle / 2.0);
          test_clk = 1'b0;
          #(cycle / 2.0);
        end
      end
    join_none

    begin_search(divide);
    enable(divide, 1'b0);
    wait_lock(SEARCH_CYCLES + 3 * (WINDOW + 5), seen);
    check("lock_from_count", seen, $sformatf("no lock with %0d cycles in every window at N = %0d", expected_cycles,
                                             divide));
    end_search(chosen);
    repeat (2 * (WINDOW + 5)) @(posedge clk_ref);
    check("test_count", windows >= 8 && test_count_faults == 0,
          pick(test_count_faults == 0, $sformatf("only %0d windows", windows), first_test_fault));
    check("count_register", count_compared >= 8 && count_mismatches == 0,
          pick(count_mismatches == 0, $sformatf("only %0d windows compared", count_compared), first_count_mismatch));
  endtask

  initial begin
    // Read the case
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "missing +case=NAME");
    divide = is_number(plusarg("n")) ? plusarg_code("n", 8, 15) : 15;
    $display("case %s, N %0d", case_name, divide);

    // Reset and record the reset values
    #(1.0);
    rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    watch_unknown = 1'b1;
    reset_outputs = outputs();
    read_registers();
    foreach (register_values[a])
      reset_registers[a] = register_values[a];
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);

    fork
      begin
        compare_count = case_name != "ref_stop" && case_name != "runt" && case_name != "reset";
        if (case_name == "lock")
          lock_case();
        else if (case_name == "beyond")
          beyond_case();
        else if (case_name == "bad_n")
          bad_n_case();
        else if (case_name == "recal")
          recal_case();
        else if (case_name == "band_override")
          band_override_case();
        else if (case_name == "icp_override")
          icp_override_case();
        else if (case_name == "ref_stop")
          ref_stop_case();
        else if (case_name == "runt")
          runt_case();
        else if (case_name == "reset")
          reset_case();
        else if (case_name == "decode")
          decode_case();
        else
          $fatal(1, "unknown case %s", case_name);
      end
      begin
        #(RUN_LIMIT);
        check("run_length", 1'b0, $sformatf("the case had not ended after %.0f us", RUN_LIMIT * 1.0e-6));
      end
    join_any
    disable fork;

    // Check outputs and decode in every case
    check("known_outputs", unknown_count == 0, $sformatf("%0d unknown output values, first %s", unknown_count,
                                                           first_unknown));
    check("ripple_decode", decode_faults == 0, $sformatf("the ripple did not clear in %0d windows", decode_faults));
    if (compare_count && case_name != "decode" && windows > 0)
      check("count_register", count_compared > 0 && count_mismatches == 0,
            pick(count_mismatches == 0, "no window compared", first_count_mismatch));
    $display("checks = %0d failed = %0d", checks, failed);
    $finish;
  end

endmodule
