# CI time on 8 and on 2 cores

The clean-clone CI run of commit 5e43cb9 (`bash .ci/run` with an empty HOME and CI=true, on an 8-core machine with nothing else running, under `/usr/bin/time -v`) ended in SIGNOFF PASS with exit 0. It took 2325 s of wall time and 13204 s of CPU (13055 s user and 150 s system), about 220 CPU minutes. The spec check passed 29 of 29 items in 1796 s and the faults check 4 of 4 in 469 s, and the 498 unit tests passed. Both figures are still above the aim of 30 minutes and 200 CPU minutes. On a 2-core machine the run would need at least 110 minutes, within CI's 120-minute limit by less than a tenth.

A second clean-clone run, of commit 8a7763f (the duty and supply benches' settled states read in one place, the lock search's first reach moved into the search, no change to any run), ended in SIGNOFF PASS with every figure equal to the run of 5e43cb9. It took 2030 s of wall time and 11275 s of CPU (11138 s user and 137 s system), about 188 CPU minutes, with the spec check in 1519 s, the faults check in 452 s and 505 unit tests passed. The same simulations thus took 15 % less CPU in one run than in the other on the same idle machine, a wider spread than the 7 % seen between the runs of 13c8d09 and a16ba34, so the 200 CPU minutes are met in one of the two runs and not with a margin that covers that spread. On 2 cores the run of 8a7763f would need at least 94 minutes.

The runs before it, on the same machine, were those of ae4f2c6 (4748 s, 506 CPU minutes), 13c8d09 (2928 s, 288 CPU minutes) and a16ba34 (2661 s, 267 CPU minutes). The runs of 13c8d09 and a16ba34 made the same simulations and gave every figure equal, and their CPU differed by 7 %, which is the spread to allow when two runs are compared.

## Where the CPU goes

The shares below are those of the run of 5e43cb9, with the run of 8a7763f beside them. They were taken by sampling the CPU time of every process of the run every 3 s and sorting each by its run folder. Processes shorter than one sample (the unit tests, apt and pip) are in the remainder.

| Bench | Points | CPU (min) | Per point (min) | 8a7763f (min) | a16ba34 (min) | ae4f2c6 (min) |
|---|---|---|---|---|---|---|
| loop | 3 | 66.0 | 22.0 | 58.3 | 81.0 | 118.4 |
| ripple | 12 | 38.6 | 3.2 | 31.3 | 43.3 | 73.5 |
| divider | 12 | 17.5 | 1.5 | 13.2 | 20.4 | 31.9 |
| bands | 12 | 16.7 | 1.4 | 15.7 | 26.7 | 52.0 |
| flow, fault flow_period_ns | 1 | 11.4 | 11.4 | 10.4 | 10.1 | 16.3 |
| flow (2 threads) | 1 | 10.5 | 10.5 | 9.4 | 10.8 | 17.1 |
| supply | 3 | 10.5 | 3.5 | 7.8 | 10.7 | 28.3 |
| spur | 4 | 9.2 | 2.3 | 7.0 | 9.6 | 40.2 |
| duty | 3 | 9.0 | 3.0 | 7.0 | 21.5 | 46.5 |
| model | 3 | 7.4 | 2.5 | 6.0 | 9.3 | 26.3 |
| detector | 3 | 2.9 | 1.0 | 2.4 | 3.8 | 4.7 |
| detector, fault pump_mirror_ratio | 3 | 2.8 | 0.9 | 2.5 | 3.3 | 22.9 (on the model bench) |
| budget | 1 | 2.4 | 2.4 | 1.7 | 2.3 | 7.4 |
| detector, fault pfd_no_reset_delay | 3 | 2.0 | 0.7 | 1.9 | 2.6 | 3.2 |
| logic and its fault | 2 | 1.5 | 0.8 | 1.8 | 1.8 | 2.1 |
| remainder (unit tests, signoff, the progress printer, installs) | | 11.7 | | 11.5 | 8.0 | 15.4 |

The loop bench's whole core on transistors takes about 12 CPU minutes a corner at its fixed 2 ps step, and its settling run about 5. The flow and its fault did not change, and their difference lies within the spread above.

## Wall time

signoff starts the benches in the order in which the limits file's rows first name them, so the deck benches (bands, ripple, divider) fill the 8 cores first, then the model, budget, supply, spur and duty benches, and the loop bench comes after them. In the run of 5e43cb9 it started 14.1 minutes in (16.8 in the run of a16ba34), its three corners took 15.5 to 16 minutes each side by side, and it ended 30.8 minutes in, which set the end of the spec check. The faults check ran after it, and the flow's fault took 7.6 minutes of it on 2 threads. In the run of 8a7763f the loop bench started 11.7 minutes in and ended 26.2 minutes in, and the flow's fault took 7.4 minutes.

On 2 cores the CPU sum sets the time, at least 110 minutes. The longest chain of runs that can't overlap is one corner of the loop bench (the ring bank and the tuning runs, about 3 minutes, then the transistor run of about 12 minutes beside the settling runs) followed by the flow's fault (about 8 minutes on 2 threads), about 23 minutes.

## Cuts made, and what they saved

The rows without a mark are the second round, whose CPU now is that of the run of 13c8d09. The rows of the third round give the CPU of the run of 5e43cb9 against that of a16ba34.

| Bench | Change | CPU before | CPU now |
|---|---|---|---|
| every bench with a ring bank | 70 steps of a bounding period up to 3 ps, band bits held through the buffer's on-resistance, 20 rough periods a band (note "The block fits spent most of the model bench's CPU") | 206 s a bank | 60 to 80 s a bank |
| loop | static bits held through the buffer's on-resistance in the transistor and preset runs, preset run at up to 50 ps (note "Static control lines and the preset step in the loop bench") | 39.5 min a corner | 29.1 min a corner |
| ripple | start from an operating point, gate at 1.5 ns, 3 ps steps, the hold as a second run at 6 ps (notes "Counter benches at 3 ps steps" and "Ripple hold as a second transient") | 6.1 min a point | 3.5 min a point |
| bands | a chain of short runs with a step per band, waits at 1.5 times the step, a start that ends once vring has settled (note "The bands bench as a chain of short runs") | 4.3 min a point | 2.5 min a point |
| duty | band lines held through resistors | 15.5 min a corner | 8.8 min a corner |
| divider | 3 ps steps, static lines held | 2.7 min a point | 1.6 min a point |
| supply | static bits held, divider runs to the first counted edge, detector step set by the truncation error, pump at one code (note "CPU of the supply and budget benches") | 9.4 min a corner | 4.3 min a corner |
| spur | step set by the truncation error, static lines held (note "Spur bench step set by the truncation error") | 10.1 min a point | 2.9 min a point |
| model | the ring bank above, a shorter detector reset run, lock runs to 2.5 us, the preset run above | 8.8 min a corner | 3.7 min a corner |
| pump fault | aimed at the detector bench's pump_up_gain row, which judges the pump's current at code 5, instead of the model bench's bandwidth | 22.9 min | 2.7 min |
| flow and its fault | cells padded by a site, pin access computed once, routing to M5, floorplan and placement in one session (note "Detailed router passes of the control logic") | 17.1 and 16.3 min | 11.6 and 10.9 min |
| budget | kick run at 2 ps, band bits held, pump at one code | 7.4 min | 2.7 min |
| progress printer | reads only the bench log places, every 3 s | 1.7 min | 0.1 min |
| bands (third round) | the bias run only in the first start and ibias then held at its level, reg_en through the buffer's resistance, one restorer of twice the size standing in for both restorers, steps up to 16 ps (note "Devices and steps of the bands bench") | 2.2 min a point | 1.4 min a point |
| ripple and divider (third round) | ibias held at the bias's level through its output resistance, both found at an operating point of the bias alone, the output buffer stood in for by its input gates, and in the divider N set once the held chain's clock gate has shut (note "Counter benches with the bias line held") | 3.6 and 1.7 min a point | 3.2 and 1.5 min a point |
| duty (third round) | seeds started from the last point of the settling run, each seed's restorer bias kicked twice to its own settled level, 24 measured cycles (note "Duty seeds started settled and their bias kicked to its own level") | 7.2 min a corner | 3.0 min a corner |
| loop (third round) | transistor run started from the tuning runs' last points and released at 2 ns (88 ns instead of 106), settling runs to 300 ns, the first tuning root kept within 1.41 mV (note "Loop bench CPU, third round") | 27 min a corner | 22 min a corner |
| every bench with a ring bank, model, detector and supply (third round) | bands between the end bands run for 18 periods of the line through the end bands, the model's reset pulse taken from the detector deck, no detector cycles at ±4 ps, the supply tone run's wait as a run of its own at 3 ps (note "Shorter ring bank, detector deck and supply wait") | model 3.1, detector 1.3 min a corner | model 2.5, detector 1.0 min a corner |

Every row is met at every corner after the cuts. Each cut was checked against a run at a finer step or against the run before it, as its note gives.

## What was tried and not kept

- Longer steps in the loop bench's settling and transistor runs stopped with "timestep too small" at the detector (note "Longer steps in the settling and transistor runs stopped at the detector").
- The duty seeds started from the nominal run's settled state drifted on their own bias, and the bench failed its drift check (note "Duty seeds from a settled state").
- Steps over 3 ps in the counter windows, the ring bank and the duty runs, and over 8 ps in the bands waits (before reg_en and the bias were held there), stopped with "timestep too small" (notes "Counter benches at 3 ps steps" and "Long steps stalled the bands bench at its 50 ohm inputs").
- A faster tone run in the supply bench (a variable step, 3 ps, the default reltol or a shorter wait) moved its figure or failed its fit check. A 40 ns wait failed the fit check at ff_cold, and a 20 ns wait with the bank's plates and the restorers' biases preset still moved the 10 MHz deviation by 4 to 7 % (note "Supply tone run's wait kept at 70 ns").
- The loop bench's transistor run at a fixed 3 ps ran through at ff_cold but moved the residual by 1.4 ps (note "Transistor loop run at 3 ps moved the residual"), and a 10 ns hold from the operating point left the ring 460 ppm fast and the correction under its limit (note "A shorter hold lost the loop's first error").
- Spur trials two cycles earlier moved the spur at tt by 0.3 dB through a slightly different placement (note "Spur trials two cycles earlier were not kept").
- The counter windows at 3.5 ps and 4 ps with trap, damped trap, gear or the default solver stalled, and the divider started from an operating point opened its clock gate before the release (note "Counter bench cuts that were not kept").
- The logic router's 0th iteration left about 300 violations with every utilisation, padding, layer adjustment, top layer, clock layer and cell list tried, so its second full pass stayed (note "First-pass violations of the logic router"). Leaving out the filler cells saved about 16 CPU seconds a run and was not kept, because a layout needs them (note "Flow stages that no row reads").

## What is left

The loop bench's transistor run at its fixed 2 ps (about 36 of the 66 minutes) and its settling run, the ripple bench's 64 ns window at 3 ps, and the flow's two full passes of the detailed router, once in the spec check and once under its fault, are the largest shares. Each of them stopped or moved its figure when a longer step was tried, the ripple's window and the loop's 16 reference cycles are set by their rows, and the router's passes come from pin access inside the kit's complex cells. What remains would need fewer devices in the measured paths or a router run of one pass, and neither was found in three rounds of cuts.
