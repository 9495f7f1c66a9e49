* Ring stand-in
.subckt maistep_ring vring vss vdd band0 band1 band2 band3 band4 out
* tune 5.6 GHz at band 0 down to 2 GHz at band 31, 3.7 per volt about 0.45 V
Bcontrol control vss V = 5.6 / (1 + 0.06 * ((v(band0) > 0.35) + 2 * (v(band1) > 0.35) + 4 * (v(band2) > 0.35) + 8 * (v(band3) > 0.35) + 16 * (v(band4) > 0.35))) * max(0.05, 1 + 3.7 * (v(vring) - 0.45))
Aring control ring_d vco
Aout [ring_d] [out] drive
Rload vring vss 67
.model vco d_osc(cntl_array = [0 10] freq_array = [0 10e9] duty_cycle = 0.5 init_phase = 0 rise_delay = 1p fall_delay = 1p)
.model drive dac_bridge(out_low = 0 out_high = 0.45 out_undef = 0.225 t_rise = 15p t_fall = 15p)
.ends maistep_ring
