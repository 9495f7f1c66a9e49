// Maistep control logic

module maistep_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       reg_en,
  output logic       preset_en,
  output logic       pump_en,
  output logic       div_hold,
  output logic [4:0] band,
  output logic [3:0] icp,
  output logic [2:0] nsel,
  output logic       gate,
  input  logic       q0,
  input  logic       q1,
  input  logic       q2,
  input  logic       fb,
  output logic       lock
);

  // Register addresses
  localparam logic [4:0] ADDR_CTRL = 5'h00;
  localparam logic [4:0] ADDR_N = 5'h01;
  localparam logic [4:0] ADDR_BAND_OVERRIDE = 5'h02;
  localparam logic [4:0] ADDR_ICP_OVERRIDE = 5'h03;
  localparam logic [4:0] ADDR_TABLE_FIRST = 5'h04;
  localparam logic [4:0] ADDR_TABLE_LAST = 5'h0B;
  localparam logic [4:0] ADDR_STATUS = 5'h0C;
  localparam logic [4:0] ADDR_BAND = 5'h0D;
  localparam logic [4:0] ADDR_ICP = 5'h0E;
  localparam logic [4:0] ADDR_COUNT_LOW = 5'h0F;
  localparam logic [4:0] ADDR_COUNT_HIGH = 5'h10;
  localparam logic [4:0] ADDR_CAL_LIMIT = 5'h11;

  // Reset values
  localparam logic [63:0] TABLE_RESET = 64'h5555_5555_5555_5566;
  localparam logic [4:0] BAND_RESET = 5'd16;
  localparam logic [3:0] ICP_RESET = TABLE_RESET[4 * (BAND_RESET >> 1) +: 4];
  localparam logic [2:0] NSEL_RESET = 3'd7;
  localparam logic [7:0] CAL_LIMIT_RESET = 8'd13;

  // Sequencer timing in clk_ref cycles
  localparam logic [4:0] WAKE_LAST = 5'd24;
  localparam logic [4:0] SETTLE_LAST = 5'd2;
  localparam logic [4:0] COUNT_LAST = 5'd15;
  localparam logic [4:0] READ_LAST = 5'd1;
  localparam logic [4:0] HOLD_LAST = 5'd2;
  localparam logic [2:0] ZERO_STEP = 3'd5;

  // The fsm pass would recode the state and drop the default branch, so the encoding is kept.
  typedef enum logic [3:0] {
    IDLE, WAKE, SETTLE, COUNT, READ, FINISH, OPEN, HOLD, RELEASE
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  logic [4:0] timer;
  logic closed;
  logic [2:0] step;
  logic [4:0] code;
  logic [8:0] kept_miss, slower_miss;
  logic pump_on, pump_fall;
  logic count_clear;

  logic enable, auto_recal, restart_request;
  logic [2:0] n_code;
  logic [4:0] band_override;
  logic band_override_en;
  logic [3:0] icp_override;
  logic icp_override_en;
  logic [63:0] icp_table;
  logic [7:0] cal_limit;
  logic locked, lol, cal_fail, search_done, bad_write, good_window;
  logic [8:0] count_q;

  logic [1:0] reset_sync;
  logic reset_n;
  logic lost_meta, lost_sync, lost_seen, ack, held;
  logic [1:0] ref_gray, gray_first, gray_second;
  logic fb_clear, watch_clear;
  logic [1:0] fb_reset_sync, watch_sync;
  logic fb_reset_n, watch_n;
  logic [1:0] watch_ready;
  logic lost;
  logic armed;
  logic [5:0] upper;

  // Release the reset on clk_ref
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Decode writes
  logic write_n, write_status, n_valid, table_address;
  logic [2:0] table_byte;

  assign write_n = reg_we && reg_addr == ADDR_N;
  assign write_status = reg_we && reg_addr == ADDR_STATUS;
  assign n_valid = reg_wdata >= 8'd8 && reg_wdata <= 8'd15;
  assign table_address = reg_addr >= ADDR_TABLE_FIRST && reg_addr <= ADDR_TABLE_LAST;
  assign table_byte = 3'(reg_addr - ADDR_TABLE_FIRST);

  // Register file
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      enable <= 1'b0;
      auto_recal <= 1'b0;
      restart_request <= 1'b0;
      n_code <= NSEL_RESET;
      band_override <= 5'd0;
      band_override_en <= 1'b0;
      icp_override <= 4'd0;
      icp_override_en <= 1'b0;
      icp_table <= TABLE_RESET;
      cal_limit <= CAL_LIMIT_RESET;
    end else begin
      restart_request <= 1'b0;
      if (reg_we)
        case (reg_addr)
          ADDR_CTRL: begin
            enable <= reg_wdata[0];
            restart_request <= reg_wdata[1];
            auto_recal <= reg_wdata[2];
          end
          ADDR_N:
            if (n_valid) begin
              n_code <= reg_wdata[2:0];
              restart_request <= 1'b1;
            end
          ADDR_BAND_OVERRIDE: begin
            band_override <= reg_wdata[4:0];
            band_override_en <= reg_wdata[7];
          end
          ADDR_ICP_OVERRIDE: begin
            icp_override <= reg_wdata[3:0];
            icp_override_en <= reg_wdata[7];
          end
          ADDR_CAL_LIMIT:
            cal_limit <= reg_wdata;
          default:
            for (int index = 0; index < 8; index++)
              if (table_address && table_byte == 3'(index))
                icp_table[8 * index +: 8] <= reg_wdata;
        endcase
    end

  assign nsel = n_code;

  // Read registers
  logic [7:0] count_low, count_high;

  assign count_low = count_q[7:0];
  assign count_high = {7'd0, count_q[8]};

  always_comb
    case (reg_addr)
      ADDR_CTRL: reg_rdata = {5'd0, auto_recal, 1'b0, enable};
      ADDR_N: reg_rdata = {5'b00001, n_code};
      ADDR_BAND_OVERRIDE: reg_rdata = {band_override_en, 2'd0, band_override};
      ADDR_ICP_OVERRIDE: reg_rdata = {icp_override_en, 3'd0, icp_override};
      ADDR_STATUS: reg_rdata = {3'd0, bad_write, search_done, cal_fail, lol, locked};
      ADDR_BAND: reg_rdata = {3'd0, band};
      ADDR_ICP: reg_rdata = {4'd0, icp};
      ADDR_COUNT_LOW: reg_rdata = count_low;
      ADDR_COUNT_HIGH: reg_rdata = count_high;
      ADDR_CAL_LIMIT: reg_rdata = cal_limit;
      default:
        if (table_address)
          reg_rdata = icp_table[8 * table_byte +: 8];
        else
          reg_rdata = 8'd0;
    endcase

  // Count the ring
  // The upper count stays clear until q2 has risen in the window, so the fall of q2 that the
  // ripple's clear makes as the gate opens is never counted. It holds at all ones rather than wrap.
  always_ff @(posedge q2 or posedge count_clear)
    if (count_clear)
      armed <= 1'b0;
    else
      armed <= 1'b1;

  always_ff @(negedge q2 or posedge count_clear)
    if (count_clear)
      upper <= 6'd0;
    else if (armed && upper != 6'h3F)
      upper <= upper + 6'd1;

  // Compare the count with 16 N
  // The count crosses from q2 and the ring unsynchronised. It is used only at the end of the read
  // cycles, two clk_ref cycles after the gate closed, when the ripple and the upper count are static.
  logic [8:0] count, target, miss;
  logic above;

  assign count = {upper, q2, q1, q0};
  assign target = {1'b0, 1'b1, n_code, 4'd0};
  assign above = count > target;
  assign miss = above ? count - target : target - count;

  // Sequencer events
  logic window_end, lock_lost, reference_back, start;

  assign window_end = state == READ && timer == READ_LAST;
  assign lock_lost = window_end && closed && locked && miss >= 9'd3;
  assign reference_back = lost_sync && !lost_seen;
  assign start = enable && (state == IDLE || restart_request
                            || (auto_recal && closed && (lock_lost || reference_back)));

  // Pick the band after the search
  logic [4:0] trial_bit, kept_code, final_band;
  logic [8:0] final_miss;
  logic [11:0] limit_count;
  logic slower_nearer, cal_miss;

  assign trial_bit = 5'b10000 >> step;
  assign kept_code = above ? code | trial_bit : code;
  assign slower_nearer = code != 5'd31 && slower_miss < kept_miss;
  assign final_band = slower_nearer ? code + 5'd1 : code;
  assign final_miss = slower_nearer ? slower_miss : kept_miss;
  assign limit_count = 12'(cal_limit) * 12'({1'b1, n_code});
  assign cal_miss = (final_band == 5'd0 || final_band == 5'd31)
                    && 16'(final_miss) * 16'd100 > {limit_count, 4'd0};

  // Sequencer
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      timer <= 5'd0;
      closed <= 1'b0;
      step <= 3'd0;
      code <= 5'd0;
      band <= BAND_RESET;
      reg_en <= 1'b0;
      preset_en <= 1'b0;
      div_hold <= 1'b1;
      gate <= 1'b0;
      pump_on <= 1'b0;
      count_clear <= 1'b1;
    end else begin
      timer <= timer + 5'd1;

      // Clear the upper count from the cycle after the read, so that it never moves on the read edge
      count_clear <= !(state == COUNT || state == READ);

      if (!enable) begin
        state <= IDLE;
        closed <= 1'b0;
        reg_en <= 1'b0;
        preset_en <= 1'b0;
        div_hold <= 1'b1;
        gate <= 1'b0;
        pump_on <= 1'b0;
      end else if (start) begin
        state <= WAKE;
        timer <= 5'd0;
        closed <= 1'b0;
        reg_en <= 1'b1;
        div_hold <= 1'b1;
        gate <= 1'b0;
        pump_on <= 1'b0;
      end else if (reference_back && closed) begin
        state <= HOLD;
        timer <= 5'd0;
        closed <= 1'b0;
        div_hold <= 1'b1;
        gate <= 1'b0;
        pump_on <= 1'b0;
      end else
        case (state)
          IDLE:
            state <= WAKE;

          WAKE: begin
            preset_en <= 1'b1;
            if (timer == WAKE_LAST) begin
              timer <= 5'd0;
              if (band_override_en) begin
                band <= band_override;
                state <= RELEASE;
              end else begin
                step <= 3'd0;
                code <= 5'd0;
                band <= 5'b10000;
                state <= SETTLE;
              end
            end
          end

          SETTLE:
            if (timer == SETTLE_LAST) begin
              timer <= 5'd0;
              gate <= 1'b1;
              count_clear <= 1'b0;
              state <= COUNT;
            end

          COUNT:
            if (timer == COUNT_LAST) begin
              timer <= 5'd0;
              gate <= 1'b0;
              state <= READ;
            end

          READ:
            if (timer == READ_LAST) begin
              timer <= 5'd0;
              if (closed)
                state <= SETTLE;
              else
                case (step)
                  3'd0, 3'd1, 3'd2, 3'd3: begin
                    code <= kept_code;
                    band <= kept_code | trial_bit >> 1;
                    step <= step + 3'd1;
                    state <= SETTLE;
                  end
                  3'd4: begin
                    code <= kept_code;
                    if (kept_code == 5'd0) begin
                      band <= 5'd0;
                      step <= ZERO_STEP;
                      state <= SETTLE;
                    end else
                      state <= FINISH;
                  end
                  ZERO_STEP:
                    state <= FINISH;
                  default:
                    state <= IDLE;
                endcase
            end

          FINISH: begin
            timer <= 5'd0;
            band <= final_band;
            if (cal_miss)
              state <= OPEN;
            else
              state <= RELEASE;
          end

          OPEN:
            timer <= 5'd0;

          HOLD:
            if (timer == HOLD_LAST) begin
              timer <= 5'd0;
              state <= RELEASE;
            end

          // Release the divider, then turn the pump on half a cycle after the next edge
          RELEASE:
            if (timer == 5'd0) begin
              preset_en <= 1'b0;
              div_hold <= 1'b0;
            end else begin
              timer <= 5'd0;
              pump_on <= 1'b1;
              closed <= 1'b1;
              state <= SETTLE;
            end

          default: begin
            state <= IDLE;
            closed <= 1'b0;
            reg_en <= 1'b0;
            preset_en <= 1'b0;
            div_hold <= 1'b1;
            gate <= 1'b0;
            pump_on <= 1'b0;
          end
        endcase
    end

  // Keep the counts of the search
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      kept_miss <= 9'd0;
      slower_miss <= 9'd0;
      count_q <= 9'd0;
    end else if (window_end) begin
      count_q <= count;
      if (!closed) begin
        if (step == ZERO_STEP || above)
          kept_miss <= miss;
        else
          slower_miss <= miss;
      end
    end

  // Pump code
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      icp <= ICP_RESET;
    else
      icp <= icp_override_en ? icp_override : icp_table[4 * band[4:1] +: 4];

  // Turn the pump on from the falling edge, so that the first feedback edge has reset the detector
  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n)
      pump_fall <= 1'b0;
    else
      pump_fall <= pump_on;

  // Status
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      locked <= 1'b0;
      good_window <= 1'b0;
      lol <= 1'b0;
      cal_fail <= 1'b0;
      search_done <= 1'b0;
      bad_write <= 1'b0;
    end else begin
      if (write_status && reg_wdata[1])
        lol <= 1'b0;
      if (write_status && reg_wdata[4])
        bad_write <= 1'b0;
      if (write_n && !n_valid)
        bad_write <= 1'b1;

      // Judge each closed-loop window
      if (window_end && closed) begin
        good_window <= miss <= 9'd1;
        if (miss <= 9'd1 && good_window)
          locked <= 1'b1;
        if (miss >= 9'd3)
          locked <= 1'b0;
      end
      if (lock_lost)
        lol <= 1'b1;

      // Report the band
      if (enable && state == FINISH) begin
        search_done <= 1'b1;
        cal_fail <= cal_miss;
      end
      if (enable && state == WAKE && timer == WAKE_LAST && band_override_en) begin
        search_done <= 1'b1;
        cal_fail <= 1'b0;
      end

      if (enable && reference_back) begin
        lol <= 1'b1;
        locked <= 1'b0;
        good_window <= 1'b0;
      end
      if (!enable || start) begin
        locked <= 1'b0;
        good_window <= 1'b0;
      end
      if (start) begin
        search_done <= 1'b0;
        cal_fail <= 1'b0;
      end
    end

  // Reference-loss watchdog
  // The reference edges reach fb as a two-bit Gray count rather than a toggle. In lock the feedback
  // edge sits on the rising reference edge, so a sample can resolve old or new. A toggle sampled old
  // and new by turns looks unchanged at every edge, and a Gray count never twice in a row.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      ref_gray <= 2'b00;
    else
      ref_gray <= {ref_gray[0], !ref_gray[1]};

  // Clear the fb domain at once, release it on fb
  // The acknowledgement clears the flag without fb, because the divider is held while it is set.
  // The watchdog also restarts whenever the divider has been held, because samples from before the
  // hold can look like edges without a reference edge as the loop pulls in.
  assign fb_clear = !reset_n || ack;
  assign watch_clear = fb_clear || held;

  always_ff @(posedge fb or posedge fb_clear)
    if (fb_clear)
      fb_reset_sync <= 2'b00;
    else
      fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  always_ff @(posedge fb or posedge watch_clear)
    if (watch_clear)
      watch_sync <= 2'b00;
    else
      watch_sync <= {watch_sync[0], 1'b1};

  assign fb_reset_n = fb_reset_sync[1];
  assign watch_n = watch_sync[1];

  // Flag the second fb edge in a row that sees no new reference edge
  // The compare reads the first sampling stage, which has a whole fb period to settle before the
  // flag samples it, as a second stage would. This saves an edge, so the flag rises at the fourth fb
  // edge after the last reference edge. Two quiet edges in a row need fb below 1/3 or above 2 times
  // the reference, late samples included, and counting waits until both samples are new.
  logic quiet, quiet_last;

  assign quiet = watch_ready[1] && gray_first == gray_second;

  always_ff @(posedge fb or negedge watch_n)
    if (!watch_n) begin
      gray_first <= 2'b00;
      gray_second <= 2'b00;
      watch_ready <= 2'b00;
      quiet_last <= 1'b0;
    end else begin
      gray_first <= ref_gray;
      gray_second <= gray_first;
      watch_ready <= {watch_ready[0], 1'b1};
      quiet_last <= quiet;
    end

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n)
      lost <= 1'b0;
    else if (quiet && quiet_last)
      lost <= 1'b1;

  // Hand the flag to clk_ref
  // The flag holds until clk_ref acknowledges it, so it can't be missed. The acknowledgement waits
  // one more cycle, so the falling-edge pump flop has turned off before the flag clears.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      lost_meta <= 1'b0;
      lost_sync <= 1'b0;
      lost_seen <= 1'b0;
      ack <= 1'b0;
      held <= 1'b1;
    end else begin
      lost_meta <= lost;
      lost_sync <= lost_meta;
      lost_seen <= lost_sync;
      ack <= lost_seen;
      held <= div_hold;
    end

  // Gate the pump and lock without clk_ref
  assign pump_en = pump_fall && !lost;
  assign lock = locked && !lost;

endmodule
