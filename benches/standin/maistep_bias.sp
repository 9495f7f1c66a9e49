* Bias stand-in
.subckt maistep_bias vdd vss en ibias
* hold the mirror gate at its 10 uA value
Bline ibias vss V = v(en) > 0.35 ? 0.3115 : 0
.ends maistep_bias
