* Ring supply regulator
.subckt maistep_reg vdd vss en ibias vctrl vring

* enable inverter
Nenp enb en vdd vdd pmos_lvt nfin=2 l=20n $ logic inverter
Nenn enb en vss vss nmos_lvt nfin=2 l=20n $ logic inverter

* tail bias
Nbsw ibias en tgate vss nmos_lvt nfin=2 l=20n $ passes the ibias level, no DC current
Nbpd tgate enb vss vss nmos_lvt nfin=2 l=20n $ tail off when en is low
Ntail tail tgate vss vss nmos_lvt nfin=150 l=40n $ 300 uA, sets the amplifier gm for 6 nV/rtHz

* error amplifier
* The diode and output sides must sit within about 30 mV of each other at 0.45 V.
* A diode side lower than the output leaves its input device near triode, and its
* drain conductance then turns vdd ripple into a large input-referred error.
Ninp vg vctrl tail vss nmos_slvt nfin=80 l=80n $ long for gain, wide to keep the tail above 0.15 V at vctrl 0.40 V
Ninm vd vring tail vss nmos_slvt nfin=80 l=80n $ matched to Ninp
Nldd vd vd vdd vdd pmos_slvt nfin=110 l=80n $ puts vd within 30 mV of the pass gate at 7 mA
Nldo vg vd vdd vdd pmos_slvt nfin=110 l=80n $ matched to Nldd

* gain limit
* Rgain caps the amplifier gain where the devices' own output resistance is high
* (cold, fast). That narrows the spread of loop bandwidth over corners and
* removes the peaking at ff_cold. It carries no DC current while vd and vg agree.
Rgain vg vd {20k*rscale} $ amplifier gain near 15 at tt

* pass device
Noff vg en vdd vdd pmos_lvt nfin=4 l=20n $ holds the pass gate at vdd while disabled
Npass vring vg vdd vdd pmos_slvt nfin=2600 l=20n $ 10 mA at 150 mV dropout at ss_hot, gate near 0.44 V at tt

* output decoupling
Cout vring vss {1.8n*cscale} $ dominant pole, closed-loop bandwidth near 135 MHz at tt

* wire load
Cw_enb enb vss {cwire}
Cw_tgate tgate vss {cwire}
Cw_tail tail vss {cwire}
Cw_vg vg vss {cwire}
Cw_vd vd vss {cwire}
Cw_vring vring vss {cwire}
.ends maistep_reg
