# Doubled wire loads

No layout of Maistep exists, so the wire load of 0.15 fF on every local net (the corner parameter cwire) stands in for the wiring. To see how much margin the wiring can take, every row is run again with that load doubled. `make wire-loads` runs `signoff run signoff/maistep.toml -D cwire=0.3f` and compares its figures with those of the last sign-off run at 0.15 fF, row by row, with `benches/wire_loads.py`.

## Runs

| Load | Run | Source |
|---|---|---|
| 0.15 fF | `signoff run signoff/maistep.toml` of commit 6ad3ae9, whose loop bench stopped at ff_cold on a band count (the note "The band count stopped at ff_cold"), so the loop bench's rows at ff_cold come from `signoff sim signoff/maistep.toml loop --corner ff_cold` with the count's time step mended, and those at tt and ss_hot from the sign-off run's own loop bench logs | schematic and model |
| 0.3 fF | `signoff run signoff/maistep.toml -D cwire=0.3f` of the working tree of commit 6ad3ae9 before the spur and duty benches were added to the configuration, and `signoff sim signoff/maistep.toml spur duty -D cwire=0.3f` of commit 6ad3ae9 for those two rows. Its band counts ran at 4 ps and did not stop. | schematic and model |

The table was made by `python3 -m benches.wire_loads signoff/maistep.limits.toml BASE DOUBLED`, where BASE and DOUBLED are the runs' values tables joined as described above. Each figure is the row's worst value, the one with the least margin to its limit, with the corner and point where it occurs. The margin is the distance to the nearer limit in the row's unit, negative when the row fails.

| Row | Limit | 0.15 fF | 0.3 fF | Margin at 0.15 fF | Margin at 0.3 fF | Change |
|---|---|---|---|---|---|---|
| band_cover | >= 0 % | 30.07 (ff_cold temp=-20 vdd=0.735) | 30.1 (ff_cold temp=-20 vdd=0.735) | 30.07 | 30.1 | +0.0274 |
| band_overlap | >= 25 % | 73.28 (ss_hot temp=110 vdd=0.735) | 73.37 (ss_hot temp=110 vdd=0.735) | 48.28 | 48.37 | +0.0922 |
| ripple_hold | <= 0 | 0 (tt temp=-20 vdd=0.665) | 0 (tt temp=-20 vdd=0.665) | 0 | 0 | +0 |
| divider_fast | <= 0 | 0 (tt temp=-20 vdd=0.665) | 0 (tt temp=-20 vdd=0.665) | 0 | 0 | +0 |
| bandwidth | >= 8 and <= 20 MHz | 19.33 (ss_hot) | 19.31 (ss_hot) | 0.6655 | 0.6902 | +0.0247 |
| peaking | <= 2 dB | 1.873 (ss_hot) | 1.874 (ss_hot) | 0.1273 | 0.1261 | -0.0012 |
| lock_time | <= 2 us | 1.292 (ss_hot) | 1.284 (ss_hot) | 0.708 | 0.716 | +0.008 |
| jitter | <= 4 ps | 2.026 (tt) | 2.032 (tt) | 1.974 | 1.968 | -0.00655 |
| jitter_stretch (stretch) | <= 3.5 ps | 2.026 (tt) | 2.032 (tt) | 1.474 | 1.468 | -0.00655 |
| supply_jitter | <= 40 ps | 2.675 (tt) | 2.699 (tt) | 37.33 | 37.3 | -0.02409 |
| supply_jitter_stretch (stretch) | <= 25 ps | 2.675 (tt) | 2.699 (tt) | 22.33 | 22.3 | -0.02409 |
| ref_spur | <= -35 dBc | -71.87 (ff_cold) | -80.93 (ff_cold) | 36.87 | 45.93 | +9.059 |
| duty_cycle | >= 45 and <= 55 % | 51.83 (ss_hot) | 51.87 (ss_hot) | 3.17 | 3.126 | -0.0443 |
| power | <= 20 mW | 4.87 (tt) | 4.883 (tt) | 15.13 | 15.12 | -0.01235 |
| lock_typical_phase | <= 10 ps | 2.618 (tt) | 2.199 (tt) | 7.382 | 7.801 | +0.4195 |
| lock_typical_freq | <= 100 ppm | 64.74 (tt) | 63.23 (tt) | 35.26 | 36.77 | +1.51 |
| lock_corners_phase | <= 10 ps | 7.123 (ff_cold) | 6.883 (ff_cold) | 2.877 | 3.117 | +0.2404 |
| lock_corners_freq | <= 100 ppm | 64.74 (tt) | 63.23 (tt) | 35.26 | 36.77 | +1.51 |
| loop_count | <= 0 | 0 (tt) | 0 (tt) | 0 | 0 | +0 |
| loop_correction | >= 1 ps | 3.305 (ss_hot) | 2.966 (ss_hot) | 2.305 | 1.966 | -0.3395 |
| model_peak_error | <= 20 % | 5.145 (ss_hot) | 4.491 (ff_cold) | 14.86 | 15.51 | +0.6534 |
| model_settling | <= 20 % | 19.44 (ss_hot) | 34.37 (ss_hot) fails | 0.5561 | -14.37 | -14.93 |
| logic_bench | <= 0 | 0 (tt) | 0 (tt) | 0 | 0 | +0 |
| logic_reset | <= 0 | 0 (tt) | 0 (tt) | 0 | 0 | +0 |
| logic_setup_slack | >= 0 ns | not measured | not measured |  |  |  |
| logic_hold_slack | >= 0 ns | not measured | not measured |  |  |  |
| logic_route | <= 0 | not measured | not measured |  |  |  |

## Findings

One row fails only with doubled wire loads. model_settling, the agreement of the model's settling time with the transistors after a 200 ps phase step, reads 34.4 % at ss_hot against 20 %. The transistor settling run settles in 128 ns with doubled loads against 144 ns at 0.15 fF, while the model, fitted at each load, settles in 172 ns at both. The peak errors agree within 2.1 %. The settling time is the last exit from 10 ps of error on a slow tail, so a change of a few picoseconds over the first cycles moves it by several reference cycles, and the row had only 0.6 % of margin at 0.15 fF. The cause in the circuit is not clear yet, so the circuit is unchanged and the finding stands on the open list.

Every other row holds at both loads. The loop's residual and frequency error improve slightly, loop_correction at ss_hot falls from 3.31 to 2.97 ps against its 1 ps limit, and the reference spur at ff_cold falls from -71.9 to -80.9 dBc, because the extra capacitance filters the ripple on vctrl and vring. The counters still count exactly, and the bands' margins and the duty cycle move by less than 0.1 %. The logic's flow rows are not built yet at either load.
