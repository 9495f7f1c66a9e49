* Detector stand-in
.subckt maistep_pfd vdd vss ref fb up upb dn dnb
Asample [ref fb] [ref_d fb_d] sample
Aone one high
Aup one ref_d null reset up_d upb_d flop
Adn one fb_d null reset dn_d dnb_d flop
Aboth [up_d dn_d] both_d both
Adelay both_d reset delay
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] drive
.model sample adc_bridge(in_low = 0.35 in_high = 0.35 rise_delay = 1p fall_delay = 1p)
.model high d_pullup(load = 1f)
.model flop d_dff(clk_delay = 5p reset_delay = 5p rise_delay = 1p fall_delay = 1p)
.model both d_and(rise_delay = 1p fall_delay = 1p)
.model delay d_buffer(rise_delay = 45p fall_delay = 1p)
.model drive dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 10p t_fall = 10p)
.ends maistep_pfd
