# Maistep datasheet

Maistep is an integer-N clock PLL that multiplies a 250 MHz reference by N = 8 to 15, giving 2.00 to 3.75 GHz in 250 MHz steps, for the forwarded-clock lane of a die-to-die transmitter. Its three-stage inverter ring runs from a PMOS-pass regulator that copies the loop filter voltage onto the ring supply. A band search counts the ring against the reference and picks one of 32 capacitor-bank settings. The four upper band bits then set the pump current through a table, so the loop gain stays near its design value in every band.

The analog figures here come from schematic simulation (ngspice 45, ASAP7 BSIM-CMG models, ideal resistors and capacitors with 0.15 fF on every local net), and no analog layout has been drawn. The control logic is placed and routed by the kit's stock OpenROAD flow. Each figure names the run that made it.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 0.665 to 0.735 V (0.70 V typical) |
| Junction temperature | -20 to 110 C |
| Reference | 250 MHz, full-swing CMOS |
| Output load | 10 fF (lane driver input) |
| Resistor and capacitor spread | 0.8 to 1.2 of nominal |

## Pins of maistep_core

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| ref_in | input | 250 MHz reference |
| clk_out | output | output clock, N x 250 MHz |
| reg_en | input | enables the bias and the ring regulator |
| preset_en | input | drives both filter nodes to 0.45 V |
| pump_en | input | enables the pump DAC and the charge pump |
| div_hold | input | holds the feedback divider with fb low |
| band0 to band4 | input | capacitor-bank code, 0 is the fastest band |
| icp0 to icp3 | input | pump code, Icp = 4 uA x (code + 1) |
| nsel0 to nsel2 | input | N - 8 |
| gate | input | counting window of the ripple counter |
| q0 to q2 | output | ripple counter state, counting up |
| fb | output | feedback clock, for the reference-loss watchdog |

Every input is a vdd-level CMOS signal. In the product these pins are driven by maistep_ctrl, the control logic, which runs on the reference (clk_ref = ref_in) and takes q0 to q2 and fb back from the core.

## Control logic

You connect maistep_ctrl's outputs to the core pins of the same names (band, icp and nsel as buses), q0 to q2 and fb back to the logic, and ref_in to clk_ref. You control the PLL through an 8-bit register port (reg_addr[4:0], reg_wdata[7:0], reg_we and reg_rdata[7:0] on clk_ref). rst_n resets the logic asynchronously and is released through a two-stage synchroniser. The lock output is high while the loop is locked.

| Register | Address | Fields | Reset |
|---|---|---|---|
| ctrl | 0x00 | bit 0 enable, bit 1 recal (self-clearing, reads 0), bit 2 auto_recal | 0x00 |
| n | 0x01 | N, 8 to 15 | 15 |
| band_override | 0x02 | bits 4:0 band, bit 7 enable | 0x00 |
| icp_override | 0x03 | bits 3:0 pump code, bit 7 enable | 0x00 |
| icp_table | 0x04 to 0x0B | pump code for each pair of bands, entry 2k in bits 3:0 and entry 2k + 1 in bits 7:4 of address 0x04 + k | 0x66, 0x55, 0x55, 0x55, 0x55, 0x55, 0x55, 0x55 |
| status | 0x0C | bit 0 locked, bit 1 lol, bit 2 cal_fail, bit 3 search_done, bit 4 bad_write | 0x00 |
| band | 0x0D | band in use, read only | 16 |
| icp | 0x0E | pump code in use, read only | 5 |
| count_low, count_high | 0x0F, 0x10 | 9-bit ring count of the last window, read only | 0 |
| cal_limit | 0x11 | calibration limit in percent of 16 N | 13 |

A write of N outside 8 to 15 is refused, N keeps its value and bad_write is set. lol and bad_write are sticky, and you clear them by writing 1 to their bits. Writes to the read-only registers and to unused addresses change nothing.

## Start-up sequence

You write n, then set enable. The logic then runs these steps, counted in reference cycles (4 ns) from the enable write:

1. reg_en rises in cycle 1 and preset_en in cycle 2. Both filter nodes settle at 0.45 V while the logic waits until cycle 26.
2. The band search counts the ring over 16 reference cycles for each of five band bits, from the most significant down, with 3 settle and 2 read cycles around each count. A bit is kept while the count stays above 16 N. The logic then keeps the nearer of the final band and the next slower one, and counts band 0 in a sixth step only when no bit was kept. The search ends in cycle 132, or 153 with the sixth step.
3. When the search ends at band 0 or 31 with the count more than cal_limit percent of 16 N away, cal_fail is set and the loop is held open at the preset.
4. Otherwise the pump code is taken from the table by the band's four upper bits (or from icp_override), preset_en falls and div_hold is released on the next reference edge. pump_en rises on the falling reference edge 1.5 cycles later, when the first feedback edge has reset the detector.
5. The ring is counted in repeated windows of the same 21 cycles. Two windows in a row within 1 count of 16 N set locked, and one window 3 or more counts away clears it and sets lol. With auto_recal set, a loss of lock starts the sequence again.

The lock output reports the count, not the phase, so it can rise before the phase error has settled. In the model at N = 15 and tt, lock rose 0.79 us after enable, and the phase error stayed within 10 ps from 0.94 us on. The plot shows that run: the band search's steps (16, 8, 4, 2, then 3), the output frequency and the phase error from enable. It was drawn by `benches/lock_plot.py` from the model (not transistors), with the fit of a model bench run at tt (build/dev_area_model_tt_search).

![Lock from enable at N = 15, tt, model](plots/lock_model_tt.png)

A write of n or of recal while enabled starts the sequence again. With band_override enabled, the search is skipped. When the reference stops, a watchdog on fb turns the pump off and clears lock by the fourth or fifth feedback edge, so C1 holds the frequency, and lol is set when the reference returns.

The default pump table (one code for each pair of bands) is 6, 6, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5.

## Performance

Every figure in this section comes from the sign-off run listed under Runs behind the figures. Loop figures come from the loop bench on the schematic (the transistor run of the whole core at N = 15, with its bank, tuning and settling runs). Bandwidth, peaking and lock time come from the model bench, whose block fits were made on the schematic at the same corner. The supply-induced jitter is the model fed by the supply bench's schematic runs, and the integrated jitter is an estimate from the noise budget.

| Figure | Source | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Reference-to-feedback edge error, last 10 reference cycles (residual_ps) | schematic | 2.91 ps | 2.49 ps | 3.07 ps | 10 ps or less |
| Output frequency error, same cycles (freq_error_ppm) | schematic | 19.3 ppm | 13.9 ppm | 63.6 ppm | 100 ppm or less |
| Supply power, same cycles (power_mw) | schematic | 4.88 mW | 3.92 mW | 6.63 mW | 20 mW or less (tt) |
| Ring cycles per feedback edge, minus N (count_error) | schematic | 0 | 0 | 0 | 0 |
| First pumped error after the 5 ps step (first_error_ps) | schematic | 4.47 ps | 1.11 ps | 1.92 ps |  |
| Error pulled in over the first six pumped cycles (correction_ps) | schematic | 4.14 ps | 2.31 ps | 5.55 ps | 1 ps or more |
| Preset, both filter nodes within 10 mV of 0.45 V (preset_settle_ns) | schematic | 23.1 ns | 50.5 ns | 11.4 ns | 80 ns or less |
| Band chosen by the search rule on the bank equation (band) | schematic | 3 | 0 | 8 |  |
| Pump code from the table (icp_code) | schematic | 6 | 6 | 5 |  |
| Lock point (vctrl_lock_mv) | schematic | 446.99 mV | 451.37 mV | 448.92 mV | 0.40 to 0.50 V |
| Ring supply at the lock point (vring_lock_mv) | schematic | 449.81 mV | 459.82 mV | 450.24 mV |  |
| Ring gain at the lock point (kvco_ghz_per_v) | schematic | 10.66 GHz/V | 8.44 GHz/V | 11.29 GHz/V |  |
| Ring current at the lock point (ring_current_ma) | schematic | 6.39 mA | 5.29 mA | 8.42 mA |  |
| Closed-loop bandwidth, every N, rscale and cscale (bw_mhz) | model | 12.19 to 17.37 MHz | 15.07 to 19.53 MHz | 10.70 to 16.51 MHz | 8 to 20 MHz |
| Closed-loop peaking, same points (peaking_db) | model | 1.60 dB | 1.90 dB | 1.60 dB | 2 dB or less |
| Lock from enable, band search included, every N (lock_us) | model | 0.88 to 0.98 us | 0.90 to 1.30 us | 0.73 to 0.86 us | 2 us or less |
| Reference spur (spur_dbc) | schematic | -90.5 dBc | -101.4 dBc | -84.2 dBc | -35 dBc or less |
| Reference spur with rscale and cscale at 1.2 (ref_spur_passives_high, the project's own row) | schematic |  |  | -90.9 dBc | -35 dBc or less |
| Detector-and-pump gain within 2 ps of zero, as % of the gain at 10 to 20 ps (gain_near_zero_pct) | schematic | 107.4 % | 109.7 % | 107.6 % | 85 % or more (the project's own row) |
| Up and down current of the detector and pump at code 5 (up_gain_ua, dn_gain_ua) | schematic | 24.51, 24.72 uA | 26.28, 26.57 uA | 26.43, 26.81 uA | 20.4 to 27.6 uA (the project's own rows) |
| Output duty cycle at 3.75 GHz into 10 fF, 30 mismatch seeds (duty_pct) | schematic | 50.15 to 51.82 % | 50.19 to 52.02 % | 50.16 to 51.68 % | 45 to 55 % |
| Supply-induced jitter, 10 mV peak-to-peak, worst of 1 to 100 MHz (jitter_pp_ps) | model | 2.95 ps at 3.57 MHz | 2.75 ps at 4.52 MHz | 0.74 ps at 10 MHz | 40 ps or less (stretch 25) |
| Integrated jitter, 100 kHz to 125 MHz at 3.75 GHz (jitter_ps) | estimate (BSIM-CMG default noise coefficients) | 2.03 ps |  |  | 4 ps or less (stretch 3.5) |

The first pumped error differs from the 5 ps step because the reference is aimed from the feedback edge one period earlier, and the whole core runs a little off the ring path's tuned frequency. The error then settles to the static offset of the detector and pump (about -2.7 ps at tt), and the frequency error is read while it is still settling.

The peaking at ss_hot leaves 0.10 dB of margin (1.90 dB at N = 12, band 4, code 5). It comes from the regulator's phase lag, whose bandwidth at ss_hot is 35.5 MHz against the 100 to 150 MHz of its budget. The bandwidth at ss_hot reaches 19.54 MHz at N = 13 (band 2, code 6), 0.46 MHz inside the limit. Both are taken with the detector's gain near zero phase error, which is 108 to 110 % of the DC pump current (near_gain_pct), because that gain sets the loop in lock.

### Bands, counters and the output clock

The bands, ripple and divider benches run at -20 and 110 C and at 0.665 and 0.735 V at each corner (four points), on the schematic. You can expect every N from 8 to 15 to lie well inside a band, with at least 30 % of the band's span to spare.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Worst margin of any N inside its best band, as % of the band's span (cover_margin_pct) | 41.8 % (N = 13) | 40.4 % (N = 12) | 30.3 % (N = 8, band 31) | 0 % or more |
| Least overlap of adjacent bands, as % of the narrower span (overlap_pct) | 77.4 % | 73.2 % | 82.2 % | 25 % or more |
| Ring at its fastest, band 0 and vctrl 0.55 V (ring_ghz) | 4.90 to 5.68 GHz | 4.44 to 5.16 GHz | 5.15 to 5.96 GHz |  |
| Ripple count error over a 64 ns window read after 40 ns of closed gate, and the logic's decode at 127 to 129 and 239 to 241 | 0 | 0 | 0 | 0 |
| Divider count error at N = 8 and 15, ring at its fastest | 0 | 0 | 0 | 0 |

The least overlap is always between bands 0 and 1. The feedback divider and the ring counter see the ring at up to 5.96 GHz (ff_cold, -20 C, 0.735 V), 5.97 GHz in a run of the ripple bench at half its step, so fb and q2 reach 746 MHz at N = 8.

![Tuning curves at tt](plots/tuning_tt.png)

The tuning curves come from `signoff sim signoff/maistep.toml bands --corner tt --at temp=25 --at vdd=0.70` (schematic), drawn by `benches/tuning_plot.py`.

### Jitter and supply rejection

The noise budget (bench budget, tt only) carries each source through the loop's transfer functions and integrates from 100 kHz to 125 MHz at 3.75 GHz. Its figures are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis. The ASAP7 model cards set no noise parameter, so every .noise run uses BSIM-CMG's default noise coefficients, and every figure of this section holds only for them.

| Source | Allocation | Estimate |
|---|---|---|
| Ring devices, white and flicker | 1.8 ps | 0.31 ps |
| Regulator amplifier and pass device | 1.8 ps | 1.31 ps |
| Filter resistor | 1.8 ps | 1.45 ps |
| Pump, DAC and bias | 0.6 ps | 0.43 ps |
| PFD, divider, restorer and buffer | 0.6 ps | not estimated |
| Root sum of squares | 3.2 ps | 2.03 ps |

![Phase noise by source at tt](plots/phase_noise_tt.png)

The plot is drawn by `benches/noise_plot.py` from the budget bench's output in the same sign-off run. With every device's flicker density raised tenfold the estimate is 2.07 ps (jitter_flicker10_ps, a sensitivity that gates nothing), because the loop suppresses the ring's flicker and the regulator and the filter resistor are mostly white near the loop's bandwidth.

The supply bench measures the regulator's rejection from vdd to vring with the ring's fitted load in an AC sweep from 1 to 100 MHz, checked against the transistor ring at 10, 30, 50, 70 and 90 MHz within 0.4 dB (schematic, same run):

| Rejection | 1 MHz | 3 MHz | 10 MHz | 30 MHz | 100 MHz |
|---|---|---|---|---|---|
| tt | -58.9 dB | -58.1 dB | -53.5 dB | -45.5 dB | -37.2 dB |
| ss_hot | -45.2 dB | -45.2 dB | -44.6 dB | -42.7 dB | -41.7 dB |
| ff_cold | -51.1 dB | -51.0 dB | -50.2 dB | -46.2 dB | -37.3 dB |

The supply-induced jitter is the worst of a response fitted to the transistor ring's five tones and swept through the loop's response at 100 points a decade, so its worst frequency lies between the tones. The fit misses the tones by 1.3 %, 0.9 % and 6.2 % of its peak at tt, ss_hot and ff_cold, and the bench fails beyond 10 %.

Note that most of the ring's response to vdd ripple does not pass through vring. The band switches' gates sit on the logic supply, so vdd ripple changes their on-resistance and the ring's load. If you drive the band bits from a quieter supply, the supply-induced jitter falls further.

### Settling after a phase step

The settling run of the loop bench applies a 200 ps step at the lock point and runs 300 ns, with the ring and divider fitted at the corner (schematic with a fitted oscillator). The model starts from the same state in Icarus.

| Settling figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Held feedback period against 4 ns (settle_start_ppm) | +26.3 ppm | -135.8 ppm | -29.0 ppm | 500 ppm or less |
| Peak error after the first zero crossing (peak_error_ps) | 23.21 ps | 23.13 ps | 32.23 ps |  |
| Model against schematic, peak error (peak_error_diff_pct) | 3.5 % | 5.6 % | 2.8 % | 20 % or less |
| Time until the error stays within 10 ps (settle_ns) | 180 ns | 164 ns | 184 ns |  |
| Model against schematic, settling time (settle_diff_pct) | 2.2 % | 12.2 % | 0.0 % | 20 % or less |

The plot shows the phase error of the settling run at tt and of the transistor run at tt, from the loop bench's run at tt listed under Runs behind the figures. It was drawn by `benches/plots.py`.

![Phase error after a step at tt](plots/lock_tt.png)

The model bench's block fits (schematic):

| Block fit | tt | ss_hot | ff_cold |
|---|---|---|---|
| Detector reset pulse (pfd_reset_ps) | 53.6 ps | 57.5 ps | 43.2 ps |
| Detector gain near zero phase error, both sides (near_gain_pct) | 108.1 % | 109.9 % | 108.7 % |
| Regulator bandwidth with the ring's load (reg_bw_mhz) | 138.6 MHz | 35.5 MHz | 303.8 MHz |
| Regulator offset, vring - vctrl (reg_offset_mv) | 2.69 mV | 8.26 mV | 1.19 mV |
| Bank equation error on band 21, which the fit leaves out (ring_check_error_pct) | 0.37 % | 0.58 % | 0.22 % |

Block figures below come from block testbench runs made while each block was designed. Those testbenches are not in this repository and are not part of its sign-off. The figures are given so that you can size the surrounding design.

| Block figure (tt unless noted) | Value |
|---|---|
| Band steps at 0.45 V | 2.2 to 5.4 % |
| Regulator tracking error at 6.7 mA | +2.3 to +2.8 mV over 0.40 to 0.50 V |
| Regulator dropout at 10 mA, ss_hot, 0.665 V | about 132 mV |
| Bias current (tt, ss_hot, ff_cold) | 9.94, 10.69 and 10.61 uA |
| Static phase offset of detector and pump | +0.8 ps |

With the wire load on every local net doubled (0.3 fF), every row keeps its margin within a few percent except the model's settling-time agreement at ss_hot, which reads 34.4 % against 20 %. doc/wire_loads.md gives each row at both loads.

### Corner crossings

Each block's shortest bench was also run once, outside CI, at the crossings that the ranges allow: ss transistors at -20 C, ff transistors at 110 C and 0.665 V, and each process with its passives moved the other way (rscale and cscale at 0.8 with ss, 1.2 with ff). doc/crossings.md gives every row at every crossing with its run. Every row that was measured holds there. You should know of two cases, which stand on the open list:

- With ff transistors at 110 C and 0.665 V, and at -20 C and 0.735 V with passives 20 % high, the preset settles 14 mV below 0.45 V. The model bench then stops at its 10 mV check, although its loop rows hold with the check widened to 20 mV.
- With ss transistors at -20 C the detector's reset pulse is 119 ps against its 40 to 60 ps target. The loop rows and the spur still hold.

## Control logic implementation

maistep_ctrl goes through the kit's stock OpenROAD flow for ASAP7 by one script (`python3 -m benches.flow`, flow/README.md), which synthesises at the slow library corner, repairs at the slow and fast corners and times the routed, extracted layout at each corner alone with a 5 % derate. clk_ref is constrained at 250 MHz, and q2 and fb at 1340 ps, the ring's fastest over 8 (5.97 GHz in the ripple bench at ff_cold, -20 C and 0.735 V at half its step). The count's read and the loss flag cross to clk_ref as static reads and through a synchroniser, and their constraints give the reasons.

| Figure (routed layout, flow bench of the CI run of 5e43cb9) | Slow corner | Fast corner | Limit |
|---|---|---|---|
| Worst setup slack (setup_slack_ns) | 0.430 ns | 0.553 ns | 0 or more |
| Worst hold slack (hold_slack_ns) | 0.026 ns | 0.021 ns | 0 or more |
| Routing violations (violations) | 0 | | 0 |
| Core area, cells | 481.84 um2, 214.78 um2 (1941 cells, 183 registers) | | |

Clock trees are built for clk_ref and fb only, because q2 also drives the count compare as data. The worst setup path is the upper count on q2.

![Routed control logic](plots/logic_layout.png)

The picture is drawn by `flow/layout_plot.py` with the klayout module from the same run's GDS.

## Area

No analog layout has been drawn, so the area is an estimate from the schematic (doc/area.md, generated by `benches/area.py`). It comes to 0.210 mm2 with the logic. The regulator's 1.8 nF output capacitor dominates, with 0.180 mm2 (86 %) as a thin-oxide MOS capacitor at an assumed 10 fF/um2. The loop filter's 50.8 pF takes 0.025 mm2 as a MOM capacitor at an assumed 2 fF/um2.

| Block | Area (um2) |
|---|---|
| Regulator, output capacitor included | 180,009 |
| Loop filter | 25,399 |
| Ring with its capacitor bank | 3,587 |
| Control logic, routed core (flow bench on the logic of commit 1caa952) | 481 |
| Restorers (two) | 116 |
| Pump | 51 |
| Bias, DAC, detector, preset, divider, ripple and buffer | 13 |
| Total | 209,656 |

Transistor footprints take the kit's 27 nm fin pitch and 54 nm gate pitch, with a diffusion break beside each device, and come to 231 um2 in all. Wells, taps, guard rings and routing are not included. Note that the kit draws 20 nm gates only, so the longer devices of the schematic (30 to 300 nm) would be stacks of 20 nm gates in a layout.

## Runs behind the figures

Every figure of the Performance section comes from one run, the clean-clone CI run of commit 5e43cb9 (`bash .ci/run`, which runs `signoff run signoff/maistep.toml` at every corner, on the schematic), with the code of that commit. A clean-clone CI run of 8a7763f, whose code reads the settled states of the duty and supply benches in one place and gives the lock search a first reach, gave every figure unchanged. The plots name their own runs:

| Figure | Run |
|---|---|
| Tuning curves | `signoff sim signoff/maistep.toml bands --corner tt --at temp=25 --at vdd=0.70` on the working tree of 2026-12-21 (the bands bench of ae4f2c6) |
| Phase error after a step at tt | `signoff sim signoff/maistep.toml loop --corner tt -j 2` on the working tree of 2026-12-21 (the loop bench of ae4f2c6) |
| Phase noise by source | `signoff sim signoff/maistep.toml budget --corner tt -j 1` on the working tree of 2026-12-21 (the budget bench of ae4f2c6) |
| Lock from enable | the model bench at tt of commit 272526e |
| Routed control logic and its slack | the picture from the flow bench in the clean-clone CI run of 13c8d09, and the slack from that of 5e43cb9, which routed the same logic with the same figures |

## Open items

Every row of the specification that is not met, and every budget of the plan that a measurement missed, is listed with its reason in signoff/pending. Every row of the specification is built. Four planted faults (a pump mirror of half its ratio, a detector without its reset delay, a band search that keeps the wrong bit, and a clock period written in ns in the logic's constraints) are each caught by a row of the sign-off run.
