* Filter stand-in
.subckt maistep_filter vctrl vc1 vss
Rzero vctrl vc1 2.5k
Cintegral vc1 vss 50p
Cripple vctrl vss 0.8p
.ends maistep_filter
