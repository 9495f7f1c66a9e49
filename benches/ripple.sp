* Ripple counter at the ring's fastest

.param opened=1.5n
.param window=64n
.param hold=40n
.param vctrl_fast=0.55

* keep the window's step at 3 ps or less
* Longer steps end in "timestep too small" once the counter switches, from an operating point
* as from uic. At 3 ps no step is rejected. The hold after the gate has closed and the counter
* has settled runs as a second transient at hold_step, because only the ring and the clock
* gate's input switch there. The hold stalled at 8 ps (ff_cold, -20 C, 0.735 V) and runs at 6.
.param tstep=3p
.param hold_step=6p
.param settle=1n
.csparam tstep={tstep}
.csparam hold_step={hold_step}
.csparam split={opened+window+settle}
.csparam hold_stop={hold+0.2n-settle}

Vsupply vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* levels carried into the hold
.param chained=0
.param held_clk_full=0 held_count_clk=0 held_div_clkb=0 held_gate=0 held_gate_drive=0
+ held_gate_mid=0 held_ibias=0 held_q0=0 held_q0_load=0 held_q1=0 held_q1_load=0 held_q2=0
+ held_q2_load=0 held_ring_out=0 held_vc1=0 held_vctrl=0 held_vring=0 held_xreg_enb=0
+ held_xreg_tail=0 held_xreg_tgate=0 held_xreg_vd=0 held_xreg_vg=0 held_xrestore_count_bias=0
+ held_xrestore_count_mid=0 held_xrestore_out_bias=0 held_xrestore_out_mid=0 held_xring_b1_0=0
+ held_xring_b1_1=0 held_xring_b1_2=0 held_xring_b1_3=0 held_xring_b1_4=0 held_xring_b2_0=0
+ held_xring_b2_1=0 held_xring_b2_2=0 held_xring_b2_3=0 held_xring_b2_4=0 held_xring_b3_0=0
+ held_xring_b3_1=0 held_xring_b3_2=0 held_xring_b3_3=0 held_xring_b3_4=0 held_xring_n2=0
+ held_xring_n3=0 held_xripple_cclk=0 held_xripple_cclkb=0 held_xripple_ck1=0 held_xripple_ck2=0
+ held_xripple_clear=0 held_xripple_clearb=0 held_xripple_clkb=0 held_xripple_clm=0
+ held_xripple_enl=0 held_xripple_enlb=0 held_xripple_gate1=0 held_xripple_gate1b=0
+ held_xripple_gate2=0 held_xripple_gate2b=0 held_xripple_gbm=0 held_xripple_gs1m=0
+ held_xripple_gs1ma=0 held_xripple_gs1mb=0 held_xripple_gs1mc=0 held_xripple_gs1mfa=0
+ held_xripple_gs1mfc=0 held_xripple_gs1sa=0 held_xripple_gs1sc=0 held_xripple_gs1sfa=0
+ held_xripple_gs1sfc=0 held_xripple_gs2m=0 held_xripple_gs2ma=0 held_xripple_gs2mb=0
+ held_xripple_gs2mc=0 held_xripple_gs2mfa=0 held_xripple_gs2mfc=0 held_xripple_gs2sa=0
+ held_xripple_gs2sc=0 held_xripple_gs2sfa=0 held_xripple_gs2sfc=0 held_xripple_lta=0
+ held_xripple_ltc=0 held_xripple_ltfa=0 held_xripple_ltfc=0 held_xripple_t0a=0 held_xripple_t0b=0
+ held_xripple_t0qb=0 held_xripple_t0x=0 held_xripple_t0y=0 held_xripple_t0z=0 held_xripple_t1a=0
+ held_xripple_t1ak=0 held_xripple_t1an=0 held_xripple_t1b=0 held_xripple_t1bn=0 held_xripple_t1qb=0
+ held_xripple_t1x=0 held_xripple_t1y=0 held_xripple_t1z=0 held_xripple_t2a=0 held_xripple_t2ak=0
+ held_xripple_t2an=0 held_xripple_t2b=0 held_xripple_t2bn=0 held_xripple_t2qb=0 held_xripple_t2x=0
+ held_xripple_t2y=0 held_xripple_t2z=0

* ring path at band 0, enables and band bits tied to the rails
* The bias is static in both runs, so ibias comes from a source at its level through the bias's
* output resistance. The control script first finds both at an operating point of the bias
* alone, whose only load is the regulator's tail switch, a gate at DC.
.param sizing=1 bias_level=0 bias_ohms=1
Vvctrl vctrl_source 0 {vctrl_fast}
Rvctrl vctrl_source vctrl 50
Xfilter vctrl vc1 0 maistep_filter
.if (sizing == 1)
Xbias vdd 0 vdd ibias maistep_bias
.else
Vibias ibias_source 0 {bias_level}
Ribias ibias_source ibias {bias_ohms}
Xreg vdd 0 vdd ibias vctrl vring maistep_reg
Xring vring 0 vdd 0 0 0 0 0 ring_out maistep_ring

* output branch as the ring's load
* The buffer and the lane only load the output restorer, so the buffer's input gates stand in
* for them, drain and source at their own rail (3 fins of each type).
Xrestore_out vdd 0 ring_out clk_full maistep_restore
Nbuf_in_p vdd clk_full vdd vdd pmos_slvt nfin=3 l=20n $ the buffer's first stage
Nbuf_in_n 0 clk_full 0 0 nmos_slvt nfin=3 l=20n $ the buffer's first stage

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
.if (chained == 0)
Vgate gate_source 0 PULSE(0 {vdd} {opened} 20p 20p {window-20p} 1)
.else
Vgate gate_source 0 0
.endif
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
Cw_count_clk count_clk 0 {cwire}
Cw_gate_source gate_source 0 {cwire}

* start from an operating point with the ring kicked and the counter idle
* ring_out is held at the middle of its swing and n2 high, so the ring starts at once and the
* restorers' coupling capacitors start at their running charge. q2 is held high, so that the
* record holds the clear's fall of q2, which the logic must not count. The synchroniser, enable
* latch and clear are held in their idle state, because the count clock sits between the rails at
* DC and leaves those latches undecided.
* The hold starts with every node held at the last point of the window for its operating point,
* so the two runs follow one waveform. A node added to a cell must be added to these lists.
.if (chained == 0)
.ic v(ring_out)={vctrl_fast/2} v(xring.n2)={vctrl_fast} v(q0)={vdd} v(q1)={vdd} v(q2)={vdd}
+ v(xripple.gs1mb)={vdd} v(xripple.gate1b)={vdd} v(xripple.gs2mb)={vdd} v(xripple.gate2b)={vdd}
+ v(xripple.enlb)={vdd} v(xripple.clearb)={vdd}
.else
.ic v(clk_full)={held_clk_full} v(count_clk)={held_count_clk} v(div_clkb)={held_div_clkb}
+ v(gate)={held_gate} v(gate_drive)={held_gate_drive} v(gate_mid)={held_gate_mid}
+ v(ibias)={held_ibias} v(q0)={held_q0} v(q0_load)={held_q0_load} v(q1)={held_q1}
+ v(q1_load)={held_q1_load} v(q2)={held_q2} v(q2_load)={held_q2_load} v(ring_out)={held_ring_out}
+ v(vc1)={held_vc1} v(vctrl)={held_vctrl} v(vring)={held_vring} v(xreg.enb)={held_xreg_enb}
+ v(xreg.tail)={held_xreg_tail} v(xreg.tgate)={held_xreg_tgate} v(xreg.vd)={held_xreg_vd}
+ v(xreg.vg)={held_xreg_vg} v(xrestore_count.bias)={held_xrestore_count_bias}
+ v(xrestore_count.mid)={held_xrestore_count_mid} v(xrestore_out.bias)={held_xrestore_out_bias}
+ v(xrestore_out.mid)={held_xrestore_out_mid} v(xring.b1_0)={held_xring_b1_0}
+ v(xring.b1_1)={held_xring_b1_1} v(xring.b1_2)={held_xring_b1_2} v(xring.b1_3)={held_xring_b1_3}
+ v(xring.b1_4)={held_xring_b1_4} v(xring.b2_0)={held_xring_b2_0} v(xring.b2_1)={held_xring_b2_1}
+ v(xring.b2_2)={held_xring_b2_2} v(xring.b2_3)={held_xring_b2_3} v(xring.b2_4)={held_xring_b2_4}
+ v(xring.b3_0)={held_xring_b3_0} v(xring.b3_1)={held_xring_b3_1} v(xring.b3_2)={held_xring_b3_2}
+ v(xring.b3_3)={held_xring_b3_3} v(xring.b3_4)={held_xring_b3_4} v(xring.n2)={held_xring_n2}
+ v(xring.n3)={held_xring_n3} v(xripple.cclk)={held_xripple_cclk}
+ v(xripple.cclkb)={held_xripple_cclkb} v(xripple.ck1)={held_xripple_ck1}
+ v(xripple.ck2)={held_xripple_ck2} v(xripple.clear)={held_xripple_clear}
+ v(xripple.clearb)={held_xripple_clearb} v(xripple.clkb)={held_xripple_clkb}
+ v(xripple.clm)={held_xripple_clm} v(xripple.enl)={held_xripple_enl}
+ v(xripple.enlb)={held_xripple_enlb} v(xripple.gate1)={held_xripple_gate1}
+ v(xripple.gate1b)={held_xripple_gate1b} v(xripple.gate2)={held_xripple_gate2}
+ v(xripple.gate2b)={held_xripple_gate2b} v(xripple.gbm)={held_xripple_gbm}
+ v(xripple.gs1m)={held_xripple_gs1m} v(xripple.gs1ma)={held_xripple_gs1ma}
+ v(xripple.gs1mb)={held_xripple_gs1mb} v(xripple.gs1mc)={held_xripple_gs1mc}
+ v(xripple.gs1mfa)={held_xripple_gs1mfa} v(xripple.gs1mfc)={held_xripple_gs1mfc}
+ v(xripple.gs1sa)={held_xripple_gs1sa} v(xripple.gs1sc)={held_xripple_gs1sc}
+ v(xripple.gs1sfa)={held_xripple_gs1sfa} v(xripple.gs1sfc)={held_xripple_gs1sfc}
+ v(xripple.gs2m)={held_xripple_gs2m} v(xripple.gs2ma)={held_xripple_gs2ma}
+ v(xripple.gs2mb)={held_xripple_gs2mb} v(xripple.gs2mc)={held_xripple_gs2mc}
+ v(xripple.gs2mfa)={held_xripple_gs2mfa} v(xripple.gs2mfc)={held_xripple_gs2mfc}
+ v(xripple.gs2sa)={held_xripple_gs2sa} v(xripple.gs2sc)={held_xripple_gs2sc}
+ v(xripple.gs2sfa)={held_xripple_gs2sfa} v(xripple.gs2sfc)={held_xripple_gs2sfc}
+ v(xripple.lta)={held_xripple_lta} v(xripple.ltc)={held_xripple_ltc}
+ v(xripple.ltfa)={held_xripple_ltfa} v(xripple.ltfc)={held_xripple_ltfc}
+ v(xripple.t0a)={held_xripple_t0a} v(xripple.t0b)={held_xripple_t0b}
+ v(xripple.t0qb)={held_xripple_t0qb} v(xripple.t0x)={held_xripple_t0x}
+ v(xripple.t0y)={held_xripple_t0y} v(xripple.t0z)={held_xripple_t0z}
+ v(xripple.t1a)={held_xripple_t1a} v(xripple.t1ak)={held_xripple_t1ak}
+ v(xripple.t1an)={held_xripple_t1an} v(xripple.t1b)={held_xripple_t1b}
+ v(xripple.t1bn)={held_xripple_t1bn} v(xripple.t1qb)={held_xripple_t1qb}
+ v(xripple.t1x)={held_xripple_t1x} v(xripple.t1y)={held_xripple_t1y}
+ v(xripple.t1z)={held_xripple_t1z} v(xripple.t2a)={held_xripple_t2a}
+ v(xripple.t2ak)={held_xripple_t2ak} v(xripple.t2an)={held_xripple_t2an}
+ v(xripple.t2b)={held_xripple_t2b} v(xripple.t2bn)={held_xripple_t2bn}
+ v(xripple.t2qb)={held_xripple_t2qb} v(xripple.t2x)={held_xripple_t2x}
+ v(xripple.t2y)={held_xripple_t2y} v(xripple.t2z)={held_xripple_t2z}
.endif

.endif

.option klu method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
set state_nodes = ( clk_full count_clk div_clkb gate gate_drive gate_mid ibias q0 q0_load q1 q1_load q2 q2_load ring_out vc1 vctrl vring xreg.enb xreg.tail xreg.tgate xreg.vd xreg.vg xrestore_count.bias xrestore_count.mid xrestore_out.bias xrestore_out.mid xring.b1_0 xring.b1_1 xring.b1_2 xring.b1_3 xring.b1_4 xring.b2_0 xring.b2_1 xring.b2_2 xring.b2_3 xring.b2_4 xring.b3_0 xring.b3_1 xring.b3_2 xring.b3_3 xring.b3_4 xring.n2 xring.n3 xripple.cclk xripple.cclkb xripple.ck1 xripple.ck2 xripple.clear xripple.clearb xripple.clkb xripple.clm xripple.enl xripple.enlb xripple.gate1 xripple.gate1b xripple.gate2 xripple.gate2b xripple.gbm xripple.gs1m xripple.gs1ma xripple.gs1mb xripple.gs1mc xripple.gs1mfa xripple.gs1mfc xripple.gs1sa xripple.gs1sc xripple.gs1sfa xripple.gs1sfc xripple.gs2m xripple.gs2ma xripple.gs2mb xripple.gs2mc xripple.gs2mfa xripple.gs2mfc xripple.gs2sa xripple.gs2sc xripple.gs2sfa xripple.gs2sfc xripple.lta xripple.ltc xripple.ltfa xripple.ltfc xripple.t0a xripple.t0b xripple.t0qb xripple.t0x xripple.t0y xripple.t0z xripple.t1a xripple.t1ak xripple.t1an xripple.t1b xripple.t1bn xripple.t1qb xripple.t1x xripple.t1y xripple.t1z xripple.t2a xripple.t2ak xripple.t2an xripple.t2b xripple.t2bn xripple.t2qb xripple.t2x xripple.t2y xripple.t2z )
set state_params = ( held_clk_full held_count_clk held_div_clkb held_gate held_gate_drive held_gate_mid held_ibias held_q0 held_q0_load held_q1 held_q1_load held_q2 held_q2_load held_ring_out held_vc1 held_vctrl held_vring held_xreg_enb held_xreg_tail held_xreg_tgate held_xreg_vd held_xreg_vg held_xrestore_count_bias held_xrestore_count_mid held_xrestore_out_bias held_xrestore_out_mid held_xring_b1_0 held_xring_b1_1 held_xring_b1_2 held_xring_b1_3 held_xring_b1_4 held_xring_b2_0 held_xring_b2_1 held_xring_b2_2 held_xring_b2_3 held_xring_b2_4 held_xring_b3_0 held_xring_b3_1 held_xring_b3_2 held_xring_b3_3 held_xring_b3_4 held_xring_n2 held_xring_n3 held_xripple_cclk held_xripple_cclkb held_xripple_ck1 held_xripple_ck2 held_xripple_clear held_xripple_clearb held_xripple_clkb held_xripple_clm held_xripple_enl held_xripple_enlb held_xripple_gate1 held_xripple_gate1b held_xripple_gate2 held_xripple_gate2b held_xripple_gbm held_xripple_gs1m held_xripple_gs1ma held_xripple_gs1mb held_xripple_gs1mc held_xripple_gs1mfa held_xripple_gs1mfc held_xripple_gs1sa held_xripple_gs1sc held_xripple_gs1sfa held_xripple_gs1sfc held_xripple_gs2m held_xripple_gs2ma held_xripple_gs2mb held_xripple_gs2mc held_xripple_gs2mfa held_xripple_gs2mfc held_xripple_gs2sa held_xripple_gs2sc held_xripple_gs2sfa held_xripple_gs2sfc held_xripple_lta held_xripple_ltc held_xripple_ltfa held_xripple_ltfc held_xripple_t0a held_xripple_t0b held_xripple_t0qb held_xripple_t0x held_xripple_t0y held_xripple_t0z held_xripple_t1a held_xripple_t1ak held_xripple_t1an held_xripple_t1b held_xripple_t1bn held_xripple_t1qb held_xripple_t1x held_xripple_t1y held_xripple_t1z held_xripple_t2a held_xripple_t2ak held_xripple_t2an held_xripple_t2b held_xripple_t2bn held_xripple_t2qb held_xripple_t2x held_xripple_t2y held_xripple_t2z )

* find the bias level and output resistance, then replace the bias
* A failed operating point leaves level at -1, and the script then stops before the window,
* so that the missing record fails the post script.
let level = -1
let ohms = -1
op
let level = v(ibias)
tf v(ibias) vsupply
let ohms = output_impedance_at_v(ibias)
if level < 0.1 or level > 0.6 or ohms < 100 or ohms > 1e6
  echo "ripple: error: the bias sized to $&level V behind $&ohms ohm"
  quit
end
echo "ripple: bias line at $&level V behind $&ohms ohm"
alterparam bias_level = $&level
alterparam bias_ohms = $&ohms
alterparam sizing = 0
reset

* run the window until the counter has settled after the gate closes
save v(vdd) v(count_clk) v(gate) v(q0) v(q1) v(q2) v(xripple.gate1) v(xripple.cclk) v(vring) v(ring_out)
foreach node $state_nodes
  save v($node)
end
echo "ripple: window transient to $&split s at steps of $&tstep s"
tran $&tstep $&split 0 $&tstep
rusage all
wrdata ripple.txt v(vdd) v(count_clk) v(gate) v(q0) v(q1) v(q2) v(xripple.gate1) v(xripple.cclk) v(vring) v(ring_out)

* keep the last point as the start of the hold
let last = length(time) - 1
let index = 1
foreach node $state_nodes
  let held = v($node)[last]
  set name = $state_params[$&index]
  alterparam $name = $&held
  let index = index + 1
end
alterparam chained = 1
reset

* run the hold until 40 ns after the gate closed, where the post script reads the count
save v(vdd) v(count_clk) v(gate) v(q0) v(q1) v(q2) v(xripple.gate1) v(xripple.cclk) v(vring) v(ring_out)
echo "ripple: hold transient to $&hold_stop s at steps of $&hold_step s"
tran $&hold_step $&hold_stop 0 $&hold_step
rusage all
wrdata ripple_hold.txt v(vdd) v(count_clk) v(gate) v(q0) v(q1) v(q2) v(xripple.gate1) v(xripple.cclk) v(vring) v(ring_out)
echo "ripple: done"
.endc
.end
