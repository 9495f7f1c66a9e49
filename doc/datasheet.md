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

RESULTS_TABLE

## Open items

Every row of the specification that is not met or not built yet is listed, with its reason, in signoff/pending. The control logic, the block models, the noise budget and the logic's flow are not built yet, and the block benches for bands, ripple, divider, spur, duty cycle and supply ripple are not built yet.
