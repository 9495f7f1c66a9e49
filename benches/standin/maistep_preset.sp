* Preset stand-in
.subckt maistep_preset vdd vss en ibias vctrl vc1
Bctrl vctrl vss I = (v(en) > 0.35) * (v(vctrl) - 0.45) / 50
Bc1 vc1 vss I = (v(en) > 0.35) * (v(vc1) - 0.45) / 50
.ends maistep_preset
