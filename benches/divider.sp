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

* time the first release and the steps after each count
* The control script holds the chain after the fifth feedback edge at N = 8, sets N = 15 once
* the chain's clock gate has shut, releases it, and stops at the fourth feedback edge after that
* release.
.param vctrl_fast = 0.55
.param release8 = 1.5n
.param settle = 0.2n
.param switched = 0.3n
.param tstep = 3p
.param longest = 40n
.csparam release8 = {release8}
.csparam settle = {settle}
.csparam switched = {switched}
.csparam tstep = {tstep}
.csparam longest = {longest}
.csparam vdd_half = {vdd/2}

Vsupply vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* hold reg_en and the band bits through the buffer's on-resistance, because they never move
* The band bits are all low and share one line.
Vreg_en reg_en_source 0 {vdd}
Rreg_en reg_en_source reg_en 1340
Vlow low_source 0 0
Rlow low_source low 970

* take ibias from its level through the bias's output resistance
* The bias is static in the run, so ibias comes from a source at its level through the bias's
* output resistance. The control script first finds both at an operating point of the bias
* alone, whose only load is the regulator's tail switch, a gate at DC.
.param sizing=1 bias_level=0 bias_ohms=1
.if (sizing == 1)
Xbias vdd 0 reg_en ibias maistep_bias
.else
Vibias ibias_source 0 {bias_level}
Ribias ibias_source ibias {bias_ohms}

* drive the switching bits through 50 ohm and kit buffers
* The three nsel bits step together from N = 8 to N = 15, so one buffer drives those. Hold and
* nsel are pulses, which the control script moves once the first count is done.
Vhold hold_source 0 PULSE({vdd} 0 {release8} 20p 20p 1 2)
Rhold hold_source hold_drive 50
Cw_hold_drive hold_drive 0 {cwire}
Xhold hold_drive vdd_logic 0 hold kit_buffer
Vnsel nsel_source 0 PULSE(0 {vdd} 1 20p 20p 1 2)
Rnsel nsel_source nsel_drive 50
Cw_nsel_drive nsel_drive 0 {cwire}
Xnsel nsel_drive vdd_logic 0 nsel kit_buffer

* hold vctrl through the filter, as the pump would
Vvctrl vctrl_source 0 {vctrl_fast}
Rvctrl vctrl_source vctrl 50
Xfilter vctrl vc1 0 maistep_filter

* start the regulator and the ring at band 0
Xreg vdd 0 reg_en ibias vctrl vring maistep_reg
Xring vring 0 vdd low low low low low ring_out maistep_ring

* load the ring with the output path, as in the core
* The buffer and the lane only load the output restorer, so the buffer's input gates stand in
* for them, drain and source at their own rail (3 fins of each type).
Xrestore_out vdd 0 ring_out clk_full maistep_restore
Nbuf_in_p vdd clk_full vdd vdd pmos_slvt nfin=3 l=20n $ the buffer's first stage
Nbuf_in_n 0 clk_full 0 0 nmos_slvt nfin=3 l=20n $ the buffer's first stage

* clock the divider from the count restorer
Xrestore_count vdd 0 ring_out count_clk maistep_restore
Xdivider vdd 0 count_clk nsel nsel nsel hold fb maistep_divider

* load count_clk with the clock input of the ripple counter, its gate low
* With the gate low the ripple's clock gate stays shut, so only its clock inverter and the
* clocked devices of its synchronisers, enable latch and clock gate load count_clk. Those
* devices are lumped by type (all slvt) as gates whose drain and source sit at their own rail,
* because their drains barely move while the gate is low: 8 fins of each type on clk, and
* 5 PMOS and 6 NMOS fins on the ripple's own clkb.
Nrip_ck_p rip_clkb count_clk vdd vdd pmos_slvt nfin=2 l=20n $ the ripple's clock inverter
Nrip_ck_n rip_clkb count_clk 0 0 nmos_slvt nfin=2 l=20n $ the ripple's clock inverter
Nrip_clk_p vdd count_clk vdd vdd pmos_slvt nfin=8 l=20n $ 8 clocked PMOS fins
Nrip_clk_n 0 count_clk 0 0 nmos_slvt nfin=8 l=20n $ 8 clocked NMOS fins
Nrip_clkb_p vdd rip_clkb vdd vdd pmos_slvt nfin=5 l=20n $ 5 clocked PMOS fins
Nrip_clkb_n 0 rip_clkb 0 0 nmos_slvt nfin=6 l=20n $ 6 clocked NMOS fins

* load fb with the detector's fb input, its inverter and the first device of its fb latch (lvt)
Npfd_fb_p pfd_fbb fb vdd vdd pmos_lvt nfin=2 l=20n $ the detector's fb inverter
Npfd_fb_n pfd_fbb fb 0 0 nmos_lvt nfin=2 l=20n $ the detector's fb inverter
Npfd_latch_p vdd fb vdd vdd pmos_lvt nfin=4 l=20n $ first PMOS of the fb latch
Npfd_latch_n 0 fb 0 0 nmos_lvt nfin=4 l=20n $ first NMOS of the fb latch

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
Cw_rip_clkb rip_clkb 0 {cwire}
Cw_pfd_fbb pfd_fbb 0 {cwire}

* Start from uic, because the divider's static flops have no operating point at -20 C.
* The ring is kicked, the restorers' bias starts near their trip point and the filter
* starts charged, so that the restored clock swings from the first cycle.
.ic v(vctrl)={vctrl_fast} v(vc1)={vctrl_fast} v(vring)={vctrl_fast}
.ic v(ring_out)={vctrl_fast/2} v(xring.n2)={vctrl_fast}
.ic v(xrestore_count.bias)={vdd/2} v(xrestore_count.mid)={vdd/2}
.ic v(xrestore_out.bias)={vdd/2} v(xrestore_out.mid)={vdd/2}
.endif

.option klu method=trap

* step at 3 ps
* Longer steps end in "timestep too small" once the counters switch, and 3 ps takes no rejected
* step after the start.
.tran {tstep} {longest} 0 {tstep} uic

.control
set num_threads=1

* find the bias level and output resistance, then replace the bias
* A failed operating point leaves level at -1, and the script then stops before the run, so
* that the missing count fails the row.
let level = -1
let ohms = -1
op
let level = v(ibias)
tf v(ibias) vsupply
let ohms = output_impedance_at_v(ibias)
if level < 0.1 or level > 0.6 or ohms < 100 or ohms > 1e6
  echo "divider: error: the bias sized to $&level V behind $&ohms ohm"
  quit
end
echo "divider: bias line at $&level V behind $&ohms ohm"
alterparam bias_level = $&level
alterparam bias_ohms = $&ohms
alterparam sizing = 0
reset

* keep the threshold with the constants, where every later plot finds it
setplot const
save v(vdd) v(ring_out) v(count_clk) v(fb) v(hold) v(nsel) v(xdivider.enl)
let half = vdd_half

* run to the release at N = 8, then to its fifth feedback edge
echo "divider: release at N = 8"
stop when time > $&release8
run
let release = release8
let edges = 5
let found = 0
while found < edges
  delete all
  stop when v(fb) < $&half
  resume
  delete all
  stop when v(fb) > $&half
  resume
  let found = found + 1
  if time[length(time) - 1] ge longest - tstep
    break
  end
end
let last_n8 = time[length(time) - 1]

* hold the chain and run until its clock gate has shut
let hold8 = last_n8 + 0.1n
let high = vdd_half * 2
alter @vhold[pulse] = [ 0 $&high $&hold8 20p 20p 1 2 ]
delete all
stop when time > $&hold8
resume
delete all
stop when v(xdivider.enl) < $&half
resume
let shut8 = time[length(time) - 1]
if shut8 ge longest - tstep
  echo "divider: the clock gate did not shut after the hold"
end

* set N = 15 while the chain is held, and release it
let switch15 = shut8 + settle
let release15 = switch15 + switched
let held = release15 - hold8 - 20p
alter @vhold[pulse] = [ 0 $&high $&hold8 20p 20p $&held 1 ]
alter @vnsel[pulse] = [ 0 $&high $&switch15 20p 20p 1 2 ]
echo "divider: hold at $&hold8 s, gate shut at $&shut8 s, N = 15 at $&switch15 s, release at $&release15 s"
delete all
stop when time > $&release15
resume

* run to the fourth feedback edge after the release at N = 15
let found = 0
while found < 4
  delete all
  stop when v(fb) < $&half
  resume
  delete all
  stop when v(fb) > $&half
  resume
  let found = found + 1
  if time[length(time) - 1] ge longest - tstep
    break
  end
end
delete all
let stopped = time[length(time) - 1]
echo "divider: stopped at $&stopped s"

* count ring cycles between feedback edges after each release
* A run that ends short of an edge prints the number of edges missing as its error.
let last = length(time) - 1
let fb_high = v(fb) gt half
let fb_rise = fb_high[1,last] * (1 - fb_high[0,last-1])
let stamp = time[1,last]
foreach divide 8 15
  if $divide = 8
    let release = release8
    let edges = 4
  else
    let release = release15
    let edges = 3
  end
  let last_edge = edges + 1
  let fb_found = floor(mean(fb_rise * (stamp gt release)) * length(stamp) + 0.5)
  if fb_found < last_edge
    let count_error = last_edge - fb_found
    echo "divider: N $divide gave $&fb_found of $&last_edge feedback edges after the release"
    print count_error
  else
    let edge_first = -1
    let edge_last = -1
    meas tran edge_first when v(fb)=$&half rise=1 td=$&release
    meas tran edge_last when v(fb)=$&half rise=$&last_edge td=$&release
    meas tran ring_top max v(ring_out) from=$&edge_first to=$&edge_last
    meas tran ring_bottom min v(ring_out) from=$&edge_first to=$&edge_last
    let level = (ring_top + ring_bottom) / 2
    let above = v(ring_out) gt level
    let now = above[1,last]
    let before = above[0,last-1]
    let inside = (stamp gt edge_first) and (stamp le edge_last)
    let cycles = floor(mean(now * (1 - before) * inside) * length(now) + 0.5)
    let count_error = abs(edges - cycles / $divide)
    let ring_ghz = cycles / (edge_last - edge_first) / 1e9
    echo "divider: N $divide, $&edges feedback periods from $&edge_first s against $&cycles ring cycles"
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
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata divider.txt v(vdd) v(ring_out) v(count_clk) v(fb) v(hold) v(nsel) v(xdivider.enl)
rusage all
.endc
.end
