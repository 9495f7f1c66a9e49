# Detailed router passes of the control logic

After the clock tree fix the flow of the control logic still took 17.1 CPU minutes in the clean-clone CI run of commit ae4f2c6, and the detailed router took 691 CPU seconds of it. It ran four passes (349, 13, 13 and 0 violations) and computed the pin access of every cell twice, once for the global router and once for itself.

## Cause

Every pass of the detailed router costs about 200 CPU seconds on this block, whatever the floorplan. A pass that starts from 20 to 40 violations still costs 50 to 100 seconds. The first two passes are full passes, so the router needs about 400 CPU seconds even when the floorplan is easy, and the violations after the 0th pass (290 to 460 in every run below) decide only how long the tail is. They are pin-access conflicts on M2 (end-of-line keep-out, recheck and short markers between neighbouring cells' access vias), as is usual for ASAP7 cells that abut.

Pin access itself took 75 to 110 CPU seconds a call. More than half of it is spent on the groups of abutting cells in a row (32 of 54 seconds of wall time in one call), and most of the rest on the last 62 of the 162 distinct cell placements. The stock flow called it twice, because detailed_route recomputes the access points that pin_access has already stored in the database.

The denser floorplan that was tried made the tail worse. At 55 % utilisation (58 % after repair) the router left one violation after its 3rd pass and needed a stubborn-tiles pass of 4.5 CPU minutes to clear it.

The power grid does not set the cost. On the placement of the CI run (2 threads, outside the bench) the 0th pass took 176 CPU seconds with the grid removed and 241 with it, so the grid's M1 to M2 vias cost about a quarter of a pass. The stock gcd design of the flow (430 cells) needs 22 CPU seconds a pass on the same machine, which is less than half of our cost per placed cell and the same cost per die area.

The note "Clock trees on the count compare slowed the detailed router" says that MIN_CLK_ROUTING_LAYER at M2 left the global routes unchanged. It does change them. The q2 clock propagates through the count compare into the D pins of its registers, so the global router takes 208 nets for clock nets and, with the platform's M4, sends them up to M4 and M5 (M4 demand 767, M5 492). With M2 the demand fell to 344 and 92, but the 0th pass then left 462 violations in the same 4 CPU minutes, so the platform's M4 is kept.

## Fix

flow/config.mk now pads every cell by one site on each side in global and detailed placement, so no two cells abut. Pin access then finds its patterns cell by cell, and its call fell from 102 to 39 CPU seconds. detailed_route runs with -no_pin_access (DETAILED_ROUTE_ARGS) and takes the access points that the global route stage stored. The core margin is 1 um instead of 2 and the routers stop at M5 (M6 and M7 carried 9 of about 8000 global routing units). These runs left filler insertion out (FILL_CELLS empty), and the bench places fillers again, which took about 10 CPU seconds in the CI run of ae4f2c6.

benches/flow.py runs the floorplan and the placement in one OpenROAD session (the flow's floorplan_to_place target), which reads the two corners' libraries once instead of eight times. The session ends with the flow's timing repair after placement.

| Run | Router passes (violations) | Router | Whole run | Wall |
|---|---|---|---|---|
| CI run of ae4f2c6 | 349, 13, 13, 0 | 691 s | 17.1 min | 17.0 min |
| MIN_CLK_ROUTING_LAYER at M2 | 462 in the 0th, stopped in the 1st | | | |
| 55 % utilisation, density 0.65, top routing layer M5 | 292, 28, 12, 1, 1, 0 | 813 s | 21.0 min | 15.3 min |
| Padding and one pin access | 305, 37, 10, 0 | 532 s | 13.3 min | 9.8 min |
| Same, top routing layer M5 (kept) | 331, 21, 4, 0 | 471 s | 11.8 min | 7.7 min |

Each run after the first row is `signoff sim signoff/maistep.toml flow --corner tt -j 2` on the working tree of 2026-12-21, on 2 threads of a machine shared with other runs. CPU is user plus system time from `/usr/bin/time -v`. The routed layout of the kept run meets setup (0.430 ns slow, 0.553 ns fast) and hold (0.026 ns slow, 0.021 ns fast) with no violation. The load of the machine changed between runs. The placement session, which no change touched, took 66 CPU seconds in the run with padding alone and 51 in the kept run, so a difference of 10 %, such as the gain of the top layer, may come from the load alone.

## What is left

The run still takes 11.8 CPU minutes rather than 5. The router's two full passes (390 CPU seconds) and the global route stage's pin access are most of it, and every other stage spends about 9 seconds reading the two corners' libraries. A shorter run needs a router pass that costs less than a stock pass on this block, which no setting of the floorplan that was tried gave.
