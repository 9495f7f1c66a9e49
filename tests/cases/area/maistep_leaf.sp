* Area test leaf
.subckt maistep_leaf vdd vss in out

* devices
N1 out in vss vss nmos_lvt nfin=2 l=20n $ one finger, one gate
N2 out in vdd vdd pmos_slvt nfin=10 l=40n $ two fingers of five fins, two gates each

* passives
Cdec vdd vss {1p*cscale} $ supply to ground, MOS
Cs in out
+ {200f*cscale} $ floating, MOM
R1 in out {50k*rscale} $ 100 squares

* wire load
Cw_out out vss {cwire}
.ends maistep_leaf
