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

Every input is a vdd-level CMOS signal. The control logic (sequencer, band search, pump table, lock detection and registers) is not built yet, so you drive these pins yourself and apply the band-search rule of the loop bench.

## Start-up sequence

1. Assert reg_en, then preset_en. Both filter nodes reach 0.45 V within 10 mV in the time given below.
2. For each band-search step, set the band, wait three reference cycles, open gate for 16 reference cycles and read the count as 8 x (falling edges of q2) + q2 q1 q0. The upper count must ignore the fall of q2 that the clear makes when the gate opens.
3. Search the five band bits from the most significant down, keeping a bit while the count stays above 16 N, then keep the nearer of the final band and the next slower one.
4. Set the pump code from the table by the four upper band bits, release preset_en, and enable the pump with the detector in reset. Release div_hold next to a reference edge.

The default pump table (one code for each pair of bands) is 7, 7, 6, 6, 6, 6, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5.

## Performance

Loop figures come from the loop bench on the schematic (transistor run of the whole core at N = 15, with its preset, search and tuning runs). Each corner was run as that bench with the sign-off tool's corner header and cell netlist, the three corners side by side on 8 cores.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Reference-to-feedback edge error, last 10 reference cycles (residual_ps) | 2.35 ps | 2.42 ps | 6.31 ps | 10 ps or less |
| Output frequency error, same cycles (freq_error_ppm) | 48.8 ppm | 9.4 ppm | 20.3 ppm | 100 ppm or less |
| Supply power, same cycles (power_mw) | 4.89 mW | 3.93 mW | 6.64 mW | 20 mW or less (tt) |
| Ring cycles per feedback edge, minus N (count_error) | 0 | 0 | 0 | 0 |
| First pumped error after the 5 ps step (first_error_ps) | 4.34 ps | 1.23 ps | 1.77 ps |  |
| Error pulled in over the first six pumped cycles (correction_ps) | 5.36 ps | 3.30 ps | 7.17 ps | positive |
| Preset, both filter nodes within 10 mV of 0.45 V (preset_settle_ns) | 23.1 ns | 50.5 ns | 11.4 ns | 80 ns or less |
| Band chosen by the search (band) | 3 | 0 | 8 |  |
| Pump code from the table (icp_code) | 7 | 7 | 6 |  |
| Lock point (vctrl_lock_mv) | 446.99 mV | 451.36 mV | 448.92 mV | 0.40 to 0.50 V |
| Ring gain at the lock point (kvco_ghz_per_v) | 10.49 GHz/V | 8.27 GHz/V | 11.15 GHz/V |  |
| Ring current at the lock point (ring_current_ma) | 6.39 mA | 5.29 mA | 8.42 mA |  |

The first pumped error differs from the 5 ps step because the reference is aimed from the feedback edge one period earlier, and the whole core runs a little off the ring path's tuned frequency. The error then settles to the static offset of the detector and pump (about -2.3 ps at tt), and the frequency error is read while it is still settling.

The settling run of the loop bench applies a 200 ps step at the lock point and runs 800 ns, with the ring and divider fitted at the corner (schematic with a fitted oscillator). The figures below are those that the loop bench printed in a clean-clone sign-off run (`make test`) at each corner.

| Settling run figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Peak error after the first zero crossing (peak_error_ps) | 135.2 ps | 347.3 ps | 86.8 ps |
| Time until the error stays within 10 ps (settle_ns) | 324 ns | 568 ns | 200 ns |

At ss_hot the error overshoots by more than the step, so the loop is poorly damped there. That case is on the open list until the model's peaking row judges it.

The plot shows the phase error of the settling run at tt (fitted oscillator and divider, 200 ps step) and of the transistor run at tt, both from one loop bench run at tt with the band given as 3, the band that the search picks there. It was drawn by `benches/plots.py`.

![Phase error after a step at tt](plots/lock_tt.png)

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
| Detector reset pulse (tt, ss_hot, ff_cold) | 52, 58 and 42 ps |
| Pump current at code 5, vctrl 0.45 V | 24.4 uA |
| Static phase offset of detector and pump | +0.8 ps |
| Output duty cycle into 10 fF at 3.75 GHz | 50.04 % |

## Open items

Every row of the specification that is not met or not built yet is listed, with its reason, in signoff/pending. The control logic, the block models, the noise budget and the logic's flow are not built yet, and the block benches for bands, ripple, divider, spur, duty cycle and supply ripple are not built yet.
