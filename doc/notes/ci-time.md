# CI time on 8 and on 2 cores

The clean-clone CI run of commit 13c8d09 (`bash .ci/run` with an empty HOME and CI=true, on an 8-core machine with nothing else running, under `/usr/bin/time -v`) ended in SIGNOFF PASS with exit 0. It took 2928 s of wall time and 17257 s of CPU (17095 s user and 163 s system), about 288 CPU minutes. The spec check passed 29 of 29 items in 2407 s and the faults check 4 of 4 in 456 s, and the 450 unit tests passed. The run before the cuts below, of commit ae4f2c6 on the same machine, took 4748 s and 506 CPU minutes. Both are still above the aim of 30 minutes and 200 CPU minutes, and on a 2-core machine this run would need at least 144 minutes, past CI's 120-minute limit.

A second clean-clone run, of commit a16ba34 (the pump's line check moved into one place in benches/blocks.py, no change to any deck), ended in SIGNOFF PASS with every figure equal to the run of 13c8d09. It took 2661 s of wall time and 16045 s of CPU (15892 s user and 153 s system), about 267 CPU minutes, with the spec check in 2186 s and the faults check in 425 s. The same simulations thus cost 7 % less CPU in one run than in the other on the same idle machine, which is the spread to allow when two runs are compared. Its shares by bench were loop 81.0, ripple 43.3, bands 26.7, duty 21.5, divider 20.4, flow 10.8 and its fault 10.1, supply 10.7, spur 9.6, model 9.3, detector 3.8, pump fault 3.3, detector fault 2.6, budget 2.3 and logic and its fault 1.8 CPU minutes. On 2 cores it would still need at least 134 minutes.

## Where the CPU goes

The shares below were taken by sampling the CPU time of every process of the run every 3 s and sorting each by its run folder. Processes shorter than one sample (the unit tests, apt and pip) are in the remainder.

| Bench | Points | CPU (min) | Per point (min) | In the run of ae4f2c6 (min) |
|---|---|---|---|---|
| loop | 3 | 87.3 | 29.1 | 118.4 |
| ripple | 12 | 41.9 | 3.5 | 73.5 |
| bands | 12 | 30.0 | 2.5 | 52.0 |
| duty | 3 | 26.4 | 8.8 | 46.5 |
| divider | 12 | 19.1 | 1.6 | 31.9 |
| supply | 3 | 13.0 | 4.3 | 28.3 |
| spur | 4 | 11.6 | 2.9 | 40.2 |
| flow (2 threads) | 1 | 11.6 | 11.6 | 17.1 |
| model | 3 | 11.2 | 3.7 | 26.3 |
| flow, fault flow_period_ns | 1 | 10.9 | 10.9 | 16.3 |
| detector | 3 | 4.2 | 1.4 | 4.7 |
| detector, fault pump_mirror_ratio | 3 | 2.7 | 0.9 | 22.9 (on the model bench) |
| budget | 1 | 2.7 | 2.7 | 7.4 |
| detector, fault pfd_no_reset_delay | 3 | 2.1 | 0.7 | 3.2 |
| logic and its fault | 2 | 1.8 | 0.9 | 2.1 |
| remainder (unit tests, signoff, the progress printer, installs) | | 10.7 | | 15.4 |

The loop bench's whole core on transistors takes about 14.5 CPU minutes a corner at its fixed 2 ps step, and its settling run about 7. The ring bank, which six benches run at every corner, now takes 20 to 30 CPU seconds a voltage.

## Wall time

signoff starts the benches in the order in which the limits file's rows first name them, so the deck benches (bands, ripple, divider) filled the 8 cores first and the loop bench started about 19 minutes in. Its three corners ended about 36 minutes in, which set the end of the spec check. The faults check ran after it, and the flow's fault took 7.5 minutes of it on 2 threads.

On 2 cores the CPU sum sets the time, at least 144 minutes. The longest chain of runs that can't overlap is one corner of the loop bench (the ring bank and the tuning runs, about 3 minutes, then the transistor run of about 15 minutes beside the settling run) followed by the flow's fault (about 8 minutes on 2 threads), about 26 minutes.

## Cuts made, and what they saved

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

Every row is met at every corner after the cuts. Each cut was checked against a run at a finer step or against the run before it, as its note gives.

## What was tried and not kept

- Longer steps in the loop bench's settling and transistor runs stopped with "timestep too small" at the detector (note "Longer steps in the settling and transistor runs stopped at the detector").
- The duty seeds started from the nominal run's settled state drifted on their own bias, and the bench failed its drift check (note "Duty seeds from a settled state").
- Steps over 3 ps in the counter windows, the ring bank and the duty runs, and over 8 ps in the bands waits, stopped with "timestep too small" (notes "Counter benches at 3 ps steps" and "Long steps stalled the bands bench at its 50 ohm inputs").
- A faster tone run in the supply bench (a variable step, 3 ps, the default reltol or a shorter wait) moved its figure or failed its fit check.

## What is left

The loop bench's fixed 2 ps step in the whole core on transistors and its 5 ps settling run are the largest share (about 65 of its 87 minutes), then the ripple bench's 3 ps window, the bands bench's waits, the duty bench's 31 runs of 30 ns, and the flow's two full passes of the detailed router. Each of these stopped when a longer step was tried, so the next cut needs a change in how the runs start or in what they carry, not a longer step.
