* Ring oscillator with band bank
.subckt maistep_ring vring vss vdd band0 band1 band2 band3 band4 out

* inverters
Nmn1 n2 out vss vss nmos_slvt nfin=780 l=30n $ ring draws 6.4 mA at 0.45 V, l above minimum for flicker
Nmp1 n2 out vring vring pmos_slvt nfin=780 l=30n $ equal to the NMOS for a centred swing
Nmn2 n3 n2 vss vss nmos_slvt nfin=780 l=30n $ ring draws 6.4 mA at 0.45 V, l above minimum for flicker
Nmp2 n3 n2 vring vring pmos_slvt nfin=780 l=30n $ equal to the NMOS for a centred swing
Nmn3 out n3 vss vss nmos_slvt nfin=780 l=30n $ ring draws 6.4 mA at 0.45 V, l above minimum for flicker
Nmp3 out n3 vring vring pmos_slvt nfin=780 l=30n $ equal to the NMOS for a centred swing

* fixed load
* Most of the band 0 load is gate capacitance, not an ideal capacitor. It shrinks
* with the drive at slow corners and grows at fast ones, which keeps every target
* inside the bank at every corner. It also lowers Kvco/f near band 0.
Nln1 vss out vss vss nmos_slvt nfin=3410 l=100n $ with the PMOS, flat C over the swing at 0.45 V
Nlp1 vring out vring vring pmos_slvt nfin=3410 l=100n $ with the NMOS, flat C over the swing at 0.45 V
Cf1 out vss {142f*cscale} $ trims band 3 to 3.75 GHz at 0.45 V
Nln2 vss n2 vss vss nmos_slvt nfin=3410 l=100n $ with the PMOS, flat C over the swing at 0.45 V
Nlp2 vring n2 vring vring pmos_slvt nfin=3410 l=100n $ with the NMOS, flat C over the swing at 0.45 V
Cf2 n2 vss {142f*cscale} $ trims band 3 to 3.75 GHz at 0.45 V
Nln3 vss n3 vss vss nmos_slvt nfin=3410 l=100n $ with the PMOS, flat C over the swing at 0.45 V
Nlp3 vring n3 vring vring pmos_slvt nfin=3410 l=100n $ with the NMOS, flat C over the swing at 0.45 V
Cf3 n3 vss {142f*cscale} $ trims band 3 to 3.75 GHz at 0.45 V

* band bank
* Each switch sits at the ground end of its capacitor, so its gate sees the full
* vdd when on. When off, the floating plate follows the node and is clamped at vss.
Cb1_0 out b1_0 {68f*cscale} $ one unit of 68 fF
Nsw1_0 b1_0 band0 vss vss nmos_lvt nfin=44 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb1_1 out b1_1 {136f*cscale} $ 2 units of 68 fF
Nsw1_1 b1_1 band1 vss vss nmos_lvt nfin=88 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb1_2 out b1_2 {272f*cscale} $ 4 units of 68 fF
Nsw1_2 b1_2 band2 vss vss nmos_lvt nfin=176 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb1_3 out b1_3 {544f*cscale} $ 8 units of 68 fF
Nsw1_3 b1_3 band3 vss vss nmos_lvt nfin=352 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb1_4 out b1_4 {1088f*cscale} $ 16 units of 68 fF
Nsw1_4 b1_4 band4 vss vss nmos_lvt nfin=704 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb2_0 n2 b2_0 {68f*cscale} $ one unit of 68 fF
Nsw2_0 b2_0 band0 vss vss nmos_lvt nfin=44 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb2_1 n2 b2_1 {136f*cscale} $ 2 units of 68 fF
Nsw2_1 b2_1 band1 vss vss nmos_lvt nfin=88 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb2_2 n2 b2_2 {272f*cscale} $ 4 units of 68 fF
Nsw2_2 b2_2 band2 vss vss nmos_lvt nfin=176 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb2_3 n2 b2_3 {544f*cscale} $ 8 units of 68 fF
Nsw2_3 b2_3 band3 vss vss nmos_lvt nfin=352 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb2_4 n2 b2_4 {1088f*cscale} $ 16 units of 68 fF
Nsw2_4 b2_4 band4 vss vss nmos_lvt nfin=704 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb3_0 n3 b3_0 {68f*cscale} $ one unit of 68 fF
Nsw3_0 b3_0 band0 vss vss nmos_lvt nfin=44 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb3_1 n3 b3_1 {136f*cscale} $ 2 units of 68 fF
Nsw3_1 b3_1 band1 vss vss nmos_lvt nfin=88 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb3_2 n3 b3_2 {272f*cscale} $ 4 units of 68 fF
Nsw3_2 b3_2 band2 vss vss nmos_lvt nfin=176 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb3_3 n3 b3_3 {544f*cscale} $ 8 units of 68 fF
Nsw3_3 b3_3 band3 vss vss nmos_lvt nfin=352 l=20n $ 44 fins a unit, plate swings 25 mV when on
Cb3_4 n3 b3_4 {1088f*cscale} $ 16 units of 68 fF
Nsw3_4 b3_4 band4 vss vss nmos_lvt nfin=704 l=20n $ 44 fins a unit, plate swings 25 mV when on

* wire load
Cw_out out vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_b1_0 b1_0 vss {cwire}
Cw_b1_1 b1_1 vss {cwire}
Cw_b1_2 b1_2 vss {cwire}
Cw_b1_3 b1_3 vss {cwire}
Cw_b1_4 b1_4 vss {cwire}
Cw_b2_0 b2_0 vss {cwire}
Cw_b2_1 b2_1 vss {cwire}
Cw_b2_2 b2_2 vss {cwire}
Cw_b2_3 b2_3 vss {cwire}
Cw_b2_4 b2_4 vss {cwire}
Cw_b3_0 b3_0 vss {cwire}
Cw_b3_1 b3_1 vss {cwire}
Cw_b3_2 b3_2 vss {cwire}
Cw_b3_3 b3_3 vss {cwire}
Cw_b3_4 b3_4 vss {cwire}
.ends maistep_ring
