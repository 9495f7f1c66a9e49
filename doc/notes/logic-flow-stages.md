# Flow stages that no row reads

The flow bench runs the stock stages from synthesis to the final report, and only three results are read from them: the router's violation count, the final report's areas and cell count, and 6_final.odb and 6_final.spef for the corner timing. The picture of the routed logic also needs 6_final.gds. Every stage of the clean-clone CI run of a16ba34 was checked for work that none of these needs.

| Stage | CPU in the CI run of a16ba34 | Read by |
|---|---|---|
| Synthesis | 19 s | every later stage |
| Floorplan and placement, one session | 60 s | every later stage |
| Clock trees | 30 s | every later stage |
| Global route and pin access | 58 s | the detailed router |
| Detailed route | 460 s | violations, extraction, GDS |
| Filler placement (5_3_fillcell) | 8.6 s | no row, but the layout (wells and implants between cells) |
| Density fill step (6_1_fill) | 7.9 s | nothing, it only copies 5_route.odb while USE_FILL is off |
| GDS merge | 4.8 s | the picture |
| Final report and extraction | 25.6 s | areas, cell count, SPEF |

## Filler cells and the density fill step

A run with FILL_CELLS empty, and with the bench copying 5_route.odb past the density fill step (which only loads both corners' libraries and copies the routed design while USE_FILL is off), gave every figure of the CI run with `signoff sim signoff/maistep.toml flow --corner tt -j 2` on the working tree of 2026-12-21: setup slack 0.4296 ns (0.430 ns slow, 0.553 ns fast), hold slack 0.0213 ns (0.026 ns slow, 0.021 ns fast), no route violation, 481.84 um² of core, 214.78 um² of cells and 1941 cells, with the same four router passes (331, 21, 4 and 0 violations). It saved about 16 CPU seconds a run. It is not in the flow, because the filler cells carry the wells and implants across the gaps between cells, which a layout of the block needs, and the saving lies within the spread of one run's CPU.

## Not kept

- Timing-driven and routability-driven global placement off (GPL_TIMING_DRIVEN and GPL_ROUTABILITY_DRIVEN at 0). The placement session's own CPU fell by 10 to 15 seconds, but the design then kept 71 more buffers (2013 cells, 221.85 um², setup slack 0.4059 ns), so the layout would no longer be the one that was signed off.
- The final report's IR drop analysis left out (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty). It saved no measurable time, and it is the only check that every shape of VDD and VSS is connected.
- SKIP_REPORT_METRICS in the stages before the final report. The clock tree and global route stages took the same CPU with it.

## Run times

All runs shared the machine with five other engineers' benches, at a load of 4 to 9 on 8 cores. The same router passes on the same database took 460 CPU seconds in the CI run and 519 to 569 seconds in these runs, so a saving smaller than about 20 % can't be read from one run's total.

| Run | CPU (user + system) | Wall | Router |
|---|---|---|---|
| CI run of a16ba34 (the CI's own benches on 8 cores) | 10.8 min | 10.7 min | 460 s |
| Fill left out, timing-driven placement off | 12.7 min | 8.1 min | 519 s |
| Fill left out | 13.6 min | 8.8 min | 569 s |

The router's two full passes remain most of the run (note "First-pass violations of the logic router").
