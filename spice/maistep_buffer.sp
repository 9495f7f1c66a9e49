* Output clock buffer
.subckt maistep_buffer vdd vss in out

* first stage
Nmn1 mid in vss vss nmos_slvt nfin=3 l=20n $ light load on the restorer
Nmp1 mid in vdd vdd pmos_slvt nfin=3 l=20n $ matched to the NMOS for equal edges

* output stage
Nmn2 out mid vss vss nmos_slvt nfin=8 l=20n $ fanout of about three into 10 fF
Nmp2 out mid vdd vdd pmos_slvt nfin=9 l=20n $ one fin over the NMOS centres the duty

* wire load
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends maistep_buffer
