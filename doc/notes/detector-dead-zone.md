# Detector gain near zero phase error

The detector's reset delay (rs0 to rd1 to rst, about 50 ps) keeps both pump switches on long enough to conduct fully when ref and fb arrive together. Without it the reset pulse ends before the switch gates have swung, and small phase errors pump no charge. The loop then has a dead zone around lock, where its gain and bandwidth collapse.

## Bench

The detector bench (`benches/detector.sp`, post script `benches/detector.py`) drives the detector, DAC, bias and pump as they are wired in the core. Every control bit, ref and fb come from sources through 50 ohm and the kit buffer. vctrl is held at the 0.45 V preset by a source, and the pump runs at code 5 (24 uA), the default table's entry for band 16. After one cycle at zero phase, which puts the latches in reset and lets the bias settle, each 250 MHz cycle has its own fb lag, in this order: 0, +1, -1, +2, -2, +4, -4, +10, -10, +20, -20 and 0 ps. A positive lag is a late fb, which should pump up. The net charge into the vctrl source is integrated over each cycle.

The post script fits the slope of charge against lag on each side of zero, from 0 to 2 ps (near) and from 10 to 20 ps (far). The figure `detector.gain_near_zero_pct` is the near slope as a percentage of the far slope, on the side where it is lower. The far slopes are also printed as `up_gain_ua` and `dn_gain_ua`, and they should match the pump's DC currents. The run fails when a far slope is not positive, or when the zero-lag charge at the end of the run differs from the one at the start by more than 0.3 ps of phase.

The truncation error sets the time step, with chgtol at 1 aC, trtol at 1, trap damped with xmu = 0.45 and steps of at most 20 ps. At tt every cycle came within 0.4 aC of a run at a fixed 0.5 ps step, while fixed 1 ps steps had moved a cycle's charge by up to 7 aC (0.3 ps of phase). The ±1 ps points lie 26 to 29 aC from the zero point at every corner, so they are well resolved. A run takes about 1.5 CPU minutes (note "Run time of the detector and duty benches").

## Results

The figures come from `signoff sim` of the detector bench at each corner, on the schematic. The faulted runs used a copy of the project with `tests/faults/pfd_no_reset_delay.patch` applied.

| Corner | Near gain, up side | Near gain, dn side | Far gain, up and dn | gain_near_zero_pct | Without reset delay |
|---|---|---|---|---|---|
| tt | 26.32 uA | 26.97 uA | 24.55 and 24.74 uA | 107.2 | -0.002 |
| ss_hot | 28.83 uA | 29.22 uA | 26.29 and 26.55 uA | 109.7 | 0.015 |
| ff_cold | 28.68 uA | 28.67 uA | 26.26 and 26.80 uA | 107.0 | 0.000 |

The far gains at tt agree with the model fit's code 5 currents at the preset (24.53 uA up, 24.60 uA down) within 0.6 %. Without the reset delay no charge at all is pumped at lags up to 2 ps at tt and ff_cold, and up to 4 ps at ss_hot.

## Limit

You should hold `detector.gain_near_zero_pct` to at least 85 %. The closed-loop bandwidth scales about linearly with the gain of detector and pump (halving the pump current lowered the model's bandwidth to 0.46 to 0.49 of its value at every corner). The model takes that gain from the DC pump current, and its lowest bandwidth is 9.75 MHz at ff_cold. A gain near lock below about 82 % of the DC current would therefore take the locked loop under the 8 MHz limit, and 85 % leaves a small margin above that. A dead zone of only 1 ps on each side already halves the figure.

## Gain above 100 % near zero

The clean detector has 7 to 10 % more gain within 2 ps of zero than at 10 to 20 ps, at every corner. The cause is given in the next section. A model that takes the DC current understates the loop gain near lock by that much. The loop's equations on the ss_hot fit, with the pump current raised by 7 and 10 %, gave a top bandwidth of 20.7 and 21.2 MHz against the 19.3 MHz that the model then printed (an estimate, not a bench run), above the 20 MHz limit. The Fix section gives what was changed.

## Cause of the extra gain near zero

The extra gain comes from the detector's timing, not from the pump. A copy of the tt run deck was rerun with 0 V sources in series with the four pump switches and with the latch and gate nodes saved, outside the project. It reproduces the bench's charges within 0.01 aC. Over its 12 measured cycles the charge follows the pulse widths on up and dn, taken at half supply, as 24.54 uA times the up width minus 24.38 uA times the dn width, less 18.3 aC. No cycle lies more than 1.0 aC off that fit. The pump therefore delivers a constant current for as long as its switch is on, and neither charge injection nor the voltage held on ps, nsw or dum from one cycle to the next changes with the lag.

The pulse widths, however, do not differ by exactly the lag. The delay from the fb source edge to dn depends on which input arrived first, while the ref path barely moves.

| fb lag (ps) | ref to up (ps) | fb to dn (ps) | Up width minus dn width (ps) |
|---|---|---|---|
| -20 | 38.24 | 37.03 | -21.35 |
| -10 | 38.14 | 36.98 | -11.27 |
| -4 | 38.10 | 37.25 | -4.90 |
| -2 | 38.09 | 37.44 | -2.67 |
| 0 | 38.08 | 37.57 | -0.49 |
| +2 | 38.07 | 37.64 | 1.64 |
| +4 | 38.05 | 37.69 | 3.73 |
| +10 | 38.09 | 37.73 | 9.81 |
| +20 | 38.11 | 37.72 | 19.81 |

The width difference rises 1.065 ps per ps of lag from 0 to +2 ps and 1.09 ps per ps from -2 to 0 ps, against 1.000 and 1.008 from 10 to 20 ps. That accounts for 6.5 of the 7.2 % on the up side and 8.1 of the 9.0 % on the dn side at tt. The change already appears at the latch outputs, where fb to fq is 26.95 ps when fb leads by 10 ps or more and 27.60 ps when it lags by as much. Most of it happens within 4 ps of zero, where the falling edges of rqb and fqb overlap.

The cause is the reset NOR2 (rs0), which rqb and fqb drive besides their own latches. Its PMOS pair is in series, so the input that falls second is the one that switches rs0, and its gate then carries the Miller and channel charge of the stack. The input that falls first sees a lighter load. The later latch is therefore slowed by up to 0.65 ps, which stretches the width difference near zero. fqb drives the output-side device (Nmp_rn2), which is why the dn path sees most of the change. To confirm this, a second copy of the tt deck had rqb and fqb buffered by two inverters each before the NOR, with nothing else changed. Its figures were 101.9 % (up) and 102.4 % (dn), and fb to dn held within 0.03 ps at every lag. The buffers lengthened the reset pulse from 53.4 to 58.7 ps at zero lag.

A measurement artefact is ruled out. The time step moves a cycle's charge by less than 0.6 aC (see Bench), the static offset at zero lag (-21.3 aC) comes mostly from the constant term of the fit above, which does not depend on the lag, and the up-side slope through the +1 and +2 ps points alone is 26.4 uA, the same as with the zero point included.

## Effect on the loop

In lock the detector works inside the region of high gain. From the detector runs, zero net charge falls at fb lags of +0.8 ps (tt), +1.7 ps (ss_hot) and +0.5 ps (ff_cold), and the loop bench's largest edge error in lock is 2.4 to 7.1 ps. The slope through the points either side of the lock point is 107 to 114 % of the far gain. Averaged over ±4 ps it is 107 to 109 %, and over ±10 ps 104 to 107 %. The near gain therefore governs the small-signal loop in lock, not the DC pump current that the model uses.

The table gives the model's loop equations with Icp scaled by the mean of the two sides' near-to-far ratios. The fit values come from the model bench at tt (build/dev_detector_model_tt) and from a sign-off run of the model bench on a clean copy of the previous revision at ss_hot and ff_cold, whose circuits are the same. Every N from 8 to 15 is included, each at rscale and cscale of 0.8, 1.0 and 1.2, as the model bench sweeps them. These are estimates from the equations, not bench runs.

| Corner | Icp scale | Bandwidth, DC gain | Bandwidth, near gain | Peaking, near gain | Limits failed |
|---|---|---|---|---|---|
| tt | 1.081 | 12.50 to 15.60 MHz | 13.83 to 17.39 MHz | 0.70 to 1.50 dB | none |
| ss_hot | 1.099 | 15.71 to 19.33 MHz | 17.46 to 21.21 MHz | 1.14 to 1.83 dB | bandwidth at N = 10, 11, 14 and 15 |
| ff_cold | 1.081 | 9.75 to 14.75 MHz | 10.64 to 16.39 MHz | 0.66 to 1.60 dB | none |

At ss_hot the top bandwidths are 20.70, 20.38, 21.21 and 20.67 MHz at N = 10, 11, 14 and 15, all highest at rscale 1.2. Taking either side's ratio alone changes them by less than 0.05 MHz. The 20 MHz limit is crossed at ss_hot once the gain exceeds 1.034 times the DC current. Peaking falls slightly as the gain rises, so it does not fail.

## Fix

The model bench now runs this bench's deck at each corner and scales the pump current in the loop's equations by the mean of the two sides' near-to-far ratios (near_gain_pct), so the bandwidth and peaking rows judge the gain that the locked loop sees. The pump table was lowered for margin, from (7, 6, 6, 6, 5, ...) to (6, 6, 5, 5, 5, ...), in the logic's reset value and in the benches together. This moves N = 10, 11 and 12 (code 6 to 5) and N = 14 and 15 (code 7 to 6) at ss_hot, and N = 13 and 14 (code 6 to 5) at tt. No N moves at ff_cold. The figures after the change are in the note "Loop bandwidth above 20 MHz at ss_hot".

The order dependence itself is not removed. Driving the reset NOR from buffered copies of rqb and fqb brought the figure to about 102 % at tt in the trial above, but it lengthened the reset pulse, so the starving diode would have to be retrimmed to keep the pulse within 40 to 60 ps at ss_hot. That change was not made, and the trial was not run at ss_hot or ff_cold.
