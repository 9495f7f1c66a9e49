# Duty bench band lines held through resistors

The duty bench drove its five band bits through kit buffers, as every bench drives its control bits. The band code stays fixed through every run, so each band line is now driven by its DC source through the on-resistance of the kit buffer at tt (970 ohm for a low line and 1340 ohm for a high one, with the wire load, as in every bench that holds its lines from benches/sources.py; the runs below used 1.0 and 1.3 kohm without the wire load), as the spur bench holds its static lines (the note "Spur bench step set by the truncation error"). This removes 20 of the deck's 59 devices. The ring, both restorers, the buffer, the 10 fF load, the 3 ps step, the operating-point start and the 14 to 30 ns window of every seed are unchanged.

## Check at ff_cold

The nominal run and seed 2 were run in ngspice alone at ff_cold, from the deck of the CI run of ae4f2c6 with the band lines changed, and read over the bench's window. CPU is user plus system time for the two runs on the shared machine. The CI deck took 651 s for its 32 runs, about 20 s a run.

| Deck | CPU for two runs | Nominal duty | Seed 2 duty | Period change |
|---|---|---|---|---|
| CI deck, kit buffers, 3 ps | | 51.0118 % | 51.4454 % | |
| band lines held, 3 ps | 26 s | 51.0121 % | 51.4455 % | +5 ppm |
| band lines held, 1.5 ps | 40 s | 51.0043 % | 51.4413 % | -241 ppm |

In these two runs the resistors moved the duty cycle by 0.0003 % at most, and over every seed of the bench runs below by 0.0044 % at most. The run at half the step differs by at most 0.008 %, so the 3 ps step keeps the duty cycle within 0.01 %.

Longer steps still stop with "timestep too small", now at the band line itself (band0) instead of at the buffer's input. With the lines held, 4 ps stopped at 5.2 ns, 5 ps at 1.7 ns, a largest step of 10 ps set by the truncation error at 0.9 ns, and 4 ps with trap damped by xmu = 0.45 at 5.7 ns. With the lines tied to their sources through 1 milliohm, as a test only, 4 ps stopped at 11.6 ns. Before the stops at fixed steps of 4 and 5 ps the log warns of a singular matrix at an internal drain node of one of the ring's load devices. The step stays at 3 ps.

## Why the window was kept

The duty cycle of every run is still moving at the end of the window. The waveforms of the CI run were read again over 4 ns windows. At tt, seed 2 reads 0.42 % below its figure at 2 to 6 ns, 0.16 % below at 10 to 14 ns and 0.06 % above at 26 to 30 ns, and the nominal run moves by 0.1 % over the same span. Two slow states cause it. The restorer's bias settles with a time constant of about 12 ns from the operating-point start, and every seed starts from its own trip point with the nominal run's bias rise, which differs from its own. The floating plates of the switched-off bands charge through their switches, and in the nominal run at tt the plate of band 4 rose from 30 mV to 104 mV over 36 ns and was still rising.

A window that starts earlier or ends sooner would therefore read every seed closer to the nominal run. Over 8 to 12 ns, which holds the 20 cycles that the bench requires, the seeds of the CI run read up to 0.29 % (seed 26 at tt) from their figures. Fitted with a single 12 ns exponential, seed 2 at tt would settle about 0.14 % above the figure that the bench reads, so the bench's figures understate the spread of the seeds by a similar amount. The margin to the 45 to 55 % limit is over 3 %.

## Results

The runs are `signoff sim signoff/maistep.toml duty --corner CORNER -j 1` on the schematic, in the working tree of 2026-12-21, in build/work/dutyspur/duty_CORNER. CPU is the bench's own count of ngspice time, and the CI figures are those of the CI run of ae4f2c6.

| Corner | Duty cycles of the 30 seeds | CI | Largest change of a seed | Nominal run and settling run | Move of the offset check | Largest drift within a window | Seeds CPU | CI seeds CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 50.214 to 51.704 % | 50.214 to 51.704 % | 0.0015 % | 51.078 and 51.111 % | +0.458 % | 0.088 % | 360 s | 717 s |
| ss_hot | 50.307 to 51.834 % | 50.307 to 51.833 % | 0.0018 % | 51.204 and 51.275 % | +0.669 % | 0.097 % | 350 s | 706 s |
| ff_cold | 50.177 to 51.637 % | 50.177 to 51.638 % | 0.0044 % | 51.012 and 51.027 % | +0.359 % | 0.093 % | 430 s | 694 s |

The seeds' CPU holds the settling run and the 32 transients of the duty deck. The settling run is 60 of their 1020 ns, so the duty deck alone took about 330 to 405 s a corner, against the 200 s aimed at. The whole bench took 538 to 588 s of CPU a corner, against 930 to 950 s in the CI run, and 9 to 10 minutes of wall time on one core.
