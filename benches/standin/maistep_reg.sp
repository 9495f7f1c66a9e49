* Regulator stand-in
.subckt maistep_reg vdd vss en ibias vctrl vring
Bcopy copy vss V = (v(en) > 0.35) * v(vctrl)
Rout copy vring 0.1
Cout vring vss 100p
.ends maistep_reg
