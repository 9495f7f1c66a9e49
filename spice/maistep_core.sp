* Maistep core
.subckt maistep_core vdd vss ref_in clk_out reg_en preset_en pump_en div_hold
+ band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 nsel0 nsel1 nsel2 gate q0 q1 q2 fb

* bias and pump current
xbias vdd vss reg_en ibias maistep_bias
xdac vdd vss pump_en ibias icp0 icp1 icp2 icp3 isrc isnk maistep_dac

* detector, pump and filter
xpfd vdd vss ref_in fb up upb dn dnb maistep_pfd
xpump vdd vss pump_en up upb dn dnb isrc isnk vctrl maistep_pump
xfilter vctrl vc1 vss maistep_filter
xpreset vdd vss preset_en ibias vctrl vc1 maistep_preset

* ring supply and ring
xreg vdd vss reg_en ibias vctrl vring maistep_reg
xring vring vss vdd band0 band1 band2 band3 band4 ring_out maistep_ring

* output clock
xrestore_out vdd vss ring_out clk_full maistep_restore
xbuffer vdd vss clk_full clk_out maistep_buffer

* feedback divider and band counter
xrestore_count vdd vss ring_out count_clk maistep_restore
xdivider vdd vss count_clk nsel0 nsel1 nsel2 div_hold fb maistep_divider
xripple vdd vss count_clk gate q0 q1 q2 maistep_ripple
.ends maistep_core
