# Devices and steps of the bands bench

The bands bench runs the regulator and the ring of the core, and three parts beside the ring path are stood in for:

| Part | In the bench now | Reason |
|---|---|---|
| reg_en | its source through 1340 ohm, the kit buffer's on-resistance at tt, with the line's wire load | static in every run |
| bias | the bias cell in the first start only, then ibias held at the level that the bias reached there, through 5 kohm | ibias is static, and the cell's 16 devices took about a third of each step's CPU |
| both restorers and their loads | one restorer of twice the size, whose output inverter is reduced to the gates that it presents to its slicer's output | the pair loads ring_out through the same input, and what follows each slicer reaches the ring only through those gates |

The circuit drops from 66 devices to 42. The 5 kohm is the small-signal resistance of the bias's output diode at tt, measured with 0.1 uA into ibias. The time step of every run is limited to 16 ps, where it was 8 ps, so the slowest bands at ss_hot and tt take their 54 to 58 steps a cycle. The limit of 8 ps gave them up to 143.

## Where the CPU went

In a run of the whole bench with the stand-ins and the 8 ps limit at ff_cold, -20 C and 0.735 V, the matrix loads, in which ngspice evaluates every device, took 91 % of the transient time, and each time point took 3.2 Newton iterations on average. The CPU of a run therefore follows its Newton iterations times its devices. The table gives the load time per Newton iteration in a 20 ns run of band 0 at vctrl 0.45 V with steps of up to 5 ps, at the same point. The runs were made with ngspice outside signoff, with the corner's header, on the schematic at the working tree of 21 December 2026, on a machine that other runs shared.

| Circuit | Devices | Load time per iteration |
|---|---|---|
| as before | 66 | 0.82 ms |
| restorers stood in | 58 | 0.63 ms |
| bias held | 50 | 0.53 ms |
| both | 42 | 0.42 ms |

With the bias held, the frequency of that run moved by 0.00003 %, and ibias ended 1 uV below the level that the bias gives. With the restorers stood in, that run read 0.010 % faster, over edges 10 to 30 after its start, while the restorers' self-bias was still settling. The bench reads band 0 only after its start has settled, and there every band stayed within 0.003 % of the CI run (below).

## Check against the CI run

The runs below were made with `signoff sim signoff/maistep.toml bands --corner CORNER --at temp=T --at vdd=V -j 1`, one point at a time, on the schematic at the working tree of 21 December 2026. The CI run is the clean-clone CI run of a16ba34. Cover and overlap are the least of each point, the difference is that of each of the 96 frequencies from the CI run, and the halves give the largest disagreement of a window's two halves. Rows count every time point of every run.

| Point | Cover, CI | Cover, now | Overlap, CI | Overlap, now | Frequencies against CI (%) | Halves (%) | Rows, CI | Rows, now | CPU | Wall |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -20 C, 0.665 V | 45.99 | 45.99 | 81.00 | 81.00 | -0.058 to +0.001 | 0.009 | 66.9k | 59.1k | 104 s | 1:44.75 |
| tt, -20 C, 0.735 V | 45.92 | 45.92 | 80.96 | 80.96 | -0.058 to +0.001 | 0.008 | 66.9k | 59.1k | 99 s | 1:42.64 |
| tt, 110 C, 0.665 V | 42.66 | 42.66 | 77.60 | 77.60 | -0.063 to +0.000 | 0.011 | 71.0k | 62.9k | 101 s | 1:46.92 |
| tt, 110 C, 0.735 V | 41.82 | 41.82 | 77.36 | 77.36 | -0.065 to +0.001 | 0.012 | 70.1k | 62.0k | 91 s | 1:32.67 |
| ss_hot, -20 C, 0.665 V | 42.11 | 42.11 | 77.90 | 77.90 | -0.058 to +0.001 | 0.016 | 73.6k | 57.4k | 95 s | 1:35.94 |
| ss_hot, -20 C, 0.735 V | 42.54 | 42.54 | 77.72 | 77.72 | -0.058 to +0.001 | 0.016 | 72.7k | 56.5k | 93 s | 1:33.87 |
| ss_hot, 110 C, 0.665 V | 41.62 | 41.62 | 73.71 | 73.71 | -0.070 to +0.001 | 0.013 | 76.6k | 60.4k | 91 s | 1:31.39 |
| ss_hot, 110 C, 0.735 V | 40.37 | 40.36 | 73.24 | 73.25 | -0.069 to +0.001 | 0.016 | 76.7k | 60.4k | 97 s | 1:38.31 |
| ff_cold, -20 C, 0.665 V | 30.32 | 30.37 | 84.68 | 84.68 | -0.034 to +0.003 | 0.006 | 66.2k | 63.4k | 106 s | 1:46.61 |
| ff_cold, -20 C, 0.735 V | 30.21 | 30.26 | 84.70 | 84.71 | -0.034 to +0.000 | 0.007 | 64.3k | 61.6k | 103 s | 1:43.43 |
| ff_cold, 110 C, 0.665 V | 32.58 | 32.66 | 82.28 | 82.28 | -0.036 to +0.001 | 0.010 | 67.5k | 64.3k | 104 s | 1:45.46 |
| ff_cold, 110 C, 0.735 V | 32.97 | 33.05 | 82.19 | 82.18 | -0.037 to +0.001 | 0.011 | 64.7k | 61.5k | 95 s | 1:35.45 |

Both rows are met at every point, and no run stopped early. The frequencies move by 0.070 % or less, and none reads more than 0.003 % faster than in the CI run. The bands that read slower are the slow bands that now take fewer steps a cycle (below). The covers at ff_cold rise by 0.05 to 0.08 points of %, because N = 8 sits in band 31, whose lower edge at 0.40 V now reads up to 0.034 % lower. Every other figure moves by 0.01 or less.

With the stand-ins alone and the steps still limited to 8 ps, the same 12 points gave the CI run's row counts, every frequency within 0.003 % of the CI run and every figure within 0.01, and took 1211 s of CPU on the same shared machine.

## Check of the longer steps

Only the windows and waits whose step was held at 8 ps change. At ff_cold, -20 C and 0.735 V, where the note "Time steps of the bands bench" compared the bench with a 1 ps run, those are bands 21 to 31 at 0.40 V. They now read up to 0.034 % below the CI run, and every band reads 0.048 to 0.090 % below the 1 ps run, as before (the slowest is band 0 at 0.50 V, whose step did not change). ss_hot at -20 C holds the most bands at the limit. There the bench was run again with a copy of the deck whose steps were all halved (first steps of 2.5, 2 and 1.75 ps and 108, 116 and 116 steps a cycle), with the same `signoff sim` command, and the bench read every band 0.027 to 0.062 % below the half-step run (band 28 at 0.50 V is the largest). That is the trapezoidal error of the 54 to 58 steps a cycle that the 1 ps comparison allows. The half-step run gave a least cover margin of 41.97 % and a least overlap of 77.91 %, against 42.11 and 77.90 % with the bench's steps.

## Attempts not kept

The two restorers were first kept as cells with their output loads dropped. Their outputs then carried only the wire load, and the run stopped with "timestep too small" at about 3.3 ns, naming reg_en, with reg_en on 50 ohm and on 1340 ohm alike. The stand-in keeps the output inverter's gates and drops its output.

Waits at three times the window's step (up to 16 ps) at ff_cold, -20 C and 0.735 V cut the time points from 64.3k to 55.3k, but the Newton iterations only from 215.4k to 212.5k, because the truncation error rejected 6.1k of the wait steps. Every band stayed within 0.003 % of the run with waits at 1.5 times the step. The waits keep 1.5 times the step.

## CPU

The CPU in the table above is user plus system time under `/usr/bin/time -v`, on a machine whose load average stood at 5 to 9 on 8 cores. The deck with the stand-ins alone took 78 s at ff_cold, -20 C and 0.735 V early in the evening and 112 s an hour later. The 12 points took 1181 s in all. To compare like with like, the CI run's own deck and the new one were run back to back with ngspice at two points, each on its own run deck (the CI run's and that of the runs above).

| Point | Rows, CI deck | Rows, new deck | CPU, CI deck | CPU, new deck |
|---|---|---|---|---|
| tt, -20 C, 0.665 V | 66.9k | 59.1k | 159 s | 96 s |
| ss_hot, -20 C, 0.665 V | 73.6k | 57.4k | 169 s | 89 s |

The new deck takes 40 and 47 % less CPU at these points. Scaled from the 26.7 CPU minutes that the bench took in the CI run of a16ba34, that is about 15 minutes, or 1.25 minutes a point, on an idle machine.
