# Detector gain near zero phase error

The detector's reset delay (rs0 to rd1 to rst, about 50 ps) keeps both pump switches on long enough to conduct fully when ref and fb arrive together. Without it the reset pulse ends before the switch gates have swung, and small phase errors pump no charge. The loop then has a dead zone around lock, where its gain and bandwidth collapse.

## Bench

The detector bench (`benches/detector.sp`, post script `benches/detector.py`) drives the detector, DAC, bias and pump as they are wired in the core. Every control bit, ref and fb come from sources through 50 ohm and the kit buffer. vctrl is held at the 0.45 V preset by a source, and the pump runs at code 5 (24 uA), the default table's entry for band 16. After three cycles at zero phase for the bias to settle, each 250 MHz cycle has its own fb lag, in this order: 0, +1, -1, +2, -2, +4, -4, +10, -10, +20, -20 and 0 ps. A positive lag is a late fb, which should pump up. The net charge into the vctrl source is integrated over each cycle.

The post script fits the slope of charge against lag on each side of zero, from 0 to 2 ps (near) and from 10 to 20 ps (far). The figure `detector.gain_near_zero_pct` is the near slope as a percentage of the far slope, on the side where it is lower. The far slopes are also printed as `up_gain_ua` and `dn_gain_ua`, and they should match the pump's DC currents. The run fails when a far slope is not positive, or when the zero-lag charge at the end of the run differs from the one at the start by more than 0.3 ps of phase.

The time step is held to 0.5 ps. At tt, 1 ps steps moved a cycle's charge by up to 7 aC (0.3 ps of phase) from its value at 0.5 ps. With 0.25 ps steps every cycle came within 0.6 aC of its value at 0.5 ps, although that run stopped with "timestep too small" in its last cycle. Runs with 2 ps steps stopped in the same way. At 0.5 ps the ±1 ps points lie 26 to 27 aC from the zero point at tt, so they are well resolved. A run takes 2.1 to 3.5 CPU minutes, depending on the corner and the machine's load.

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

The clean detector has 7 to 10 % more gain within 2 ps of zero than at 10 to 20 ps, at every corner. The cause was not investigated. The model uses the DC current, so it understates the loop gain near lock by that much. The loop's equations on the ss_hot fit, with the pump current raised by 7 and 10 %, give a top bandwidth of 20.7 and 21.2 MHz against the 19.3 MHz of the model (an estimate, not a bench run). That is above the 20 MHz limit. The model fit should take the near gain from this bench, or the pump table should be centred with it in mind.
