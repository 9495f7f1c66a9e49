# Spur bench step set by the truncation error

The spur bench's transient held a fixed 1 ps step for about 76 ns, because a coarser fixed grid scattered the charge a cycle as fb moved against it (the note "Spur bench placement at ff_passives_high"). It took 364 to 396 s of CPU a point in the CI run of ae4f2c6. The deck now lets the truncation error set the step, as the detector bench does. chgtol is 1 aC (1e-18 C), trtol keeps its default of 7, the largest step is 20 ps and trap is damped with xmu = 0.45. The bench's reltol of 1e-4 and its placement, with the 0.5 ps tolerance, are unchanged. The step now falls to a few tenths of a ps through each edge of ref and fb and grows to 20 ps between them, so a reference cycle takes about 850 steps where it took 4000.

The static control lines of the deck (reg_en, preset_en and icp0 to icp3) are now driven by their sources through the on-resistance of the kit buffer at tt instead of through a buffer. pump_en, ref and fb switch during the run and keep their buffers. The resistance was read from the DC output of BUFx2_ASAP7_75t_R under a 1 uA load.

| Corner | Buffer output low | Buffer output high |
|---|---|---|
| tt | 0.97 kohm | 1.33 kohm |
| ss_hot | 1.39 kohm | 2.09 kohm |
| ff_cold | 0.73 kohm | 0.94 kohm |

The deck uses the values that the block fits use (benches/sources.py), 970 ohm for a low line and 1340 ohm for a high one at every corner, each line with its wire load. The runs below used 1.0 and 1.3 kohm without the wire load. A static line carries no current beyond leakage, so the value only sets how fast the line recovers from coupling, and at ff_cold with the passives at 1.2 the resistors moved the spur by 0.03 dB and the placed phase by 0.001 ps.

## Check against fixed steps

The check was made at ff_cold, the corner of the largest spur, against the deck of the CI run of ae4f2c6 at its 1 ps step and at half that step, each run in ngspice alone. CPU is user plus system time on the shared machine, or the bench's own count of ngspice time.

| Run at ff_cold | CPU | Trial charges at -4 and +4 ps | fb placed | Left over | vring at 250 MHz | Largest sideband |
|---|---|---|---|---|---|---|
| fixed 1 ps (CI run) | 396 s | -130.41 and +98.14 aC | +0.565 ps | +0.65 aC | 2.136 uV | -85.69 dBc |
| fixed 0.5 ps | 522 s | -130.40 and +98.02 aC | +0.567 ps | +2.18 aC | 2.532 uV | -84.21 dBc |
| step set by the truncation error, static lines held (bench) | 79 s | -130.70 and +98.41 aC | +0.564 ps | +2.25 aC | 2.543 uV | -84.17 dBc |

The bench agrees with the run at 0.5 ps within 0.4 aC in the trial charges, 0.003 ps in the placed phase, 0.07 aC in the charge left over and 0.04 dB in the sideband. The run at 1 ps is the one that stands apart. Its fundamental on vring is 16 % low, so the figure of the CI run at ff_cold was 1.5 dB optimistic, and the new figure is the more accurate one.

The variants below were run at ff_cold with rscale and cscale at 1.2, the case where the placement once missed its tolerance. Each variant is the deck of the CI run of ae4f2c6 (with its kit buffers on every line) run in ngspice alone with the step control changed. The last row is the bench itself after both changes. CPU is the user plus system time of ngspice on the shared machine.

| Step control | CPU | Trial charges at -4 and +4 ps | fb placed | Left over | vring at 250 MHz | Largest sideband |
|---|---|---|---|---|---|---|
| fixed 1 ps (CI run) | 364 s | -83.69 and +71.59 aC | +0.312 ps | +0.32 aC | 1.040 uV | -91.96 dBc |
| fixed 0.5 ps | 604 s | -84.00 and +71.18 aC | +0.331 ps | +1.48 aC | 1.169 uV | -90.94 dBc |
| chgtol 1 aC, trtol 1, up to 20 ps | 219 s | -84.06 and +71.32 aC | +0.328 ps | +1.56 aC | 1.176 uV | -90.89 dBc |
| chgtol 10 aC, trtol 1, up to 20 ps | 139 s | -84.22 and +71.30 aC | +0.331 ps | +1.56 aC | 1.175 uV | -90.90 dBc |
| chgtol 1 aC, trtol 7, up to 5 ps | 164 s | -84.31 and +71.30 aC | +0.334 ps | +1.56 aC | 1.179 uV | -90.87 dBc |
| chgtol 1 aC, trtol 7, up to 20 ps (kept) | 129 s | -84.31 and +71.30 aC | +0.334 ps | +1.56 aC | 1.176 uV | -90.89 dBc |
| the same with the static lines held (bench) | 96 s | -84.3 and +71.3 aC | +0.335 ps | +1.58 aC | 1.179 uV | -90.87 dBc |

Every variant with the step set by the truncation error agrees with the others within 0.3 aC, 0.006 ps and 0.03 dB, over a tenfold change of chgtol, trtol from 1 to 7 and a largest step from 5 to 20 ps. Against the fixed 1 ps run the largest differences are 0.62 aC in a trial charge, 0.023 ps in the placed phase, 1.2 aC in the charge left over and 1.09 dB in the sideband. The run at 0.5 ps lands with the new variants, within 0.31 aC, 0.004 ps, 0.10 aC and 0.07 dB of the bench, so here too the fixed 1 ps step is the one that is off.

## Results

The runs are `signoff sim signoff/maistep.toml spur --corner CORNER -j 1` on the schematic, in the working tree of 2026-12-21 with both changes, in build/work/dutyspur/spur_CORNER (the passives-high case with `--corner ff_cold --at rscale=1.2 --at cscale=1.2`, in build/work/dutyspur/spur_ffhigh). CPU is the bench's own count of ngspice time for the spur run, and the CI figures are those of the CI run of ae4f2c6. Every search balanced in one step, and every largest sideband lies at 250 MHz.

| Case | Trial charges at -4 and +4 ps | fb placed | Left over | Largest sideband | CI sideband | Spur run CPU | CI spur run CPU |
|---|---|---|---|---|---|---|---|
| tt | -151.6 and +94.0 aC | +0.938 ps | +0.051 ps | -90.48 dBc | -90.58 dBc | 104 s | 380 s |
| ss_hot | -181.2 and +85.4 aC | +1.438 ps | +0.030 ps | -101.37 dBc | -101.49 dBc | 81 s | 393 s |
| ff_cold | -130.7 and +98.4 aC | +0.564 ps | +0.078 ps | -84.17 dBc | -85.69 dBc | 79 s | 396 s |
| ff_cold, rscale and cscale 1.2 | -84.3 and +71.3 aC | +0.335 ps | +0.081 ps | -90.87 dBc | -91.96 dBc | 96 s | 364 s |

The lock point's ring runs are unchanged and took 171 to 206 s at each point.
