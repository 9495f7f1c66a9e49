# Static control lines and the preset step in the loop bench

## Static control lines

Each control bit of the loop bench's runs reached the core through 50 ohm and a kit buffer (BUFx2_ASAP7_75t_R), four devices a bit that ngspice evaluates at every time step although most bits never switch. A bit that stays static through a run is now driven from its ideal source through the buffer's output resistance at tt (970 ohm pulling low and 1340 ohm pulling high, from a 10 uA load in an operating point), with the line's wire load, as every bench holds its static lines (benches/sources.py). The runs below used 1.2 kohm for both levels and no wire load on the line. This is done in the transistor run and the preset run. A bit that switches in the run (pump_en, div_hold and gate in the transistor run, preset_en in the preset run, the reference and the probe) keeps its buffer, so 14 of the transistor run's 19 buffers go.

The tuning runs, the operating point probe and the settling run keep every buffer. With the static bits on resistors, ngspice found no operating point of the ring path at ss_hot, where it finds one with the buffers, and the tuning runs then started from uic. From uic the ring path at ss_hot had not settled after 30 ns (vring 430.7 mV at vctrl 439.1 mV, against 448.0 mV from the operating point), and the lock point search failed.

In the preset run the kept buffer and the static line also get start levels in .ic, because the run starts from uic. In the transistor run the kept buffers start from uic without start levels, as before. With start levels there, the run at ff_cold stopped with "timestep too small" at the first resume after the control script altered the reference, pump and gate sources.

## Preset step

The preset run (both filter nodes from 0 V to 0.45 V, with the regulator as load) stepped a fixed 4 ps through 205 ns and took 64 CPU seconds a corner in the model bench. Its step is now set by the truncation error with a largest step of 50 ps, and the time at which both nodes enter 10 mV of the preset for good is interpolated between the points.

ss_hot is the hardest point, because its preset settles slowest. The runs below were made outside signoff with the bench's preset deck on the header and netlist of the clean-clone CI run of commit ae4f2c6, on the schematic at the working tree of 21 December 2026. The CI run's own data gives the fixed 4 ps figures, read both as the bench read them and interpolated.

| Corner | Run | preset_settle_ns | preset_final_mv | CPU (s) |
|---|---|---|---|---|
| ss_hot | fixed 4 ps (CI run), as read | 50.514 | 450.6927 | 65 |
| ss_hot | fixed 4 ps (CI run), interpolated | 50.511 |  |  |
| ss_hot | largest step 100 ps | 50.523 | 450.6928 | 2.2 |
| ss_hot | largest step 50 ps (the bench) | 50.515 | 450.6928 | 4.5 |
| tt | fixed 4 ps (CI run), as read | 23.070 | 450.9048 | 64 |
| tt | largest step 50 ps | 23.072 | 450.9048 | 3.3 |
| ff_cold | fixed 4 ps (CI run), as read | 11.414 | 446.6547 | 65 |
| ff_cold | largest step 50 ps | 11.408 | 446.6547 | 4.0 |

The largest difference from the 4 ps runs is 6 ps at ff_cold, within the 4 ps grid on which the CI run read its figure, and the run at half the step (50 ps against 100 ps) moved the ss_hot figure by 8 ps. The final level, which the model takes as its preset voltage, agrees within 0.1 uV.

CPU is user plus system time on a machine shared with other runs.

## Transistor run with the static lines on resistors

The runs below were made with `signoff sim signoff/maistep.toml loop --corner CORNER -j 2` on the schematic at the working tree of 21 December 2026, against the clean-clone CI run of commit ae4f2c6. The tt and ff_cold runs were made while the tuning runs also drove their static bits through resistors, which moved the lock point by 2 uV at tt and 5 uV at ff_cold. At ff_cold the figures are read from the run's waveform, because that bench run stopped in a settling run that is no longer used (the note "Longer steps in the settling and transistor runs stopped at the detector").

| Corner | Run | residual_ps | freq_error_ppm | power_mw | count_error | correction_ps |
|---|---|---|---|---|---|---|
| tt | CI run | 2.90 | 67.5 | 4.880 | 0 | 5.28 |
| tt | resistors | 2.58 | 61.2 | 4.880 | 0 | 5.18 |
| ss_hot | CI run | 2.60 | 2.4 | 3.921 | 0 | 3.26 |
| ss_hot | resistors | 2.63 | 2.6 | 3.921 | 0 | 3.29 |
| ff_cold | CI run | 7.12 | 37.2 | 6.634 | 0 | 7.50 |
| ff_cold | resistors | 7.19 | 37.4 | 6.634 | 0 | 7.57 |

The bench took 1654 s of CPU (17.7 min of wall time) at tt and 1838 s (19.8 min) at ss_hot, against 2291 and 2375 s in the CI run, and the settling figures equal the CI run's at ss_hot and lie within 0.02 ps of them at tt. The CI run shared a fully loaded machine, so part of that difference is load and not the change.

The resistor lacks the buffer's output capacitance, so the static bits couple a little differently to the edges of the ring and the pump. That is the likely cause of the changes, up to 0.3 ps in the errors of the last cycles and 6 ppm in the frequency error, well inside the limits of 10 ps and 100 ppm.
