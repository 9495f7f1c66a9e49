* Loop filter
.subckt maistep_filter vctrl vc1 vss
R1 vctrl vc1 {2.5k*rscale} $ zero at fc / 7
C1 vc1 vss {50p*cscale} $ integrating capacitor, slow pole near 0.9 R C1
C2 vctrl vss {0.798p*cscale} $ 0.8 pF ripple pole at 9 fc, less 2 fF at the regulator input
.ends maistep_filter
