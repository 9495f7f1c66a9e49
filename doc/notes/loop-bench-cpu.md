# The loop bench spent most of its CPU on the band counts

The loop bench took 1771 s of wall time at tt on an idle machine and 15 to 31 minutes a corner in CI, where it is the last bench to finish. Most of its CPU went into runs whose figures other benches already give. Each band count ran the whole ring path with the ripple counter at 2 ps for 89 ns, and the search needed seven to nine of them a corner. One count at band 3 and tt took 400 CPU seconds on the shared machine (the count deck of commit 535203c, run alone). The count itself is judged by the bands, ripple and divider benches and by loop_count, so the loop bench does not need it for its own rows.

The bench now makes these runs:

| Step | Runs | Change |
|---|---|---|
| Band | ring bank and regulator fit of `benches/modelfit.py` (three decks, one AC run) | replaces the seven to nine transistor counts |
| Lock point | two tuning runs 1 mV either side of the bank equation's vctrl, two more where the root lies outside them | replaces two runs at 0.45 and 0.46 V and two or three rounds of three |
| Settling run | 400 ns at 5 ps | was 800 ns |
| Model's settling run | 400 ns in Icarus | was 800 ns |
| Preset | not run | the model bench's preset run gives the same preset_settle_ns |
| Transistor run | unchanged | |

The band is the one that the logic's search rule picks from counts of the bank equation at the preset, as the spur and duty benches pick it. It is band 3 at tt, 0 at ss_hot and 8 at ff_cold, the bands that the transistor counts gave. The bank equation's lock point lay 0.28 mV from the tuning runs' at tt, 1.01 mV at ff_cold and 11.3 mV at ss_hot, where the regulator's offset under the ring's load differs most from its fit, so the lock point took two tuning runs at tt and four at the other corners. The line through two points 2 mV apart is within a few uV of the ring's curve at the root, about 4 ppm of frequency. The lock points agree with those of the counting bench within 0.01 mV. The ring gain (kvco_ghz_per_v) is now the slope over those 2 mV, not over the 10 mV of the first two runs, and reads 1.4 to 2.0 % higher.

The tuning runs keep their 30 ns. Their frequency still drifts by about 100 ppm from 15 to 30 ns, so a shorter window would move the lock point.

The settling runs settle by 190 ns at every corner. At 400 ns their last 10 reference cycles run from 360 to 400 ns, and the bench now fails when the error of either settling run leaves 10 ps after the first of those cycles. The settling run keeps 5 ps steps. With 10 and 20 ps steps it stopped with "timestep too small" at the first detector reset at tt, and with 7 ps it ran through in 35 % less CPU but moved the phase errors by up to 0.9 ps and the settling time by one reference cycle.

Every ngspice and Icarus run of the bench shares one limit of two runs at once. The transistor run holds one of them, and the settling run, the model's block fits and its Icarus run share the other, so the bench needs two cores.

The runs below were made with `signoff sim signoff/maistep.toml loop --corner CORNER -j 2` on the working tree of 2026-12-21 (schematic), one corner at a time, on the shared machine with a load of 7 to 9 on its 8 cores.

| Corner | CPU (user and system) | Wall time | Tuning runs | CPU before the transistor run |
|---|---|---|---|---|
| tt | 2139 s | 23.7 min | 2 | 346 s |
| ss_hot | 2274 s | 27.1 min | 4 | 520 s |
| ff_cold | 2205 s | 25.2 min | 4 | 540 s |

The transistor run takes about 20 CPU minutes and 20 to 22 minutes of wall time a corner on this machine, so it now sets both the CPU and the wall time of the bench, and the bench can't come within 10 CPU minutes a corner while it stays as it is. In the old form the bench would have spent about 7 x 400 s on the counts in place of 194 s on the bank, 570 s more on the second half of the settling run, 100 s on the preset and three to six more tuning runs of about 87 s, about 95 to 100 CPU minutes at tt on the same machine. That is an estimate from the runs above, not a run of the old bench.
