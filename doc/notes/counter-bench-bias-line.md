# Counter benches with the bias line held

The ripple and divider benches (rows ripple_hold and divider_fast) carried the whole bias and the output buffer with its 10 fF lane, although the bias is static in their runs and the buffer only loads the output restorer. Both decks now take ibias from a source at the bias's own level through the bias's own output resistance, and stand in for the buffer and the lane by the buffer's input gates. The divider bench also sets N = 15 as soon as the held chain's clock gate has shut, instead of 3 ns after the hold. The ring, the regulator, the count restorer and the counter under test are unchanged, and so are the rows' windows, the steps (3 ps, and 6 ps in the ripple's hold) and the ripple's chain of two runs.

## Bias line

The bias is enabled for the whole run, so ibias is a DC level whose only load is the regulator's tail switch, a gate. Each deck now starts with a short sizing stage that holds the bias alone (`.param sizing=1`). The control script runs an operating point of it, reads v(ibias), and runs `tf v(ibias) vsupply` for the output resistance at ibias. It then sets sizing to 0, which replaces the bias by

| Element | Value |
|---|---|
| Vibias | the level found, ibias_source to ground |
| Ribias | the output resistance found, ibias_source to ibias |

and runs the bench as before. A level outside 0.1 to 0.6 V or a resistance outside 100 ohm to 1 Mohm stops the deck before its transient, so the row fails with no figure. The stage takes well under a CPU second.

| Corner | temp (C) | vdd (V) | Level (V) | Output resistance (ohm) |
|---|---|---|---|---|
| tt | -20 | 0.665 | 0.312345 | 5167 |
| tt | -20 | 0.735 | 0.313464 | 5090 |
| tt | 110 | 0.665 | 0.306944 | 5025 |
| tt | 110 | 0.735 | 0.308749 | 4959 |
| ss_hot | -20 | 0.665 | 0.321092 | 6313 |
| ss_hot | -20 | 0.735 | 0.322240 | 6220 |
| ss_hot | 110 | 0.665 | 0.316871 | 6125 |
| ss_hot | 110 | 0.735 | 0.318770 | 6044 |
| ff_cold | -20 | 0.665 | 0.306912 | 4116 |
| ff_cold | -20 | 0.735 | 0.308027 | 4054 |
| ff_cold | 110 | 0.665 | 0.302198 | 4022 |
| ff_cold | 110 | 0.735 | 0.303966 | 3970 |

At -20 C the level equals the whole deck's ibias at its operating point in the clean-clone CI run of a16ba34 to all six printed digits. At 110 C the whole deck read 15 to 23 uV lower, because the regulator's tail switch leaks 2 to 6 nA there. The resistor carries the same drop, because it is the bias's own output resistance, and the new ripple deck's ibias at its operating point is within 1 uV of the whole deck's at every point. The bias's own capacitance at ibias (about a femtofarad of gates and drains) is left out, which only changes how fast a line that does not move would follow a disturbance.

The sizing stage holds the bias alone because the alternatives failed. The whole ripple deck has no operating point without the start's `.ic` holds (gmin stepping and source stepping both failed after 112 CPU seconds at ff_cold, -20 C and 0.735 V), and the bias with the regulator, whose output is then unloaded, had none at tt, -20 C and 0.735 V.

## Output buffer

The output restorer drives the buffer, and the buffer drives the 10 fF lane. Neither loads the ring except through the restorer, so the buffer's first stage (3 fins of each type, slvt) stands in for both as two gates on clk_full with drain and source at their own rail. The output restorer itself stays whole, because its input is part of the ring's load. This removes two devices and the nodes clk_out and the buffer's mid.

## Divider's hold

The divider bench held the chain 0.1 ns after the fifth feedback edge at N = 8, set N = 15 3 ns later and released 0.5 ns after that. The 3 ns covered the slowest stop, which comes up to N + 3 ring cycles after the hold. The control script now runs until the divider's enable latch output (xdivider.enl) falls, which shuts the clock gate, and sets N = 15 0.2 ns later (parameter settle) and releases 0.3 ns after that (parameter switched). A chain that never stops prints "the clock gate did not shut after the hold", and its N = 15 edges are then missing, so count_error is nonzero. At ff_cold, -20 C and 0.735 V the gate shut 1.16 ns after the hold, and the release came 1.84 ns earlier than before. The counted periods are unchanged: four at N = 8 and three at N = 15, each from the first feedback edge after a release.

The first release stays at 1.5 ns. At every point the enable latch shut the clock gate 1.28 to 1.71 ns after the start from uic, before the release had passed the hold synchroniser, so the first count also follows a held chain.

## Results

The after figures come from `signoff sim signoff/maistep.toml ripple -j 2` and `signoff sim signoff/maistep.toml divider -j 2` on the schematic, at every point of the three corners, on the working tree of 21 December 2026 (build/work/counters/final_ripple and final_divider). The before figures come from the clean-clone CI run of commit a16ba34. CPU is ngspice's analysis time of each point, summed over the window and the hold for the ripple. The after runs shared the 8-core machine with other benches at a load of about 8, which slows every run and varies from point to point, so a single point's CPU is no measure of the cut.

Every point of the ripple bench counted its window exactly, and the logic decoded 127, 128, 129, 239, 240 and 241 cycles exactly, so all seven values of count_error are 0 at every point, before and after. The ring cycles in the window and ring_ghz are unchanged at every point, and the Newton iterations fell by 0.7 % in all.

| Corner | temp (C) | vdd (V) | Ring cycles in the window | ring_ghz before | after | Newton iterations before | after | CPU before (s) | after (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 0.665 | 360 | 5.6268 | 5.6268 | 113126 | 112969 | 209 | 175 |
| tt | -20 | 0.735 | 364 | 5.6800 | 5.6800 | 113962 | 112659 | 227 | 175 |
| tt | 110 | 0.665 | 313 | 4.8953 | 4.8953 | 104465 | 103569 | 198 | 142 |
| tt | 110 | 0.735 | 316 | 4.9404 | 4.9404 | 105776 | 104708 | 183 | 158 |
| ss_hot | -20 | 0.665 | 327 | 5.1126 | 5.1126 | 109275 | 108589 | 232 | 165 |
| ss_hot | -20 | 0.735 | 330 | 5.1577 | 5.1577 | 109886 | 110149 | 229 | 164 |
| ss_hot | 110 | 0.665 | 285 | 4.4442 | 4.4442 | 102196 | 101052 | 196 | 189 |
| ss_hot | 110 | 0.735 | 287 | 4.4845 | 4.4845 | 102230 | 101136 | 197 | 188 |
| ff_cold | -20 | 0.665 | 378 | 5.9066 | 5.9066 | 113731 | 112981 | 243 | 239 |
| ff_cold | -20 | 0.735 | 382 | 5.9634 | 5.9634 | 116139 | 115841 | 252 | 247 |
| ff_cold | 110 | 0.665 | 330 | 5.1496 | 5.1496 | 107450 | 106625 | 228 | 258 |
| ff_cold | 110 | 0.735 | 333 | 5.1951 | 5.1951 | 109227 | 108267 | 229 | 255 |

The divider bench counted exactly at N = 8 and 15 at every point, before and after. ring_ghz moved by 0.022 % or less and the restored clock's 20 to 80 % times by 0.32 ps or less, in both directions. The divider reads ring_ghz from two fb edges 32 or 45 cycles apart, each taken between 3 ps steps, so 0.022 % is 1.6 ps of the longest N = 8 span. The ripple bench times the same ring with the same stand-ins over 285 to 382 cycles and reads it unchanged to 0.002 %, so the ring itself did not move. The clock's edge times are also read between steps, which moves them by up to 0.5 ps (the note "Counter benches at 3 ps steps"). The runs stop 1.4 to 1.8 ns earlier, and the Newton iterations fell by 6.4 % in all. The table gives the N = 8 window's clock edges, and those of N = 15 moved as little.

| Corner | temp (C) | vdd (V) | ring_ghz before, N = 8 / 15 | after | Clock rise / fall before, N = 8 (ps) | after | Stop before (ns) | after | Newton iterations before | after | CPU before (s) | after (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 0.665 | 5.6371 / 5.6293 | 5.6378 / 5.6294 | 8.84 / 8.88 | 8.52 / 8.98 | 23.80 | 22.03 | 29764 | 27630 | 99 | 89 |
| tt | -20 | 0.735 | 5.6807 / 5.6794 | 5.6807 / 5.6794 | 8.75 / 9.08 | 8.51 / 8.84 | 23.62 | 21.86 | 29599 | 27472 | 96 | 86 |
| tt | 110 | 0.665 | 4.9044 / 4.8991 | 4.9034 / 4.8992 | 11.30 / 10.81 | 11.43 / 10.77 | 26.54 | 25.12 | 32002 | 30257 | 108 | 105 |
| tt | 110 | 0.735 | 4.9391 / 4.9404 | 4.9382 / 4.9404 | 11.16 / 10.82 | 11.24 / 10.82 | 26.55 | 24.94 | 31903 | 30016 | 107 | 109 |
| ss_hot | -20 | 0.665 | 5.1255 / 5.1166 | 5.1264 / 5.1168 | 9.69 / 9.78 | 9.49 / 9.79 | 25.60 | 24.03 | 31356 | 29498 | 115 | 113 |
| ss_hot | -20 | 0.735 | 5.1579 / 5.1570 | 5.1578 / 5.1572 | 9.59 / 9.81 | 9.53 / 9.73 | 25.43 | 23.88 | 31097 | 29251 | 106 | 109 |
| ss_hot | 110 | 0.665 | 4.4522 / 4.4495 | 4.4516 / 4.4494 | 12.75 / 11.86 | 12.65 / 11.69 | 28.78 | 27.21 | 34230 | 32253 | 122 | 122 |
| ss_hot | 110 | 0.735 | 4.4805 / 4.4847 | 4.4795 / 4.4846 | 12.50 / 11.75 | 12.52 / 11.60 | 28.59 | 27.03 | 33720 | 31765 | 113 | 124 |
| ff_cold | -20 | 0.665 | 5.9121 / 5.9078 | 5.9126 / 5.9079 | 8.19 / 8.58 | 7.93 / 8.35 | 23.03 | 21.17 | 29239 | 26963 | 93 | 94 |
| ff_cold | -20 | 0.735 | 5.9639 / 5.9628 | 5.9642 / 5.9628 | 8.00 / 8.70 | 7.97 / 8.67 | 22.83 | 20.99 | 29121 | 26804 | 101 | 92 |
| ff_cold | 110 | 0.665 | 5.1558 / 5.1517 | 5.1551 / 5.1516 | 10.30 / 10.25 | 10.37 / 10.14 | 25.44 | 23.89 | 30945 | 29106 | 106 | 98 |
| ff_cold | 110 | 0.735 | 5.1950 / 5.1949 | 5.1947 / 5.1949 | 10.30 / 10.23 | 10.23 / 10.31 | 25.25 | 23.71 | 30884 | 28974 | 114 | 106 |

The whole benches took these times.

| Bench | CPU before (s) | CPU after (s) | Wall after, 2 cores |
|---|---|---|---|
| ripple, 12 points | 2598 | 2195 (2186 user, 9 system) | 20.0 min |
| divider, 12 points | 1224 | 1180 (1176 user, 3 system) | 10.5 min |

The before figures are the shares of the clean-clone CI run of a16ba34 (43.3 and 20.4 CPU minutes). On a loaded machine the same deck takes longer, so the two columns are not a fair comparison. The two decks of each bench were therefore also run side by side at ff_cold, -20 C and 0.735 V, with ngspice started directly on the decks that sign-off wrote (the old ones from the CI run), under `/usr/bin/time -v` and at the same load:

| Bench | Old deck, user and system (s) | New deck (s) | Change |
|---|---|---|---|
| ripple | 260.9 | 236.8 | -9.3 % |
| divider | 105.3 | 90.8 | -13.8 % |

Scaled by these changes, the ripple bench would take about 3.3 CPU minutes a point in the CI run and the divider bench about 1.5, against aims of 2.3 and 1.0. The ripple's remaining CPU is in its 64 ns window and 40 ns hold, whose length the row sets, and in the counter under test, the ring and the regulator, which carry 166 of its 192 devices. The divider's remaining CPU is mostly in its counted periods and the N + 3 cycles that each release takes to its first feedback edge.

## Running the benches

The sizing stage prints the level and the resistance it found ("bias line at ... V behind ... ohm") before the first transient. A node added to a cell must still be added to the ripple deck's lists of held nodes, and tests/test_chained_decks.py now reads the deck's `.if` branches with sizing at 0 when it compares those lists with the circuit. The same file checks that the sizing stage of both decks holds no device but the bias, because larger stages lost their operating point (the note "Counter bench cuts that were not kept").
