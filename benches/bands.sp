* Ring bands over the control window

* supply and enable
* reg_en is static through every run, so it comes through the kit buffer's on-resistance at
* tt (benches/sources.py).
Vsupply vdd 0 {vdd}
Vreg_en reg_en_source 0 {vdd}
Rreg_en reg_en_source reg_en 1340
Cw_reg_en reg_en 0 {cwire}

* control voltage, set by the control loop below
.param vctrl_level=0.40
Vvctrl vctrl_source 0 {vctrl_level}
Rvctrl vctrl_source vctrl 50
Cw_vctrl vctrl 0 {cwire}

* bias
* The bias runs only in the first start. Every later run holds ibias at the level that the bias
* reached there, through the output diode's small-signal resistance at tt (5 kohm), because
* ibias is static and the bias's 16 devices took about a third of each step's CPU.
.param bias_cell=1 ibias_level=0
.if (bias_cell == 1)
Xbias vdd 0 reg_en ibias maistep_bias
.else
Vibias ibias_source 0 {ibias_level}
Ribias ibias_source ibias 5k
.endif
Cw_ibias ibias 0 {cwire}

* regulator and ring
Xreg vdd 0 reg_en ibias vctrl vring maistep_reg
Cw_vring vring 0 {cwire}
Xring vring 0 vdd band0 band1 band2 band3 band4 ring_out maistep_ring
Cw_ring_out ring_out 0 {cwire}

* restorers as the ring's load
* Both restorers present the same input to ring_out, and what follows each slicing inverter
* reaches the ring only through the gates on its output. One restorer of twice the size stands
* in for the pair, with its output inverter reduced to the gates that it presents to mid, which
* saves 8 of the 12 devices of the two restorers and their loads.
Crestore_in ring_out restore_bias {200f*cscale}
Rrestore_bias restore_bias restore_mid {100k*rscale}
Nrestore_slice_n restore_mid restore_bias 0 0 nmos_slvt nfin=6 l=20n
Nrestore_slice_p restore_mid restore_bias vdd vdd pmos_slvt nfin=6 l=20n
Nrestore_out_n 0 restore_mid 0 0 nmos_slvt nfin=8 l=20n
Nrestore_out_p vdd restore_mid vdd vdd pmos_slvt nfin=10 l=20n
Cw_restore_bias restore_bias 0 {2*cwire}
Cw_restore_mid restore_mid 0 {2*cwire}

* band bits, logic levels through the source impedance
* Every run starts at 0, so a bit either holds its level or moves once at the start.
.param edge=20p
.param from0=0 from1=0 from2=0 from3=0 from4=0 to0=0 to1=0 to2=0 to3=0 to4=0
.csparam vdd_level={vdd}
Vband0 band0_source 0 PWL(0 {from0} {edge} {to0})
Vband1 band1_source 0 PWL(0 {from1} {edge} {to1})
Vband2 band2_source 0 PWL(0 {from2} {edge} {to2})
Vband3 band3_source 0 PWL(0 {from3} {edge} {to3})
Vband4 band4_source 0 PWL(0 {from4} {edge} {to4})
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

* start state
* The first run at each control voltage starts with the ring's output held low. Held low, the
* ring draws somewhat more than it does running, and the regulator starts within 5 mV of its
* running point. Held near mid-swing it draws under 1 mA at ss and 110 C, where vring then
* starts 33 mV high and takes about 60 ns to settle. Every later run holds every node at the
* last point of the run before it for its operating point, so the chain of runs follows one
* waveform. A node added to a cell must be added to these lists, and the bias's own nodes come
* first, because they are carried only while the bias runs.
.param chained=0
.param held_bias_enb=0 held_bias_nbias=0 held_bias_pbias=0 held_bias_nsrc=0 held_bias_sx1=0
+ held_bias_sx=0 held_reg_en=0 held_vctrl=0 held_ibias=0 held_reg_enb=0 held_reg_tgate=0
+ held_reg_tail=0 held_reg_vg=0 held_reg_vd=0 held_vring=0 held_ring_out=0 held_ring_n2=0
+ held_ring_n3=0 held_plate1_0=0 held_plate1_1=0 held_plate1_2=0 held_plate1_3=0 held_plate1_4=0
+ held_plate2_0=0 held_plate2_1=0 held_plate2_2=0 held_plate2_3=0 held_plate2_4=0 held_plate3_0=0
+ held_plate3_1=0 held_plate3_2=0 held_plate3_3=0 held_plate3_4=0 held_band0=0 held_band1=0
+ held_band2=0 held_band3=0 held_band4=0 held_restore_bias=0 held_restore_mid=0
.if (chained == 0)
.ic v(ring_out)=0
.else
.ic v(reg_en)={held_reg_en} v(vctrl)={held_vctrl} v(ibias)={held_ibias}
+ v(xreg.enb)={held_reg_enb} v(xreg.tgate)={held_reg_tgate} v(xreg.tail)={held_reg_tail}
+ v(xreg.vg)={held_reg_vg} v(xreg.vd)={held_reg_vd} v(vring)={held_vring}
+ v(ring_out)={held_ring_out} v(xring.n2)={held_ring_n2} v(xring.n3)={held_ring_n3}
+ v(xring.b1_0)={held_plate1_0} v(xring.b1_1)={held_plate1_1} v(xring.b1_2)={held_plate1_2}
+ v(xring.b1_3)={held_plate1_3} v(xring.b1_4)={held_plate1_4} v(xring.b2_0)={held_plate2_0}
+ v(xring.b2_1)={held_plate2_1} v(xring.b2_2)={held_plate2_2} v(xring.b2_3)={held_plate2_3}
+ v(xring.b2_4)={held_plate2_4} v(xring.b3_0)={held_plate3_0} v(xring.b3_1)={held_plate3_1}
+ v(xring.b3_2)={held_plate3_2} v(xring.b3_3)={held_plate3_3} v(xring.b3_4)={held_plate3_4}
+ v(band0)={held_band0} v(band1)={held_band1} v(band2)={held_band2} v(band3)={held_band3}
+ v(band4)={held_band4} v(restore_bias)={held_restore_bias} v(restore_mid)={held_restore_mid}
.if (bias_cell == 1)
.ic v(xbias.enb)={held_bias_enb} v(xbias.nbias)={held_bias_nbias} v(xbias.pbias)={held_bias_pbias}
+ v(xbias.nsrc)={held_bias_nsrc} v(xbias.sx1)={held_bias_sx1} v(xbias.sx)={held_bias_sx}
.endif
.endif

.option klu method=trap

.control
set num_threads=1
compose vctrl_values values 0.40 0.45 0.50
compose band_order values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 24 25 27 26 30 31 29 28 20 21 23 22 18 19 17 16
set state_nodes = ( xbias.enb xbias.nbias xbias.pbias xbias.nsrc xbias.sx1 xbias.sx reg_en vctrl ibias xreg.enb xreg.tgate xreg.tail xreg.vg xreg.vd vring ring_out xring.n2 xring.n3 xring.b1_0 xring.b1_1 xring.b1_2 xring.b1_3 xring.b1_4 xring.b2_0 xring.b2_1 xring.b2_2 xring.b2_3 xring.b2_4 xring.b3_0 xring.b3_1 xring.b3_2 xring.b3_3 xring.b3_4 band0 band1 band2 band3 band4 restore_bias restore_mid )
set state_params = ( held_bias_enb held_bias_nbias held_bias_pbias held_bias_nsrc held_bias_sx1 held_bias_sx held_reg_en held_vctrl held_ibias held_reg_enb held_reg_tgate held_reg_tail held_reg_vg held_reg_vd held_vring held_ring_out held_ring_n2 held_ring_n3 held_plate1_0 held_plate1_1 held_plate1_2 held_plate1_3 held_plate1_4 held_plate2_0 held_plate2_1 held_plate2_2 held_plate2_3 held_plate2_4 held_plate3_0 held_plate3_1 held_plate3_2 held_plate3_3 held_plate3_4 held_band0 held_band1 held_band2 held_band3 held_band4 held_restore_bias held_restore_mid )

* set the waits
* The bands run in Gray order, so one switch moves at a time. A switch that turns off leaves its
* plate floating, and the plate then charges up over tens of ns, so the wait after a switch
* turns off grows with its capacitor. Each wait is 1.2 to 1.3 times the longest time that the
* ring took to come within 0.02 % of its settled frequency at ss_hot and vctrl 0.50 V, at -20
* and 110 C and 0.665 V (the note "Band changes settle slowly after a switch turns off"). The
* start needs 20.4 ns at ss_hot and 110 C but under 5 ns at -20 C, so it runs in pieces of 5 ns,
* up to 25 ns, and ends early once the mean of vring moves by less than 20 uV (about 0.007 % of
* frequency) from one piece to the next.
let start_piece = 5n
let start_pieces = 5
let start_settled = 20u
let wait_on = 1.75n
compose wait_off values 0 1.5n 1.75n 0 3n 0 0 0 5.25n

* set the windows
* A window of 5.5 periods holds four whole cycles wherever it opens. The last rising edge of
* the wait places the window's first edge within a period, so the window then ends 4.5 periods
* after that edge.
let window_periods = 5.5
let window_cycles = 4.5

* set the periods for the windows
* At 0.40 V the periods start from a ring a little slower than any corner (0.32 ns plus 29 ps a
* band), and at 0.45 and 0.50 V from those measured at the lower voltage. Each estimate is then
* scaled by what the slowest band below it read against its own estimate, with 5 % to spare,
* and never raised.
let period = 0.32n + 29p * vector(32)
let spare = 1.05

* set the time steps
* Trapezoidal steps read the ring slow, by about 0.1 % at 50 steps a cycle. Band 0 is the
* fastest band, so it takes the longest step that kept it within 0.1 % of a 1 ps run at
* ff_cold, -20 C and 0.735 V (the note "Time steps of the bands bench"). Every other band takes
* 54, 58 and 58 steps a cycle of the slowest band below it that has been measured at the same
* voltage, which is faster than the band itself. The waits take 1.5 times the step, because
* only the state at their end is used. Steps of 10 ps and more once stalled with "timestep
* too small" while reg_en came through 50 ohm and the bias ran (the note "Long steps stalled
* the bands bench at its 50 ohm inputs"). Without them every point ran through at steps of up
* to 16 ps, which is the limit, so the slowest bands at ss_hot now take their 58 steps a cycle
* where a limit of 8 ps gave them up to 143 (the note "Devices and steps of the bands bench").
compose first_step values 5p 4p 3.5p
compose cycle_steps values 54 58 58
let settle_factor = 1.5
let step_most = 16p

echo "vctrl_v band cycles frequency_hz first_hz second_hz vring_first_v vring_second_v bits_ok spare_s ran_s stop_s" > bands_raw.txt
echo "* measurements of the bands run" > bands_meas.log

let bias_record = vector(2) * 0
let run = 0
while run < 3
  let vctrl_now = vctrl_values[run]
  alterparam vctrl_level = $&vctrl_now
  let measured = vector(32) * 0
  let estimate = period
  echo "bands: vctrl $&vctrl_now V"

  let k = 0
  while k < 32
    * set the band change and the wait
    let band_now = band_order[k]
    if k eq 0
      let band_old = band_now
      let wait = start_piece
    else
      let band_old = band_order[k - 1]
      if band_now > band_old
        let wait = wait_on
      else
        let wait = wait_off[band_old - band_now]
      end
    end

    * pick the step and the window from the bands measured before this one
    let bound = 0
    let reference = -1
    let j = 0
    while j < band_now
      if measured[j] > bound
        let bound = measured[j]
        let reference = j
      end
      let j = j + 1
    end
    let step = first_step[run]
    if bound > 0
      let step = bound / cycle_steps[run]
    end
    if step > step_most
      let step = step_most
    end
    let settle_step = settle_factor * step
    if settle_step > step_most
      let settle_step = step_most
    end
    let window_period = estimate[band_now]
    if reference ge 0
      let scaled = spare * estimate[band_now] * bound / estimate[reference]
      if scaled < window_period
        let window_period = scaled
      end
    end
    let window_record = vector(2)
    let window_record[0] = window_periods * window_period

    * run the wait and then the window, each from where the last run ended
    let ran_parts = vector(2) * 0
    let start_record = vector(3)
    let start_record[1] = -1
    let phase = 0
    while phase < 2
      if phase eq 0
        let band_from = band_old
        let stop_time = wait
        let phase_step = settle_step
      else
        let band_from = band_now
        let window = window_record[0]
        let stop_time = window
        let phase_step = step
      end
      if k + phase + start_record[0] eq 0
        alterparam chained = 0
      else
        alterparam chained = 1
      end
      let weight = 1
      let bit = 0
      while bit < 5
        let level_from = vdd_level * (floor(band_from / weight) - 2 * floor(band_from / (2 * weight)))
        let level_to = vdd_level * (floor(band_now / weight) - 2 * floor(band_now / (2 * weight)))
        alterparam from$&bit = $&level_from
        alterparam to$&bit = $&level_to
        let weight = 2 * weight
        let bit = bit + 1
      end
      reset
      save v(ring_out) v(vring) v(band0) v(band1) v(band2) v(band3) v(band4)
      let index = 1
      foreach node $state_nodes
        if index > bias_record[0]
          save v($node)
        end
        let index = index + 1
      end
      tran $&phase_step $&stop_time 0 $&phase_step
      let last = length(time) - 1
      let ran_parts[phase] = ran_parts[phase] + time[last]

      * keep the last point as the start of the next run
      let index = 1
      foreach node $state_nodes
        if index > bias_record[0]
          let held = v($node)[last]
          set name = $state_params[$&index]
          alterparam $name = $&held
        end
        let index = index + 1
      end

      * check whether the start has settled
      let start_record[2] = 1
      if k + phase eq 0
        let vring_piece = -1
        meas tran vring_piece avg v(vring) from=0 to=$&stop_time >> bands_meas.log
        let start_record[0] = start_record[0] + 1
        let change = abs(vring_piece - start_record[1])
        let start_record[1] = vring_piece
        if start_record[0] < start_pieces
          if change > start_settled
            let start_record[2] = 0
          end
          if vring_piece le 0
            let start_record[2] = 0
          end
        end
      end

      * hold ibias at its level once the first start has settled
      if run + k + phase + bias_record[0] eq 0
        if start_record[2] > 0
          let ibias_now = v(ibias)[last]
          alterparam ibias_level = $&ibias_now
          alterparam bias_cell = 0
          let bias_record[0] = 6
          echo "bands: bias held at ibias $&ibias_now V"
        end
      end

      * place the window's first edge from the wait's last one
      if phase eq 0
        if start_record[2] > 0
          let wait_vring = -1
          let wait_rise = -1
          meas tran wait_vring avg v(vring) from=0 to=$&stop_time >> bands_meas.log
          let wait_level = wait_vring / 2
          meas tran wait_rise when v(ring_out)=$&wait_level rise=last >> bands_meas.log
          if wait_rise > 0
            let lead = wait_rise + window_period - stop_time
            if lead < 0
              let lead = lead + window_period
            end
            let window_record[0] = lead + window_cycles * window_period
          end
        end
        destroy all
      end
      if start_record[2] > 0
        let phase = phase + 1
      end
    end
    if k eq 0
      let wait = start_record[0] * start_piece
    end
    let stop_time = wait + window
    let ran = ran_parts[0] + ran_parts[1]

    * decode the band bits, and mark any bit between 10 and 90 % of vdd
    let code = 0
    let stray = 0
    let weight = 1
    let bit = 0
    while bit < 5
      let code = code + weight * (v(band$&bit) gt 0.5 * vdd_level)
      let stray = stray + (v(band$&bit) gt 0.1 * vdd_level) * (v(band$&bit) lt 0.9 * vdd_level)
      let weight = 2 * weight
      let bit = bit + 1
    end

    * check the band bits at their rails in the window
    let code_low = -1
    let code_high = -1
    let stray_most = -1
    meas tran code_low min code from=0 to=$&window >> bands_meas.log
    meas tran code_high max code from=0 to=$&window >> bands_meas.log
    meas tran stray_most max stray from=0 to=$&window >> bands_meas.log
    let band_read = code_low
    let bits_ok = (code_low eq code_high) * (stray_most eq 0)

    * find the crossing level and the whole cycles in the window
    let vring_window = -1
    meas tran vring_window avg v(vring) from=0 to=$&window >> bands_meas.log
    let level = vring_window / 2
    let t_first = -1
    let t_second = -1
    meas tran t_first when v(ring_out)=$&level rise=1 >> bands_meas.log
    meas tran t_second when v(ring_out)=$&level rise=2 >> bands_meas.log
    let cycles = floor((window - t_first) / (t_second - t_first) - 0.25)
    let half = floor(cycles / 2)
    let rise_mid = 1 + half
    let rise_last = 1 + 2 * half

    * time the two halves and the supply over each
    let t_mid = -1
    let t_last = -1
    meas tran t_mid when v(ring_out)=$&level rise=$&rise_mid >> bands_meas.log
    meas tran t_last when v(ring_out)=$&level rise=$&rise_last >> bands_meas.log
    let vring_first = -1
    let vring_second = -1
    meas tran vring_first avg v(vring) from=$&t_first to=$&t_mid >> bands_meas.log
    meas tran vring_second avg v(vring) from=$&t_mid to=$&t_last >> bands_meas.log
    let frequency = 2 * half / (t_last - t_first)
    let first = half / (t_mid - t_first)
    let second = half / (t_last - t_mid)
    let spare_time = window - t_last
    echo "$&vctrl_now $&band_read $&cycles $&frequency $&first $&second $&vring_first $&vring_second $&bits_ok $&spare_time $&ran $&stop_time" >> bands_raw.txt
    echo "bands: band $&band_now at $&frequency Hz after $&wait s, window $&window s in steps of $&step s"

    * keep the period for the bands above and the next control voltage
    if frequency > 0
      let measured[band_now] = 1 / frequency
      let period[band_now] = 1 / frequency
    end
    destroy all
    let k = k + 1
  end
  let run = run + 1
end
.endc

.end
