# Maistep datasheet

Maistep is an integer-N clock PLL that multiplies a 250 MHz reference by N = 8 to 15, giving 2.00 to 3.75 GHz in 250 MHz steps, for the forwarded-clock lane of a die-to-die transmitter. Its three-stage inverter ring runs from a PMOS-pass regulator that copies the loop filter voltage onto the ring supply. A band search counts the ring against the reference and picks one of 32 capacitor-bank settings. The four upper band bits then set the pump current through a table, so the loop gain stays near its design value in every band.

All figures here come from schematic simulation (ngspice 45, ASAP7 BSIM-CMG models, ideal resistors and capacitors with 0.15 fF on every local net). No layout has been drawn. Each figure names the run that made it.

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
| icp_table | 0x04 to 0x0B | pump code for each pair of bands, entry 2k in bits 3:0 and entry 2k + 1 in bits 7:4 of address 0x04 + k | 0x67, 0x55, 0x55, 0x55, 0x55, 0x55, 0x55, 0x55 |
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

A write of n or of recal while enabled starts the sequence again. With band_override enabled, the search is skipped. When the reference stops, a watchdog on fb turns the pump off and clears lock by the fourth or fifth feedback edge, so C1 holds the frequency, and lol is set when the reference returns.

The default pump table (one code for each pair of bands) is 7, 6, 6, 6, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5.

## Performance

Every figure in this section comes from one `signoff run signoff/maistep.toml` of commit 2eb19f5, the three corners side by side on 8 cores. Loop figures come from the loop bench on the schematic (the transistor run of the whole core at N = 15, with its preset, search and tuning runs). Bandwidth, peaking and lock time come from the model bench, whose block fits were made on the schematic at the same corner.

| Figure | Source | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Reference-to-feedback edge error, last 10 reference cycles (residual_ps) | schematic | 2.70 ps | 2.42 ps | 7.12 ps | 10 ps or less |
| Output frequency error, same cycles (freq_error_ppm) | schematic | 65.4 ppm | 9.4 ppm | 36.2 ppm | 100 ppm or less |
| Supply power, same cycles (power_mw) | schematic | 4.87 mW | 3.93 mW | 6.62 mW | 20 mW or less (tt) |
| Ring cycles per feedback edge, minus N (count_error) | schematic | 0 | 0 | 0 | 0 |
| First pumped error after the 5 ps step (first_error_ps) | schematic | 4.35 ps | 1.23 ps | 1.76 ps |  |
| Error pulled in over the first six pumped cycles (correction_ps) | schematic | 5.10 ps | 3.30 ps | 7.53 ps | 1 ps or more |
| Preset, both filter nodes within 10 mV of 0.45 V (preset_settle_ns) | schematic | 23.1 ns | 50.5 ns | 11.4 ns | 80 ns or less |
| Band chosen by the search (band) | schematic | 3 | 0 | 8 |  |
| Pump code from the table (icp_code) | schematic | 6 | 7 | 5 |  |
| Lock point (vctrl_lock_mv) | schematic | 446.99 mV | 451.36 mV | 448.92 mV | 0.40 to 0.50 V |
| Ring supply at the lock point (vring_lock_mv) | schematic | 449.81 mV | 459.82 mV | 450.24 mV |  |
| Ring gain at the lock point (kvco_ghz_per_v) | schematic | 10.49 GHz/V | 8.27 GHz/V | 11.15 GHz/V |  |
| Ring current at the lock point (ring_current_ma) | schematic | 6.39 mA | 5.29 mA | 8.42 mA |  |
| Closed-loop bandwidth, every N, rscale and cscale (bw_mhz) | model | 11.44 to 15.94 MHz | 14.96 to 18.49 MHz | 9.85 to 14.23 MHz | 8 to 20 MHz |
| Closed-loop peaking, same points (peaking_db) | model | 1.65 dB | 1.90 dB | 1.68 dB | 2 dB or less |
| Lock from enable, band search included, every N (lock_us) | model | 0.62 to 0.98 us | 0.71 to 1.23 us | 0.73 to 0.83 us | 2 us or less |

The first pumped error differs from the 5 ps step because the reference is aimed from the feedback edge one period earlier, and the whole core runs a little off the ring path's tuned frequency. The error then settles to the static offset of the detector and pump (about -2.7 ps at tt), and the frequency error is read while it is still settling.

The peaking at ss_hot leaves only 0.1 dB of margin. It comes from the regulator's phase lag, whose bandwidth at ss_hot is 35.6 MHz against the 100 to 150 MHz of its budget.

The settling run of the loop bench applies a 200 ps step at the lock point and runs 800 ns, with the ring and divider fitted at the corner (schematic with a fitted oscillator). The model starts from the same state in Icarus.

| Settling figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Held feedback period against 4 ns (settle_start_ppm) | +25.5 ppm | -131.8 ppm | -26.9 ppm | 500 ppm or less |
| Peak error after the first zero crossing (peak_error_ps) | 23.37 ps | 24.28 ps | 32.49 ps |  |
| Model against schematic, peak error (peak_error_diff_pct) | 3.1 % | 5.1 % | 2.8 % | 20 % or less |
| Time until the error stays within 10 ps (settle_ns) | 180 ns | 144 ns | 184 ns |  |
| Model against schematic, settling time (settle_diff_pct) | 4.4 % | 19.4 % | 0.0 % | 20 % or less |

The plot shows the phase error of the settling run at tt and of the transistor run at tt, both from the same sign-off run. It was drawn by `benches/plots.py`.

![Phase error after a step at tt](plots/lock_tt.png)

The model bench's block fits, from the same sign-off run (schematic):

| Block fit | tt | ss_hot | ff_cold |
|---|---|---|---|
| Detector reset pulse (pfd_reset_ps) | 53.6 ps | 57.5 ps | 43.2 ps |
| Regulator bandwidth with the ring's load (reg_bw_mhz) | 138.6 MHz | 35.6 MHz | 303.9 MHz |
| Regulator offset, vring - vctrl (reg_offset_mv) | 2.69 mV | 8.36 mV | 1.19 mV |
| Bank equation error on band 21, which the fit leaves out (ring_check_error_pct) | 0.37 % | 0.58 % | 0.22 % |
| Pump current at code 5, vctrl 0.45 V, up and down, at the corner's rscale | 24.5 and 24.6 uA | 25.9 and 26.0 uA | 26.4 and 26.7 uA |

Block figures below come from block testbench runs made while each block was designed. Those testbenches are not in this repository and are not part of its sign-off yet. The figures are given so that you can size the surrounding design, and each will be replaced by a sign-off bench.

| Block figure (tt unless noted) | Value |
|---|---|
| Ring current at 3.75 GHz, vring = 0.45 V | 6.39 mA (2.9 mW) |
| Band 0 and band 31 at vring = 0.45 V | 4.38 GHz and 1.53 GHz |
| Band steps at 0.45 V | 2.2 to 5.4 % |
| Regulator tracking error at 6.7 mA | +2.3 to +2.8 mV over 0.40 to 0.50 V |
| Regulator supply rejection at 1, 10, 30 and 100 MHz | -56, -53, -46 and -37 dB |
| Regulator dropout at 10 mA, ss_hot, 0.665 V | about 132 mV |
| Bias current (tt, ss_hot, ff_cold) | 9.94, 10.69 and 10.61 uA |
| Static phase offset of detector and pump | +0.8 ps |
| Output duty cycle into 10 fF at 3.75 GHz | 50.04 % |

## Open items

Every row of the specification that is not met or not built yet is listed, with its reason, in signoff/pending. The noise budget and the logic's flow are not built yet, and the block benches for bands, ripple, divider, spur, duty cycle and supply ripple are not built yet.
