* Divider stand-in
.subckt maistep_divider vdd vss clk nsel0 nsel1 nsel2 hold out
* N comes from the bench's standin_divide, because a code model takes its ratio as a parameter
Asample [clk hold] [clk_d hold_d] sample
Arun hold_d run_d invert
Agate [clk_d run_d] gated_d both
Adivide gated_d out_d divide
Aout [out_d] [out] drive
.model sample adc_bridge(in_low = 0.35 in_high = 0.35 rise_delay = 1p fall_delay = 1p)
.model invert d_inverter(rise_delay = 1p fall_delay = 1p)
.model both d_and(rise_delay = 1p fall_delay = 1p)
.model divide d_fdiv(div_factor = {standin_divide} high_cycles = {floor(standin_divide / 2)} i_count = 0 rise_delay = 5p fall_delay = 5p)
.model drive dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 10p t_fall = 10p)
.ends maistep_divider
