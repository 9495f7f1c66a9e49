* Tri-state phase-frequency detector
.subckt maistep_pfd vdd vss ref fb up upb dn dnb

* invert ref
Nmp_rckb rckb ref vdd vdd pmos_lvt nfin=2 l=20n $ local clock complement, light load
Nmn_rckb rckb ref vss vss nmos_lvt nfin=2 l=20n $ matches the PMOS drive per fin

* arm on ref low
Nmp_rm1 rmx rst vdd vdd pmos_lvt nfin=4 l=20n $ NOR2 series pair, twice the NMOS
Nmp_rm2 rm rmb rmx vdd pmos_lvt nfin=4 l=20n $ NOR2 series pair
Nmn_rm1 rm rst vss vss nmos_lvt nfin=2 l=20n $ reset pull-down
Nmn_rm2 rm rmb vss vss nmos_lvt nfin=2 l=20n $ latch pull-down
Nmp_rmb1 rmbx rckb vdd vdd pmos_lvt nfin=4 l=20n $ NOR2 series pair
Nmp_rmb2 rmb rm rmbx vdd pmos_lvt nfin=4 l=20n $ NOR2 series pair
Nmn_rmb1 rmb rckb vss vss nmos_lvt nfin=2 l=20n $ set pull-down
Nmn_rmb2 rmb rm vss vss nmos_lvt nfin=2 l=20n $ latch pull-down

* set up on the ref edge
Nmp_rq1 rqx rst vdd vdd pmos_lvt nfin=4 l=20n $ NOR2 series pair
Nmp_rq2 rq rqb rqx vdd pmos_lvt nfin=4 l=20n $ NOR2 series pair
Nmn_rq1 rq rst vss vss nmos_lvt nfin=2 l=20n $ reset pull-down
Nmn_rq2 rq rqb vss vss nmos_lvt nfin=2 l=20n $ latch pull-down
Nmp_rqb1 rqby ref vdd vdd pmos_lvt nfin=4 l=20n $ AOI21 parallel pair
Nmp_rqb2 rqby rm vdd vdd pmos_lvt nfin=4 l=20n $ AOI21 parallel pair
Nmp_rqb3 rqb rq rqby vdd pmos_lvt nfin=4 l=20n $ AOI21 series device
Nmn_rqb1 rqb ref rqbz vss nmos_lvt nfin=4 l=20n $ AND stack, doubled for the series pair
Nmn_rqb2 rqbz rm vss vss nmos_lvt nfin=4 l=20n $ AND stack, doubled for the series pair
Nmn_rqb3 rqb rq vss vss nmos_lvt nfin=2 l=20n $ latch pull-down

* invert fb
Nmp_fckb fckb fb vdd vdd pmos_lvt nfin=2 l=20n $ same as the ref side
Nmn_fckb fckb fb vss vss nmos_lvt nfin=2 l=20n $ same as the ref side

* arm on fb low
Nmp_fm1 fmx rst vdd vdd pmos_lvt nfin=4 l=20n $ same as the ref side
Nmp_fm2 fm fmb fmx vdd pmos_lvt nfin=4 l=20n $ same as the ref side
Nmn_fm1 fm rst vss vss nmos_lvt nfin=2 l=20n $ same as the ref side
Nmn_fm2 fm fmb vss vss nmos_lvt nfin=2 l=20n $ same as the ref side
Nmp_fmb1 fmbx fckb vdd vdd pmos_lvt nfin=4 l=20n $ same as the ref side
Nmp_fmb2 fmb fm fmbx vdd pmos_lvt nfin=4 l=20n $ same as the ref side
Nmn_fmb1 fmb fckb vss vss nmos_lvt nfin=2 l=20n $ same as the ref side
Nmn_fmb2 fmb fm vss vss nmos_lvt nfin=2 l=20n $ same as the ref side

* set dn on the fb edge
Nmp_fq1 fqx rst vdd vdd pmos_lvt nfin=4 l=20n $ same as the ref side
Nmp_fq2 fq fqb fqx vdd pmos_lvt nfin=4 l=20n $ same as the ref side
Nmn_fq1 fq rst vss vss nmos_lvt nfin=2 l=20n $ same as the ref side
Nmn_fq2 fq fqb vss vss nmos_lvt nfin=2 l=20n $ same as the ref side
Nmp_fqb1 fqby fb vdd vdd pmos_lvt nfin=4 l=20n $ same as the ref side
Nmp_fqb2 fqby fm vdd vdd pmos_lvt nfin=4 l=20n $ same as the ref side
Nmp_fqb3 fqb fq fqby vdd pmos_lvt nfin=4 l=20n $ same as the ref side
Nmn_fqb1 fqb fb fqbz vss nmos_lvt nfin=4 l=20n $ same as the ref side
Nmn_fqb2 fqbz fm vss vss nmos_lvt nfin=4 l=20n $ same as the ref side
Nmn_fqb3 fqb fq vss vss nmos_lvt nfin=2 l=20n $ same as the ref side

* detect up and dn both set
Nmp_rn1 rsx rqb vdd vdd pmos_lvt nfin=4 l=20n $ NOR2 series pair, twice the NMOS
Nmp_rn2 rs0 fqb rsx vdd pmos_lvt nfin=4 l=20n $ NOR2 series pair
Nmn_rn1 rs0 rqb vss vss nmos_lvt nfin=2 l=20n $ NOR2 pull-down
Nmn_rn2 rs0 fqb vss vss nmos_lvt nfin=2 l=20n $ NOR2 pull-down

* delay the reset
* The falling edge of rd1 is starved by an rvt diode, so its pull-down runs near threshold, where heat speeds it up. This offsets the slow ss_hot corner and keeps the reset pulse within 40 to 60 ps at every corner.
Nmp_d1 rd1 rs0 vdd vdd pmos_lvt nfin=1 l=20n $ release edge, not timed
Nmn_d1 rd1 rs0 rds vss nmos_rvt nfin=5 l=20n $ starved edge, sets about half of the 50 ps
Nmn_ds rds rds vss vss nmos_rvt nfin=16 l=20n $ starving diode, trimmed for 53 ps at tt
Nmp_d5 rst rd1 vdd vdd pmos_lvt nfin=4 l=20n $ drives the four latch reset inputs
Nmn_d5 rst rd1 vss vss nmos_lvt nfin=4 l=20n $ drives the four latch reset inputs

* buffer up and upb
Nmp_ui rqi rq vdd vdd pmos_lvt nfin=2 l=20n $ first of two stages to up
Nmn_ui rqi rq vss vss nmos_lvt nfin=2 l=20n $ first of two stages to up
Nmp_uo up rqi vdd vdd pmos_lvt nfin=4 l=20n $ drives the pump switch gates
Nmn_uo up rqi vss vss nmos_lvt nfin=4 l=20n $ drives the pump switch gates
Nmn_ut rqt vdd rq vss nmos_lvt nfin=1 l=20n $ pass gate, stands in for one inverter delay
Nmp_ut rqt vss rq vdd pmos_lvt nfin=1 l=20n $ pass gate, stands in for one inverter delay
Nmp_ubo upb rqt vdd vdd pmos_lvt nfin=4 l=20n $ drives the pump switch gates
Nmn_ubo upb rqt vss vss nmos_lvt nfin=4 l=20n $ drives the pump switch gates

* buffer dn and dnb
Nmp_di fqi fq vdd vdd pmos_lvt nfin=2 l=20n $ same as the up side
Nmn_di fqi fq vss vss nmos_lvt nfin=2 l=20n $ same as the up side
Nmp_do dn fqi vdd vdd pmos_lvt nfin=4 l=20n $ same as the up side
Nmn_do dn fqi vss vss nmos_lvt nfin=4 l=20n $ same as the up side
Nmn_dt fqt vdd fq vss nmos_lvt nfin=1 l=20n $ same as the up side
Nmp_dt fqt vss fq vdd pmos_lvt nfin=1 l=20n $ same as the up side
Nmp_dbo dnb fqt vdd vdd pmos_lvt nfin=4 l=20n $ same as the up side
Nmn_dbo dnb fqt vss vss nmos_lvt nfin=4 l=20n $ same as the up side

* add wire load
Cw_rckb rckb vss {cwire}
Cw_rmx rmx vss {cwire}
Cw_rm rm vss {cwire}
Cw_rmbx rmbx vss {cwire}
Cw_rmb rmb vss {cwire}
Cw_rqx rqx vss {cwire}
Cw_rq rq vss {cwire}
Cw_rqby rqby vss {cwire}
Cw_rqbz rqbz vss {cwire}
Cw_rqb rqb vss {cwire}
Cw_fckb fckb vss {cwire}
Cw_fmx fmx vss {cwire}
Cw_fm fm vss {cwire}
Cw_fmbx fmbx vss {cwire}
Cw_fmb fmb vss {cwire}
Cw_fqx fqx vss {cwire}
Cw_fq fq vss {cwire}
Cw_fqby fqby vss {cwire}
Cw_fqbz fqbz vss {cwire}
Cw_fqb fqb vss {cwire}
Cw_rsx rsx vss {cwire}
Cw_rs0 rs0 vss {cwire}
Cw_rd1 rd1 vss {cwire}
Cw_rds rds vss {cwire}
Cw_rst rst vss {cwire}
Cw_rqi rqi vss {cwire}
Cw_rqt rqt vss {cwire}
Cw_fqi fqi vss {cwire}
Cw_fqt fqt vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}

.ends maistep_pfd
