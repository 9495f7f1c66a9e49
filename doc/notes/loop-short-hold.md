# A shorter hold lost the loop's first error

The transistor loop run held the divider for 20 ns, and its first reference edge came near 28.6 ns. The ring path started from the tuning run's operating point, which has the ring at its metastable level, with vctrl, vc1 and vring at the lock point's vctrl. The run's output frequency before the first reference edge, read from clk_out over 2 ns windows in the CI run of a16ba34, shows how far the ring was from settled.

| Start of window | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1 ns | -2685 ppm | -5434 ppm | +8165 ppm |
| 7 ns | -448 ppm | -1208 ppm | +1492 ppm |
| 13 ns | -300 ppm | +59 ppm | +860 ppm |
| 19 ns | -112 ppm | +258 ppm | +609 ppm |
| 25 ns | +5 ppm | +248 ppm | +489 ppm |

At ss_hot the run's deck was then run alone with the release at 10 ns, vring started at the lock point's measured vring (459.8 mV against vctrl 451.4 mV) and a 3 ps step (schematic, working tree of 21 December 2026). The ring still started 7177 ppm fast and was 460 ppm fast at 15 ns, so the 5 ps aimed step was spent before the first pumped edge. The first error read 0.00 ps and correction_ps 0.46 ps, below its limit of 1 ps, and freq_error_ppm read 41.6 against 1.6 ppm in the CI run. The slow part of the start lies in the ring path's own nodes, not in the regulator. The operating point has the ring at its metastable level, so the bank's floating plates and the restorers' coupling capacitors start away from their running charge, which they reach only through leakage and the restorers' 200 kohm.

The run therefore starts the ring path from the last points of the tuning runs nearest the lock point, as the note "Loop bench CPU, third round" gives.
