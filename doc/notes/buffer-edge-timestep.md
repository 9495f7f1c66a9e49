# Time step too small at a kit buffer input

Preset testbenches with trap integration and a 50 ohm drive into a BUFx2_ASAP7_75t_R aborted with "timestep too small" at the enable edges whenever the maximum step was 20 ps or more. A maximum step of 5 ps (or trap with xmu = 0.45) removed the failure. Every bench of the project uses 5 ps or less, except the loop bench's preset run, which takes a largest step of 50 ps set by the truncation error with its enable buffer started at its source's level, and ran through at every corner.
