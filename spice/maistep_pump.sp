* Current-steering charge pump
.subckt maistep_pump vdd vss en up upb dn dnb isrc isnk vctrl

* turn off when disabled
Nmp_enb enb en vdd vdd pmos_lvt nfin=1 l=20n $ static inverter, no speed needed
Nmn_enb enb en vss vss nmos_lvt nfin=1 l=20n $ static inverter, no speed needed
Nmp_off isrc en vdd vdd pmos_lvt nfin=2 l=20n $ pulls the up mirror gate to vdd when off
Nmn_off isnk enb vss vss nmos_lvt nfin=2 l=20n $ pulls the down mirror gate to vss when off

* mirror isrc into the up source
* The diode is closed through a cascode whose source sits near vctrl, so the reference sees the same drain voltage as the output and the up current does not fall as vctrl rises.
Nmp_uref yref isrc vdd vdd pmos_lvt nfin=16 l=40n $ 1.5 uA per fin at 24 uA, 40n gives the best output resistance
Nmp_ucas isrc vb yref vdd pmos_lvt nfin=10 l=20n $ cascode, its Vsg trimmed to put yref on ps at ss_hot
Nmp_uout ps isrc vdd vdd pmos_lvt nfin=16 l=40n $ copy of the reference, 1:1

* mirror isnk into the down sink
Nmn_dref isnk isnk vss vss nmos_lvt nfin=16 l=40n $ 1.5 uA per fin at 24 uA
Nmn_dout ns isnk vss vss nmos_lvt nfin=16 l=40n $ copy of the reference, 1:1

* bias the down cascode
* A quarter-size replica of the diode sets the cascode gate one Vgs above isnk, so the sink drain follows the diode voltage at every code.
Nmp_cbs vbn isrc vdd vdd pmos_lvt nfin=4 l=40n $ quarter of Icp from the up mirror
Nmn_cbd vbn vbn xb vss nmos_slvt nfin=4 l=20n $ slvt keeps vbn low enough for the PMOS feeding it
Nmn_cbr xb xb vss vss nmos_lvt nfin=4 l=40n $ same density as the down diode
Nmn_dcas nsw vbn ns vss nmos_slvt nfin=16 l=20n $ holds ns at the isnk voltage

* steer both currents
Nmp_swu vctrl upb ps vdd pmos_slvt nfin=8 l=20n $ small drop at vctrl 0.55 V
Nmp_swud dum up ps vdd pmos_slvt nfin=8 l=20n $ matches the vctrl switch
Nmn_swd vctrl dn nsw vss nmos_slvt nfin=8 l=20n $ wide, small drop at vctrl 0.40 V
Nmn_swdd dum dnb nsw vss nmos_slvt nfin=8 l=20n $ matches the vctrl switch

* hold dum at vctrl
Nmn_tail tail isnk vss vss nmos_lvt nfin=32 l=40n $ twice Icp, so the buffer can absorb a whole pump current
Nmn_inp ob vctrl tail vss nmos_lvt nfin=16 l=40n $ NMOS pair, input range down to 0.35 V
Nmn_inm dum dum tail vss nmos_lvt nfin=16 l=40n $ unity feedback from the dummy node
Nmp_ldb ob ob vdd vdd pmos_lvt nfin=16 l=40n $ mirror load
Nmp_ldo dum ob vdd vdd pmos_lvt nfin=16 l=40n $ mirror load, output side
Cdum dum vss {100f*cscale} $ holds the dummy node through switching edges

* shift vctrl down one Vgs
Nmn_fol vdd vctrl vb vss nmos_lvt nfin=8 l=20n $ drops vctrl by one Vgs, matching the cascode Vsg
Nmn_folb vb isnk vss vss nmos_lvt nfin=8 l=40n $ half of Icp

* add wire load
Cw_enb enb vss {cwire}
Cw_yref yref vss {cwire}
Cw_ps ps vss {cwire}
Cw_ns ns vss {cwire}
Cw_nsw nsw vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_xb xb vss {cwire}
Cw_dum dum vss {cwire}
Cw_tail tail vss {cwire}
Cw_ob ob vss {cwire}
Cw_vb vb vss {cwire}
Cw_vctrl vctrl vss {cwire}

.ends maistep_pump
