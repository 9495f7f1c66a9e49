* Ring bands over the control window

* supply and enable
Vsupply vdd 0 {vdd}
Vreg_en reg_en_source 0 {vdd}
Rreg_en reg_en_source reg_en 50
Cw_reg_en reg_en 0 {cwire}

* control voltage, set by the control loop below
.param vctrl_level=0.40
Vvctrl vctrl_source 0 {vctrl_level}
Rvctrl vctrl_source vctrl 50
Cw_vctrl vctrl 0 {cwire}

* bias and regulator
Xbias vdd 0 reg_en ibias maistep_bias
Xreg vdd 0 reg_en ibias vctrl vring maistep_reg
Cw_ibias ibias 0 {cwire}
Cw_vring vring 0 {cwire}

* ring with both restorers, as in maistep_core
Xring vring 0 vdd band0 band1 band2 band3 band4 ring_out maistep_ring
Xrestore_out vdd 0 ring_out clk_full maistep_restore
Xrestore_count vdd 0 ring_out count_clk maistep_restore
Cw_ring_out ring_out 0 {cwire}
Cw_clk_full clk_full 0 {cwire}
Cw_count_clk count_clk 0 {cwire}

* restorer loads
* Each restorer output carries the gates of its next stage: the buffer's input inverter (3 NMOS
* and 3 PMOS fins), and the clock inputs of maistep_divider (15 of each) and maistep_ripple
* (10 of each), all slvt at 20 nm. The divider and ripple themselves are left out, because
* their 400 devices would double the run and the divider finds no operating point at -20 C.
Nbuffer_n 0 clk_full 0 0 nmos_slvt nfin=3 l=20n
Nbuffer_p vdd clk_full vdd vdd pmos_slvt nfin=3 l=20n
Nclock_n 0 count_clk 0 0 nmos_slvt nfin=25 l=20n
Nclock_p vdd count_clk vdd vdd pmos_slvt nfin=25 l=20n

* band schedule
* Each band holds for 8 periods of a ring a little slower than any corner at 0.40 V (0.32 ns
* plus 29 ps a band, against 0.303 ns for band 0 at ss and 110 C and 1.144 ns for band 31 at ss
* and -20 C), scaled down at the higher control voltages. The bands run in Gray order, so that
* one switch moves at a time and the bank settles within a few cycles. The first band also
* waits for the regulator, which starts from an operating point with the ring held. One
* transient at each control voltage takes all 32 bands, because a run of its own from an
* operating point would spend 10 to 45 ns on the regulator before each band.
.param slot_scale=1 start=30n edge=20p
.param cycles=8 period_first=0.32n period_step=29p
.func slot(band) {slot_scale*cycles*(period_first+period_step*band)}
.param t1={start+slot(0)}
.param t2={t1+slot(1)}
.param t3={t2+slot(3)}
.param t4={t3+slot(2)}
.param t5={t4+slot(6)}
.param t6={t5+slot(7)}
.param t7={t6+slot(5)}
.param t8={t7+slot(4)}
.param t9={t8+slot(12)}
.param t10={t9+slot(13)}
.param t11={t10+slot(15)}
.param t12={t11+slot(14)}
.param t13={t12+slot(10)}
.param t14={t13+slot(11)}
.param t15={t14+slot(9)}
.param t16={t15+slot(8)}
.param t17={t16+slot(24)}
.param t18={t17+slot(25)}
.param t19={t18+slot(27)}
.param t20={t19+slot(26)}
.param t21={t20+slot(30)}
.param t22={t21+slot(31)}
.param t23={t22+slot(29)}
.param t24={t23+slot(28)}
.param t25={t24+slot(20)}
.param t26={t25+slot(21)}
.param t27={t26+slot(23)}
.param t28={t27+slot(22)}
.param t29={t28+slot(18)}
.param t30={t29+slot(19)}
.param t31={t30+slot(17)}
.param t32={t31+slot(16)}
.csparam start_s={start} slot_scale_now={slot_scale} cycles_now={cycles}
.csparam period_first_s={period_first} period_step_s={period_step} vdd_level={vdd}

* band bits, logic levels through the source impedance
Vband0 band0_source 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t5} 0 {t5+edge} {vdd}
+ {t7} {vdd} {t7+edge} 0 {t9} 0 {t9+edge} {vdd} {t11} {vdd} {t11+edge} 0 {t13} 0 {t13+edge} {vdd}
+ {t15} {vdd} {t15+edge} 0 {t17} 0 {t17+edge} {vdd} {t19} {vdd} {t19+edge} 0 {t21} 0 {t21+edge} {vdd}
+ {t23} {vdd} {t23+edge} 0 {t25} 0 {t25+edge} {vdd} {t27} {vdd} {t27+edge} 0 {t29} 0 {t29+edge} {vdd}
+ {t31} {vdd} {t31+edge} 0)
Vband1 band1_source 0 PWL(0 0 {t2} 0 {t2+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t10} 0 {t10+edge} {vdd}
+ {t14} {vdd} {t14+edge} 0 {t18} 0 {t18+edge} {vdd} {t22} {vdd} {t22+edge} 0 {t26} 0 {t26+edge} {vdd}
+ {t30} {vdd} {t30+edge} 0)
Vband2 band2_source 0 PWL(0 0 {t4} 0 {t4+edge} {vdd} {t12} {vdd} {t12+edge} 0 {t20} 0 {t20+edge} {vdd}
+ {t28} {vdd} {t28+edge} 0)
Vband3 band3_source 0 PWL(0 0 {t8} 0 {t8+edge} {vdd} {t24} {vdd} {t24+edge} 0)
Vband4 band4_source 0 PWL(0 0 {t16} 0 {t16+edge} {vdd})
Rband0 band0_source band0 50
Rband1 band1_source band1 50
Rband2 band2_source band2 50
Rband3 band3_source band3 50
Rband4 band4_source band4 50
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_band3 band3 0 {cwire}
Cw_band4 band4 0 {cwire}

* start the ring with its output held low
* Held low, the ring draws somewhat more than it does running, and the regulator starts within
* 5 mV of its running point. Held near mid-swing it draws under 1 mA at ss and 110 C, where
* vring then starts 33 mV high and takes about 60 ns to settle.
.ic v(ring_out)=0

.option klu method=trap

.control
set num_threads=1
compose vctrl_values values 0.40 0.45 0.50
compose scale_values values 1 0.9 0.8
compose band_order values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 24 25 27 26 30 31 29 28 20 21 23 22 18 19 17 16
let measure_fraction = 0.7
echo "vctrl_v band cycles frequency_hz first_hz second_hz vring_first_v vring_second_v bits_ok spare_s ran_s stop_s" > bands_raw.txt
echo "* measurements of the bands run" > bands_meas.log

let run = 0
while run < 3
  * set the control voltage and the schedule's scale
  let vctrl_now = vctrl_values[run]
  let scale_now = scale_values[run]
  alterparam vctrl_level = $&vctrl_now
  alterparam slot_scale = $&scale_now
  reset
  echo "bands: vctrl $&vctrl_now V, schedule scale $&scale_now"

  * run every band in one transient
  let slot_end = start_s
  let k = 0
  while k < 32
    let band_now = band_order[k]
    let slot_end = slot_end + slot_scale_now * cycles_now * (period_first_s + period_step_s * band_now)
    let k = k + 1
  end
  let stop_time = slot_end
  save v(ring_out) v(vring) v(band0) v(band1) v(band2) v(band3) v(band4)
  tran 2p $&stop_time 0 2p
  let ran = time[length(time) - 1]

  * decode the band bits, and mark any bit between 10 and 90 % of vdd
  let high = vdd_level
  let code = 0
  let stray = 0
  let weight = 1
  let bit = 0
  while bit < 5
    let code = code + weight * (v(band$&bit) gt 0.5 * high)
    let stray = stray + (v(band$&bit) gt 0.1 * high) * (v(band$&bit) lt 0.9 * high)
    let weight = 2 * weight
    let bit = bit + 1
  end

  * measure each band over whole cycles in the last 70 % of its slot
  let slot_begin = start_s
  let k = 0
  while k < 32
    let band_now = band_order[k]
    let slot_length = slot_scale_now * cycles_now * (period_first_s + period_step_s * band_now)
    if k = 0
      let slot_begin = 0
      let slot_length = start_s + slot_length
    end
    let slot_end = slot_begin + slot_length
    let window = slot_end - measure_fraction * slot_length
    if k = 0
      let window = slot_end - measure_fraction * (slot_length - start_s)
    end

    * check the band bits at their rails and decode them
    let code_low = -1
    let code_high = -1
    let stray_most = -1
    meas tran code_low min code from=$&window to=$&slot_end >> bands_meas.log
    meas tran code_high max code from=$&window to=$&slot_end >> bands_meas.log
    meas tran stray_most max stray from=$&window to=$&slot_end >> bands_meas.log
    let band_read = code_low
    let bits_ok = (code_low eq code_high) * (stray_most eq 0)

    * find the crossing level and the whole cycles in the window
    let vring_window = -1
    meas tran vring_window avg v(vring) from=$&window to=$&slot_end >> bands_meas.log
    let level = vring_window / 2
    let t_first = -1
    let t_second = -1
    meas tran t_first when v(ring_out)=$&level rise=1 from=$&window >> bands_meas.log
    meas tran t_second when v(ring_out)=$&level rise=2 from=$&window >> bands_meas.log
    let cycles = floor((slot_end - t_first) / (t_second - t_first) - 0.25)
    let half = floor(cycles / 2)
    let rise_mid = 1 + half
    let rise_last = 1 + 2 * half

    * time the two halves and the supply over each
    let t_mid = -1
    let t_last = -1
    meas tran t_mid when v(ring_out)=$&level rise=$&rise_mid from=$&window >> bands_meas.log
    meas tran t_last when v(ring_out)=$&level rise=$&rise_last from=$&window >> bands_meas.log
    let vring_first = -1
    let vring_second = -1
    meas tran vring_first avg v(vring) from=$&t_first to=$&t_mid >> bands_meas.log
    meas tran vring_second avg v(vring) from=$&t_mid to=$&t_last >> bands_meas.log
    let frequency = 2 * half / (t_last - t_first)
    let first = half / (t_mid - t_first)
    let second = half / (t_last - t_mid)
    let spare = slot_end - t_last
    echo "$&vctrl_now $&band_read $&cycles $&frequency $&first $&second $&vring_first $&vring_second $&bits_ok $&spare $&ran $&stop_time" >> bands_raw.txt

    let slot_begin = slot_end
    let k = k + 1
  end
  echo "bands: vctrl $&vctrl_now V done, last band at $&frequency Hz"
  destroy all
  let run = run + 1
end
.endc

.end
