# Maistep control logic constraints
# Times are in ps and loads in fF, as the ASAP7 libraries give them.
current_design maistep_ctrl

# Reference clock
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# Ripple and feedback clocks
# Both run at up to the ring's fastest over 8. The ripple bench of the clean-clone CI run of commit
# 1caa952 gives 5.96668 GHz at ff_cold (-20 C, 0.735 V, band 0, vctrl 0.55 V), a period of 1340.8 ps
# over 8, which is rounded down to 1340 ps.
create_clock -name q2 -period 1340 [get_ports q2]
create_clock -name fb -period 1340 [get_ports fb]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register port and control outputs
set inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set outputs [get_ports {reg_rdata[*] reg_en preset_en pump_en div_hold band[*] icp[*] nsel[*] gate lock}]
set_input_delay -clock clk_ref -max 800 $inputs
set_input_delay -clock clk_ref -min 50 $inputs
set_output_delay -clock clk_ref -max 800 $outputs
set_output_delay -clock clk_ref -min 0 $outputs

# Lower ripple bits
# q0 and q1 come from the same ripple as q2 and are read with it, so their delays are given on q2.
set_input_delay -clock q2 -max 200 [get_ports {q0 q1}]
set_input_delay -clock q2 -min 0 [get_ports {q0 q1}]

# Crossings
# Clock groups are not used, because they would also remove the two bounds from clk_ref below.

# Cut the count read from q2 to clk_ref. The count {upper, q2, q1, q0} is used only at the end of
# the read cycles, two clk_ref cycles after the gate closed, when the ripple and the upper count are
# static, so no q2 edge lies near the read.
set_false_path -from [get_clocks q2] -to [get_clocks clk_ref]

# Bound the count clear from clk_ref to q2. count_clear falls on the clk_ref edge that opens the gate,
# and q2 first rises four ring cycles (670 ps) later, so the clear of armed and upper must be gone by
# then. OpenSTA has no -datapath_only, and -ignore_clock_latency does its work.
set_max_delay -ignore_clock_latency 600 -from [get_clocks clk_ref] -to [get_clocks q2]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks q2]

# Cut the loss flag from fb to clk_ref. lost holds until clk_ref acknowledges it and is taken by the
# two stages lost_meta and lost_sync, so its delay does not matter. It also turns pump_en and lock off
# without clk_ref, which is meant.
set_false_path -from [get_clocks fb] -to [get_clocks clk_ref]

# Bound the reference count from clk_ref to fb to one fb period. ref_gray is a Gray count sampled by
# gray_first and gray_second, so only the skew between its bits matters. The clears of fb_reset_sync
# and watch_sync (from reset_n, ack and held) share the bound, and each is released through two fb
# stages.
set_max_delay -ignore_clock_latency 1340 -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]
