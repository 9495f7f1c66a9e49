* Detector and pump gain near zero phase error

* copy the kit buffer BUFx2_ASAP7_75t_R from its schematic view
* It is renamed, because sign-off swaps the kit's extracted view in for the kit name, and that
* view's attofarad parasitics shrink the time step (and its ports come in another order).
.subckt kit_buffer A VDD VSS Y
Nmm3 Y AN VSS VSS nmos_rvt l=20n nfin=6
Nmm2 AN A VSS VSS nmos_rvt l=20n nfin=2
Nmm0 Y AN VDD VDD pmos_rvt l=20n nfin=6
Nmm1 AN A VDD VDD pmos_rvt l=20n nfin=2
.ends kit_buffer

* edge schedule
* One cycle at zero phase puts the latches in reset and lets the bias and the pump settle
* from uic. Each later cycle has its own fb lag, and the last repeats zero to show any drift
* over the run. The fb source below is written out for warm = 1 and the ten lags in this order.
* The figures take the lags within 2 ps and from 10 to 20 ps only.
.param period=4n first=1n edge=20p warm=1
.param lag1=0 lag2=1p lag3=-1p lag4=2p lag5=-2p lag6=10p lag7=-10p lag8=20p lag9=-20p lag10=0
.func rise(cycle, lag) {first+cycle*period+lag}
.func fall(cycle) {first+cycle*period+period/2}
.param stop={first+(warm+10)*period-period/4}

* set the time step
* The truncation error sets the step, with chgtol at 1 aC and trtol at 1 (see the options),
* so the step stays short through the edges and grows to tmax between them. At tt every
* cycle came within 0.4 aC of a run at a fixed 0.5 ps, and at ff_cold a quarter of that
* chgtol moved none by more than 0.1 aC. Fixed steps of 1 ps had moved a cycle's charge by
* up to 7 aC (0.3 ps of phase). With the default chgtol of 10 fC the step never shrinks,
* and the charges were off by up to 140 aC.
.param tmax=20p tstep=0.5p
.csparam period_s={period} first_s={first} warm_cycles={warm} stop_s={stop} tmax_s={tmax}
.csparam tstep_s={tstep}
.csparam lag1_s={lag1} lag2_s={lag2} lag3_s={lag3} lag4_s={lag4} lag5_s={lag5} lag6_s={lag6}
.csparam lag7_s={lag7} lag8_s={lag8} lag9_s={lag9} lag10_s={lag10}

Vsupply vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* hold the control bits
* Pump code 5 is the default table's entry for band 16, the middle of the bank. The enables
* and icp0 and icp2 are high, and icp1 and icp3 low. Each level is static, so it comes from
* a source through the kit buffer's on-resistance at tt, and no buffer input can stall trap.
Vhigh high_source 0 {vdd}
Rhigh high_source high 1340
Vlow low_source 0 0
Rlow low_source low 970

* drive ref at 250 MHz
Vref ref_source 0 PULSE(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Rref ref_source ref_drive 50
Xref ref_drive vdd_logic 0 ref kit_buffer

* drive fb with its lags
Vfb fb_source 0 PWL(0 0
+ {rise(0,0)-edge/2} 0 {rise(0,0)+edge/2} {vdd} {fall(0)-edge/2} {vdd} {fall(0)+edge/2} 0
+ {rise(1,lag1)-edge/2} 0 {rise(1,lag1)+edge/2} {vdd} {fall(1)-edge/2} {vdd} {fall(1)+edge/2} 0
+ {rise(2,lag2)-edge/2} 0 {rise(2,lag2)+edge/2} {vdd} {fall(2)-edge/2} {vdd} {fall(2)+edge/2} 0
+ {rise(3,lag3)-edge/2} 0 {rise(3,lag3)+edge/2} {vdd} {fall(3)-edge/2} {vdd} {fall(3)+edge/2} 0
+ {rise(4,lag4)-edge/2} 0 {rise(4,lag4)+edge/2} {vdd} {fall(4)-edge/2} {vdd} {fall(4)+edge/2} 0
+ {rise(5,lag5)-edge/2} 0 {rise(5,lag5)+edge/2} {vdd} {fall(5)-edge/2} {vdd} {fall(5)+edge/2} 0
+ {rise(6,lag6)-edge/2} 0 {rise(6,lag6)+edge/2} {vdd} {fall(6)-edge/2} {vdd} {fall(6)+edge/2} 0
+ {rise(7,lag7)-edge/2} 0 {rise(7,lag7)+edge/2} {vdd} {fall(7)-edge/2} {vdd} {fall(7)+edge/2} 0
+ {rise(8,lag8)-edge/2} 0 {rise(8,lag8)+edge/2} {vdd} {fall(8)-edge/2} {vdd} {fall(8)+edge/2} 0
+ {rise(9,lag9)-edge/2} 0 {rise(9,lag9)+edge/2} {vdd} {fall(9)-edge/2} {vdd} {fall(9)+edge/2} 0
+ {rise(10,lag10)-edge/2} 0 {rise(10,lag10)+edge/2} {vdd} {fall(10)-edge/2} {vdd} {fall(10)+edge/2} 0)
Rfb fb_source fb_drive 50
Xfb fb_drive vdd_logic 0 fb kit_buffer

* detector, DAC, bias and pump as in the core
Xbias vdd 0 high ibias maistep_bias
Xdac vdd 0 high ibias high low high low isrc isnk maistep_dac
Xpfd vdd 0 ref fb up upb dn dnb maistep_pfd
Xpump vdd 0 high up upb dn dnb isrc isnk vctrl maistep_pump

* hold vctrl at the preset
Vvctrl vctrl 0 0.45

* wire load
Cw_ref_drive ref_drive 0 {cwire}
Cw_fb_drive fb_drive 0 {cwire}
Cw_high high 0 {cwire}
Cw_low low 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_isrc isrc 0 {cwire}
Cw_isnk isnk 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

* Start from uic, because ngspice finds no operating point of the detector at ff_cold.
* The detector's latches stall the default reltol at their reset, as in the loop bench.
* Plain trap stalled with "timestep too small" at the kit buffer inputs once steps grew to
* 5 ps, so trap is damped with xmu = 0.45.
.option klu method=trap reltol=1e-4 chgtol=1e-18 trtol=1 xmu=0.45

.control
set num_threads=1
save i(vvctrl) v(ref) v(fb) v(up) v(dn)
echo "detector: transient to $&stop_s s, steps up to $&tmax_s s"
tran $&tstep_s $&stop_s 0 $&tmax_s uic
let ran = time[length(time) - 1]
echo "detector: transient done at $&ran s"

* list the lags
* They are set one at a time, because compose reads "1p -1p" as a difference.
let lags = vector(10)
let lags[0] = lag1_s
let lags[1] = lag2_s
let lags[2] = lag3_s
let lags[3] = lag4_s
let lags[4] = lag5_s
let lags[5] = lag6_s
let lags[6] = lag7_s
let lags[7] = lag8_s
let lags[8] = lag9_s
let lags[9] = lag10_s

* integrate the pump current over each measured cycle
echo "cycle lag_s start_s stop_s ran_s charge_c" > detector_raw.txt
echo "* charge measurements of the detector run" > detector_meas.log
let k = 0
while k < 10
  let cycle = warm_cycles + k
  let lag = lags[k]
  let start = first_s + cycle * period_s - period_s / 4
  let finish = start + period_s
  * A failed meas keeps the old value, so start from a charge no cycle can carry
  let charge = 1
  meas tran charge integ i(vvctrl) from=$&start to=$&finish >> detector_meas.log
  echo "$&cycle $&lag $&start $&finish $&ran $&charge" >> detector_raw.txt
  let k = k + 1
end
echo "detector: 10 cycles measured"

* keep the pulses for the reset widths of the model bench
set wr_singlescale
set wr_vecnames
wrdata detector_pulses.txt v(up) v(dn)
.endc
.end
