# Spur trials two cycles earlier were not kept

The spur run starts from uic, keeps the pump off for three reference cycles, and takes its first trial charge over cycles 6 and 7. In the CI run of a16ba34 the charge of cycle 4, the first whole cycle after the pump's turn-on, lay within 1.5 aC (0.05 ps) of cycles 6 and 7 at all four points. The trials, the search and the measured cycles were therefore moved two cycles earlier (trials over cycles 4 and 5 and over 7 and 8, search from cycle 9, measured cycles 13 to 16), which shortens the run by 8 ns of 76 at tt. The bench is unchanged, because the figure moved.

## What was run

At tt (`signoff sim signoff/maistep.toml spur --corner tt -j 1`, working tree of 2026-12-21, schematic, build/work/duty/spur_tt) the trial charges moved by up to 0.9 aC and fb was placed at +0.924 ps against +0.938 ps, well within the 0.5 ps tolerance. The charge left over a cycle was 1.16 aC against 1.55 aC, and the fundamental on vring fell from 1.307 to 1.262 uV, so the figure read -90.80 dBc against -90.49 dBc in the CI run. That is more than the 0.07 dB by which the variants of step control agreed (note "Spur bench step set by the truncation error"), so the figure is sensitive to the placement within its tolerance. The spur run took 98.9 s of ngspice CPU against 93.4 s in CI, while the unchanged lock point took 85.3 s against 56.0 s, so the load of the shared machine hid the saving of about 10 %. The other points were not run.

## Operating-point start at ss_hot

The CI deck at ss_hot was also run in ngspice alone from an operating point instead of uic (build/work/duty/spurexp_ss_hot, 98 s of CPU). The operating point converged after gmin stepping. With the pump off the charge a cycle is +249, +245 and +240 aC from the first cycle, where the uic run reads +506, -731 and -682 aC, so the bias and the pump are settled from the start. The trial charges, the placed phase (+1.444 against +1.441 ps) and the fundamental on vring over the measured cycles (0.446 against 0.448 uV) agree with the CI run. With such a start the three cycles with the pump off could go, but the timeline would move as above, and the start was not tried at the other points.

## The measured cycles at ss_hot are not settled

In the same runs the fundamental on vring over four cycles falls from 0.567 uV (from cycle 12) to 0.551, 0.487 and 0.448 uV (from cycles 13, 14 and 15), with either start. It follows the last move of fb at cycle 11 through the slow regulator of ss_hot (35.6 MHz), so the figure of -101.4 dBc at ss_hot is pessimistic by an unknown amount. The bench's repeat check passes it by design, because it ignores changes under 1 uV on vring (a sideband near -92 dBc) and the whole ripple at ss_hot lies below that. In the CI run the fundamental over cycles 13, 14 and 15 agrees within 0.1 % at tt and ff_cold, and falls by 2 % at ff_cold with rscale and cscale at 1.2 (1.205, 1.182 and 1.179 uV).
