* Divider count at the ring's fastest
.include $ROOT/spice/maistep_divider.sp

* copy the kit buffer BUFx2_ASAP7_75t_R from its schematic view
* It is renamed, because sign-off swaps the kit's extracted view in for the kit name, and that
* view's attofarad parasitics shrink the time step (and its ports come in another order).
.subckt kit_buffer A VDD VSS Y
Nmm3 Y AN VSS VSS nmos_rvt l=20n nfin=6
Nmm2 AN A VSS VSS nmos_rvt l=20n nfin=2
Nmm0 Y AN VDD VDD pmos_rvt l=20n nfin=6
Nmm1 AN A VDD VDD pmos_rvt l=20n nfin=2
.ends kit_buffer

* set the pump's limit and time the holds and releases
* Each window must close before the next hold and before the stop at the slowest point
* (ss_hot, 110 C, 0.665 V), where the windows end at about 12 and 32 ns.
.param vctrl_fast = 0.55
.param release8 = 2.5n
.param hold8 = 14n
.param switch15 = 17n
.param release15 = 17.5n
.param stop = 34.5n
.csparam release8 = {release8}
.csparam release15 = {release15}

Vsupply vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* drive the control bits through 50 ohm and kit buffers
* The band bits and the ripple's gate are all low, so one buffer drives them, and the three
* nsel bits step together from N = 8 to N = 15, so one buffer drives those.
Vreg_en reg_en_source 0 {vdd}
Rreg_en reg_en_source reg_en_drive 50
Cw_reg_en_drive reg_en_drive 0 {cwire}
Xreg_en reg_en_drive vdd_logic 0 reg_en kit_buffer
Vlow low_source 0 0
Rlow low_source low_drive 50
Cw_low_drive low_drive 0 {cwire}
Xlow low_drive vdd_logic 0 low kit_buffer
Vhold hold_source 0 PWL(0 {vdd} {release8} {vdd} {release8+20p} 0 {hold8} 0 {hold8+20p} {vdd}
+ {release15} {vdd} {release15+20p} 0)
Rhold hold_source hold_drive 50
Cw_hold_drive hold_drive 0 {cwire}
Xhold hold_drive vdd_logic 0 hold kit_buffer
Vnsel nsel_source 0 PWL(0 0 {switch15} 0 {switch15+20p} {vdd})
Rnsel nsel_source nsel_drive 50
Cw_nsel_drive nsel_drive 0 {cwire}
Xnsel nsel_drive vdd_logic 0 nsel kit_buffer

* hold vctrl through the filter, as the pump would
Vvctrl vctrl_source 0 {vctrl_fast}
Rvctrl vctrl_source vctrl 50
Xfilter vctrl vc1 0 maistep_filter

* start the bias, the regulator and the ring at band 0
Xbias vdd 0 reg_en ibias maistep_bias
Xreg vdd 0 reg_en ibias vctrl vring maistep_reg
Xring vring 0 vdd low low low low low ring_out maistep_ring

* load the ring with the output path, as in the core
Xrestore_out vdd 0 ring_out clk_full maistep_restore
Xbuffer vdd 0 clk_full clk_out maistep_buffer
Clane clk_out 0 10f

* clock the divider, the ripple (gate low) and the detector's fb input from the count restorer
Xrestore_count vdd 0 ring_out count_clk maistep_restore
Xdivider vdd 0 count_clk nsel nsel nsel hold fb maistep_divider
Xripple vdd 0 count_clk low q0 q1 q2 maistep_ripple
Xpfd vdd 0 low fb up upb dn dnb maistep_pfd

* wire load
Cw_reg_en reg_en 0 {cwire}
Cw_low low 0 {cwire}
Cw_hold hold 0 {cwire}
Cw_nsel nsel 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_vring vring 0 {cwire}
Cw_ring_out ring_out 0 {cwire}
Cw_clk_full clk_full 0 {cwire}
Cw_count_clk count_clk 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_q0 q0 0 {cwire}
Cw_q1 q1 0 {cwire}
Cw_q2 q2 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

* Start from uic, because the divider's static flops have no operating point at -20 C.
* The ring is kicked, the restorers' bias starts near their trip point and the filter
* starts charged, so that the restored clock swings from the first cycle.
.ic v(vctrl)={vctrl_fast} v(vc1)={vctrl_fast} v(vring)={vctrl_fast}
.ic v(ring_out)={vctrl_fast/2} v(xring.n2)={vctrl_fast}
.ic v(xrestore_count.bias)={vdd/2} v(xrestore_count.mid)={vdd/2}
.ic v(xrestore_out.bias)={vdd/2} v(xrestore_out.mid)={vdd/2}
.option klu method=trap
.tran 2p {stop} 0 2p uic

.control
set num_threads=1
save v(vdd) v(ring_out) v(count_clk) v(fb)
run
echo "divider: transient done"
let half = mean(v(vdd)) / 2

* count ring cycles between feedback edges after each release
foreach divide 8 15
  if $divide = 8
    let release = release8
    let edges = 4
  else
    let release = release15
    let edges = 3
  end
  let last_edge = edges + 1
  let edge_first = -1
  let edge_last = -1
  meas tran edge_first when v(fb)=$&half rise=1 td=$&release
  meas tran edge_last when v(fb)=$&half rise=$&last_edge td=$&release
  if edge_first < 0 or edge_last < 0
    echo "divider: N $divide gave fewer than $&last_edge feedback edges after the release"
  else
    meas tran ring_top max v(ring_out) from=$&edge_first to=$&edge_last
    meas tran ring_bottom min v(ring_out) from=$&edge_first to=$&edge_last
    let level = (ring_top + ring_bottom) / 2
    let above = v(ring_out) gt level
    let last = length(above) - 1
    let now = above[1,last]
    let before = above[0,last-1]
    let stamp = time[1,last]
    let inside = (stamp gt edge_first) and (stamp le edge_last)
    let cycles = floor(mean(now * (1 - before) * inside) * length(now) + 0.5)
    let count_error = abs(edges - cycles / $divide)
    let ring_ghz = cycles / (edge_last - edge_first) / 1e9
    echo "divider: N $divide, $&edges feedback edges from $&edge_first s against $&cycles ring cycles"
    print count_error
    print ring_ghz

    * swing and 20-80 % edges of the restored clock in the window
    meas tran clock_top max v(count_clk) from=$&edge_first to=$&edge_last
    meas tran clock_bottom min v(count_clk) from=$&edge_first to=$&edge_last
    let low_level = 0.4 * half
    let high_level = 1.6 * half
    let clock_rise = -1
    let clock_fall = -1
    meas tran clock_rise trig v(count_clk) val=$&low_level rise=1 td=$&edge_first targ v(count_clk) val=$&high_level rise=1 td=$&edge_first
    meas tran clock_fall trig v(count_clk) val=$&high_level fall=1 td=$&edge_first targ v(count_clk) val=$&low_level fall=1 td=$&edge_first
    let clock_swing_v = clock_top - clock_bottom
    print clock_swing_v
    if clock_rise < 0 or clock_fall < 0
      echo "divider: N $divide, the restored clock has no full edge in the window"
    else
      let clock_rise_ps = clock_rise * 1e12
      let clock_fall_ps = clock_fall * 1e12
      print clock_rise_ps clock_fall_ps
    end
  end
end
.endc
.end
