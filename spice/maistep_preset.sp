* Filter preset to 0.45 V
.subckt maistep_preset vdd vss en ibias vctrl vc1

* enable inverter
Nenp enb en vdd vdd pmos_lvt nfin=2 l=20n $ logic inverter
Nenn enb en vss vss nmos_lvt nfin=2 l=20n $ logic inverter

* gated bias
Nbsw ibias en tgate vss nmos_lvt nfin=2 l=20n $ passes the ibias level, no DC current
Nbpd tgate enb vss vss nmos_lvt nfin=2 l=20n $ every mirror off when en is low

* reference
* The reference is m Vgs + P, with m = 1 + R2/R1 near 1.46 and P the PTAT drop of
* the Nsk2 current on R2 (about 0.15 V). The low fin density of Nmul makes its Vgs
* fall with temperature steeply enough for P to cancel it, and because the process
* shift of Vgs opposes the temperature shift at ss_hot and ff_cold, the three sign-off
* corners land within 4 mV. The crossed corners (slow cold, fast hot) are not covered.
Nrm pd tgate vss vss nmos_lvt nfin=5 l=40n $ 10 uA from the ibias line
Nrpu pd en vdd vdd pmos_lvt nfin=1 l=20n $ mirror gate to vdd when en is low
Nrd pd pd vdd vdd pmos_lvt nfin=5 l=80n $ PMOS diode of the reference mirror
Nrs vref pd vdd vdd pmos_lvt nfin=12 l=80n $ 24 uA into the multiplier
Nmul vref vx vss vss nmos_lvt nfin=80 l=40n $ 0.13 uA per fin, Vgs falls 0.36 mV/K
R2 vref vx {19k*rscale} $ sets m and the PTAT term
R1 vx vss {41.5k*rscale} $ m = 1.46
Nsk2 vx tgate vss vss nmos_lvt nfin=4 l=40n $ 8 uA PTAT sink, gives the PTAT term on R2

* error amplifier
Ntl tail tgate vss vss nmos_lvt nfin=10 l=40n $ 20 uA tail
Nia og vref tail vss nmos_slvt nfin=20 l=80n $ long for gain
Nib od vc1 tail vss nmos_slvt nfin=20 l=80n $ matched to Nia
Npd od od vdd vdd pmos_slvt nfin=20 l=80n $ diode of the load mirror
Npo og od vdd vdd pmos_slvt nfin=20 l=80n $ matched to Npd
Nogoff og en vdd vdd pmos_lvt nfin=1 l=20n $ output device off when en is low

* output stage
* The series device turns off with en as well, so two stacked PMOS leak into vc1
* while the loop is locked.
Nout o1 og vdd vdd pmos_lvt nfin=80 l=20n $ 1.4 mA at start at tt, 0.9 mA at ss_hot, no overshoot
Nser vc1 enb o1 vdd pmos_rvt nfin=80 l=20n $ rvt stack, cuts the off leakage into vc1 sixfold at ss_hot
Nsink vc1 tgate vss vss nmos_lvt nfin=50 l=40n $ 100 uA class-A pull-down, sets the output gm

* tie to vctrl
Ntgn vctrl en vc1 vss nmos_slvt nfin=180 l=20n $ with Ntgp, 35 ohm at tt and 55 ohm at ss_hot
Ntgp vctrl enb vc1 vdd pmos_slvt nfin=180 l=20n $ carries most of the conductance at 0.45 V

* wire load
Cw_enb enb vss {cwire}
Cw_tgate tgate vss {cwire}
Cw_pd pd vss {cwire}
Cw_vref vref vss {cwire}
Cw_vx vx vss {cwire}
Cw_tail tail vss {cwire}
Cw_og og vss {cwire}
Cw_od od vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vc1 vc1 vss {cwire}
.ends maistep_preset
