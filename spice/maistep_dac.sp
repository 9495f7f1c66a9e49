* Pump current DAC
.subckt maistep_dac vdd vss en ibias icp0 icp1 icp2 icp3 isrc isnk

* sink Icp from isrc
Nma_u au ibias vss vss nmos_lvt nfin=2 l=40n $ always-on 4 uA unit, 2 uA per fin as the bias line
Nma_0 a0 ibias vss vss nmos_lvt nfin=2 l=40n $ bit 0, 4 uA
Nma_1 a1 ibias vss vss nmos_lvt nfin=4 l=40n $ bit 1, 8 uA
Nma_2 a2 ibias vss vss nmos_lvt nfin=8 l=40n $ bit 2, 16 uA
Nma_3 a3 ibias vss vss nmos_lvt nfin=16 l=40n $ bit 3, 32 uA
Nsa_u sa en au vss nmos_lvt nfin=2 l=20n $ switch fins follow the branch current, equal drops
Nsa_0 sa icp0 a0 vss nmos_lvt nfin=2 l=20n $ switch fins follow the branch current, equal drops
Nsa_1 sa icp1 a1 vss nmos_lvt nfin=4 l=20n $ switch fins follow the branch current, equal drops
Nsa_2 sa icp2 a2 vss nmos_lvt nfin=8 l=20n $ switch fins follow the branch current, equal drops
Nsa_3 sa icp3 a3 vss nmos_lvt nfin=16 l=20n $ switch fins follow the branch current, equal drops
Nea isrc en sa vss nmos_lvt nfin=16 l=20n $ enable, carries up to 64 uA with a few mV drop

* sink Icp from pd
Nmb_u bu ibias vss vss nmos_lvt nfin=2 l=40n $ copy of the isrc array
Nmb_0 b0 ibias vss vss nmos_lvt nfin=2 l=40n $ copy of the isrc array
Nmb_1 b1 ibias vss vss nmos_lvt nfin=4 l=40n $ copy of the isrc array
Nmb_2 b2 ibias vss vss nmos_lvt nfin=8 l=40n $ copy of the isrc array
Nmb_3 b3 ibias vss vss nmos_lvt nfin=16 l=40n $ copy of the isrc array
Nsb_u sb en bu vss nmos_lvt nfin=2 l=20n $ copy of the isrc array
Nsb_0 sb icp0 b0 vss nmos_lvt nfin=2 l=20n $ copy of the isrc array
Nsb_1 sb icp1 b1 vss nmos_lvt nfin=4 l=20n $ copy of the isrc array
Nsb_2 sb icp2 b2 vss nmos_lvt nfin=8 l=20n $ copy of the isrc array
Nsb_3 sb icp3 b3 vss nmos_lvt nfin=16 l=20n $ copy of the isrc array
Neb pd en sb vss nmos_lvt nfin=16 l=20n $ copy of the isrc enable

* source Icp into isnk
* The diode is sized like the pump's own PMOS diode, so both arrays work into the same drain voltage.
Nmp_pd pd pd vdd vdd pmos_lvt nfin=16 l=40n $ 1.5 uA per fin at 24 uA
Nmp_pm isnk pd vdd vdd pmos_lvt nfin=16 l=40n $ 1:1 copy into isnk
Nmp_off pd en vdd vdd pmos_lvt nfin=1 l=20n $ shuts the mirror when en is low

* add wire load
Cw_au au vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_sa sa vss {cwire}
Cw_bu bu vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_sb sb vss {cwire}
Cw_pd pd vss {cwire}
Cw_isrc isrc vss {cwire}
Cw_isnk isnk vss {cwire}

.ends maistep_dac
