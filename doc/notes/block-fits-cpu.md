# The block fits spent most of the model bench's CPU

The ring bank (`blocks.ring_bank`) runs in the model, loop, spur, duty, supply and budget benches, 20 times in a CI run. It ran three decks a corner, one for each vring, each with five bands at a fixed 2 ps from uic, and took about 206 CPU seconds a corner. The model bench also ran the detector's reset pulse (about 56 s), the detector deck for the gain near zero (85 to 107 s) and four pump sweeps (10 to 19 s each), and the same again for the planted fault pump_mirror_ratio. The figures below are from the runs listed under Runs, and every one of them is on the schematic.

## Ring bank

Each band still runs from uic with a kick on ring_out, because from uic the ring settles faster than from its operating point. At ff_cold, band 0 and 0.50 V, the 1 ps run from uic came within 0.05 % of its final period after 7 cycles, and from the operating point after 13. The band bits now come from a source through the kit buffer's on-resistance (1340 ohm high, 970 ohm low, BUFx2_ASAP7_75t_R at tt with 10 uA drawn), because they are static through each run. With the kit buffers, trap stalled at their inputs from uic with steps over 2 ps, as before.

| Setting | Before | Now |
|---|---|---|
| Band bits | kit buffer through 50 ohm | source through 1340 or 970 ohm, with the wire load |
| Step | 2 ps for every band | 70 steps of a period that no corner undercuts (200 ps at band 0 and 0.45 V, 3.5 % longer a band, as 1 / vring), at most 3 ps |
| Run | 1 ns and 24 rough periods | 1 ns and 20 rough periods, which leaves the 10 measured cycles to a corner 1.3 times slower than the rough period |

The slowest sign-off point (ss_hot, band 31, 0.40 V) is 1.15 times slower than its rough period, and the slowest point met so far, ss transistors at -20 C and 0.665 V (the crossing slow_cold) at band 31 and 0.40 V, is 1.21 times slower (1161.9 ps).

These runs stopped with "timestep too small", and they set the 3 ps limit:

| Deck | Step | Where it stopped |
|---|---|---|
| operating-point start, kit buffers | 3 ps | band0_drive at 2.2 ns (ff_cold, band 0, 0.50 V) |
| operating-point start, band bits through 970 ohm to 1.2 kohm | 3 ps | band0 at 3.6 to 5.6 ns (same point) |
| uic, band bits through their resistors | 4.0 to 6.7 ps | band0 at 7.6 to 10.3 ns (ff_cold, seven of the nine runs of bands 16, 21 and 31) |
| uic, band bits straight from their sources | 5.4 to 6.7 ps | xring.n2 at 7.9 to 11.8 ns (ff_cold, band 31, every vring) |

Trap damped with xmu = 0.45 ran through at 3 ps but read band 0 at ff_cold and 0.50 V 0.16 % short.

Trap reads the ring's period long by about the square of the step. At the two ends of the bank the new bench agrees with a run of the same deck at 1 ps, and with the baseline at 2 ps:

| Point | 1 ps (ps) | Baseline (ps) | Now (ps) | Now against 1 ps | Now against baseline |
|---|---|---|---|---|---|
| ff_cold, band 0, 0.50 V | 181.0272 | 181.0760 | 181.1127 | +0.047 % | +0.020 % |
| ff_cold, band 6, 0.50 V | 219.8078 | 219.8484 | 219.9106 | +0.047 % | +0.028 % |
| ss_hot, band 31, 0.40 V | 1106.1249 | 1106.1329 | 1106.1362 | +0.001 % | +0.000 % |
| ss_hot, band 21, 0.40 V | 842.7314 | 842.7758 | 842.7899 | +0.007 % | +0.002 % |

Over all 15 periods of each corner, the largest difference from the baseline is +0.018 % at tt, +0.008 % at ss_hot and +0.028 % at ff_cold. The bank equation's error at the check band is unchanged within 0.002 %:

| Corner | Check band error before (0.40, 0.45, 0.50 V) | Now |
|---|---|---|
| tt | +0.201, +0.285, +0.371 % | +0.202, +0.285, +0.371 % |
| ss_hot | +0.334, +0.451, +0.577 % | +0.332, +0.451, +0.579 % |
| ff_cold | +0.123, +0.175, +0.220 % | +0.123, +0.175, +0.220 % |

The other benches' banks run through as well. At ff_cold with rscale and cscale at 1.2 (the spur bench's ref_spur_passives_high point) the check band's errors are +0.179, +0.273 and +0.368 %, as in the baseline, and the supply bench's bank (bands 0, 6 and 16, check band 3) at ss_hot gives +0.763, +0.886 and +1.005 % against +0.764, +0.888 and +1.006 %.

The bank now takes 60 to 80 CPU seconds a corner, against 206 to 210 s, and the supply bench's smaller bank 44 s. Every corner runs the same steps, so the spread comes from the load on the shared machine. If the ring becomes faster than at ff_cold, the step bound and this comparison must be repeated.

## Detector runs

The reset pulse widths depend on the time since the last edge pair. With the pairs 2 ns apart the widths at tt grew by 0.31 ps, so the pairs stay one reference period apart. The first pair only sets the latches, so it now comes at 1 ns (was 2 ns), and the run ends 0.4 ns after the second pair (was 1 ns), 5.4 ns in place of 7 ns. The enables and the pump code come from their sources through the buffer's on-resistance, and ref and fb keep their kit buffers. The widths agree with the baseline within 0.001 ps at every corner (tt up 53.32 ps and dn 53.84 ps, late up 152.00 ps and dn 52.22 ps), and the run takes 38 to 40 CPU seconds.

The detector deck (`benches/detector.sp`) holds its high and low lines the same way. Its step control, lags and warm-up are unchanged. At tt every cycle's charge came within 0.02 aC of the baseline.

| Corner | gain_near_zero_pct before | Now | near_gain_pct before | Now | Detector bench CPU before | Now |
|---|---|---|---|---|---|---|
| tt | 107.33 % | 107.37 % | 108.04 % | 108.06 % | 90 s | 85 s |
| ss_hot | 109.69 % | 109.67 % | 109.90 % | 109.90 % | 82 s | 75 s |
| ff_cold | 107.61 % | 107.60 % | 108.69 % | 108.68 % | 107 s | 89 s |

With tests/faults/pfd_no_reset_delay.patch applied, the deck reads -0.014 % at tt, 0.019 % at ss_hot and -0.010 % at ff_cold, so the fault is still caught at every corner.

## Pump sweeps and lock runs

The pump sweeps are DC runs, so every control line is a source through the buffer's on-resistance. At tt the four runs took 13.2 CPU seconds against 38.5 s with the kit buffers, and every current at 0.45 V moved by less than 5 ppm. The slopes of the nearly flat currents moved by up to 0.2 % at tt and 3.5 % at ff_cold (pump_up_4_b), well within what the solver's reltol allows on a current of tens of uA across the 0.1 V of the sweep.

The lock runs end at 2.5 us, where they ended at 3.5 us. Every N locks by 1.3 us at every corner, and a run to 2.5 us can still show any lock time up to 2.2 us with its 300 ns hold. With the baseline's fit at ff_cold both lengths give the same eight lock times, and the eight runs took 45 CPU seconds against 66 s.

## Model bench

| Corner | CPU before | CPU now | Wall now | bw_mhz before | Now | peaking_db before | Now | lock_us before | Now |
|---|---|---|---|---|---|---|---|---|---|
| tt | 525 s | 266 s | 2.8 min | 12.198 to 17.372 | 12.193 to 17.371 | 1.599 | 1.600 | 0.884 to 0.972 | 0.880 to 0.972 |
| ss_hot | 507 s | 296 s | 3.7 min | 15.080 to 19.540 | 15.074 to 19.531 | 1.896 | 1.897 | 0.860 to 1.300 | 0.904 to 1.296 |
| ff_cold | 544 s | 283 to 358 s | 3.1 to 3.9 min | 10.704 to 16.518 | 10.696 to 16.512 | 1.598 | 1.599 | 0.736 to 0.864 | 0.728 to 0.860 |

The CPU before is the sum of the bench's ngspice and Icarus processes in the CI run of ae4f2c6, and the CPU now is the whole bench under `/usr/bin/time -v`. The two runs at ff_cold gave the same figures, and their CPU differed by a quarter with the load of the machine. No bandwidth moved by more than 0.01 MHz and no peaking by more than 0.002 dB. The lock time of one N moved by up to 44 ns (N = 10 at ss_hot) and 64 ns (N = 13 at ff_cold). The lock time is the last exit of the phase error from 10 ps, so a peak of the ringing tail that crosses 10 ps by a little moves it by a whole cycle of the loop's ringing. The new fit at ff_cold run to 3.5 us gives the same lock times as at 2.5 us, so the moves come from the fit and not from the run length. The regulator's fitted offset at ss_hot moved from 8.36 to 8.26 mV, because its operating point is found within reltol, about 0.46 mV at vring, and the same deck gave 8.36 and 8.26 mV for two load slopes that differ in their sixth digit.

With tests/faults/pump_mirror_ratio.patch applied, the model bench reads 5.65 to 7.75 MHz at tt and 7.06 to 9.02 MHz at ss_hot (22 of 72 points below 8 MHz), so the bandwidth row still catches the fault. It was not run at ff_cold.

What remains a corner is the detector deck (75 to 107 s), the preset run (about 64 s), the ring bank (60 to 80 s), the lock runs (about 45 s), the reset pulse run (about 40 s) and the pump sweeps (13 to 22 s). The detector deck's step control was set against a fixed 0.5 ps run (the note "Run time of the detector and duty benches"), and a looser one moved the figure by 0.4 %, so it was left as it is.

## Runs

Every run was made on the working tree of 21 December 2026 on the shared 8-core machine, with a load of 8 to 9 from other runs.

| Figures | Command |
|---|---|
| model bench | `signoff sim signoff/maistep.toml model --corner CORNER -j 2 --out build/work/blocks/model_CORNER` |
| detector bench | `signoff sim signoff/maistep.toml detector --corner CORNER -j 1 --out build/work/blocks/detector_CORNER` |
| faulted detector | the same, in a copy of the project with tests/faults/pfd_no_reset_delay.patch applied |
| ring bank, reset pulse, pump sweeps, lock runs, 1 ps runs | `blocks.ring_bank`, `blocks.detector_reset`, `blocks.pump_currents` and `model.lock_run` called from Python, outside signoff, with the header and cell netlist that signoff wrote for the corner |
| slow_cold and passives-high ring runs | the same calls, with the ss_hot header at -20 C and the ff_cold header with rscale and cscale at 1.2 |
| baseline | the CI run of ae4f2c6, its run folders and its process list |
