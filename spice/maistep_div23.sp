* Divide-by-2/3 cell
.subckt maistep_div23 vdd vss clk p modin modout out

* invert clock and modulus bit
Nck_p clkb clk vdd vdd pmos_slvt nfin=2 l=20n $ local clock phase for four latches
Nck_n clkb clk vss vss nmos_slvt nfin=2 l=20n $ local clock phase for four latches
Npb_p pb p vdd vdd pmos_lvt nfin=1 l=20n $ static control
Npb_n pb p vss vss nmos_lvt nfin=1 l=20n $ static control

* output flop master, next state NOR(out, p and modout)
Nm1_pc m1a clk vdd vdd pmos_slvt nfin=3 l=20n $ master, open while clk is low
Nm1_p0 m1b qb1 m1a vdd pmos_slvt nfin=3 l=20n $ master, open while clk is low
Nm1_p1 m1d pb m1a vdd pmos_slvt nfin=3 l=20n $ master, open while clk is low
Nm1_p2 m1b qb3 m1d vdd pmos_slvt nfin=3 l=20n $ master, open while clk is low
Nm1_n0 m1b qb1 m1x vss nmos_slvt nfin=2 l=20n $ master, open while clk is low
Nm1_n1 m1x pb m1c vss nmos_slvt nfin=2 l=20n $ master, open while clk is low
Nm1_n2 m1x qb3 m1c vss nmos_slvt nfin=2 l=20n $ master, open while clk is low
Nm1_nc m1c clkb vss vss nmos_slvt nfin=2 l=20n $ master, open while clk is low
Nm1_fpd m1fa m1 vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nm1_fpc m1b clkb m1fa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nm1_fnc m1b clk m1fc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nm1_fnd m1fc m1 vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nm1_op m1 m1b vdd vdd pmos_slvt nfin=2 l=20n $ drives the slave
Nm1_on m1 m1b vss vss nmos_slvt nfin=2 l=20n $ drives the slave

* output flop slave
Ns1_pc s1a clkb vdd vdd pmos_slvt nfin=3 l=20n $ slave, open while clk is high
Ns1_p0 qb1 m1 s1a vdd pmos_slvt nfin=3 l=20n $ slave, open while clk is high
Ns1_n0 qb1 m1 s1c vss nmos_slvt nfin=2 l=20n $ slave, open while clk is high
Ns1_nc s1c clk vss vss nmos_slvt nfin=2 l=20n $ slave, open while clk is high
Ns1_fpd s1fa out vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ns1_fpc qb1 clk s1fa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ns1_fnc qb1 clkb s1fc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ns1_fnd s1fc out vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ns1_op out qb1 vdd vdd pmos_slvt nfin=3 l=20n $ clocks the next cell
Ns1_on out qb1 vss vss nmos_slvt nfin=2 l=20n $ clocks the next cell

* end-of-cycle flop master, next state modin and out
Nm3_pc m3a clk vdd vdd pmos_slvt nfin=2 l=20n $ master, open while clk is low
Nm3_p0 m3b modin m3a vdd pmos_slvt nfin=2 l=20n $ master, open while clk is low
Nm3_p1 m3b out m3a vdd pmos_slvt nfin=2 l=20n $ master, open while clk is low
Nm3_n0 m3b modin m3x vss nmos_slvt nfin=2 l=20n $ master, open while clk is low
Nm3_n1 m3x out m3c vss nmos_slvt nfin=2 l=20n $ master, open while clk is low
Nm3_nc m3c clkb vss vss nmos_slvt nfin=2 l=20n $ master, open while clk is low
Nm3_fpd m3fa m3 vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nm3_fpc m3b clkb m3fa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nm3_fnc m3b clk m3fc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nm3_fnd m3fc m3 vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Nm3_op m3 m3b vdd vdd pmos_slvt nfin=1 l=20n $ drives the slave
Nm3_on m3 m3b vss vss nmos_slvt nfin=1 l=20n $ drives the slave

* end-of-cycle flop slave
Ns3_pc s3a clkb vdd vdd pmos_slvt nfin=2 l=20n $ slave, open while clk is high
Ns3_p0 qb3 m3 s3a vdd pmos_slvt nfin=2 l=20n $ slave, open while clk is high
Ns3_n0 qb3 m3 s3c vss nmos_slvt nfin=2 l=20n $ slave, open while clk is high
Ns3_nc s3c clk vss vss nmos_slvt nfin=2 l=20n $ slave, open while clk is high
Ns3_fpd s3fa modout vdd vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ns3_fpc qb3 clk s3fa vdd pmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ns3_fnc qb3 clkb s3fc vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ns3_fnd s3fc modout vss vss nmos_slvt nfin=1 l=20n $ feedback, holds the node while the latch is closed
Ns3_op modout qb3 vdd vdd pmos_slvt nfin=2 l=20n $ drives the previous cell or the stop logic
Ns3_on modout qb3 vss vss nmos_slvt nfin=2 l=20n $ drives the previous cell or the stop logic

* wire load
Cw_clkb clkb vss {cwire}
Cw_pb pb vss {cwire}
Cw_m1a m1a vss {cwire}
Cw_m1c m1c vss {cwire}
Cw_m1fa m1fa vss {cwire}
Cw_m1fc m1fc vss {cwire}
Cw_m1b m1b vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m1d m1d vss {cwire}
Cw_m1x m1x vss {cwire}
Cw_s1a s1a vss {cwire}
Cw_s1c s1c vss {cwire}
Cw_s1fa s1fa vss {cwire}
Cw_s1fc s1fc vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_out out vss {cwire}
Cw_m3a m3a vss {cwire}
Cw_m3c m3c vss {cwire}
Cw_m3fa m3fa vss {cwire}
Cw_m3fc m3fc vss {cwire}
Cw_m3b m3b vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_m3x m3x vss {cwire}
Cw_s3a s3a vss {cwire}
Cw_s3c s3c vss {cwire}
Cw_s3fa s3fa vss {cwire}
Cw_s3fc s3fc vss {cwire}
Cw_qb3 qb3 vss {cwire}
Cw_modout modout vss {cwire}

.ends maistep_div23
