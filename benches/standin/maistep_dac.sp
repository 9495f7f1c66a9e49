* Pump DAC stand-in
.subckt maistep_dac vdd vss en ibias icp0 icp1 icp2 icp3 isrc isnk
Bsink isrc vss I = (v(en) > 0.35) * 4u * (1 + (v(icp0) > 0.35) + 2 * (v(icp1) > 0.35) + 4 * (v(icp2) > 0.35) + 8 * (v(icp3) > 0.35))
Bsource vdd isnk I = (v(en) > 0.35) * 4u * (1 + (v(icp0) > 0.35) + 2 * (v(icp1) > 0.35) + 4 * (v(icp2) > 0.35) + 8 * (v(icp3) > 0.35))
.ends maistep_dac
