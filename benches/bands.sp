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
* The control script sets the switching times t1 to t31 before each run. Each slot waits for
* the ring to settle after its band change and then holds a window of 5.5 ring periods, which
* gives four whole cycles to time wherever the window opens. The periods are those of a ring a
* little slower than any corner at 0.40 V (0.32 ns plus 29 ps a band), and at 0.45 and 0.50 V
* those measured at the lower voltage. The bands run in Gray order, so one switch moves at a
* time. A switch that turns off leaves its plate floating, and the plate then charges up over
* tens of ns, so the wait after a switch turns off grows with its capacitor.
.param edge=20p
.param t1=1n t2=2n t3=3n t4=4n t5=5n t6=6n t7=7n t8=8n t9=9n t10=10n t11=11n t12=12n t13=13n
.param t14=14n t15=15n t16=16n t17=17n t18=18n t19=19n t20=20n t21=21n t22=22n t23=23n t24=24n
.param t25=25n t26=26n t27=27n t28=28n t29=29n t30=30n t31=31n
.csparam vdd_level={vdd}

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
compose band_order values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 24 25 27 26 30 31 29 28 20 21 23 22 18 19 17 16

* set the waits and the window
* Each wait is 1.2 to 1.3 times the longest time that the ring took to come within 0.02 % of
* its settled frequency at ss_hot and vctrl 0.50 V, at -20 and 110 C and 0.665 V (the note
* "Band changes settle slowly after a switch turns off"). The wait after a switch turns off
* is indexed by its weight.
let start = 25n
let wait_on = 1.75n
compose wait_off values 0 1.5n 1.75n 0 3n 0 0 0 5.25n
let window_periods = 5.5
let period = 0.32n + 29p * vector(32)

* set the time steps
* Trapezoidal steps read the ring slow, by about 0.1 % at 50 steps a cycle, so each control
* voltage takes the longest step that kept every band within 0.1 % of a 1 ps run at ff_cold,
* -20 C and 0.735 V, where the ring is fastest (the note "Time steps of the bands bench").
compose step_values values 5p 4p 3.5p

echo "vctrl_v band cycles frequency_hz first_hz second_hz vring_first_v vring_second_v bits_ok spare_s ran_s stop_s" > bands_raw.txt
echo "* measurements of the bands run" > bands_meas.log

let run = 0
while run < 3
  * set the control voltage and the switching times
  let vctrl_now = vctrl_values[run]
  let step = step_values[run]
  alterparam vctrl_level = $&vctrl_now
  let slot_begin = vector(33)
  let window_begin = vector(32)
  let window_begin[0] = start
  let slot_begin[1] = start + window_periods * period[band_order[0]]
  let k = 1
  while k < 32
    let band_old = band_order[k - 1]
    let band_now = band_order[k]
    if band_now > band_old
      let wait = wait_on
    else
      let wait = wait_off[band_old - band_now]
    end
    let window_begin[k] = slot_begin[k] + wait
    let slot_begin[k + 1] = window_begin[k] + window_periods * period[band_now]
    let switch_time = slot_begin[k]
    alterparam t$&k = $&switch_time
    let k = k + 1
  end
  let stop_time = slot_begin[32]
  reset
  echo "bands: vctrl $&vctrl_now V, $&stop_time s in steps of $&step s"

  * run every band in one transient
  save v(ring_out) v(vring) v(band0) v(band1) v(band2) v(band3) v(band4)
  tran $&step $&stop_time 0 $&step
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

  * measure each band over whole cycles in its window
  let k = 0
  while k < 32
    let band_now = band_order[k]
    let window = window_begin[k]
    let slot_end = slot_begin[k + 1]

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

    * keep the period for the next control voltage
    let period[band_now] = 1 / frequency
    let k = k + 1
  end
  echo "bands: vctrl $&vctrl_now V done, last band at $&frequency Hz"
  destroy all
  let run = run + 1
end
.endc

.end
