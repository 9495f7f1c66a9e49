* Gated three-bit ripple counter
.subckt maistep_ripple vdd vss clk gate q0 q1 q2

* invert clk for the flops and the enable latch
Nck_p clkb clk vdd vdd pmos_slvt nfin=2 l=20n $ local clock phase for five latches
Nck_n clkb clk vss vss nmos_slvt nfin=2 l=20n $ local clock phase for five latches

* synchronise gate, two flops
Ngs1m_pc gs1ma clk vdd vdd pmos_slvt nfin=1 l=20n $ master, open while clk is low
Ngs1m_p0 gs1mb gate gs1ma vdd pmos_slvt nfin=1 l=20n $ master, open while clk is low
Ngs1m_n0 gs1mb gate gs1mc vss nmos_slvt nfin=1 l=20n $ master, open while clk is low
Ngs1m_nc gs1mc clkb vss vss nmos_slvt nfin=1 l=20n $ master, open while clk is low
Ngs1m_fpd gs1mfa gs1m vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs1m_fpc gs1mb clkb gs1mfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs1m_fnc gs1mb clk gs1mfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs1m_fnd gs1mfc gs1m vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs1m_op gs1m gs1mb vdd vdd pmos_slvt nfin=1 l=20n $ drives the slave
Ngs1m_on gs1m gs1mb vss vss nmos_slvt nfin=1 l=20n $ drives the slave
Ngs1s_pc gs1sa clkb vdd vdd pmos_slvt nfin=1 l=20n $ slave, open while clk is high
Ngs1s_p0 gate1b gs1m gs1sa vdd pmos_slvt nfin=1 l=20n $ slave, open while clk is high
Ngs1s_n0 gate1b gs1m gs1sc vss nmos_slvt nfin=1 l=20n $ slave, open while clk is high
Ngs1s_nc gs1sc clk vss vss nmos_slvt nfin=1 l=20n $ slave, open while clk is high
Ngs1s_fpd gs1sfa gate1 vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs1s_fpc gate1b clk gs1sfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs1s_fnc gate1b clkb gs1sfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs1s_fnd gs1sfc gate1 vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs1s_op gate1 gate1b vdd vdd pmos_slvt nfin=1 l=20n $ light load
Ngs1s_on gate1 gate1b vss vss nmos_slvt nfin=1 l=20n $ light load

Ngs2m_pc gs2ma clk vdd vdd pmos_slvt nfin=1 l=20n $ master, open while clk is low
Ngs2m_p0 gs2mb gate1 gs2ma vdd pmos_slvt nfin=1 l=20n $ master, open while clk is low
Ngs2m_n0 gs2mb gate1 gs2mc vss nmos_slvt nfin=1 l=20n $ master, open while clk is low
Ngs2m_nc gs2mc clkb vss vss nmos_slvt nfin=1 l=20n $ master, open while clk is low
Ngs2m_fpd gs2mfa gs2m vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs2m_fpc gs2mb clkb gs2mfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs2m_fnc gs2mb clk gs2mfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs2m_fnd gs2mfc gs2m vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs2m_op gs2m gs2mb vdd vdd pmos_slvt nfin=1 l=20n $ drives the slave
Ngs2m_on gs2m gs2mb vss vss nmos_slvt nfin=1 l=20n $ drives the slave
Ngs2s_pc gs2sa clkb vdd vdd pmos_slvt nfin=1 l=20n $ slave, open while clk is high
Ngs2s_p0 gate2b gs2m gs2sa vdd pmos_slvt nfin=1 l=20n $ slave, open while clk is high
Ngs2s_n0 gate2b gs2m gs2sc vss nmos_slvt nfin=1 l=20n $ slave, open while clk is high
Ngs2s_nc gs2sc clk vss vss nmos_slvt nfin=1 l=20n $ slave, open while clk is high
Ngs2s_fpd gs2sfa gate2 vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs2s_fpc gate2b clk gs2sfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs2s_fnc gate2b clkb gs2sfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs2s_fnd gs2sfc gate2 vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ngs2s_op gate2 gate2b vdd vdd pmos_slvt nfin=2 l=20n $ drives the enable latch and the clear gate
Ngs2s_on gate2 gate2b vss vss nmos_slvt nfin=1 l=20n $ drives the enable latch and the clear gate

* clear for the one cycle between the two synchroniser stages
Ncl_pa clearb gate1 vdd vdd pmos_slvt nfin=1 l=20n $ NAND
Ncl_pb clearb gate2b vdd vdd pmos_slvt nfin=1 l=20n $ NAND
Ncl_na clearb gate1 clm vss nmos_slvt nfin=3 l=20n $ NAND, drives five clear gates
Ncl_nb clm gate2b vss vss nmos_slvt nfin=3 l=20n $ NAND, drives five clear gates

* latch the enable while clk is low
Nlt_pc lta clk vdd vdd pmos_slvt nfin=2 l=20n $ enable latch, open while clk is low
Nlt_p0 enlb gate2 lta vdd pmos_slvt nfin=2 l=20n $ enable latch, open while clk is low
Nlt_n0 enlb gate2 ltc vss nmos_slvt nfin=2 l=20n $ enable latch, open while clk is low
Nlt_nc ltc clkb vss vss nmos_slvt nfin=2 l=20n $ enable latch, open while clk is low
Nlt_fpd ltfa enl vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nlt_fpc enlb clkb ltfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nlt_fnc enlb clk ltfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nlt_fnd ltfc enl vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nlt_op enl enlb vdd vdd pmos_slvt nfin=1 l=20n $ drives the clock gate
Nlt_on enl enlb vss vss nmos_slvt nfin=2 l=20n $ drives the clock gate

* gate the counted clock
Ngb_pc cclkb clk vdd vdd pmos_slvt nfin=2 l=20n $ NAND
Ngb_pe cclkb enl vdd vdd pmos_slvt nfin=2 l=20n $ NAND
Ngb_nc cclkb clk gbm vss nmos_slvt nfin=3 l=20n $ NAND, fast falling edge
Ngb_ne gbm enl vss vss nmos_slvt nfin=3 l=20n $ NAND, fast falling edge
Ngc_p cclk cclkb vdd vdd pmos_slvt nfin=3 l=20n $ drives stage 0 and its local inverter
Ngc_n cclk cclkb vss vss nmos_slvt nfin=2 l=20n $ drives stage 0 and its local inverter
Ncn_p cclkn cclk vdd vdd pmos_slvt nfin=1 l=20n $ local clock phase for stage 0
Ncn_n cclkn cclk vss vss nmos_slvt nfin=1 l=20n $ local clock phase for stage 0

* stage 0, toggles on each counted clk edge
Nt0m_pc t0ma cclk vdd vdd pmos_slvt nfin=1 l=20n $ master, open while cclk is low
Nt0m_p0 t0mb t0qb t0ma vdd pmos_slvt nfin=1 l=20n $ master, open while cclk is low
Nt0m_n0 t0mb t0qb t0mc vss nmos_slvt nfin=1 l=20n $ master, open while cclk is low
Nt0m_nc t0mc cclkn vss vss nmos_slvt nfin=1 l=20n $ master, open while cclk is low
Nt0m_fpd t0mfa t0m vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt0m_fpc t0mb cclkn t0mfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt0m_fnc t0mb cclk t0mfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt0m_fnd t0mfc t0m vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt0m_op t0m t0mb vdd vdd pmos_slvt nfin=1 l=20n $ drives the slave
Nt0m_on t0m t0mb vss vss nmos_slvt nfin=1 l=20n $ drives the slave
Nt0s_pc t0sa cclkn vdd vdd pmos_slvt nfin=1 l=20n $ slave, open while cclk is high
Nt0s_p0 t0qb t0m t0sa vdd pmos_slvt nfin=1 l=20n $ slave, open while cclk is high
Nt0s_n0 t0qb t0m t0sc vss nmos_slvt nfin=1 l=20n $ slave, open while cclk is high
Nt0s_nc t0sc cclk vss vss nmos_slvt nfin=1 l=20n $ slave, open while cclk is high
Nt0s_fpd t0sfa q0 vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt0s_fpc t0qb cclk t0sfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt0s_fnc t0qb cclkn t0sfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt0s_fnd t0sfc q0 vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt0s_op q0 t0qb vdd vdd pmos_slvt nfin=2 l=20n $ drives stage 1 and the logic
Nt0s_on q0 t0qb vss vss nmos_slvt nfin=2 l=20n $ drives stage 1 and the logic
Nt0_rs t0qb clearb vdd vdd pmos_slvt nfin=3 l=20n $ clears q0 while cclk is low, outdrives the slave feedback

* stage 1, toggles on each falling q0
Nq0n_p q0n q0 vdd vdd pmos_slvt nfin=1 l=20n $ local clock phase
Nq0n_n q0n q0 vss vss nmos_slvt nfin=1 l=20n $ local clock phase
Nt1m_pc t1ma q0n vdd vdd pmos_slvt nfin=1 l=20n $ master, open while q0 is high
Nt1m_p0 t1mb t1qb t1ma vdd pmos_slvt nfin=1 l=20n $ master, open while q0 is high
Nt1m_n0 t1mb t1qb t1mc vss nmos_slvt nfin=1 l=20n $ master, open while q0 is high
Nt1m_nc t1mc q0 vss vss nmos_slvt nfin=1 l=20n $ master, open while q0 is high
Nt1m_fpd t1mfa t1m vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt1m_fpc t1mb q0 t1mfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt1m_fnc t1mb q0n t1mfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt1m_fnd t1mfc t1m vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt1m_op t1m t1mb vdd vdd pmos_slvt nfin=1 l=20n $ drives the slave
Nt1m_on t1m t1mb vss vss nmos_slvt nfin=1 l=20n $ drives the slave
Nt1s_pc t1sa q0 vdd vdd pmos_slvt nfin=1 l=20n $ slave, open while q0 is low
Nt1s_p0 t1qb t1m t1sa vdd pmos_slvt nfin=1 l=20n $ slave, open while q0 is low
Nt1s_n0 t1qb t1m t1sc vss nmos_slvt nfin=1 l=20n $ slave, open while q0 is low
Nt1s_nc t1sc q0n vss vss nmos_slvt nfin=1 l=20n $ slave, open while q0 is low
Nt1s_fpd t1sfa q1 vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt1s_fpc t1qb q0n t1sfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt1s_fnc t1qb q0 t1sfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt1s_fnd t1sfc q1 vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt1s_op q1 t1qb vdd vdd pmos_slvt nfin=2 l=20n $ drives stage 2 and the logic
Nt1s_on q1 t1qb vss vss nmos_slvt nfin=2 l=20n $ drives stage 2 and the logic
Nt1_rm t1mb clearb vdd vdd pmos_slvt nfin=2 l=20n $ clears the master, outdrives its feedback
Nt1_rs t1qb clearb vdd vdd pmos_slvt nfin=3 l=20n $ clears q1, agrees with the open slave once q0 is low

* stage 2, toggles on each falling q1
Nq1n_p q1n q1 vdd vdd pmos_slvt nfin=1 l=20n $ local clock phase
Nq1n_n q1n q1 vss vss nmos_slvt nfin=1 l=20n $ local clock phase
Nt2m_pc t2ma q1n vdd vdd pmos_slvt nfin=1 l=20n $ master, open while q1 is high
Nt2m_p0 t2mb t2qb t2ma vdd pmos_slvt nfin=1 l=20n $ master, open while q1 is high
Nt2m_n0 t2mb t2qb t2mc vss nmos_slvt nfin=1 l=20n $ master, open while q1 is high
Nt2m_nc t2mc q1 vss vss nmos_slvt nfin=1 l=20n $ master, open while q1 is high
Nt2m_fpd t2mfa t2m vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt2m_fpc t2mb q1 t2mfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt2m_fnc t2mb q1n t2mfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt2m_fnd t2mfc t2m vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt2m_op t2m t2mb vdd vdd pmos_slvt nfin=1 l=20n $ drives the slave
Nt2m_on t2m t2mb vss vss nmos_slvt nfin=1 l=20n $ drives the slave
Nt2s_pc t2sa q1 vdd vdd pmos_slvt nfin=1 l=20n $ slave, open while q1 is low
Nt2s_p0 t2qb t2m t2sa vdd pmos_slvt nfin=1 l=20n $ slave, open while q1 is low
Nt2s_n0 t2qb t2m t2sc vss nmos_slvt nfin=1 l=20n $ slave, open while q1 is low
Nt2s_nc t2sc q1n vss vss nmos_slvt nfin=1 l=20n $ slave, open while q1 is low
Nt2s_fpd t2sfa q2 vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt2s_fpc t2qb q1n t2sfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt2s_fnc t2qb q1 t2sfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt2s_fnd t2sfc q2 vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nt2s_op q2 t2qb vdd vdd pmos_slvt nfin=2 l=20n $ clocks the logic's upper counter
Nt2s_on q2 t2qb vss vss nmos_slvt nfin=2 l=20n $ clocks the logic's upper counter
Nt2_rm t2mb clearb vdd vdd pmos_slvt nfin=2 l=20n $ clears the master, outdrives its feedback
Nt2_rs t2qb clearb vdd vdd pmos_slvt nfin=3 l=20n $ clears q2, agrees with the open slave once q1 is low

* wire load
Cw_clkb clkb vss {cwire}
Cw_gs1ma gs1ma vss {cwire}
Cw_gs1mc gs1mc vss {cwire}
Cw_gs1mfa gs1mfa vss {cwire}
Cw_gs1mfc gs1mfc vss {cwire}
Cw_gs1mb gs1mb vss {cwire}
Cw_gs1m gs1m vss {cwire}
Cw_gs1sa gs1sa vss {cwire}
Cw_gs1sc gs1sc vss {cwire}
Cw_gs1sfa gs1sfa vss {cwire}
Cw_gs1sfc gs1sfc vss {cwire}
Cw_gate1b gate1b vss {cwire}
Cw_gate1 gate1 vss {cwire}
Cw_gs2ma gs2ma vss {cwire}
Cw_gs2mc gs2mc vss {cwire}
Cw_gs2mfa gs2mfa vss {cwire}
Cw_gs2mfc gs2mfc vss {cwire}
Cw_gs2mb gs2mb vss {cwire}
Cw_gs2m gs2m vss {cwire}
Cw_gs2sa gs2sa vss {cwire}
Cw_gs2sc gs2sc vss {cwire}
Cw_gs2sfa gs2sfa vss {cwire}
Cw_gs2sfc gs2sfc vss {cwire}
Cw_gate2b gate2b vss {cwire}
Cw_gate2 gate2 vss {cwire}
Cw_clearb clearb vss {cwire}
Cw_clm clm vss {cwire}
Cw_lta lta vss {cwire}
Cw_ltc ltc vss {cwire}
Cw_ltfa ltfa vss {cwire}
Cw_ltfc ltfc vss {cwire}
Cw_enlb enlb vss {cwire}
Cw_enl enl vss {cwire}
Cw_cclkb cclkb vss {cwire}
Cw_gbm gbm vss {cwire}
Cw_cclk cclk vss {cwire}
Cw_cclkn cclkn vss {cwire}
Cw_t0ma t0ma vss {cwire}
Cw_t0mc t0mc vss {cwire}
Cw_t0mfa t0mfa vss {cwire}
Cw_t0mfc t0mfc vss {cwire}
Cw_t0mb t0mb vss {cwire}
Cw_t0m t0m vss {cwire}
Cw_t0sa t0sa vss {cwire}
Cw_t0sc t0sc vss {cwire}
Cw_t0sfa t0sfa vss {cwire}
Cw_t0sfc t0sfc vss {cwire}
Cw_t0qb t0qb vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_t1ma t1ma vss {cwire}
Cw_t1mc t1mc vss {cwire}
Cw_t1mfa t1mfa vss {cwire}
Cw_t1mfc t1mfc vss {cwire}
Cw_t1mb t1mb vss {cwire}
Cw_t1m t1m vss {cwire}
Cw_t1sa t1sa vss {cwire}
Cw_t1sc t1sc vss {cwire}
Cw_t1sfa t1sfa vss {cwire}
Cw_t1sfc t1sfc vss {cwire}
Cw_t1qb t1qb vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q0n q0n vss {cwire}
Cw_t2ma t2ma vss {cwire}
Cw_t2mc t2mc vss {cwire}
Cw_t2mfa t2mfa vss {cwire}
Cw_t2mfc t2mfc vss {cwire}
Cw_t2mb t2mb vss {cwire}
Cw_t2m t2m vss {cwire}
Cw_t2sa t2sa vss {cwire}
Cw_t2sc t2sc vss {cwire}
Cw_t2sfa t2sfa vss {cwire}
Cw_t2sfc t2sfc vss {cwire}
Cw_t2qb t2qb vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q1n q1n vss {cwire}

.ends maistep_ripple
