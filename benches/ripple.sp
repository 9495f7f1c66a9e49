* Ripple counter at the ring's fastest

.param opened=1.5n
.param window=64n
.param hold=40n
.param vctrl_fast=0.55

* keep the step at 3 ps or less
* Longer steps end in "timestep too small" once the counter switches, from an operating point
* as from uic. At 3 ps no step is rejected.
.param tstep=3p
.csparam tstep={tstep}
.csparam stop={opened+window+hold+0.2n}

Vsupply vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* ring path at band 0, enables and band bits tied to the rails
Vvctrl vctrl_source 0 {vctrl_fast}
Rvctrl vctrl_source vctrl 50
Xbias vdd 0 vdd ibias maistep_bias
Xfilter vctrl vc1 0 maistep_filter
Xreg vdd 0 vdd ibias vctrl vring maistep_reg
Xring vring 0 vdd 0 0 0 0 0 ring_out maistep_ring

* output branch as the ring's load
Xrestore_out vdd 0 ring_out clk_full maistep_restore
Xbuffer vdd 0 clk_full clk_out maistep_buffer
Clane clk_out 0 10f

* counting branch
Xrestore_count vdd 0 ring_out count_clk maistep_restore
Xripple vdd 0 count_clk gate q0 q1 q2 maistep_ripple

* load count_clk with the clock input of the held divider
* A held divider stops its gated clock, so only its clock inverter and the clocked devices of
* its synchronisers, enable latch, clock gate and retiming flop load count_clk. Those devices
* are lumped by type (all slvt) as gates whose drain and source sit at their own rail, because
* their drains barely move while the divider is held: 13 fins of each type on clk and 11 on
* the divider's own clkb. Six devices stand in for the divider's 228.
Ndiv_ck_p div_clkb count_clk vdd vdd pmos_slvt nfin=2 l=20n $ the divider's clock inverter
Ndiv_ck_n div_clkb count_clk 0 0 nmos_slvt nfin=2 l=20n $ the divider's clock inverter
Ndiv_clk_p vdd count_clk vdd vdd pmos_slvt nfin=13 l=20n $ 13 clocked PMOS fins
Ndiv_clk_n 0 count_clk 0 0 nmos_slvt nfin=13 l=20n $ 13 clocked NMOS fins
Ndiv_clkb_p vdd div_clkb vdd vdd pmos_slvt nfin=11 l=20n $ 11 clocked PMOS fins
Ndiv_clkb_n 0 div_clkb 0 0 nmos_slvt nfin=11 l=20n $ 11 clocked NMOS fins
Cw_div_clkb div_clkb 0 {cwire}

* gate from the logic's output stage
Vgate gate_source 0 PULSE(0 {vdd} {opened} 20p 20p {window-20p} 1)
Rgate gate_source gate_drive 50
Cw_gate_drive gate_drive 0 {cwire}
Ngate_p1 gate_mid gate_drive vdd_logic vdd_logic pmos_rvt nfin=2 l=20n $ first inverter of a BUFx2
Ngate_n1 gate_mid gate_drive 0 0 nmos_rvt nfin=2 l=20n $ first inverter of a BUFx2
Ngate_p2 gate gate_mid vdd_logic vdd_logic pmos_rvt nfin=6 l=20n $ output inverter of a BUFx2
Ngate_n2 gate gate_mid 0 0 nmos_rvt nfin=6 l=20n $ output inverter of a BUFx2
Cw_gate_mid gate_mid 0 {cwire}
Cw_gate gate 0 {cwire}

* logic inputs as loads: q2 clocks seven flip-flops, q0 and q1 feed the compare
Nload_q0_p q0_load q0 vdd_logic vdd_logic pmos_rvt nfin=6 l=20n $ three gate inputs
Nload_q0_n q0_load q0 0 0 nmos_rvt nfin=6 l=20n $ three gate inputs
Nload_q1_p q1_load q1 vdd_logic vdd_logic pmos_rvt nfin=6 l=20n $ three gate inputs
Nload_q1_n q1_load q1 0 0 nmos_rvt nfin=6 l=20n $ three gate inputs
Nload_q2_p q2_load q2 vdd_logic vdd_logic pmos_rvt nfin=14 l=20n $ seven clock pins of two fins
Nload_q2_n q2_load q2 0 0 nmos_rvt nfin=14 l=20n $ seven clock pins of two fins
Cw_q0_load q0_load 0 {cwire}
Cw_q1_load q1_load 0 {cwire}
Cw_q2_load q2_load 0 {cwire}

* wire load
Cw_vctrl_source vctrl_source 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vc1 vc1 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_vring vring 0 {cwire}
Cw_ring_out ring_out 0 {cwire}
Cw_clk_full clk_full 0 {cwire}
Cw_clk_out clk_out 0 {cwire}
Cw_count_clk count_clk 0 {cwire}
Cw_gate_source gate_source 0 {cwire}

* start from an operating point with the ring kicked and the counter idle
* ring_out is held at the middle of its swing and n2 high, so the ring starts at once and the
* restorers' coupling capacitors start at their running charge. q2 is held high, so that the
* record holds the clear's fall of q2, which the logic must not count. The synchroniser, enable
* latch and clear are held in their idle state, because the count clock sits between the rails at
* DC and leaves those latches undecided.
.ic v(ring_out)={vctrl_fast/2} v(xring.n2)={vctrl_fast} v(q0)={vdd} v(q1)={vdd} v(q2)={vdd}
+ v(xripple.gs1mb)={vdd} v(xripple.gate1b)={vdd} v(xripple.gs2mb)={vdd} v(xripple.gate2b)={vdd}
+ v(xripple.enlb)={vdd} v(xripple.clearb)={vdd}

.option klu method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(count_clk) v(gate) v(q0) v(q1) v(q2) v(xripple.gate1) v(xripple.cclk) v(vring) v(ring_out)

* run until 40 ns after the gate closes, where the post script reads the count
echo "ripple: transient to $&stop s at steps of $&tstep s"
tran $&tstep $&stop 0 $&tstep
rusage all
wrdata ripple.txt v(vdd) v(count_clk) v(gate) v(q0) v(q1) v(q2) v(xripple.gate1) v(xripple.cclk) v(vring) v(ring_out)
echo "ripple: done"
.endc
.end
