# Loop bench CPU, third round

The loop bench took 1557 to 1728 s of CPU a corner in the clean-clone CI run of a16ba34. Its transistor run (the whole core at 2 ps, 106 ns) and its settling run (400 ns at 5 ps) held most of it, and neither can take a longer step (the notes "Longer steps in the settling and transistor runs stopped at the detector" and "Transistor loop run at 3 ps moved the residual"). This round cuts how long the runs last and how many tuning runs the bench makes.

## Changes

| Run | Before | Now |
|---|---|---|
| Transistor run | ring path from the tuning run's operating point, divider held until 20 ns, first reference edge near 28.6 ns, 106 ns | ring path from the tuning runs' last points, pump and DAC at rest, divider held until 2 ns, first reference edge near 10.6 ns, 88 ns |
| Settling run and the model's settling run | 400 ns, last 10 reference cycles from 360 ns | 300 ns, last 10 reference cycles from 260 ns |
| Tuning runs | a root kept only within the 2 mV span of its pair | the first pair's root kept up to 1.41 mV from the estimate |

### Start of the transistor run

Each tuning run now prints the 109 nodes of the ring path at its last point (30 ns), and the transistor run starts from them. The bias, preset and regulator nodes sit at DC and are interpolated to the lock point's vctrl between the two tuning runs nearest it. The ring, restorer, buffer and ripple nodes follow the ring's phase and are taken from the nearest run. The filter starts at the lock point's vctrl and vring at the lock point's measured vring. The pump and DAC, which the tuning runs do not have, start from the last point of a 5 ns run of the bias, DAC and disabled pump with vctrl held at the lock point. The divider is released at 2 ns, and its first edge comes near 6.6 ns, after the probe's edge at 5 ns, which the alignment needs.

The operating point that the run started from before has the ring at its metastable level, so the bank's floating plates and the restorers' coupling capacitors started away from their running charge. The note "A shorter hold lost the loop's first error" shows how slowly the ring then settled. From the tuning runs' state the output frequency over the first nanoseconds reads as below (clk_out over 2 ns windows, open loop until the first reference edge near 10.6 ns).

| Start of window | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1 ns | +482 ppm | +474 ppm | +3213 ppm |
| 3 ns | +1272 ppm | +612 ppm | +980 ppm |
| 5 ns | +742 ppm | +527 ppm | +178 ppm |
| 7 ns | +432 ppm | +423 ppm | +205 ppm |
| 9 ns | +303 ppm | +319 ppm | +160 ppm |

The start is not free of transients. At tt vctrl reads about 1 mV above the lock point in the first 0.5 ns and settles into the filter's integrating capacitor with about 2 ns, and vring follows it 0.33 mV high at 3 ns (a 12 ns diagnostic run of the tt deck, saving vctrl, vc1 and vring). That run started the pump and DAC from 0 V. The bench run that starts them at rest showed the same frequency transient, so they are not its cause, and the cause was not found. Near the first reference edge the ring runs 160 to 320 ppm fast, where the start before ran within 5 ppm at tt but 250 ppm fast at ss_hot and 490 ppm fast at ff_cold.

### Settling runs

The settling runs settle within 164 to 184 ns of their first pumped edge at every corner, at most about 208 ns into the run. At 300 ns their last 10 reference cycles start at 260 ns, 13 cycles after that, and the bench's settled() check is kept for both the transistor and the model runs. The peak error and the settling time are read before 260 ns, so they are the same runs' figures cut short. settle_residual_ps, which no row judges, is now read over 260 to 300 ns instead of 360 to 400 ns and reads higher on the loop's slow tail.

### Tuning runs

A line through a pair of points 2 mV apart is furthest from a curved tuning line at the middle of the pair. Past the pair its error grows again and equals that at the middle at sqrt(2) spreads from the middle, so a root up to 1.41 mV from the estimate is as good as one inside the pair. At ff_cold the bank equation's estimate lay 1.07 mV from the root, and the bench now makes two tuning runs there instead of four. At ss_hot it lay 11.1 mV away and still takes four.

The tuning runs keep their 30 ns. Over 5 ns windows the ring's frequency still moved by up to 64 ppm at tt (25 to 30 ns) against the 15 to 30 ns mean, and a 10 to 25 ns window would move every tuning point by +86 to -151 ppm, so a shorter run would move the lock point.

The settling start keeps its 46 ns. Its held period needs the feedback edges up to 40.1 ns, so at most 4 ns of the run could go.

## Results

The runs below were made with `signoff sim signoff/maistep.toml loop --corner CORNER -j 2` on the working tree of 21 December 2026 (schematic), one corner at a time on the shared machine, against the clean-clone CI run of a16ba34.

| Figure | tt CI | tt now | ss_hot CI | ss_hot now | ff_cold CI | ff_cold now |
|---|---|---|---|---|---|---|
| residual_ps | 2.59 | 3.02 | 2.65 | 2.49 | 6.79 | 3.04 |
| freq_error_ppm | 63.1 | 14.9 | 1.6 | 13.9 | 40.7 | 60.8 |
| power_mw | 4.880 | 4.879 | 3.921 | 3.921 | 6.634 | 6.635 |
| count_error | 0 | 0 | 0 | 0 | 0 | 0 |
| first_error_ps | 4.47 | 2.01 | 1.11 | 0.50 | 1.92 | 4.45 |
| correction_ps | 5.26 | 4.49 | 3.25 | 2.31 | 7.41 | 5.64 |
| settle_start_ppm | +27.0 | +27.0 | -135.8 | -135.8 | -28.6 | -29.1 |
| peak_error_ps | 23.22 | 23.22 | 23.13 | 23.13 | 32.23 | 32.22 |
| settle_ns | 180 | 180 | 164 | 164 | 184 | 184 |
| model_peak_error_ps | 22.44 | 22.44 | 21.84 | 21.84 | 33.14 | 33.14 |
| model_settle_ns | 184 | 184 | 184 | 184 | 184 | 184 |
| vctrl_lock_mv | 446.992 | 446.992 | 451.365 | 451.365 | 448.919 | 448.922 |
| tuning_runs | 2 | 2 | 4 | 4 | 4 | 2 |

At ff_cold the two tuning runs put the lock point 3 uV from the CI run's four, which moves the settling start by 0.6 ppm and the peak errors by 0.01 ps. The figures of the transistor run move because its start moved. The loop is still closing when the last 10 cycles are read, so their residual and frequency error follow the frequency offset at the first reference edge, and so does the first error, which is aimed 5 ps late. Every row keeps its margin.

CPU is user plus system time of the whole bench under `/usr/bin/time -v`.

| Corner | CI run (s) | Now (s) | Wall time now |
|---|---|---|---|
| tt | 1557 | 1652 | 18.7 min |
| ss_hot | 1634 | 1688 | 18.8 min |
| ff_cold | 1728 | 1492 | 15.9 min |

The bench runs do not show the saving, because the shared machine ran 7 to 9 processes on its 8 cores through the tt and ss_hot runs and the parts of the bench that did not change ran slower than in the CI run (the ring bank took 87 s at tt against 61 s). The two transistor decks of tt were therefore run alone with ngspice, side by side, with a load of about 2 on the machine.

| Deck at tt | Simulated | CPU (s) | Wall time |
|---|---|---|---|
| CI run of a16ba34 | 106 ns | 929.7 | 15.5 min |
| Now | 88 ns | 814.1 | 13.6 min |

Both reproduce their bench run's figures exactly. The transistor run saves 12 % of its CPU, less than the 17 % of its length, likely because the nanoseconds that went had the divider held and the ripple idle. The settling run's CPU is spread evenly over its fixed 5 ps steps, and 300 ns take about 25 % less than 400 ns (296 s of wall time at ss_hot against 390 s in the CI run). At ff_cold the two tuning runs that went took about 150 s. At the CI run's rates this is about 200 s a corner at tt and ss_hot and 350 s at ff_cold, so the bench needs about 22.5 CPU minutes at tt, 24 at ss_hot and 23 at ff_cold, against 26 to 29 minutes before. That is an estimate from the runs above, not a run of the whole bench on an idle machine.
