* AC-coupled clock restorer
.subckt maistep_restore vdd vss in out

* coupling and self-bias
Cc in bias {100f*cscale} $ large against the gate, keeps kT/C noise low
Rf bias mid {200k*rscale} $ far below 2 GHz; the first edges toggle within about 8 ns, the duty cycle settles in about 70 ns

* slicing inverter
Nmn1 mid bias vss vss nmos_slvt nfin=3 l=20n $ trips at the mean of the ring swing
Nmp1 mid bias vdd vdd pmos_slvt nfin=3 l=20n $ matched to the NMOS for equal edges

* output inverter
Nmn2 out mid vss vss nmos_slvt nfin=4 l=20n $ drives the buffer or 4 fF of clock inputs
Nmp2 out mid vdd vdd pmos_slvt nfin=5 l=20n $ one fin over the NMOS centres the duty

* wire load
Cw_bias bias vss {cwire}
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends maistep_restore
