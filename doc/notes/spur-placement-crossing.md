# Spur bench placement at ff_passives_high

The spur bench places fb where the filter takes no net charge a cycle, and it requires the placed phase to net no more than the charge of 0.5 ps of phase error. At the crossing ff_passives_high (ff transistors, -20 C, 0.735 V, rscale and cscale at 1.2) the placement left 1.10 ps in make crossings and 0.79 ps in a later run (build/work/noise/spur_ffhigh_before, working tree of 2026-12-21 before the change below), so the bench stopped before it measured the spur. The same case is `signoff sim signoff/maistep.toml spur --corner ff_cold --at rscale=1.2 --at cscale=1.2`.

## Cause

Two faults of the measurement, not of the circuit, made the charge a cycle unreliable to about 15 aC, which is 0.8 ps of phase at this crossing.

The charge was read with `meas tran ... integ`. ngspice 45 integrates with Simpson's rule wherever two or three consecutive time steps are equal, which the bench's fixed 2 ps step makes common, and Simpson's rule misreads the pump's sharp current pulses. In the run at ff_passives_high that left 0.79 ps, meas read -15.1 aC a cycle at the placed phase, while the trapezoidal sum of the same saved currents and the change of charge on the filter's two capacitors both gave -1.9 aC (0.10 ps). The trial charges were off by 4.7 aC at -4 ps and 0.9 aC at +4 ps.

With the charge read correctly, phase sweeps of the bench's own deck at ff_passives_high, run directly in ngspice (build/work/noise/sweep), showed that the net charge at 2 ps steps still wandered by up to 15 aC as fb moved in steps of 0.2 ps from -0.6 to +0.6 ps, with no trend that the pump's gain (about 19 aC/ps) would give. The charge stayed within 0.1 aC from cycle to cycle at each phase, so the scatter comes from the step grid, which moves against the detector's internal edges as fb moves. The same sweep with trtol = 1 still scattered by about 10 aC. At 1 ps steps the charge followed the phase within about 3 aC (0.2 ps).

The bend of the detector's gain near zero (the note "Detector gain near zero phase error") is real but small here. A secant through the charges at -4 and +4 ps lands within 0.05 ps of the balance at 1 ps steps at every case below.

## Attempts

**First attempt, taken back.** A second secant step was added, from the charge measured over two cycles at the first placement. At tt, ss_hot and ff_passives_high it left 0.26, 0.35 and 0.04 ps, but at ff_cold it left 0.57 ps, where the single step had left less than 0.5 ps. The charge of two cycles just after the move looked unsteady to about 15 aC (at ff_cold +4.1 aC at +0.82 ps and then -15.6 aC at +0.67 ps), which is the scatter described above. The runs were `signoff sim` of the spur bench at tt, ss_hot and ff_cold (build/dev_spur2_CORNER) and at ff_passives_high (build/crossings2/ff_passives_high/spur), on the schematic.

**Second attempt, kept.** Three changes were made to benches/spur.py:

1. The filter's charge is the voltage of a 1 F capacitor fed with both sense currents through current-controlled current sources, read with `meas find` at the ends of each window. The simulator sums the charge with its own trapezoidal steps, and the capacitors of the filter agree with it within 0.1 aC a cycle.
2. The transient runs at 1 ps steps instead of 2 ps.
3. fb is placed by a bracketed search. The charges at -4 and +4 ps must bracket the balance. Each step moves fb to the root of the line through the bracket's ends (regula falsi, with the Illinois rule that halves the charge of an end kept twice), waits two cycles and reads the charge of the next two. The search stops at the first step whose charge is within that of 0.25 ps of phase, or after four steps. The four measured cycles follow the last step at its phase, and the 0.5 ps tolerance is checked on them as before. A step that balances at once takes exactly as many cycles as the old single step.

The search was first run with the integrating capacitor at 2 ps steps. At ff_passives_high it took all four steps (+0.45, -0.47, -0.25 and -0.36 ps, reading +21.5, -6.7, +6.5 and -24.7 aC a cycle) and failed, which showed the scatter of the step grid. Its run folder was reused by the run at 1 ps steps. With 1 ps steps it balanced in one step.

## Results

The runs are `signoff sim signoff/maistep.toml spur --corner CORNER -j 1` on the schematic, in the working tree of 2026-12-21 with the changes above, in build/work/noise/spur_tt, spur_ss_hot and spur_ffhigh (the last with `--corner ff_cold --at rscale=1.2 --at cscale=1.2`). The ff_cold run was made with a configuration that adds the row ref_spur_passives_high below to signoff/maistep.toml, so one command ran both ff_cold points (build/work/noise/spur_ff_cold, 1116 s of CPU and 18.7 min in all) and judged both rows. Its passives-high point repeated the figures of spur_ffhigh exactly. CPU is user plus system time of the whole command on a shared machine, or the bench's own count of ngspice time where one command ran two points.

| Case | Trial charges at -4 and +4 ps | Search steps | fb placed | Left over | Largest sideband | CPU | Wall time |
|---|---|---|---|---|---|---|---|
| tt | -152.0 and +93.3 aC | 1 | +0.958 ps | +0.045 ps | -90.6 dBc | 507 s | 8.5 min |
| ss_hot | -181.4 and +84.3 aC | 1 | +1.463 ps | +0.036 ps | -101.5 dBc | 521 s | 8.7 min |
| ff_cold | -130.4 and +98.1 aC | 1 | +0.565 ps | +0.023 ps | -85.7 dBc | 563 s (ngspice) | |
| ff_cold, rscale and cscale 1.2 | -83.7 and +71.6 aC | 1 | +0.312 ps | +0.016 ps | -92.0 dBc | 581 s | 9.9 min |

Every largest sideband lies at 250 MHz. Before the change the bench read -87.0, -102.1 and -71.9 dBc at tt, ss_hot and ff_cold. The figures moved because fb now sits closer to the balance and because the transient is finer, and the two effects were not separated. The 1 ps step makes the spur's transient about 1.8 times as costly: at ff_passives_high it took 355 s of CPU against 195 s at 2 ps over the same length. The lock point's ring runs add 180 to 230 s at each corner. Before the change the bench took 431 s of CPU and 7.5 min at ff_passives_high, where it stopped before the spur.

The case is judged in CI by the project's own row ref_spur_passives_high in signoff/maistep.toml, on the spur bench at ff_cold with rscale and cscale at 1.2 and a limit of -35 dBc.
