* Restorer stand-in
.subckt maistep_restore vdd vss in out
Bslice sliced vss V = v(vdd) * 0.5 * (1 + tanh(40 * (v(in) - 0.225)))
Redge sliced out 1k
Cedge out vss 5f
.ends maistep_restore
