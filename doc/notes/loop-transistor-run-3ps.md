# Transistor loop run at 3 ps moved the residual

The loop bench's whole core on transistors steps a fixed 2 ps through about 106 ns. A fixed 3 ps step was tried at ff_cold, where the run had stopped with 4 ps (the note "The whole core stopped at ff_cold"), to cut its CPU by a third.

The deck of the clean-clone CI run of a16ba34 at ff_cold was run alone with ngspice, with only the step and the largest step changed to 3 ps (schematic, working tree of 21 December 2026). It ran through without a rejected step, but it moved the figures of the last 10 reference cycles well beyond their resolution.

| Figure at ff_cold | 2 ps (CI run) | 3 ps |
|---|---|---|
| residual_ps | 6.79 | 5.37 |
| freq_error_ppm | 40.7 | 56.3 |
| power_mw | 6.634 | 6.636 |
| count_error | 0 | 0 |
| first_error_ps | 1.92 | 2.70 |
| correction_ps | 7.41 | 6.18 |

The error of the last cycles differs by up to 1.4 ps, so the run keeps its 2 ps step. The 3 ps run took 812 s of CPU (user and system) and 14.1 min of wall time on the shared machine.
