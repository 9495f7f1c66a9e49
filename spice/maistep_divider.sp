* Feedback divider, N = 8 to 15, with hold
.subckt maistep_divider vdd vss clk nsel0 nsel1 nsel2 hold out

* chain the cells, last modin tied high
Xcell0 vdd vss gclk nsel0 mod1 mod0 div0 maistep_div23
Xcell1 vdd vss div0 nsel1 mod2 mod1 div1 maistep_div23
Xcell2 vdd vss div1 nsel2 vdd mod2 div2 maistep_div23

* invert clk for the flops and the enable latch
Nck_p clkb clk vdd vdd pmos_slvt nfin=2 l=20n $ local clock phase for nine latches
Nck_n clkb clk vss vss nmos_slvt nfin=2 l=20n $ local clock phase for nine latches

* synchronise hold, two flops
* The flops and the enable latch below stay static C2MOS, so that they hold their state
* with no keeper when the ring is stopped. The synchronisers also need the regenerative
* loop to resolve the asynchronous hold.
Nhs1m_pc hs1ma clk vdd vdd pmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs1m_p0 hs1mb hold hs1ma vdd pmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs1m_n0 hs1mb hold hs1mc vss nmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs1m_nc hs1mc clkb vss vss nmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs1m_fpd hs1mfa hs1m vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs1m_fpc hs1mb clkb hs1mfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs1m_fnc hs1mb clk hs1mfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs1m_fnd hs1mfc hs1m vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs1m_op hs1m hs1mb vdd vdd pmos_slvt nfin=1 l=20n $ drives the slave
Nhs1m_on hs1m hs1mb vss vss nmos_slvt nfin=1 l=20n $ drives the slave
Nhs1s_pc hs1sa clkb vdd vdd pmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs1s_p0 hold1b hs1m hs1sa vdd pmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs1s_n0 hold1b hs1m hs1sc vss nmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs1s_nc hs1sc clk vss vss nmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs1s_fpd hs1sfa hold1 vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs1s_fpc hold1b clk hs1sfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs1s_fnc hold1b clkb hs1sfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs1s_fnd hs1sfc hold1 vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs1s_op hold1 hold1b vdd vdd pmos_slvt nfin=1 l=20n $ light load
Nhs1s_on hold1 hold1b vss vss nmos_slvt nfin=1 l=20n $ light load

Nhs2m_pc hs2ma clk vdd vdd pmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs2m_p0 hs2mb hold1 hs2ma vdd pmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs2m_n0 hs2mb hold1 hs2mc vss nmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs2m_nc hs2mc clkb vss vss nmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs2m_fpd hs2mfa hs2m vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs2m_fpc hs2mb clkb hs2mfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs2m_fnc hs2mb clk hs2mfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs2m_fnd hs2mfc hs2m vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs2m_op hs2m hs2mb vdd vdd pmos_slvt nfin=1 l=20n $ drives the slave
Nhs2m_on hs2m hs2mb vss vss nmos_slvt nfin=1 l=20n $ drives the slave
Nhs2s_pc hs2sa clkb vdd vdd pmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs2s_p0 hold2b hs2m hs2sa vdd pmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs2s_n0 hold2b hs2m hs2sc vss nmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs2s_nc hs2sc clk vss vss nmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs2s_fpd hs2sfa hold2 vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs2s_fpc hold2b clk hs2sfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs2s_fnc hold2b clkb hs2sfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs2s_fnd hs2sfc hold2 vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs2s_op hold2 hold2b vdd vdd pmos_slvt nfin=2 l=20n $ drives the stop gate and the third flop
Nhs2s_on hold2 hold2b vss vss nmos_slvt nfin=1 l=20n $ drives the stop gate and the third flop

* delay hold once more to mask the first out edge
Nhs3m_pc hs3ma clk vdd vdd pmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs3m_p0 hs3mb hold2 hs3ma vdd pmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs3m_n0 hs3mb hold2 hs3mc vss nmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs3m_nc hs3mc clkb vss vss nmos_slvt nfin=1 l=20n $ master, open while clk is low
Nhs3m_fpd hs3mfa hs3m vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs3m_fpc hs3mb clkb hs3mfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs3m_fnc hs3mb clk hs3mfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs3m_fnd hs3mfc hs3m vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs3m_op hs3m hs3mb vdd vdd pmos_slvt nfin=1 l=20n $ drives the slave
Nhs3m_on hs3m hs3mb vss vss nmos_slvt nfin=1 l=20n $ drives the slave
Nhs3s_pc hs3sa clkb vdd vdd pmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs3s_p0 hold3b hs3m hs3sa vdd pmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs3s_n0 hold3b hs3m hs3sc vss nmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs3s_nc hs3sc clk vss vss nmos_slvt nfin=1 l=20n $ slave, open while clk is high
Nhs3s_fpd hs3sfa hold3 vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs3s_fpc hold3b clk hs3sfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs3s_fnc hold3b clkb hs3sfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs3s_fnd hs3sfc hold3 vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nhs3s_op hold3 hold3b vdd vdd pmos_slvt nfin=1 l=20n $ feedback only
Nhs3s_on hold3 hold3b vss vss nmos_slvt nfin=1 l=20n $ feedback only

* detect the end-of-cycle state, every mod high and every div low
Nam_pa allmodb mod0 vdd vdd pmos_slvt nfin=1 l=20n $ NAND3
Nam_pb allmodb mod1 vdd vdd pmos_slvt nfin=1 l=20n $ NAND3
Nam_pc allmodb mod2 vdd vdd pmos_slvt nfin=1 l=20n $ NAND3
Nam_na allmodb mod0 ama vss nmos_slvt nfin=2 l=20n $ NAND3
Nam_nb ama mod1 amb vss nmos_slvt nfin=2 l=20n $ NAND3
Nam_nc amb mod2 vss vss nmos_slvt nfin=2 l=20n $ NAND3
Nai_p allmod allmodb vdd vdd pmos_slvt nfin=1 l=20n $ light load
Nai_n allmod allmodb vss vss nmos_slvt nfin=1 l=20n $ light load
Nnd_pa nda div0 vdd vdd pmos_slvt nfin=2 l=20n $ NOR3
Nnd_pb ndb div1 nda vdd pmos_slvt nfin=2 l=20n $ NOR3
Nnd_pc nodiv div2 ndb vdd pmos_slvt nfin=2 l=20n $ NOR3
Nnd_na nodiv div0 vss vss nmos_slvt nfin=1 l=20n $ NOR3
Nnd_nb nodiv div1 vss vss nmos_slvt nfin=1 l=20n $ NOR3
Nnd_nc nodiv div2 vss vss nmos_slvt nfin=1 l=20n $ NOR3

* request the stop while hold is high
Nen_pa en hold2 vdd vdd pmos_slvt nfin=1 l=20n $ NAND3
Nen_pb en allmod vdd vdd pmos_slvt nfin=1 l=20n $ NAND3
Nen_pc en nodiv vdd vdd pmos_slvt nfin=1 l=20n $ NAND3
Nen_na en hold2 ena vss nmos_slvt nfin=2 l=20n $ NAND3
Nen_nb ena allmod enb vss nmos_slvt nfin=2 l=20n $ NAND3
Nen_nc enb nodiv vss vss nmos_slvt nfin=2 l=20n $ NAND3

* latch the enable while clk is low
Nlt_pc lta clk vdd vdd pmos_slvt nfin=2 l=20n $ enable latch, open while clk is low
Nlt_p0 enlb en lta vdd pmos_slvt nfin=2 l=20n $ enable latch, open while clk is low
Nlt_n0 enlb en ltc vss nmos_slvt nfin=2 l=20n $ enable latch, open while clk is low
Nlt_nc ltc clkb vss vss nmos_slvt nfin=2 l=20n $ enable latch, open while clk is low
Nlt_fpd ltfa enl vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nlt_fpc enlb clkb ltfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nlt_fnc enlb clk ltfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nlt_fnd ltfc enl vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nlt_op enl enlb vdd vdd pmos_slvt nfin=1 l=20n $ drives the clock gate
Nlt_on enl enlb vss vss nmos_slvt nfin=2 l=20n $ drives the clock gate

* gate the clock of cell 0
* The gate's two stages also square the restorer's edges for the TSPC cells.
Ngb_pc gclkb clk vdd vdd pmos_slvt nfin=2 l=20n $ NAND
Ngb_pe gclkb enl vdd vdd pmos_slvt nfin=2 l=20n $ NAND
Ngb_nc gclkb clk gbm vss nmos_slvt nfin=3 l=20n $ NAND, fast falling edge
Ngb_ne gbm enl vss vss nmos_slvt nfin=3 l=20n $ NAND, fast falling edge
Ngc_p gclk gclkb vdd vdd pmos_slvt nfin=4 l=20n $ drives the clock gates of cell 0
Ngc_n gclk gclkb vss vss nmos_slvt nfin=3 l=20n $ drives the clock gates of cell 0

* retime the output on clk, masked while held
Nrom_pc roma clk vdd vdd pmos_slvt nfin=2 l=20n $ master, open while clk is low
Nrom_p0 romb mod0 roma vdd pmos_slvt nfin=2 l=20n $ master, open while clk is low
Nrom_p1 romb hold3b roma vdd pmos_slvt nfin=2 l=20n $ master, open while clk is low
Nrom_n0 romb mod0 romx vss nmos_slvt nfin=2 l=20n $ master, open while clk is low
Nrom_n1 romx hold3b romc vss nmos_slvt nfin=2 l=20n $ master, open while clk is low
Nrom_nc romc clkb vss vss nmos_slvt nfin=2 l=20n $ master, open while clk is low
Nrom_fpd romfa rom vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nrom_fpc romb clkb romfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nrom_fnc romb clk romfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nrom_fnd romfc rom vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nrom_op rom romb vdd vdd pmos_slvt nfin=2 l=20n $ drives the slave
Nrom_on rom romb vss vss nmos_slvt nfin=2 l=20n $ drives the slave
Nros_pc rosa clkb vdd vdd pmos_slvt nfin=3 l=20n $ slave, open while clk is high
Nros_p0 roqb rom rosa vdd pmos_slvt nfin=3 l=20n $ slave, open while clk is high
Nros_n0 roqb rom rosc vss nmos_slvt nfin=2 l=20n $ slave, open while clk is high
Nros_nc rosc clk vss vss nmos_slvt nfin=2 l=20n $ slave, open while clk is high
Nros_fpd rosfa out vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nros_fpc roqb clk rosfa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nros_fnc roqb clkb rosfc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nros_fnd rosfc out vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nros_op out roqb vdd vdd pmos_slvt nfin=4 l=20n $ drives the PFD fb input
Nros_on out roqb vss vss nmos_slvt nfin=3 l=20n $ drives the PFD fb input

* wire load
Cw_mod0 mod0 vss {cwire}
Cw_mod1 mod1 vss {cwire}
Cw_mod2 mod2 vss {cwire}
Cw_div0 div0 vss {cwire}
Cw_div1 div1 vss {cwire}
Cw_div2 div2 vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_hs1ma hs1ma vss {cwire}
Cw_hs1mc hs1mc vss {cwire}
Cw_hs1mfa hs1mfa vss {cwire}
Cw_hs1mfc hs1mfc vss {cwire}
Cw_hs1mb hs1mb vss {cwire}
Cw_hs1m hs1m vss {cwire}
Cw_hs1sa hs1sa vss {cwire}
Cw_hs1sc hs1sc vss {cwire}
Cw_hs1sfa hs1sfa vss {cwire}
Cw_hs1sfc hs1sfc vss {cwire}
Cw_hold1b hold1b vss {cwire}
Cw_hold1 hold1 vss {cwire}
Cw_hs2ma hs2ma vss {cwire}
Cw_hs2mc hs2mc vss {cwire}
Cw_hs2mfa hs2mfa vss {cwire}
Cw_hs2mfc hs2mfc vss {cwire}
Cw_hs2mb hs2mb vss {cwire}
Cw_hs2m hs2m vss {cwire}
Cw_hs2sa hs2sa vss {cwire}
Cw_hs2sc hs2sc vss {cwire}
Cw_hs2sfa hs2sfa vss {cwire}
Cw_hs2sfc hs2sfc vss {cwire}
Cw_hold2b hold2b vss {cwire}
Cw_hold2 hold2 vss {cwire}
Cw_hs3ma hs3ma vss {cwire}
Cw_hs3mc hs3mc vss {cwire}
Cw_hs3mfa hs3mfa vss {cwire}
Cw_hs3mfc hs3mfc vss {cwire}
Cw_hs3mb hs3mb vss {cwire}
Cw_hs3m hs3m vss {cwire}
Cw_hs3sa hs3sa vss {cwire}
Cw_hs3sc hs3sc vss {cwire}
Cw_hs3sfa hs3sfa vss {cwire}
Cw_hs3sfc hs3sfc vss {cwire}
Cw_hold3b hold3b vss {cwire}
Cw_hold3 hold3 vss {cwire}
Cw_lta lta vss {cwire}
Cw_ltc ltc vss {cwire}
Cw_ltfa ltfa vss {cwire}
Cw_ltfc ltfc vss {cwire}
Cw_enlb enlb vss {cwire}
Cw_enl enl vss {cwire}
Cw_roma roma vss {cwire}
Cw_romc romc vss {cwire}
Cw_romfa romfa vss {cwire}
Cw_romfc romfc vss {cwire}
Cw_romb romb vss {cwire}
Cw_rom rom vss {cwire}
Cw_romx romx vss {cwire}
Cw_rosa rosa vss {cwire}
Cw_rosc rosc vss {cwire}
Cw_rosfa rosfa vss {cwire}
Cw_rosfc rosfc vss {cwire}
Cw_roqb roqb vss {cwire}
Cw_out out vss {cwire}
Cw_allmodb allmodb vss {cwire}
Cw_ama ama vss {cwire}
Cw_amb amb vss {cwire}
Cw_allmod allmod vss {cwire}
Cw_nda nda vss {cwire}
Cw_ndb ndb vss {cwire}
Cw_nodiv nodiv vss {cwire}
Cw_en en vss {cwire}
Cw_ena ena vss {cwire}
Cw_enb enb vss {cwire}
Cw_gclkb gclkb vss {cwire}
Cw_gbm gbm vss {cwire}
Cw_gclk gclk vss {cwire}

.ends maistep_divider
