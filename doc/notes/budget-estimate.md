# Noise budget at the typical corner

The noise budget (bench budget, `python3 -m benches.budget`) estimates the integrated jitter at 3.75 GHz (N = 15) from 100 kHz to 125 MHz at tt. ngspice has no periodic noise analysis, so every figure below is an estimate from simulated sensitivities and device noise on the schematic, not a measured jitter. The method follows "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee), its sections on the impulse sensitivity function and on cyclostationary noise sources.

The ASAP7 model cards set no noise parameter, so every .noise run of the bench uses BSIM-CMG's default coefficients: the flicker parameters NOIA, NOIB and NOIC at 6.25e39, 3.125e24 and 8.75e7 with EF at 1 and EM at 4.1e7 V/m, and the charge-based thermal model (TNOIMOD 0, NTNOI 1). Measured 7 nm devices can differ from these defaults by a large factor, mostly in flicker, so every figure below holds only for the default coefficients. The bench says so in its log and prints the same caveat with its figures.

The bench finds the lock point as the model bench does, from the bank equation and the regulator's fit (band 3, pump code 6, vctrl 447.3 mV, vring 450.1 mV, ring gain 11.4 GHz/V). Three rings at that vring share one transient of 35.8 ns at 2 ps steps. One takes 30 kicks of 4 fC into out at spread phases, one takes the same kicks negated, and one runs still. The phase shift of each kick is read from the second to fourth edges after it against the still ring, and half the difference of the two kicked rings gives the sensitivity. The ring is then held at 8 instants of one cycle of the still ring, and .noise of each DC operating point gives each device's white and flicker current into its node. n2 and n3 take out's sensitivity delayed by their measured lag (0.667 and 0.333 of a cycle). The pump with its DAC and bias (both switches on, weighted by the reset pulse of 53.6 ps in 4 ns), the regulator (at vring, loaded like the ring) and the filter (at vctrl) each get their own .noise, without KLU. Each source goes through the loop equations at tt, with Icp 28.5 uA, the regulator's fit and the T/2 sampling delay.

The regulator's load in its noise run is the ring's supply current in the searched band at the lock point's vring (6.381 mA and 40.71 mA/V at band 3 and 450.1 mV), interpolated from the bank runs. Earlier runs loaded it with band 0's current at 0.45 V (6.345 mA and 40.19 mA/V), which is not where the ring runs in lock. The two loads differ by 0.6 %, so the regulator's share moves by less than 0.001 ps (1.3078 ps with the old load in an earlier run of the same bench at the same lock point, 1.3072 ps in the run below). The rounded figures are unchanged.

## Results

The run is build/work/noise/budget_tt/spec/budget/tt (`signoff sim signoff/maistep.toml budget --corner tt -j 1 --out build/work/noise/budget_tt`, working tree of 2026-12-21, schematic). It took 390 s of CPU (user plus system) and 6.6 min of wall time on a shared machine, against 432 s and 7.3 min for the bench before the flicker sensitivity was added, on the same shared machine. An earlier run on a quiet machine took 184 s. The clean-clone CI run of commit 13c8d09, with the kick run at 2 ps and the band bits held through resistors (the note "CPU of the supply and budget benches"), gave 2.03 ps and 2.07 ps with the flicker raised tenfold, in about 2.7 CPU minutes. The clean-clone CI run of commit 5e43cb9 gave the same 2.03 ps and 2.07 ps in about 2.4 CPU minutes. Every estimate uses BSIM-CMG's default noise coefficients.

| Source | Allocation (ps) | Estimate (ps) | Flicker raised tenfold (ps) |
|---|---|---|---|
| Ring devices, white and flicker | 1.8 | 0.31 (white 0.30, flicker 0.07) | 0.38 |
| Regulator amplifier and pass device | 1.8 | 1.31 | 1.36 |
| Filter resistor | 1.8 | 1.45 | 1.45 |
| Pump, DAC and bias | 0.6 | 0.43 | 0.43 |
| PFD, divider, restorer and buffer | 0.6 | not estimated | not estimated |
| Root sum of squares | 3.2 | 2.03 | 2.07 |

The specification's limit is 4 ps and its stretch is 3.5 ps. With the allocation of 0.6 ps for the blocks that were not estimated added, the total is 2.11 ps. The free-running ring gives about -99 dBc/Hz at 1 MHz, and its flicker corner lies near 320 kHz (both read from the same run's kick and noise files). The loop suppresses it below about 14 MHz, so its share is small. The filter resistor and the regulator set the total, both near the loop's bandwidth, as the phase noise plot of the typical corner shows.

## Flicker sensitivity

Because the coefficients are defaults, the bench also prints jitter_flicker10_ps, the jitter with every device's flicker density raised tenfold. It is a sensitivity and gates nothing. With the flicker raised tenfold the total moves from 2.03 to 2.07 ps, because the loop suppresses the ring's flicker below about 14 MHz and the two largest sources, the filter resistor and the regulator, are mostly white near the loop's bandwidth (the regulator's flicker is 5 % of its density at 1 MHz).

The flicker part is raised from the contributions that ngspice reports apart, without a second .noise run. When a noise analysis is given a summary count, ngspice 45 keeps each OSDI device's own sources in the spectrum plot. The BSIM-CMG model has a single flicker source in each device (its vector is onoise_n.INSTANCE.DEVICE_1overf), beside its thermal and shot sources. Each device's flicker is an independent source whose density is linear in NOIA, NOIB and NOIC together, so raising the three coefficients tenfold multiplies its contribution at the output by exactly ten and leaves the rest alone. The bench therefore adds nine times the flicker part to the ring's, the regulator's and the pump's spectra. The filter resistor has no flicker. The regulator's run now lists the flicker of the regulator's and its bias's devices, which the budget itself did not need.

This was checked once outside the bench. The ring noise deck (bias points 0 and 4) and the pump and regulator deck of the run above were run again on a copy of the tt model card with NOIA, NOIB and NOIC set to ten times their defaults in every model (build/work/noise/flicker_check). Each raised total agreed with the first run's total plus nine times its devices' flicker within 0.001 % at every frequency from 10 kHz to 1 GHz. So the listed devices carry all of the flicker that reaches each output, and the control-bit buffers, which carry no current, add none.

## Checks of the method

These checks were run once outside the bench, at the lock point of an earlier regulator fit (band 2, vring 433.0 mV). They were not repeated at band 3.

| Check | Result |
|---|---|
| Paired kicks of 8 fC against 4 fC | sensitivity rms 1.94 against 1.95 rad/pC, cycle mean 0.20 against 0.19 rad/pC |
| One sign alone, 4 fC | cycle mean 0.12 (push) and 0.26 (pull) rad/pC, rms within 1 %, so the paired kicks are needed for the mean |
| 16 and 32 bias points against 8 | ring share changes by less than 0.1 % |
| Kicks into n2 against out's sensitivity delayed by 0.667 of a cycle | rms 1.97 against 1.95 rad/pC, cycle mean 0.22 against 0.19 rad/pC, curves within 0.04 rad/pC rms |

The cycle mean of the sensitivity sets the ring's flicker share, and it is the least certain figure, to about 15 %. The ring's flicker share is 0.07 ps, so the total moves by much less than 0.01 ps. The kick phases are spread from a nominal 3.75 GHz while the ring runs at 3.754 GHz, so the widest gap between kicks is 0.039 of a cycle instead of 0.033. Every mean over the cycle is taken on the interpolated sensitivity for that reason.

## What is not covered

No noise coefficient of the kit is known, so no figure here is checked against measured devices. The PFD, divider, restorers and buffer are not estimated, and neither is the reference. The regulator's noise is taken with an ideal vctrl, and the pump's with vctrl held. Only tt was run, as the specification asks.
