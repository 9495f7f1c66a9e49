# First-pass violations of the logic router

The detailed router still took 451 CPU seconds of the flow's 648 in the clean-clone CI run of a16ba34. Its 0th iteration left 331 violations, and the router then needed a second full pass and two short ones (331, 21, 4 and 0 violations). Each full pass costs 150 to 220 CPU seconds on 2 threads, depending on the load of the machine. A run of the 0th iteration alone on the CI run's 5_1_grt.odb reproduced the 331 violations exactly, so they were sorted by layer, type, net and neighbouring cell.

## Where they are

| Layer | End-of-line keep-out | Recheck | Short | End-of-line spacing | Metal spacing | Cut spacing and cut short |
|---|---|---|---|---|---|---|
| M1 | 0 | 0 | 2 | 0 | 11 | 0 |
| M2 | 108 | 70 | 24 | 14 | 8 | 0 |
| M3 | 6 | 34 | 5 | 2 | 9 | 0 |
| M4 and M5 | 3 | 18 | 4 | 0 | 5 | 0 |
| V3 and V4 | | | | | | 8 |

Two thirds of the markers are on M2, and they are end-of-line conflicts between the access vias and short M2 stubs of neighbouring pins. The 122 recheck markers only flag regions for the next pass. Only 21 markers involve VDD or VSS, so the power grid is not the cause, and 54 involve clock nets, about their share of the pins. The markers are spread over the whole core, with one patch of about 4 by 4 um near the count compare holding 68 of them.

The 209 markers that are not rechecks were matched to the cells within 60 nm of them. The complex gates draw far more than their share. AO222x2 has 3.0 markers per instance, AO32x1 and AO221x1 have 1.4, OA222x2 0.8, OR5x1 0.7, OA22x2 0.6 and FAx1 0.4. The 183 DFFASRHQNx1 registers have 0.27 each (50 in all), while NAND2x1, NOR2x1, BUFx2 and TIEHIx1 stay at 0.04 or less. The conflicts therefore come from the pin access of the cells themselves, with several M1 pins a site or two apart, and not from the floorplan.

## What was tried

Each probe below ran from the same synthesis, with the flow's timing-driven and routability-driven placement off, on 2 threads of a machine with a load of 7 to 9 from other runs. The probes stopped after the 0th iteration unless a whole route is given. CPU is the router's own figure. The load alone moved the CPU of the same iteration on the same database from 146 to 188 seconds, so only a change in violations or passes counts.

| Change | Violations after the 0th iteration | 0th iteration CPU | Whole router |
|---|---|---|---|
| None (40 %, density 0.60, one site of padding, routing to M5) | 323 | 188 s | 323, 16, 6, 0 in 454 s |
| CORE_UTILIZATION 60, PLACE_DENSITY 0.80 (core 320 um² instead of 482) | 357 | 146 s | 357, 21, 18, 0 in 471 s |
| Two sites of padding | 310 | 224 s | |
| Layer adjustment 0.5 on every layer instead of the platform's 0.25 (FASTROUTE_TCL empty) | 307 | 204 s | |
| Layer adjustment 0.8 on every layer | | | global route failed with congestion (GRT-0116) |
| Routing to M4, clocks from M3, vertical pins on M3 | 327 | 205 s | |
| Clocks from M2 (MIN_CLK_ROUTING_LAYER) | 311 | 221 s | |
| CUGR global router (-use_cugr) | | | the repair after global route failed (RSZ-0074) |
| OMP_WAIT_POLICY=PASSIVE | 323 | 143 s against 146 s | |
| A second router call after the 0th iteration alone | | | 564, then 323 for 60 iterations, 17 CPU minutes |
| AO222, AO32, AO221, OA222, OR5 and OA22 cells added to DONT_USE_CELLS (its own synthesis, 1568 instances and 195.6 um², placement modes on) | 295 | 187 s | |

No setting of the floorplan, the padding, the layers or the clock routing took the 0th iteration below about 300 violations, so every run needed the second full pass. The smaller core cut the 0th iteration's CPU, but the denser placement cost it back in the later passes. The second router call does not resume, because detailed_route assigns tracks from the guides again and then keeps the old routes as fixed.

Area-oriented mapping (ABC_AREA) gave 1566 instances instead of 1552 and 189.9 um² instead of 194.7 um², and was not routed further. An earlier run without the adder cells gave more violations (the note "Clock trees on the count compare slowed the detailed router").

## What is left

The router's two full passes set the floor of the flow's CPU at about 6 minutes on this machine. Leaving out the gates with the most markers per instance cut the 0th iteration's violations by only a tenth, because the registers, AO21, OA211, OR3 and OA21 cells hold most of the rest. A run with one full pass needs cells whose pins the router can reach without end-of-line conflicts on M2, and no setting of the stock flow that was tried gives that.
