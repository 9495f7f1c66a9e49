# Ripple and divider benches cut to their figures

The ripple bench (row ripple_hold) took about 7 CPU minutes a point and the divider bench (row divider_fast) 2 to 3.5, against the 5 CPU minutes a corner that the plan budgets for each. Both ran about 500 devices at 2 ps steps, most of which load nothing that the count depends on. Each bench now carries the ring path, the count restorer and the counter that it judges, and replaces the other counter and the detector by their input devices. What the rows judge is unchanged: the ripple's 64 ns window read 40 ns after the gate closes and its decode by maistep_ctrl at 16 N - 1, 16 N and 16 N + 1 for N = 8 and 15, and the divider's count at N = 8 and 15 after a release from its hold, with the ring at band 0 and vctrl 0.55 V.

## What was cut

| Bench | Removed | In its place | Devices before, after |
|---|---|---|---|
| ripple | the held divider (228 devices) | its clock inverter, and its clocked devices on clk and clkb lumped by type (13 fins of each type on clk, 11 on clkb) | 432, 210 |
| ripple | 4 ns of settling before the gate opens | the gate opens at 4 ns, with the counter started in its idle state | 112.2 ns, 108.2 ns |
| divider | the ripple counter with its gate low (128 devices) | its clock inverter and clocked devices lumped the same way (8 fins of each type on clk, 5 PMOS and 6 NMOS fins on clkb) | 503, 320 |
| divider | the detector (65 devices) | its fb inverter and the first fin pair of its fb latch, 6 lvt fins of each type | |
| divider | fixed hold, switch and stop times set for the slowest point | the control script holds the chain 0.1 ns after the fifth feedback edge at N = 8, sets N = 15 3 ns later, releases 0.5 ns after that and stops at the fourth feedback edge after the release | 34.5 ns, 23.6 to 26.5 ns at tt |
| divider | 1 ns of the settling before the first release | the first release at 1.5 ns | |

A held divider stops its gated clock in the end-of-cycle state, and a ripple counter with its gate low keeps its clock gate shut, so their cells never switch in the other bench. Only the clock inverter and the clocked devices of the synchronisers, the enable latch, the clock gate and (in the divider) the retiming flop see count_clk. Those are lumped as gates whose drain and source sit at their own rail, because their drains barely move while the counter is idle. A lumping as inverters, tried first, slowed the restored clock's 20-80 % rise at tt, -20 C and 0.735 V from 7.9 to 9.3 ps, because each inverter's output swings and doubles its gate-drain charge. With the gate loads the rise reads 8.4 ps and the fall 8.8 ps, against 7.9 and 8.5 ps with the whole ripple counter in place, so the lumped load is slightly heavier than the real one.

Every count of the divider bench is taken between feedback edges after a release, so the earlier first release and the moving hold change nothing that the count sees. A run that ends before all its feedback edges now prints the number of missing edges as count_error, so a stopped or short run fails its row instead of printing nothing for that N.

## Start and time step

Both benches still start from uic. ngspice found no operating point of the ripple bench's circuit at tt, -20 C and 0.735 V with the ring kicked through .ic. It gave NaN at every node after 73 CPU seconds of stepping, with the bias's enable node named as the trouble.

The ripple bench's counter now starts in its idle state (synchroniser, enable latch and clear idle, q0 to q2 high), and the gate opens at 4 ns. From 0 V the clear fired and the clock gate passed edges in the first nanosecond, so q2 fell at 0.64 ns in the old bench and the record never held the clear's fall of q2, which the logic must not count. A first cut that opened the gate at 2 ns from the old start failed at ss_hot, 110 C and 0.665 V, where the ring only starts at 1.6 ns. The synchroniser's first stage had come up high from 0 V and had seen no clock edge to clear it, so it never followed the gate's rise and the post script stopped with "the synchroniser's first stage did not follow the gate". The idle start removes that state, and the 4 ns leave 2.4 ns of running clock before the gate opens at the slowest start.

The step stays at 2 ps. At ff_cold, -20 C and 0.735 V, the fastest point, the ripple bench stopped with "timestep too small" in its start from uic with a 4 ps step (at 20 ps, the bias's enable node), with a 2 ps first step and a 4 ps largest step (at 375 ps, vctrl) and with a 3 ps largest step (at 1.34 ns, vctrl). The same point at 2 ps counted its window and every decode exactly. At 2 ps ngspice takes every step at the largest allowed (53130 points in 106.2 ns at the first cut's length) with 3.5 Newton iterations a step, and device evaluation takes 98 % of its time, so the CPU time follows the number of devices times the length of the run. No run at a finer step than 2 ps was made. Both benches now step at 3 ps, and the ripple bench starts from an operating point with its gate at 1.5 ns (the note "Counter benches at 3 ps steps").

## Results

Runs of `signoff sim signoff/maistep.toml BENCH --corner CORNER -j 1` (with `--at temp=T --at vdd=V` for single points) on the working tree of 21 December 2026, schematic, while other benches shared the 8-core machine (load average about 9). CPU times are ngspice's analysis time for each point. The old ripple bench took 983 CPU seconds at tt, -20 C and 0.735 V and the old divider bench 387 seconds at the same point. The load does not explain the new figures: the final ripple deck took 373 CPU seconds at tt, -20 C and 0.735 V on the same machine with nothing else running, against 347 seconds under load.

The divider bench counted exactly at N = 8 and 15 at every point. The last column gives the time at which the run stopped.

| Corner | temp (C) | vdd (V) | count_error, N = 8 and 15 | Ring (GHz), N = 8 / 15 window | CPU (s) | Stop (ns) |
|---|---|---|---|---|---|---|
| tt | -20 | 0.665 | 0, 0 | 5.639 / 5.632 | 142 | 23.8 |
| tt | -20 | 0.735 | 0, 0 | 5.683 / 5.682 | 130 | 23.6 |
| tt | 110 | 0.665 | 0, 0 | 4.906 / 4.901 | 147 | 26.5 |
| tt | 110 | 0.735 | 0, 0 | 4.941 / 4.942 | 159 | 26.5 |
| ss_hot | -20 | 0.665 | 0, 0 | 5.127 / 5.118 | 170 | 25.6 |
| ss_hot | -20 | 0.735 | 0, 0 | 5.160 / 5.159 | 154 | 25.4 |
| ss_hot | 110 | 0.665 | 0, 0 | 4.453 / 4.451 | 178 | 28.8 |
| ss_hot | 110 | 0.735 | 0, 0 | 4.482 / 4.486 | 185 | 28.6 |
| ff_cold | -20 | 0.665 | 0, 0 | 5.915 / 5.911 | 158 | 23.0 |
| ff_cold | -20 | 0.735 | 0, 0 | 5.967 / 5.966 | 153 | 22.8 |
| ff_cold | 110 | 0.665 | 0, 0 | 5.158 / 5.154 | 156 | 25.4 |
| ff_cold | 110 | 0.735 | 0, 0 | 5.197 / 5.197 | 124 | 25.2 |

The corners took 578 (tt), 676 (ss_hot) and 581 (ff_cold) CPU seconds in all, against 387 seconds for the old bench's single point at tt, -20 C and 0.735 V.

The ripple bench counted its window exactly and the logic decoded 127, 128, 129, 239, 240 and 241 cycles exactly at every point that was run, so its seven values of count_error are 0.

| Corner | temp (C) | vdd (V) | Ring cycles in the window | count_error | ring_ghz | CPU (s) | Deck |
|---|---|---|---|---|---|---|---|
| tt | -20 | 0.665 | 361 | 0, 0, 0, 0, 0, 0, 0 | 5.634 | 360 | final |
| tt | -20 | 0.735 | 364 | 0, 0, 0, 0, 0, 0, 0 | 5.685 | 346 | first cut |
| tt | 110 | 0.665 | 314 | 0, 0, 0, 0, 0, 0, 0 | 4.903 | 381 | final |
| ss_hot | -20 | 0.665 | 328 | 0, 0, 0, 0, 0, 0, 0 | 5.123 | 365 | first cut |
| ss_hot | -20 | 0.735 | 330 | 0, 0, 0, 0, 0, 0, 0 | 5.162 | 380 | first cut |
| ss_hot | 110 | 0.665 | 286 | 0, 0, 0, 0, 0, 0, 0 | 4.453 | 395 | final |
| ss_hot | 110 | 0.735 | 287 | 0, 0, 0, 0, 0, 0, 0 | 4.488 | 356 | first cut |
| ff_cold | -20 | 0.735 | 382 | 0, 0, 0, 0, 0, 0, 0 | 5.967 | 409 | final |
| ff_cold | 110 | 0.735 | 333 | 0, 0, 0, 0, 0, 0, 0 | 5.198 | 365 | final |

Rows marked first cut ran with the gate at 2 ns and the old start, and the first cut's run at ss_hot, 110 C and 0.665 V is the failure described above. The final deck was run at the points marked final. Three points were run with neither deck (tt at 110 C and 0.735 V, ff_cold at -20 C and at 110 C with 0.665 V), and four only with the first cut. Against the old bench the ripple bench takes about 0.36 of its CPU time a point (347 against 983 seconds at tt, -20 C and 0.735 V), and the divider bench about 0.35 (130 against 387 seconds at the same point).

Neither bench reaches the plan's 5 CPU minutes a corner. The divider bench takes 9.6 to 11.3 CPU minutes a corner. The ripple bench takes 6 to 7 CPU minutes a point (24 to 28 a corner), because its 108 ns at 2 ps steps and its 210 devices, 128 of them the counter under test, are all that its row needs. Its CPU time follows the number of steps, so it would reach its budget only with a step of about 5 ps, which its start from uic does not survive.

The two rows can't share a run. The sign-off tool names a figure BENCH.NAME, the locked rows read ripple.count_error and divider.count_error, each bench runs its own deck, and benches share no results. A deck that counted both would have to run once for each bench, and a second bench reading the first's results would be a cache, which the flow does not allow.

## Running the benches

The ripple bench's gate opens at 1.5 ns and the run ends 40.2 ns after the gate closes. The divider bench prints its progress as it moves the hold, and its deck writes divider.txt with fb, count_clk, hold and nsel. Both decks take the step as the parameter tstep, so `--at tstep=1p` runs a point at a finer step for a check.
