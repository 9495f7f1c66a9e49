# Duty seeds started settled and their bias kicked to its own level

The duty bench ran each of its 32 transients for 30 ns from its own operating point and read the duty cycle over 14 to 30 ns. It took about 7.2 CPU minutes a corner in the CI run of a16ba34, and its figures were still moving at the end of the window (the note "Duty seeds from a settled state"). Each seed now starts from the settling run's last point, its restorer's bias is brought to its own settled level by two charge kicks, and the duty cycle is read over 24 cycles right after them. A seed's run is 8.97 ns long, and the bench takes 45 % of its former CPU.

## How a seed settles

The settling run is unchanged. It runs 60 ns without offsets from the operating point with ring_out held, and the settled duty cycle is read over its last 15 ns. It now writes every node over that window, and the voltage of each of its 31 nodes at the last point starts every seed through `.ic`. The ring, the floating plates of the switched-off bands and the count restorer thus start where they run, so only the seed's own offsets remain to settle.

The slow state of a seed is the charge of the output restorer's coupling capacitor, which sets its bias. The bias settles where the mean of the slicer's output (mid) equals the mean of the bias, so the mean of mid minus bias over whole cycles (the pull) drives the bias through Rf and vanishes once it has settled. The pull decays with a time constant of about 10.5 ns at tt, and the charge that Rf will still move onto the bias is the pull times the bias node's capacitance over one minus the slope of the slicer's mean output. That gain was read from the seeds' responses at every corner and scales with cscale (5.25e-14 F at cscale 1, within 2 % at the three corners).

Each run therefore does the following, in one ngspice process for all 32 runs:

1. Start from the settling run's last point with the seed's offsets.
2. Take the pull over three whole cycles of mid from 0.1 ns, from an integral of v(mid) - v(bias) read at mid's rising edges.
3. Kick the bias by that pull times the gain, through an ideal current source into the bias node for 70 ps.
4. Take the pull again over the next three cycles, and kick by it times the seed's own gain, found from its response to the first kick (kept within 0.5 to 1.5 times the first gain).
5. Read the duty cycle from 2.57 to 8.97 ns, about 24 cycles, with the kick source at zero.

The run stops at each kick with `stop when` on a clock voltage, because ngspice refuses a stop on time that lies before the end of the previous run. The bench reads every probe back from the waveform and fails where its edges are not three whole cycles inside the probe or where its pull differs from the one that ngspice used. It also fails a seed whose pull over the measured window exceeds 0.2 mV, which would move its duty cycle by about 0.01 %. The checks of the earlier bench stay: the two halves of the window within 0.2 %, the nominal run within 0.2 % of the settling run, the ring within 1 % of 3.75 GHz and the offset check on the buffer.

## Check against long runs

The seeds now read their settled duty cycles. At tt the runs of the earlier deck that were extended to 110 ns (the note "Duty seeds from a settled state") are the reference.

| Run at tt | CI run of a16ba34, 14 to 30 ns | Bench now | Earlier deck at 93 to 109 ns |
|---|---|---|---|
| nominal | 51.072 % | 51.118 % | 51.116 % |
| seed 2 | 51.434 % | 51.568 % | 51.566 % |
| seed 6 | 51.706 % | 51.817 % | 51.818 % |
| seed 10 | 50.216 % | 50.154 % | 50.156 % |
| seed 11 | 50.923 % | 50.946 % | 50.945 % |
| seed 26 | 51.563 % | 51.662 % | 51.658 % |

At ss_hot and ff_cold the deck of the CI run of a16ba34 was run for 110 ns in ngspice alone for the nominal run and the two seeds at the ends of the spread, and read over 93 to 109 ns. Over 14 to 30 ns these runs give the CI figures within 0.001 %.

| Run | CI run of a16ba34 | Bench now | CI deck at 93 to 109 ns |
|---|---|---|---|
| nominal, ss_hot | 51.207 % | 51.282 % | 51.267 % |
| seed 6, ss_hot | 51.834 % | 52.021 % | 52.018 % |
| seed 10, ss_hot | 50.307 % | 50.190 % | 50.190 % |
| nominal, ff_cold | 51.011 % | 51.020 % | 51.026 % |
| seed 6, ff_cold | 51.638 % | 51.681 % | 51.682 % |
| seed 10, ff_cold | 50.176 % | 50.161 % | 50.161 % |

Every seed of these runs reads within 0.003 % of its settled value, and the nominal runs within 0.015 %. The window of 24 cycles is therefore long enough. Its halves agree within 0.03 % at ss_hot and within 0.09 % at tt and ff_cold, which is the scatter of single edges on the 3 ps grid and not a drift.

The figures thus move against the CI run by up to 0.13 % at tt, 0.21 % at ss_hot and 0.06 % at ff_cold, each toward its settled value. The earlier window read every seed too close to the nominal run, most at ss_hot, where the bias settles slowest (about 15 ns). The spread of the seeds widens accordingly, and the margin to the limits of 45 and 55 % stays near 3 %.

## Results

The runs are `signoff sim signoff/maistep.toml duty --corner CORNER -j 1` on the schematic, in the working tree of 2026-12-21, under `/usr/bin/time -v` on the shared 8-core machine while other benches ran. CPU is user plus system time of the whole bench. The CI figures are those of the clean-clone CI run of a16ba34, whose bench took 437 to 442 s of ngspice CPU a corner on an idle machine. Two runs of each corner gave every seed's figure identically.

| Corner | Duty cycles of the 30 seeds, CI | Now | Largest move of a seed | CPU, run folder duty2 | CPU, run folder duty3 | Wall time of duty3 |
|---|---|---|---|---|---|---|
| tt | 50.216 to 51.706 % | 50.154 to 51.817 % | +0.134 % (seed 2) | 221.5 s | 246.9 s | 4 min 9 s |
| ss_hot | 50.307 to 51.834 % | 50.190 to 52.021 % | +0.209 % (seed 2) | 183.3 s | 250.2 s | 4 min 12 s |
| ff_cold | 50.176 to 51.638 % | 50.161 to 51.681 % | +0.063 % (seed 12) | 166.2 s | 252.4 s | 4 min 15 s |

The CPU of the same work varies by half with the load of the machine. The lock point, which is unchanged, took 55 to 77 s in the runs under build/work/duty/duty2_CORNER and 85 to 88 s in those under build/work/duty/duty3_CORNER, against 65 to 72 s in CI. For a comparison under equal load the bench of a16ba34 was run at tt from a copy of that commit (build/work/duty/before_duty_tt) while the duty3 runs' load held. It gave the CI figures and took 552.4 s of CPU (85.8 s lock point, 459.7 s seeds) and 9 min 20 s of wall time, against 246.9 s (85.3 s and 155.6 s) and 4 min 9 s now. The bench thus takes 45 % of its former CPU, about 3.2 CPU minutes a corner on the CI's idle machine, and the seeds alone take a third.

The first version of the bench took its first gain as 12 ns over Rf at every corner, and its second kick used the seed's own gain only where the first pull exceeded 1 mV. It gave the same figures within 0.002 % at tt (181.3 s, build/work/duty/duty_tt) and at ss_hot (build/work/duty/duty_ss_hot), but at ff_cold (build/work/duty/duty_ff_cold) that gain was 1.8 times too large. Seeds 18 and 29, whose first pulls were under 1 mV, kept it for their second kicks and were left with 0.33 and 0.35 mV of pull over the window, and the run stopped at a probe check whose tolerance of 1 uV was tighter than the two interpolations agree. The gain now scales with cscale, and the second kick uses the seed's own gain wherever the first pull exceeds 0.5 mV.

The first kick alone leaves up to 4 % of a seed's pull at tt and ss_hot and up to 10 % at ff_cold, so the second kick is needed. After it the pull over the window is at most 0.04 mV at every corner.
