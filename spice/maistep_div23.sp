* Divide-by-2/3 cell, TSPC
.subckt maistep_div23 vdd vss clk p modin modout out

* invert the modulus bit
Npb_p pb p vdd vdd pmos_lvt nfin=1 l=20n $ static control
Npb_n pb p vss vss nmos_lvt nfin=1 l=20n $ static control

* output flop sample stage, x1 = out or (p and modout) while clk is low
Nx1_po x1a outb vdd vdd pmos_lvt nfin=2 l=20n $ out high pulls x1 up
Nx1_pp x1b pb vdd vdd pmos_lvt nfin=3 l=20n $ series pair, wider for the stack
Nx1_pm x1a modoutb x1b vdd pmos_lvt nfin=3 l=20n $ series pair, wider for the stack
Nx1_pc x1 clk x1a vdd pmos_lvt nfin=3 l=20n $ clocked device next to the node, no charge sharing while clk is high
Nx1_no x1 outb x1n vss nmos_lvt nfin=2 l=20n $ series with the pair below
Nx1_np x1n pb vss vss nmos_lvt nfin=2 l=20n $ parallel pair
Nx1_nm x1n modoutb vss vss nmos_lvt nfin=2 l=20n $ parallel pair

* output flop precharge stage, y1 falls on the rising clk when x1 is high
Ny1_pc y1 clk vdd vdd pmos_lvt nfin=2 l=20n $ precharge while clk is low
Ny1_nx y1 x1 y1n vss nmos_lvt nfin=3 l=20n $ fast discharge, sets the cell's clock-to-out
Ny1_nc y1n clk vss vss nmos_lvt nfin=3 l=20n $ fast discharge, sets the cell's clock-to-out

* output flop output stage, outb = not y1 while clk is high
Nq1_p outb y1 vdd vdd pmos_lvt nfin=3 l=20n $ fast rise of outb
Nq1_nc outb clk q1n vss nmos_lvt nfin=3 l=20n $ clocked device next to the node, no charge sharing while clk is low
Nq1_ny q1n y1 vss vss nmos_lvt nfin=3 l=20n $ series pair with the clocked device

* keep outb while clk is low, so that a stopped clock holds the state
Nk1_pc k1 clk vdd vdd pmos_lvt nfin=1 l=20n $ keeper, off while clk is high, so it never fights the stage
Nk1_po outb out k1 vdd pmos_lvt nfin=1 l=20n $ keeper, off while clk is high, so it never fights the stage
Nk1_no outb out q1n vss nmos_lvt nfin=1 l=20n $ keeper through the y1 device, which is on while clk is low

* output buffer
No1_p out outb vdd vdd pmos_lvt nfin=4 l=20n $ clocks the next cell and the stop logic
No1_n out outb vss vss nmos_lvt nfin=3 l=20n $ clocks the next cell and the stop logic

* end-of-cycle flop sample stage, x3 = not (modin and out) while clk is low
Nx3_pi x3a modin vdd vdd pmos_lvt nfin=2 l=20n $ NAND
Nx3_po x3a out vdd vdd pmos_lvt nfin=2 l=20n $ NAND
Nx3_pc x3 clk x3a vdd pmos_lvt nfin=2 l=20n $ clocked device next to the node, no charge sharing while clk is high
Nx3_ni x3 modin x3n vss nmos_lvt nfin=2 l=20n $ NAND series pair
Nx3_no x3n out vss vss nmos_lvt nfin=2 l=20n $ NAND series pair

* end-of-cycle flop precharge stage
Ny3_pc y3 clk vdd vdd pmos_lvt nfin=2 l=20n $ precharge while clk is low
Ny3_nx y3 x3 y3n vss nmos_lvt nfin=2 l=20n $ discharge while clk is high
Ny3_nc y3n clk vss vss nmos_lvt nfin=2 l=20n $ discharge while clk is high

* end-of-cycle flop output stage
Nq3_p modoutb y3 vdd vdd pmos_lvt nfin=2 l=20n $ rise of modoutb
Nq3_nc modoutb clk q3n vss nmos_lvt nfin=2 l=20n $ clocked device next to the node, no charge sharing while clk is low
Nq3_ny q3n y3 vss vss nmos_lvt nfin=2 l=20n $ series pair with the clocked device

* keep modoutb while clk is low
Nk3_pc k3 clk vdd vdd pmos_lvt nfin=1 l=20n $ keeper, off while clk is high, so it never fights the stage
Nk3_po modoutb modout k3 vdd pmos_lvt nfin=1 l=20n $ keeper, off while clk is high, so it never fights the stage
Nk3_no modoutb modout q3n vss nmos_lvt nfin=1 l=20n $ keeper through the y3 device, which is on while clk is low

* end-of-cycle buffer
No3_p modout modoutb vdd vdd pmos_lvt nfin=2 l=20n $ drives the previous cell or the stop logic
No3_n modout modoutb vss vss nmos_lvt nfin=2 l=20n $ drives the previous cell or the stop logic

* wire load
Cw_pb pb vss {cwire}
Cw_x1a x1a vss {cwire}
Cw_x1b x1b vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x1n x1n vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y1n y1n vss {cwire}
Cw_outb outb vss {cwire}
Cw_q1n q1n vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_out out vss {cwire}
Cw_x3a x3a vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x3n x3n vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_y3n y3n vss {cwire}
Cw_modoutb modoutb vss {cwire}
Cw_q3n q3n vss {cwire}
Cw_k3 k3 vss {cwire}
Cw_modout modout vss {cwire}

.ends maistep_div23
