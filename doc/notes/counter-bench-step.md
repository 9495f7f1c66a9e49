# Counter benches at 3 ps steps

The ripple and divider benches (rows ripple_hold and divider_fast) ran at a fixed 2 ps step from uic. Both now step at 3 ps, and the ripple bench starts from an operating point and opens its gate at 1.5 ns instead of 4 ns. What the rows judge is unchanged: the ripple's 64 ns window read 40 ns after the gate closes, with the logic's decodes at 16 N - 1, 16 N and 16 N + 1 for N = 8 and 15, and the divider's four periods at N = 8 and three at N = 15 after a release from its hold, with the ring at band 0 and vctrl 0.55 V.

## Ripple bench start

The operating point is found with ring_out held at half of vctrl_fast and the ring's n2 held at vctrl_fast, and with the counter's idle state held as before (q0 to q2, the synchroniser, the enable latch and the clear). At t = 0 the holds are released and the ring swings from its first cycle. ngspice found this operating point at all 12 points.

A first kick held ring_out at 0 V. The restorers' coupling capacitors then start charged for a 0 V input, so at ss_hot, 110 C and 0.665 V the count clock stayed high until 1.4 ns, and a gate opened at 1.5 ns met a stopped clock (the clear fired and q0 to q2 fell). With ring_out held at mid-swing the count clock first rises at 0.26 ns at that point, so the gate at 1.5 ns finds at least 5 running cycles.

The ring supply starts about 6 mV low, because the held ring draws a crowbar current at DC, and it settles within about 16 ns. At tt, -20 C and 0.665 V the ring ran at 5.592 GHz at 1 ns and 5.629 GHz from 16 ns. The old start from uic settled from above (5.698 GHz at 1 ns). The window's mean (ring_ghz) therefore reads 0.07 to 0.20 % lower than before, the most at 0.665 V, where the supply settles slowest. Settled, the ring at that point reads 0.04 % slower than at 2 ps (5.6290 against 5.6314 GHz), which is the step.

The divider bench keeps its start from uic. With the ring kicked in the same way, its operating point failed at ff_cold, -20 C and 0.735 V ("Transient op failed, timestep too small", at reg_en), as at -20 C before.

## Step

Neither bench takes a step above 3 ps, because longer steps end in "timestep too small" once a counter switches. The runs below were made at ff_cold, -20 C and 0.735 V, where the ring is fastest.

| Deck | Step | Stopped at |
|---|---|---|
| ripple from its operating point, 3 ns, gate at 1.5 ns | 4 ps | 2.87 ns |
| same | 5 ps | 1.89 ns |
| same | 6 ps, and 6 ps with method=gear | 1.53 ns |
| same | 8 ps, and 8 ps with itl4=100, gshunt=1e-15 or the default solver | 1.53 ns |
| same without the ripple counter | 8 ps | ran to 3 ns |
| divider from uic | 4 ps | 2.41 ns, 0.9 ns after the release |
| divider with reg_en and the band bits behind their buffer's on-resistance (not kept) | 4 ps | 1.06 ns |

The node that ngspice names changes from run to run (the bias's enable, vctrl, ring_out, n2, the band bits' line), and the last steps before the stop are shorter than 1e-22 s. The cause was not found. At 3 ps the ripple bench rejected no step in its 35254, and the divider bench rejected only its first.

## Check against half the step

The check ran the sign-off decks at ff_cold, -20 C and 0.735 V with `--at tstep=1.5p`, against the same decks at 3 ps. Both steps counted the ripple's 382 ring cycles in the window and every decode exactly, and both counted the divider exactly at N = 8 and 15. The 3 ps step reads the ring 0.07 % slow and every edge delay up to about 0.5 ps long. The largest difference is the synchroniser's first stage, which moved 1.0 ps once, at the edge that took the gate's rise.

| Figure | 1.5 ps | 3 ps | Largest difference |
|---|---|---|---|
| ripple, ring cycles in the window, counted cycles | 382, 382 | 382, 382 | 0 |
| ripple, decodes at 127 to 129 and 239 to 241 | exact | exact | 0 |
| ripple, ring_ghz | 5.9676 GHz | 5.9634 GHz | -0.070 % |
| ripple, gate rise and fall at mid-rail | 1.52067, 65.52132 ns | 1.52052, 65.52126 ns | 0.15 ps |
| ripple, gated clock to q0, mean of 382 edges | 16.99 ps | 17.31 ps | +0.50 ps |
| ripple, q0 fall to q1, mean of 191 edges | 24.85 ps | 25.07 ps | +0.36 ps |
| ripple, q1 fall to q2, mean of 96 edges | 27.10 ps | 27.41 ps | +0.51 ps |
| ripple, count clock to the synchroniser's first stage, gate rise | 16.77 ps | 15.78 ps | -0.99 ps |
| divider, count_error at N = 8 and 15 | 0, 0 | 0, 0 | 0 |
| divider, ring_ghz at N = 8 and 15 | 5.9683, 5.9670 GHz | 5.9640, 5.9629 GHz | -0.072 % |
| divider, count clock to fb, mean of 9 edges | 9.55 ps | 9.78 ps | +0.30 ps |
| divider, restored clock rise and fall, 20 to 80 %, N = 8 | 7.72, 8.22 ps | 7.98, 8.69 ps | +0.47 ps |
| divider, same at N = 15 | 7.65, 8.22 ps | 7.95, 8.50 ps | +0.30 ps |
| ngspice CPU, ripple and divider | 420 s and 133 s | 285 s and 108 s | |

The restored clock's 20 to 80 % times are read between steps, so at 3 ps (three to four points an edge) they read 0.2 to 0.5 ps longer than before at every point of the divider bench. That moves the printed clock_rise_ps and clock_fall_ps, which judge no row. The ripple's ring_ghz moves by the 0.07 % of the step plus the start from below that is described above.

## Results

Runs of `signoff sim signoff/maistep.toml ripple --corner CORNER --at temp=T --at vdd=V -j 1` for every point of the ripple bench, and of `signoff sim signoff/maistep.toml divider --corner CORNER -j 1` for each corner of the divider bench, on the schematic at the working tree of 21 December 2026, while other runs shared the 8-core machine. The before figures come from the clean-clone CI run of commit ae4f2c6 on the same machine. CPU is ngspice's analysis time for each point. The ripple point at ff_cold, -20 C and 0.735 V is the run of the check above, made before the deck's comments were last edited.

Every point of the ripple bench counted its window exactly and the logic decoded 127, 128, 129, 239, 240 and 241 cycles exactly, so its seven values of count_error are 0. The window now holds one cycle fewer at seven points, because the ring runs slower while its supply settles.

| Corner | temp (C) | vdd (V) | Ring cycles | count_error | ring_ghz before | after | CPU before (s) | after (s) |
|---|---|---|---|---|---|---|---|---|
| tt | -20 | 0.665 | 360 | 0 | 5.6343 | 5.6268 | 345 | 307 |
| tt | -20 | 0.735 | 364 | 0 | 5.6839 | 5.6800 | 346 | 275 |
| tt | 110 | 0.665 | 313 | 0 | 4.9031 | 4.8953 | 337 | 249 |
| tt | 110 | 0.735 | 316 | 0 | 4.9438 | 4.9404 | 344 | 223 |
| ss_hot | -20 | 0.665 | 327 | 0 | 5.1214 | 5.1126 | 383 | 292 |
| ss_hot | -20 | 0.735 | 330 | 0 | 5.1613 | 5.1577 | 362 | 243 |
| ss_hot | 110 | 0.665 | 285 | 0 | 4.4532 | 4.4442 | 377 | 269 |
| ss_hot | 110 | 0.735 | 287 | 0 | 4.4876 | 4.4845 | 366 | 237 |
| ff_cold | -20 | 0.665 | 378 | 0 | 5.9126 | 5.9066 | 403 | 225 |
| ff_cold | -20 | 0.735 | 382 | 0 | 5.9674 | 5.9634 | 402 | 285 |
| ff_cold | 110 | 0.665 | 330 | 0 | 5.1555 | 5.1496 | 395 | 219 |
| ff_cold | 110 | 0.735 | 333 | 0 | 5.1985 | 5.1951 | 393 | 238 |

The divider bench counted exactly at N = 8 and 15 at every point.

| Corner | temp (C) | vdd (V) | count_error, N = 8 and 15 | ring_ghz before, N = 8 / 15 | after | Clock rise / fall before (ps) | after | CPU before (s) | after (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 0.665 | 0, 0 | 5.6395 / 5.6318 | 5.6367 / 5.6294 | 8.48 / 8.77 | 8.83 / 9.02 | 153 | 82 |
| tt | -20 | 0.735 | 0, 0 | 5.6832 / 5.6820 | 5.6807 / 5.6793 | 8.36 / 8.82 | 8.60 / 8.91 | 154 | 93 |
| tt | 110 | 0.665 | 0, 0 | 4.9060 / 4.9010 | 4.9042 / 4.8991 | 11.12 / 10.66 | 11.42 / 10.82 | 167 | 101 |
| tt | 110 | 0.735 | 0, 0 | 4.9408 / 4.9422 | 4.9389 / 4.9404 | 10.98 / 10.65 | 11.12 / 10.81 | 163 | 94 |
| ss_hot | -20 | 0.665 | 0, 0 | 5.1272 / 5.1184 | 5.1253 / 5.1165 | 9.43 / 9.58 | 9.69 / 9.82 | 162 | 113 |
| ss_hot | -20 | 0.735 | 0, 0 | 5.1598 / 5.1590 | 5.1578 / 5.1569 | 9.30 / 9.62 | 9.54 / 9.74 | 172 | 102 |
| ss_hot | 110 | 0.665 | 0, 0 | 4.4534 / 4.4508 | 4.4520 / 4.4494 | 12.52 / 11.61 | 12.72 / 11.80 | 193 | 125 |
| ss_hot | 110 | 0.735 | 0, 0 | 4.4817 / 4.4860 | 4.4803 / 4.4846 | 12.21 / 11.53 | 12.39 / 11.79 | 202 | 104 |
| ff_cold | -20 | 0.665 | 0, 0 | 5.9150 / 5.9108 | 5.9121 / 5.9078 | 7.85 / 8.23 | 8.15 / 8.51 | 165 | 120 |
| ff_cold | -20 | 0.735 | 0, 0 | 5.9671 / 5.9659 | 5.9640 / 5.9629 | 7.75 / 8.24 | 7.98 / 8.69 | 178 | 108 |
| ff_cold | 110 | 0.665 | 0, 0 | 5.1578 / 5.1537 | 5.1556 / 5.1516 | 10.13 / 9.94 | 10.36 / 10.23 | 170 | 84 |
| ff_cold | 110 | 0.735 | 0, 0 | 5.1973 / 5.1971 | 5.1950 / 5.1948 | 9.94 / 10.05 | 10.26 / 10.31 | 188 | 101 |

The ripple bench took 3061 CPU seconds for its 12 points (255 s, or 4.3 minutes, a point), against 4451 s before, and the divider bench 1229 s (102 s, or 1.7 minutes, a point), against 2067 s. Both stay above the budgets of 2.5 and 1.2 CPU minutes a point. A ripple run costs about 8 ms a step at 3 ps (3.7 Newton iterations a step, nearly all of it device evaluation), so the ripple bench would need steps of about 5.6 ps to reach its budget.

## Running the benches

Both decks take the step as the parameter tstep, so you can repeat the check above with `--at tstep=1.5p`. Because a longer step stops the run, a faster ring or a larger counter needs this check again before the step is changed.
