# Run time of the detector and duty benches

The detector bench held its time step to 0.5 ps for the whole run and spent about 6.5 CPU minutes a corner, and it runs twice in CI, because the planted fault pfd_no_reset_delay reruns it at every corner. The model bench runs the same deck for near_gain_pct. The duty bench spent about 21 CPU minutes at tt on a loaded machine, most of it in its 32 transients at a fixed 2 ps step. The detector now takes short steps only where the circuit needs them and has a shorter warm-up, and the duty bench runs at 3 ps steps. Every row, lag and seed is measured as before.

## Detector bench

The deck now lets the truncation error set the time step, with chgtol at 1 aC (1e-18 C) and trtol at 1, and a largest step of 20 ps. With ngspice's default chgtol of 10 fC the truncation error never limits a step in these small devices, so the step goes straight to its largest value and the cycle's charge is wrong by up to 140 aC. At 1 aC the step stays short through every edge and the reset pulse and grows between them. Plain trap stopped with "timestep too small" at a kit buffer input (high_drive) once the step could grow to 5 ps, as in the note "Time step too small at a kit buffer input", so the deck damps trap with xmu = 0.45.

One zero-phase cycle now comes before the twelve measured lags, where there were three. The first edge pair puts the latches in reset, and the bias and pump have settled by the first measured cycle. Its charge and that of the last zero-phase cycle agree within 0.01 aC at every corner. ngspice finds no operating point of the detector at ff_cold, so the run still starts from uic.

These variants of the tt deck were run with ngspice outside the bench and compared cycle by cycle with the fixed 0.5 ps run of the same deck. The charge difference is the largest over the 12 measured cycles.

| Step control | Warm-up cycles | CPU time | Largest charge difference | gain_near_zero_pct |
|---|---|---|---|---|
| fixed 0.5 ps (before) | 3 | 391 s | | 107.19 % |
| up to 10 ps, default tolerances | 3 | stopped at 1.09 ns | | |
| up to 5 ps, default tolerances | 3 | stopped at 3.03 ns | | |
| up to 5 ps, xmu 0.45 | 3 | 42 s | 136 aC | -0.53 % |
| up to 5 ps, xmu 0.45, chgtol 1e-18, trtol 7 | 3 | 88 s | 0.65 aC | 107.75 % |
| up to 5 ps, xmu 0.45, chgtol 1e-18, trtol 1 | 3 | 134 s | 0.39 aC | 107.36 % |
| up to 20 ps, xmu 0.45, chgtol 1e-18, trtol 1 | 3 | 104 s | 0.40 aC | 107.34 % |
| up to 20 ps, xmu 0.45, chgtol 1e-18, trtol 1 (now) | 1 | 88 s | 0.40 aC | 107.33 % |

At ff_cold the new deck differs from the fixed 0.5 ps run by up to 0.87 aC within 4 ps of zero and by 2.2 aC at +20 ps, and the figure reads 107.6 % against 107.0 %. A rerun of the new deck at ff_cold with chgtol at 0.25 aC moved no cycle by more than 0.09 aC, so the new runs have converged and most of that difference is the error of the fixed 0.5 ps step at ff_cold. For scale, fixed steps of 1 ps had moved a cycle's charge by up to 7 aC at tt.

The clean detector's charges at 1 ps steps of lag differ by 26 to 29 aC, so they stay well resolved. The faulted detector (tests/faults/pfd_no_reset_delay.patch) pumps no charge within 2 ps of zero with the new deck too, and its charges at ±4 ps and beyond agree with the record of the old deck within 2.2 aC.

## Duty bench

The duty bench's transients now run at 3 ps steps, about 90 points a cycle at 3.75 GHz. At tt every seed's duty cycle came within 0.05 % of its value at 2 ps (0.003 % on the mean), and the seeds took 641 s of CPU time against 1050 s. Steps of 4 ps would have halved the time, and at tt they moved the duty cycle of the nominal run and of seeds 2, 6 and 10 by at most 0.01 % and the period by 0.05 %. At ff_cold, however, the settling run at 4 ps stopped with "timestep too small" at the input of a band bit's kit buffer (band0_drive) at 26.5 ns, at 12.4 ns with xmu = 0.45, and at 0.7 ns with gear. The same run at 3 ps reached 60 ns.

The window of each seed stays at 14 to 30 ns. The restorer's bias still settles with a time constant of about 12 ns after the start, so an earlier window reads closer to 50 %: 12 to 26 ns moved seed 6 from 51.702 to 51.674 % and seed 10 from 50.216 to 50.234 %. Every seed, the nominal run and the offset check still run in one ngspice process, after the settling run.

The lock point (the ring bank at three vring values, the regulator and the ring runs at 3.75 GHz) took 222 s of the 1281 s at tt before the change, and 206 to 212 s of about 850 s at each corner after it. It comes from the spur bench's lock point and was left as it is.

## Runs

Every figure below is from `signoff sim signoff/maistep.toml BENCH --corner CORNER -j 1` on the schematic, on the working tree of 21 December 2026, under `/usr/bin/time -v` (user plus system time) on the shared 8-core machine while other benches ran. The ff_cold detector run before the change is the old deck run with ngspice alone on the same netlist. The other figures before the change, where no CPU time is given, are those of the datasheet and were not rerun. The faulted run used a copy of the project with `tests/faults/pfd_no_reset_delay.patch` applied.

| Bench | Corner | CPU before | CPU after | Figure before | Figure after |
|---|---|---|---|---|---|
| detector | tt | 391 s | 95 s | 107.19 % | 107.33 % |
| detector | ss_hot | | 82 s | 109.7 % | 109.69 % |
| detector | ff_cold | 376 s | 95 s | 106.95 % | 107.61 % |
| detector, pfd_no_reset_delay | tt | | 67 s | -0.002 % | -0.012 % |
| duty | tt | 1281 s | 855 s | 50.22 to 51.70 % | 50.21 to 51.70 % |
| duty | ss_hot | | 848 s | 50.31 to 51.83 % | 50.31 to 51.83 % |
| duty | ff_cold | | 816 s | 50.17 to 51.63 % | 50.18 to 51.64 % |

Taken over both sides from these runs, as the model bench takes it (near_gain_pct), the near gain is 108.0 % at tt, 109.9 % at ss_hot and 108.7 % at ff_cold, against 108.1, 109.9 and 108.1 % in the datasheet. The model bench itself was not rerun.
