* Buffer stand-in
.subckt maistep_buffer vdd vss in out
Bslice sliced vss V = v(vdd) * 0.5 * (1 + tanh(40 * (v(in) - v(vdd) / 2)))
Redge sliced out 100
Cedge out vss 20f
.ends maistep_buffer
