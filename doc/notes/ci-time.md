# CI time on 8 and on 2 cores

The clean-clone CI run of commit ae4f2c6 (`bash .ci/run` with an empty HOME and CI=true, on an 8-core machine with nothing else running, under `/usr/bin/time -v`) ended in SIGNOFF PASS with exit 0. It took 4748 s of wall time and 30367 s of CPU (30113 s user and 254 s system), about 506 CPU minutes. The spec check took 3970 s and the faults check 725 s, the flow's planted fault included. Both are far from the aim of 30 minutes and 200 CPU minutes, and on a 2-core machine the run would need at least 253 minutes, past CI's 120-minute limit.

## Where the CPU goes

The shares below were taken by sampling the CPU time of every process of the run every 3 s and sorting each by its run folder. Processes shorter than one sample (the unit tests, apt and pip) are in the remainder.

| Bench | Points | CPU (min) | Per point (min) |
|---|---|---|---|
| loop | 3 | 118.4 | 39.5 |
| ripple | 12 | 73.5 | 6.1 |
| bands | 12 | 52.0 | 4.3 |
| duty | 3 | 46.5 | 15.5 |
| spur | 4 | 40.2 | 10.1 |
| divider | 12 | 31.9 | 2.7 |
| supply | 3 | 28.3 | 9.4 |
| model | 3 | 26.3 | 8.8 |
| model, fault pump_mirror_ratio | 3 | 22.9 | 7.6 |
| flow (2 threads) | 1 | 17.1 | 17.1 |
| flow, fault flow_period_ns | 1 | 16.3 | 16.3 |
| budget | 1 | 7.4 | 7.4 |
| detector | 3 | 4.7 | 1.6 |
| detector, fault pfd_no_reset_delay | 3 | 3.2 | 1.1 |
| logic and its fault | 2 | 2.1 | 1.0 |
| remainder (unit tests, signoff, the progress printer, installs) | | 15.4 | |

The loop bench's transistor run takes about 20 CPU minutes a corner and its settling run about 10. The ripple bench steps 210 devices at 2 ps for 108 ns, because a longer step stops in its start from uic. The duty bench's 30 seeds and the spur bench's 1 ps steps, which its placement needs, set theirs.

## Wall time

In this run signoff started the benches in the order in which the limits file's rows first name them, so the deck benches (bands, ripple, divider) filled the 8 cores first and the loop bench started about 30 minutes in. Its three corners then run for about 37 minutes, which sets the end of the spec check. The faults check runs after it, and the flow's fault alone takes 13 minutes of it.

On 2 cores the CPU sum sets the time. The longest chain of runs that can't overlap is one corner of the loop bench (about 8 minutes of bank and tuning runs, then the transistor run of about 22 minutes beside the settling run) followed by the flow's fault (13 minutes), about 43 minutes.

## Cuts made, and what they saved

| Bench | Change | CPU before | CPU now |
|---|---|---|---|
| loop | band from the bank equation instead of 7 to 9 transistor counts, settling runs end at 400 ns, no preset run | about 100 min a corner (estimated from its parts) | 39.5 min a corner |
| ripple | the held divider replaced by its clock input as load | 16.4 min a point | 6.1 min a point |
| divider | the idle ripple and the detector replaced by their input devices, hold and release at the feedback edges | 6.5 min a point | 2.7 min a point |
| bands | longest step within 0.1 % of a 1 ps run, measured settling waits | 10.9 min a point | 4.3 min a point |
| detector | step set by the truncation error, one warm-up cycle | 6.5 min a corner | 1.6 min a corner |
| duty | 3 ps steps | 21 min a corner | 15.5 min a corner |
| supply | five tones in one transient, AC sweep for the regulator | 17.6 min a corner | 9.4 min a corner |
| flow | clock trees for clk_ref and fb only | 25 min of wall time on 2 threads, and over 60 once | 17 CPU min, 13 min of wall time |

The spur bench went the other way, from 7.2 CPU minutes (the old bench at ff_cold with the passives at 1.2) to 10 a point, because its placement needs 1 ps steps, and it gained a fourth point (ref_spur_passives_high). The "before" figures were measured on the same machine while other runs shared it, one point each. A ripple point of the new deck took 373 CPU seconds alone and 347 to 410 seconds under load, so the load does not explain the differences.

## What is left

The open list keeps the CPU and the wall time (budget_bench_cpu, ci_wall_time). The largest shares that remain are the loop bench's transistor and settling runs, the ripple bench's fixed 2 ps step from uic, the bands bench's settling waits, the duty bench's seeds and the spur bench's 1 ps steps. A step set by the truncation error, as in the detector bench, has not been tried in the loop's settling run, the spur bench or the duty bench, and a ramped start that could let the ripple bench take longer steps has not been tried either.
