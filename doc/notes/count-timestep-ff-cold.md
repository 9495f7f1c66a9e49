# The band count stopped at ff_cold

The first whole sign-off run with the TSPC ripple stages (commit 6ad3ae9) stopped in the loop bench at ff_cold. The band count at band 8 ended with "timestep too small" 29.5 ns into the run, about 5 ns after the gate opened, so the loop bench gave no figure at ff_cold. The count runs used 4 ps steps. The ripple bench, which runs the same counter at 2 ps, counted exactly at every point of ff_cold, and the same count ran through in the doubled-wire-load run.

Every count run now uses 2 ps steps, as the closed-loop run already does (the note "The whole core stopped at ff_cold"). The tuning runs, whose gate stays closed, keep 4 ps.
