# The whole core stopped at ff_cold

At ff_cold the transistor run of the whole core stopped with "timestep too small" about 300 ps after the first detector reset, as fb fell and the detector's fb latch re-armed. Every node was still within the rails at the last accepted point, and the step shrank to 5e-24 s, so the device models returned no usable solution at that point. The same deck ran at tt and ss_hot. Sign-off failed at ff_cold because of it.

Raising itl4 to 100, gmin to 1e-10, adding rshunt, damping trap with xmu = 0.45 or 0.3, or switching to gear only moved the failure by a few hundred picoseconds. A maximum step of 2 ps ran through at ff_cold, in the old deck and again in the bench that aligns the reference inside the run, at about 20 % more CPU time than 4 ps. The closed-loop run now uses 2 ps at every corner. The counts and tuning runs, which have no detector, keep 4 ps.
