* Pump stand-in
.subckt maistep_pump vdd vss en up upb dn dnb isrc isnk vctrl
* sense the DAC currents at diode-like voltages
Vsource_sense vdd isrc 0.36
Vsink_sense isnk vss 0.31
Bup vdd vctrl I = i(Vsource_sense) * min(1, max(0, v(up) / 0.7)) * (v(en) > 0.35)
Bdown vctrl vss I = i(Vsink_sense) * min(1, max(0, v(dn) / 0.7)) * (v(en) > 0.35)
.ends maistep_pump
