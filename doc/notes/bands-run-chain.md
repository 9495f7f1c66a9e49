# The bands bench as a chain of short runs

The bands bench once ran one transient for each control voltage, with every band stepped through it at one fixed step, which the fastest band set. It now runs each band as two short transients, the settling wait after the band change and then the timed window. Each run holds every node of the circuit (40 of them, the plates of the bank included, and 34 once the bias is held) at the last point of the run before it for its operating point, so the chain follows the waveform of one transient, and each run can take its own step. Only the first run at each control voltage starts as before, from the operating point with the ring's output held low. `tests/test_bands.py` checks that the deck carries every node of its cells.

## Steps

Band 0 keeps 5, 4 and 3.5 ps at vctrl 0.40, 0.45 and 0.50 V (the note "Time steps of the bands bench"). Every other band takes 54, 58 and 58 steps a cycle of the slowest band below it that has already been measured at the same voltage. That band is faster than the band being run, so each band gets at least those counts. Band 0's own counts (46 to 52 steps a cycle) were not enough for the others, because the slower bands read up to 0.106 % slow at those counts at ff_cold, -20 C and 0.735 V. The waits take 1.5 times the window's step, since only their last point is used. No step exceeds 8 ps, because longer steps stalled (the note "Long steps stalled the bands bench at its 50 ohm inputs").

## Windows and the start

A window ends 4.5 estimated periods after its first rising edge, which the wait's own last rising edge places. Without an edge in the wait, the window keeps its 5.5 periods. The estimates start as before (0.32 ns plus 29 ps a band at 0.40 V, the periods read at the lower voltage at 0.45 and 0.50 V) and are scaled by what the slowest band below, measured at the same voltage, read against its own estimate, with 5 % to spare. Replayed on the baseline's frequencies at all 12 points, that rule never set an estimate below 1.039 times the band's period, so a window holds at least 4.67 periods after its first edge, where four whole cycles need 4.25. A window that came out short would fail the post script's count of whole cycles rather than give a wrong frequency.

The start runs in pieces of 5 ns, up to the measured 25 ns, and ends once the mean of vring moves by less than 20 uV from one piece to the next. At the ring's gain that is about 0.007 % of frequency. At ss_hot and tt at 110 C the start still takes 20 to 25 ns, and at -20 C it ends after 10 to 20 ns. Band 0, which follows the start, read within 0.01 % of the baseline at every point of the sign-off. The waits after each band change are unchanged (the note "Band changes settle slowly after a switch turns off").

## Check against the 1 ps run

At ff_cold, -20 C and 0.735 V, where the ring is fastest, every band reads within 0.090 % of the 1 ps run and within 0.058 % of the baseline. The error is still systematic. The bands above band 0 now read 0.047 to 0.081 % slow, where they read 0.017 to 0.089 % slow before, because the slow bands no longer get two to three times the steps they need. The worst cover margin moved from 30.11 to 30.21 % and the least overlap from 84.64 to 84.70 %. Every other point runs a slower ring, so its error is smaller.

The table gives the 1 ps frequencies in GHz from the note "Time steps of the bands bench" and the difference of each run from them in %. The baseline is the clean-clone CI run of commit ae4f2c6, and the chain is `signoff sim signoff/maistep.toml bands --corner ff_cold --at temp=-20 --at vdd=0.735 -j 1`, on the schematic at the working tree of 21 December 2026.

| Band | 1 ps, 0.40 V | 0.45 V | 0.50 V | Baseline, 0.40 V | 0.45 V | 0.50 V | Chain, 0.40 V | 0.45 V | 0.50 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 4.3135 | 4.9737 | 5.5213 | -0.094 | -0.092 | -0.097 | -0.086 | -0.090 | -0.089 |
| 1 | 4.1279 | 4.7860 | 5.3348 | -0.089 | -0.087 | -0.087 | -0.063 | -0.063 | -0.067 |
| 2 | 3.9562 | 4.6101 | 5.1585 | -0.086 | -0.079 | -0.084 | -0.067 | -0.063 | -0.068 |
| 3 | 3.7975 | 4.4461 | 4.9925 | -0.079 | -0.077 | -0.078 | -0.060 | -0.061 | -0.063 |
| 4 | 3.6498 | 4.2916 | 4.8352 | -0.074 | -0.069 | -0.079 | -0.068 | -0.065 | -0.070 |
| 5 | 3.5133 | 4.1475 | 4.6873 | -0.072 | -0.065 | -0.069 | -0.067 | -0.062 | -0.067 |
| 6 | 3.3857 | 4.0116 | 4.5468 | -0.066 | -0.061 | -0.066 | -0.062 | -0.056 | -0.063 |
| 7 | 3.2670 | 3.8843 | 4.4142 | -0.060 | -0.059 | -0.060 | -0.072 | -0.069 | -0.071 |
| 8 | 3.1554 | 3.7636 | 4.2879 | -0.058 | -0.055 | -0.058 | -0.073 | -0.070 | -0.073 |
| 9 | 3.0517 | 3.6506 | 4.1689 | -0.056 | -0.055 | -0.056 | -0.071 | -0.064 | -0.067 |
| 10 | 2.9540 | 3.5435 | 4.0556 | -0.047 | -0.050 | -0.052 | -0.066 | -0.060 | -0.064 |
| 11 | 2.8624 | 3.4425 | 3.9482 | -0.047 | -0.048 | -0.050 | -0.076 | -0.071 | -0.073 |
| 12 | 2.7758 | 3.3464 | 3.8456 | -0.045 | -0.044 | -0.048 | -0.057 | -0.054 | -0.060 |
| 13 | 2.6945 | 3.2557 | 3.7483 | -0.042 | -0.041 | -0.046 | -0.078 | -0.070 | -0.077 |
| 14 | 2.6176 | 3.1696 | 3.6554 | -0.037 | -0.042 | -0.042 | -0.076 | -0.072 | -0.076 |
| 15 | 2.5451 | 3.0878 | 3.5670 | -0.039 | -0.037 | -0.042 | -0.070 | -0.066 | -0.073 |
| 16 | 2.4759 | 3.0095 | 3.4819 | -0.036 | -0.036 | -0.035 | -0.078 | -0.070 | -0.075 |
| 17 | 2.4107 | 2.9356 | 3.4014 | -0.029 | -0.035 | -0.044 | -0.069 | -0.067 | -0.073 |
| 18 | 2.3489 | 2.8649 | 3.3239 | -0.037 | -0.035 | -0.024 | -0.071 | -0.062 | -0.063 |
| 19 | 2.2900 | 2.7976 | 3.2502 | -0.036 | -0.035 | -0.033 | -0.080 | -0.071 | -0.076 |
| 20 | 2.2338 | 2.7330 | 3.1791 | -0.030 | -0.028 | -0.022 | -0.058 | -0.055 | -0.057 |
| 21 | 2.1804 | 2.6717 | 3.1114 | -0.028 | -0.035 | -0.024 | -0.067 | -0.076 | -0.076 |
| 22 | 2.1295 | 2.6126 | 3.0463 | -0.028 | -0.030 | -0.033 | -0.069 | -0.070 | -0.079 |
| 23 | 2.0810 | 2.5564 | 2.9839 | -0.029 | -0.028 | -0.028 | -0.066 | -0.070 | -0.077 |
| 24 | 2.0342 | 2.5021 | 2.9235 | -0.026 | -0.024 | -0.028 | -0.049 | -0.048 | -0.055 |
| 25 | 1.9897 | 2.4502 | 2.8657 | -0.020 | -0.023 | -0.027 | -0.057 | -0.072 | -0.080 |
| 26 | 1.9471 | 2.4004 | 2.8101 | -0.018 | -0.022 | -0.027 | -0.054 | -0.071 | -0.079 |
| 27 | 1.9064 | 2.3527 | 2.7567 | -0.023 | -0.022 | -0.026 | -0.056 | -0.072 | -0.078 |
| 28 | 1.8671 | 2.3065 | 2.7050 | -0.017 | -0.017 | -0.024 | -0.049 | -0.068 | -0.080 |
| 29 | 1.8297 | 2.2624 | 2.6554 | -0.024 | -0.021 | -0.022 | -0.051 | -0.066 | -0.075 |
| 30 | 1.7935 | 2.2198 | 2.6074 | -0.020 | -0.022 | -0.023 | -0.051 | -0.068 | -0.074 |
| 31 | 1.7588 | 2.1788 | 2.5612 | -0.018 | -0.018 | -0.023 | -0.047 | -0.073 | -0.081 |
| Worst |  |  |  | -0.094 | -0.092 | -0.097 | -0.086 | -0.090 | -0.089 |

## CPU

The chain takes about half the time steps of the single transients at every point. The CPU below is user plus system time of `signoff sim signoff/maistep.toml bands --corner CORNER --at temp=T --at vdd=V -j 1`, run one point at a time on the schematic at the working tree of 21 December 2026, on a machine that other runs shared (load average 5 to 10 on 8 cores). The CPU before is that of the clean-clone CI run of commit ae4f2c6, on an idle machine. The baseline's deck, rerun on the shared machine at ff_cold, -20 C and 0.735 V, took 260 s against its 220 s in CI, and at ss_hot, 110 C and 0.665 V 248 s against 278 s, so the load moves a point's CPU by up to about 20 %. The steps are the transient's length over its step, summed over the runs.

| Point | Steps before | Steps now | CPU before | CPU now | Worst cover margin, before and now | Least overlap, before and now |
|---|---|---|---|---|---|---|
| ff_cold, -20 C, 0.665 V | 122.4k | 62.8k | 239 s | 124 s | 30.22 and 30.32 % | 84.61 and 84.68 % |
| ff_cold, -20 C, 0.735 V | 122.4k | 61.1k | 220 s | 126 s | 30.11 and 30.21 % | 84.64 and 84.70 % |
| ff_cold, 110 C, 0.665 V | 123.2k | 65.2k | 231 s | 145 s | 32.40 and 32.58 % | 82.21 and 82.28 % |
| ff_cold, 110 C, 0.735 V | 123.3k | 62.4k | 213 s | 138 s | 32.79 and 32.97 % | 82.11 and 82.19 % |
| ss_hot, -20 C, 0.665 V | 148.0k | 71.2k | 293 s | 164 s | 42.04 and 42.11 % | 77.94 and 77.90 % |
| ss_hot, -20 C, 0.735 V | 148.1k | 70.3k | 311 s | 172 s | 42.47 and 42.54 % | 77.73 and 77.72 % |
| ss_hot, 110 C, 0.665 V | 146.7k | 74.3k | 278 s | 135 s | 41.77 and 41.62 % | 73.81 and 73.71 % |
| ss_hot, 110 C, 0.735 V | 146.9k | 74.4k | 293 s | 166 s | 40.50 and 40.37 % | 73.34 and 73.24 % |
| tt, -20 C, 0.665 V | 132.6k | 64.3k | 263 s | 122 s | 46.02 and 45.99 % | 80.99 and 81.00 % |
| tt, -20 C, 0.735 V | 132.7k | 64.3k | 263 s | 117 s | 45.95 and 45.92 % | 80.94 and 80.96 % |
| tt, 110 C, 0.665 V | 132.6k | 68.7k | 266 s | 130 s | 42.75 and 42.66 % | 77.62 and 77.60 % |
| tt, 110 C, 0.735 V | 132.7k | 67.8k | 252 s | 129 s | 41.91 and 41.82 % | 77.37 and 77.36 % |

The 12 points took 1668 s of CPU against 3122 s before, 2.3 minutes a point. Every band moved by 0.073 % or less from the baseline, every cover margin by 0.22 points of % or less and every overlap by 0.11 or less. That is about what a shift of 0.05 % in a band edge gives on spans of 20 to 30 %, and it comes from the steps of the bands above band 0. The halves of every window agreed within 0.015 %.
