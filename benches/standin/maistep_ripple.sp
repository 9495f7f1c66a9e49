* Ripple counter stand-in
.subckt maistep_ripple vdd vss clk gate q0 q1 q2
Asample [clk gate] [clk_d gate_d] sample
Aone one high
Aclock_n clk_d clk_n invert
Async gate_d clk_n null null open_d open_n sync
Agate [clk_d open_d] counted_d both
Alate open_d open_late delay
Anot_late open_late late_n invert
Aclear [open_d late_n] clear_d both
Abit0 one counted_d null clear_d q0_d q0_n toggle
Abit1 one q0_n null clear_d q1_d q1_n toggle
Abit2 one q1_n null clear_d q2_d q2_n toggle
Aout [q0_d q1_d q2_d] [q0 q1 q2] drive
.model sample adc_bridge(in_low = 0.35 in_high = 0.35 rise_delay = 1p fall_delay = 1p)
.model high d_pullup(load = 1f)
.model invert d_inverter(rise_delay = 1p fall_delay = 1p)
.model sync d_dff(clk_delay = 5p rise_delay = 1p fall_delay = 1p)
.model both d_and(rise_delay = 1p fall_delay = 1p)
.model delay d_buffer(rise_delay = 30p fall_delay = 1p)
.model toggle d_tff(clk_delay = 5p reset_delay = 5p rise_delay = 1p fall_delay = 1p)
.model drive dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 10p t_fall = 10p)
.ends maistep_ripple
