# The bands deck's run-time check never failed

The bands deck writes, for every band, the time that its wait and window runs reached (ran_s) beside the time that they were asked for (stop_s), and the post script fails a band whose runs stopped short. This is how a run that ends in "timestep too small" is caught, because ngspice still exits 0. The deck summed the two parts into a vector made with `vector(2)`, which holds 0 and 1, so the window's part started at 1 s. Every ran_s then read about 1 s, far above stop_s, and the check could never fail. In the clean-clone CI run of a16ba34 every one of the 1152 rows reads ran_s = 1.

The sums now start from zero (`vector(2) * 0`), and ran_s equals stop_s in every row of the runs since. `tests/test_bands.py` checks that the deck starts them from zero. No run of the CI run stopped early, because none of its logs holds "timestep too small" or "aborted", so its figures stand.
