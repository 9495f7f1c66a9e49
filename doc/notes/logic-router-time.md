# Clock trees on the count compare slowed the detailed router

The flow of the control logic took 25 minutes on 2 threads, 23 of them in the detailed router, and in a loaded CI run the router ran past the bench's 60-minute time-out. A block of about 1300 logic cells should route in a few minutes, so the placement was examined.

## Cause

q2 is a clock, and it is also a data bit of the count {upper, q2, q1, q0}, which feeds the compare with 16 N. TritonCTS walks from every clock root through each cell that is not a register clock pin, and it takes such a cell for a clock gate. From the q2 port it walked into the whole compare and built clock trees on 43 of its nets, with 153 BUFx8 root buffers and their dummy loads. The cell area rose from 204.8 um² after placement to 243.6 um² after CTS. The buffers were placed beside the compare, so a patch of the core of about 11 by 7 um reached 85 to 95 % utilisation while placement had held every part of it to 60 % or less. The global router took 353 of the 1994 nets for clock nets.

The detailed router then spent its time in that patch. In a run of `python3 -m benches.flow` on the working tree of 2026-12-21 (2 threads, other runs on the machine), its 0th iteration alone took 16.1 minutes (21.4 CPU minutes) and left 506 violations, and the run was stopped in the 1st iteration after 28 minutes.

## Fix

flow/config.mk now gives CTS its roots through CTS_ARGS (`-clk_nets {clk_ref fb}`), with the stock sink clustering and clock net repair kept. q2 drives its seven registers (armed and upper) directly from the port, and the compare's nets stay ordinary signals. The constraints are unchanged. The corner timing propagates q2 through its wires, as it does every clock.

| Run (2 threads) | Cells | Cell area | Densest part of the core | Router iterations (violations) | Router | Whole flow |
|---|---|---|---|---|---|---|
| Before | 2127 | 243.6 um² | 95 % | 0th 506, stopped in the 1st | over 20 min | stopped at 28 min |
| With CTS_ARGS | 1940 | 214.8 um² | 64 % | 349, 13, 13, 0 | 6.4 min | 12.7 min |

The router's time now includes 0.9 minutes of pin access, which the global router also runs first. The routed logic meets setup and hold at both corners with no violation (flow/README.md).

## Changes that did not help

Each of these was run with the CTS fix. The 0th iteration stayed at about 4 CPU minutes, so the router's time is now set by the core's area and the pin access of ASAP7 cells, not by congestion. The runs without adder cells and at 30 % ran on 1 thread each and were stopped after the 0th iteration.

| Change | Cells | 0th iteration | Violations after the 0th and 1st |
|---|---|---|---|
| None (the fix alone) | 1940 | 3.8 CPU min | 349, 13 |
| No half and full adder cells (ADDER_MAP_FILE empty) | 2067 | 4.6 CPU min | 412 |
| CORE_UTILIZATION 30 and PLACE_DENSITY 0.45 | 2147 | 4.7 CPU min | 398 |
| CORE_UTILIZATION 35 and one site of padding on each side of every cell | 1952 | 4.0 CPU min | 285, 24 |

A lower MIN_CLK_ROUTING_LAYER (M2 instead of M4) moved the compare's nets, which the global router takes for clock nets, from M4 and M5 down to M2 and M3, but the 0th iteration then left more violations (the note "Detailed router passes of the control logic"). The whole flow with padding took 12.9 minutes against 12.7 without it, so it was not kept.

The flow still takes about 13 minutes on 2 threads rather than 5. Each of its 19 steps reads both corners' libraries again, which puts 3.5 minutes before routing, and pin access, the router's 0th and 1st iterations and the final report take most of the rest.
