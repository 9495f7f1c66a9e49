* Gated three-bit TSPC ripple counter
.subckt maistep_ripple vdd vss clk gate q0 q1 q2

* invert clk for the flops and the enable latch
Nck_p clkb clk vdd vdd pmos_slvt nfin=2 l=20n $ local clock phase for five latches
Nck_n clkb clk vss vss nmos_slvt nfin=2 l=20n $ local clock phase for five latches

* synchronise gate, two flops
* The synchroniser, the clear and the clock gate stay static C2MOS, because gate arrives at
* any phase of clk and a regenerative latch resolves a near miss, where a dynamic node would
* hold a mid-rail level into the clock gate.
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
Ncl_na clearb gate1 clm vss nmos_slvt nfin=3 l=20n $ NAND, drives three clear gates and the clear inverter
Ncl_nb clm gate2b vss vss nmos_slvt nfin=3 l=20n $ NAND, drives three clear gates and the clear inverter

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
Ngc_p cclk cclkb vdd vdd pmos_slvt nfin=3 l=20n $ drives the four clock gates of stage 0
Ngc_n cclk cclkb vss vss nmos_slvt nfin=2 l=20n $ drives the four clock gates of stage 0

* invert the clear for the b nodes
Ncr_p clear clearb vdd vdd pmos_lvt nfin=2 l=20n $ drives two clear gates
Ncr_n clear clearb vss vss nmos_lvt nfin=2 l=20n $ drives two clear gates

* stage 0, toggles on each rising cclk
* A stage toggles twice when b rises while its clock is still high enough to hold n4 on,
* so every stage is clocked by a local inverter with sharp edges and p3 is kept small.
Nt0_p1 t0x t0qb vdd vdd pmos_lvt nfin=1 l=20n $ first stage, follows qb while cclk is low
Nt0_p2 t0a cclk t0x vdd pmos_lvt nfin=1 l=20n $ first stage, follows qb while cclk is low
Nt0_n1 t0a t0qb vss vss nmos_lvt nfin=1 l=20n $ first stage, follows qb while cclk is low
Nt0_p3 t0b cclk vdd vdd pmos_lvt nfin=1 l=20n $ precharge, small so that b rises after cclk has fallen
Nt0_n2 t0b cclk t0y vss nmos_lvt nfin=2 l=20n $ evaluates on the rising edge
Nt0_n3 t0y t0a vss vss nmos_lvt nfin=2 l=20n $ evaluates on the rising edge
Nt0_p4 t0qb t0b vdd vdd pmos_lvt nfin=2 l=20n $ state node, outdrives its keeper
Nt0_n4 t0qb cclk t0z vss nmos_lvt nfin=2 l=20n $ state node, outdrives its keeper
Nt0_n5 t0z t0b vss vss nmos_lvt nfin=2 l=20n $ state node, outdrives its keeper
Nt0_op q0 t0qb vdd vdd pmos_lvt nfin=2 l=20n $ drives the next stage and the logic
Nt0_on q0 t0qb vss vss nmos_lvt nfin=2 l=20n $ drives the next stage and the logic
Nt0_kp t0qb q0 vdd vdd pmos_lvt nfin=1 l=100n $ keeper, holds qb while cclk is low
Nt0_kn t0qb q0 vss vss nmos_lvt nfin=1 l=100n $ keeper, holds qb while cclk is low
Nt0_rq t0qb clearb vdd vdd pmos_lvt nfin=2 l=20n $ clears q0
Nt0_cp ck1 q0 vdd vdd pmos_lvt nfin=2 l=20n $ sharp clock for stage 1
Nt0_cn ck1 q0 vss vss nmos_lvt nfin=2 l=20n $ sharp clock for stage 1

* stage 1, toggles on each rising ck1
* A closed gate can leave this clock high for as long as it is closed, so a and b have
* keepers as well as qb.
Nt1_p1 t1x t1qb vdd vdd pmos_lvt nfin=1 l=20n $ first stage, follows qb while ck1 is low
Nt1_p2 t1a ck1 t1x vdd pmos_lvt nfin=1 l=20n $ first stage, follows qb while ck1 is low
Nt1_n1 t1a t1qb vss vss nmos_lvt nfin=1 l=20n $ first stage, follows qb while ck1 is low
Nt1_p3 t1b ck1 vdd vdd pmos_lvt nfin=1 l=20n $ precharge, small so that b rises after ck1 has fallen
Nt1_n2 t1b ck1 t1y vss nmos_lvt nfin=2 l=20n $ evaluates on the rising edge
Nt1_n3 t1y t1a vss vss nmos_lvt nfin=2 l=20n $ evaluates on the rising edge
Nt1_p4 t1qb t1b vdd vdd pmos_lvt nfin=2 l=20n $ state node, outdrives its keeper
Nt1_n4 t1qb ck1 t1z vss nmos_lvt nfin=2 l=20n $ state node, outdrives its keeper
Nt1_n5 t1z t1b vss vss nmos_lvt nfin=2 l=20n $ state node, outdrives its keeper
Nt1_op q1 t1qb vdd vdd pmos_lvt nfin=2 l=20n $ drives the next stage and the logic
Nt1_on q1 t1qb vss vss nmos_lvt nfin=2 l=20n $ drives the next stage and the logic
Nt1_kp t1qb q1 vdd vdd pmos_lvt nfin=1 l=100n $ keeper, holds qb while ck1 is low
Nt1_kn t1qb q1 vss vss nmos_lvt nfin=1 l=100n $ keeper, holds qb while ck1 is low
Nt1_aip t1an t1a vdd vdd pmos_lvt nfin=1 l=20n $ senses a for its keeper
Nt1_ain t1an t1a vss vss nmos_lvt nfin=1 l=20n $ senses a for its keeper
Nt1_kan t1a t1an t1ak vss nmos_lvt nfin=1 l=20n $ keeper, holds a low while ck1 is high, never fights
Nt1_kac t1ak ck1 vss vss nmos_lvt nfin=1 l=20n $ keeper, off while ck1 is low so that a can rise
Nt1_bip t1bn t1b vdd vdd pmos_lvt nfin=1 l=20n $ senses b for its keeper
Nt1_bin t1bn t1b vss vss nmos_lvt nfin=1 l=20n $ senses b for its keeper
Nt1_bkp t1b t1bn vdd vdd pmos_lvt nfin=1 l=100n $ keeper, holds b while ck1 is high
Nt1_bkn t1b t1bn vss vss nmos_lvt nfin=1 l=100n $ keeper, holds b while ck1 is high
Nt1_rb t1b clear vss vss nmos_lvt nfin=2 l=20n $ clears b, outdrives the precharge until ck1 rises
Nt1_rq t1qb clearb vdd vdd pmos_lvt nfin=2 l=20n $ clears q1
Nt1_cp ck2 q1 vdd vdd pmos_lvt nfin=2 l=20n $ sharp clock for stage 2
Nt1_cn ck2 q1 vss vss nmos_lvt nfin=2 l=20n $ sharp clock for stage 2

* stage 2, toggles on each rising ck2
Nt2_p1 t2x t2qb vdd vdd pmos_lvt nfin=1 l=20n $ first stage, follows qb while ck2 is low
Nt2_p2 t2a ck2 t2x vdd pmos_lvt nfin=1 l=20n $ first stage, follows qb while ck2 is low
Nt2_n1 t2a t2qb vss vss nmos_lvt nfin=1 l=20n $ first stage, follows qb while ck2 is low
Nt2_p3 t2b ck2 vdd vdd pmos_lvt nfin=1 l=20n $ precharge, small so that b rises after ck2 has fallen
Nt2_n2 t2b ck2 t2y vss nmos_lvt nfin=2 l=20n $ evaluates on the rising edge
Nt2_n3 t2y t2a vss vss nmos_lvt nfin=2 l=20n $ evaluates on the rising edge
Nt2_p4 t2qb t2b vdd vdd pmos_lvt nfin=2 l=20n $ state node, outdrives its keeper
Nt2_n4 t2qb ck2 t2z vss nmos_lvt nfin=2 l=20n $ state node, outdrives its keeper
Nt2_n5 t2z t2b vss vss nmos_lvt nfin=2 l=20n $ state node, outdrives its keeper
Nt2_op q2 t2qb vdd vdd pmos_lvt nfin=2 l=20n $ clocks the logic's upper counter
Nt2_on q2 t2qb vss vss nmos_lvt nfin=2 l=20n $ clocks the logic's upper counter
Nt2_kp t2qb q2 vdd vdd pmos_lvt nfin=1 l=100n $ keeper, holds qb while ck2 is low
Nt2_kn t2qb q2 vss vss nmos_lvt nfin=1 l=100n $ keeper, holds qb while ck2 is low
Nt2_aip t2an t2a vdd vdd pmos_lvt nfin=1 l=20n $ senses a for its keeper
Nt2_ain t2an t2a vss vss nmos_lvt nfin=1 l=20n $ senses a for its keeper
Nt2_kan t2a t2an t2ak vss nmos_lvt nfin=1 l=20n $ keeper, holds a low while ck2 is high, never fights
Nt2_kac t2ak ck2 vss vss nmos_lvt nfin=1 l=20n $ keeper, off while ck2 is low so that a can rise
Nt2_bip t2bn t2b vdd vdd pmos_lvt nfin=1 l=20n $ senses b for its keeper
Nt2_bin t2bn t2b vss vss nmos_lvt nfin=1 l=20n $ senses b for its keeper
Nt2_bkp t2b t2bn vdd vdd pmos_lvt nfin=1 l=100n $ keeper, holds b while ck2 is high
Nt2_bkn t2b t2bn vss vss nmos_lvt nfin=1 l=100n $ keeper, holds b while ck2 is high
Nt2_rb t2b clear vss vss nmos_lvt nfin=2 l=20n $ clears b, outdrives the precharge until ck2 rises
Nt2_rq t2qb clearb vdd vdd pmos_lvt nfin=2 l=20n $ clears q2

* wire load
Cw_clkb clkb vss {cwire}
Cw_gs1ma gs1ma vss {cwire}
Cw_gs1mb gs1mb vss {cwire}
Cw_gs1mc gs1mc vss {cwire}
Cw_gs1mfa gs1mfa vss {cwire}
Cw_gs1m gs1m vss {cwire}
Cw_gs1mfc gs1mfc vss {cwire}
Cw_gs1sa gs1sa vss {cwire}
Cw_gate1b gate1b vss {cwire}
Cw_gs1sc gs1sc vss {cwire}
Cw_gs1sfa gs1sfa vss {cwire}
Cw_gate1 gate1 vss {cwire}
Cw_gs1sfc gs1sfc vss {cwire}
Cw_gs2ma gs2ma vss {cwire}
Cw_gs2mb gs2mb vss {cwire}
Cw_gs2mc gs2mc vss {cwire}
Cw_gs2mfa gs2mfa vss {cwire}
Cw_gs2m gs2m vss {cwire}
Cw_gs2mfc gs2mfc vss {cwire}
Cw_gs2sa gs2sa vss {cwire}
Cw_gate2b gate2b vss {cwire}
Cw_gs2sc gs2sc vss {cwire}
Cw_gs2sfa gs2sfa vss {cwire}
Cw_gate2 gate2 vss {cwire}
Cw_gs2sfc gs2sfc vss {cwire}
Cw_clearb clearb vss {cwire}
Cw_clm clm vss {cwire}
Cw_lta lta vss {cwire}
Cw_enlb enlb vss {cwire}
Cw_ltc ltc vss {cwire}
Cw_ltfa ltfa vss {cwire}
Cw_enl enl vss {cwire}
Cw_ltfc ltfc vss {cwire}
Cw_cclkb cclkb vss {cwire}
Cw_gbm gbm vss {cwire}
Cw_cclk cclk vss {cwire}
Cw_clear clear vss {cwire}
Cw_t0x t0x vss {cwire}
Cw_t0qb t0qb vss {cwire}
Cw_t0a t0a vss {cwire}
Cw_t0b t0b vss {cwire}
Cw_t0y t0y vss {cwire}
Cw_t0z t0z vss {cwire}
Cw_ck1 ck1 vss {cwire}
Cw_t1x t1x vss {cwire}
Cw_t1qb t1qb vss {cwire}
Cw_t1a t1a vss {cwire}
Cw_t1b t1b vss {cwire}
Cw_t1y t1y vss {cwire}
Cw_t1z t1z vss {cwire}
Cw_t1bn t1bn vss {cwire}
Cw_t1an t1an vss {cwire}
Cw_t1ak t1ak vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_t2x t2x vss {cwire}
Cw_t2qb t2qb vss {cwire}
Cw_t2a t2a vss {cwire}
Cw_t2b t2b vss {cwire}
Cw_t2y t2y vss {cwire}
Cw_t2z t2z vss {cwire}
Cw_t2bn t2bn vss {cwire}
Cw_t2an t2an vss {cwire}
Cw_t2ak t2ak vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}

.ends maistep_ripple
