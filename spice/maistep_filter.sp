* Loop filter
.subckt maistep_filter vctrl vc1 vss
R1 vctrl vc1 {2.5k*rscale} $ zero at fc / 7
C1 vc1 vss {50p*cscale} $ integrating capacitor, slow pole near 0.9 R C1
C2 vctrl vss {0.8p*cscale} $ ripple pole at 9 fc, less the regulator input
.ends maistep_filter
