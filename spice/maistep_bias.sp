* Beta-multiplier bias
.subckt maistep_bias vdd vss en ibias

* enable inverter
Nenp enb en vdd vdd pmos_lvt nfin=2 l=20n $ logic inverter, sized for a sharp enb
Nenn enb en vss vss nmos_lvt nfin=2 l=20n $ logic inverter

* core: weak-inversion pair, 1:8, with the resistor on the wide side
Nn1 nbias nbias vss vss nmos_lvt nfin=24 l=40n $ 0.1 uA per fin keeps the pair in weak inversion
Nn2 pbias nbias nsrc vss nmos_lvt nfin=192 l=40n $ eight times Nn1, 56 mV across the resistor
R1 nsrc vss {23.5k*rscale} $ sets 2.5 uA in each core leg at tt
Np1 nbias pbias vdd vdd pmos_lvt nfin=4 l=80n $ long for matching to Np2 at unequal drain voltage
Np2 pbias pbias vdd vdd pmos_lvt nfin=4 l=80n $ diode of the PMOS mirror

* output leg into the shared diode
Np3 ibias pbias vdd vdd pmos_lvt nfin=16 l=80n $ four core legs, 10 uA
Nout ibias ibias vss vss nmos_lvt nfin=5 l=40n $ shared ibias diode, 2 uA per fin

* start-up
Nsup1 sx1 enb vdd vdd pmos_rvt nfin=1 l=20n $ gates the start-up pull-up with en
Nsup2 sx ibias sx1 vdd pmos_rvt nfin=1 l=300n $ long and weak, loses to Nsdn once ibias is up
Nsdn sx ibias vss vss nmos_lvt nfin=2 l=40n $ sinks about 4 uA at ibias, so sx falls
Nsoff sx enb vss vss nmos_lvt nfin=1 l=20n $ holds sx low while disabled
Nkick pbias sx vss vss nmos_lvt nfin=1 l=40n $ pulls pbias down until the core runs

* disable switches
Npoff pbias en vdd vdd pmos_lvt nfin=2 l=20n $ mirror off when en is low
Nnoff nbias enb vss vss nmos_lvt nfin=2 l=20n $ core gate to vss when en is low
Nioff ibias enb vss vss nmos_lvt nfin=2 l=20n $ ibias line to vss when en is low

* wire load
Cw_enb enb vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_nsrc nsrc vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_sx1 sx1 vss {cwire}
Cw_sx sx vss {cwire}
Cw_ibias ibias vss {cwire}
.ends maistep_bias
