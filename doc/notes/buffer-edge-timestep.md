# Time step too small at a kit buffer input

Preset testbenches with trap integration and a 50 ohm drive into a BUFx2_ASAP7_75t_R aborted with "timestep too small" at the enable edges whenever the maximum step was 20 ps or more. A maximum step of 5 ps (or trap with xmu = 0.45) removed the failure. Every bench of the project uses 5 ps or less.
