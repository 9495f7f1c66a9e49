# CPU of the supply and budget benches

In the clean-clone CI run of commit ae4f2c6 the supply bench spent 572 to 579 s a corner in ngspice and the budget bench 452 s at tt. Beside the ring bank of `benches/blocks.py`, the supply bench's largest runs were the ring's tone run (about 265 s), the divider runs (about 100 s) and the detector runs (about 70 s), and the budget's were the kick run (161 s) and the detector's reset run (59 s). The benches now make the runs below. The five tones, the 70 ns wait and 100 ns window of the tone run, the sweep at 100 points a decade, the fit check at 10 % and every printed figure are kept.

| Run | Before | Now |
|---|---|---|
| Tone run (supply) | fixed 2 ps, reg_en and band bits through kit buffers | fixed 2 ps, the same bits through the buffer's output resistance |
| Divider runs (supply) | 9 ns, delay of the second counted fb edge | 2.8 ns, delay of the first counted fb edge |
| Detector runs (supply) | fixed 1 ps, every control bit through a kit buffer | step set by the truncation error, static bits through resistors |
| Pump (supply and budget) | 16 codes and a leakage run | the lock point's code only |
| Kick run (budget) | fixed 1 ps, band bits through kit buffers | fixed 2 ps, band bits through resistors |

## Static control bits

A control bit that stays at one level for a whole run is tied to vdd_logic or to ground through a resistor equal to the kit buffer's output resistance, so the buffer's four devices leave every time step. A short operating-point run of BUFx2_ASAP7_75t_R measures that resistance at each corner with 10 uA drawn from each level.

| Corner | Low (ohm) | High (ohm) |
|---|---|---|
| tt | 974 | 1345 |
| ss_hot | 1398 | 2126 |
| ff_cold | 735 | 940 |

In the tone run vdd_logic is the rippled vdd, and a high bit's resistor goes to it, so the band switches' gates carry the ripple as they do through a buffer. The detector's ref and fb clocks switch and keep their buffers. Note that the resistance matters even though the level is static. With the tt values at ff_cold (band 8) the output delay's tones moved by up to 1.9 % from those of the buffered run, and the tone run alone moved the figure by 0.9 %. With the corner's own values every tone agrees within 0.2 % and the figure within 0.2 %.

The removed buffers cut the tone run from about 265 s to 134 to 175 s. At tt the divider and detector decks gave the same delays, widths and charges with resistors as with buffers.

## Divider runs

The divider starts from uic, and its first counted fb edge comes near 2.29 ns at every corner, the second near 6.29 ns. The run now stops at 2.8 ns and takes the first. In the CI run's own 9 ns waveforms the two edges give these slopes of the delay against vdd:

| Corner | First edge (ps/mV) | Second edge (ps/mV) |
|---|---|---|
| tt | +0.00020 | +0.00031 |
| ss_hot | -0.00175 | -0.00163 |
| ff_cold | +0.00225 | +0.00237 |

The difference is at most 0.00012 ps/mV, about 0.001 ps of the figure. A step set by the truncation error (chgtol 1 aC, trtol 1, xmu 0.45, up to 20 ps) was tried and not kept, because it took 84 s against 30 s and moved the slope by 0.00017 ps/mV.

## Detector runs

The detector runs now let the truncation error set the step as the detector bench does, with chgtol at 1 aC, trtol at 1, xmu at 0.45 and steps of up to 20 ps. They were compared with a fixed 0.5 ps run of the same deck at tt and at ff_cold, run with ngspice outside the bench on the decks that the bench wrote (working tree of 2026-12-21, schematic).

| Corner | Step | up less dn (ps) | Its slope (ps/mV) | Charge a cycle (aC) | Pump alone (ps/mV) | CPU |
|---|---|---|---|---|---|---|
| tt | fixed 1 ps (CI) | -0.484 | -0.0041 | -19.92 | -0.0061 | 68 s |
| tt | fixed 0.5 ps | -0.510 | -0.0011 | -19.76 | -0.0088 | 108 s |
| tt | truncation error | -0.511 | -0.0009 | -19.92 | -0.0093 | 22 s |
| ff_cold | fixed 1 ps (CI) | -0.578 | +0.0021 | -9.85 | +0.0016 | 69 s |
| ff_cold | fixed 0.5 ps | -0.571 | -0.0002 | -11.00 | -0.0011 | 94 s |
| ff_cold | truncation error | -0.574 | -0.0009 | -11.14 | -0.0001 | 32 s |

The fixed 1 ps step was the least accurate of the three. Its slopes are off by up to 0.003 ps/mV, and the detector and pump paths are added by magnitude, so the figure at ff_cold falls by 2.6 % with the new step. With the 0.5 ps run's slopes in the same bench data the figure reads 0.751 ps at ff_cold and 2.947 ps at tt, against 0.749 and 2.951 ps with the new step.

## Pump

The supply and budget benches need the pump current at the lock point's code only, and neither reads the leakage. They now sweep that code alone, with the same deck, lines and straightness check as the model bench, in about 1 s instead of 12 to 15 s. The pump current is unchanged (28.53 uA at tt, 29.98 uA at ss_hot, 26.58 uA at ff_cold).

## Kick run

The budget's three rings now run at 2 ps, 133 steps a cycle at 3.75 GHz, with the band bits held through resistors. The CI run's kick deck was run again with ngspice outside the bench with that step and those resistors (schematic), and compared with the CI run's own 1 ps result at the same lock point:

| Kick run | Ring | Sensitivity rms | Cycle mean | CPU |
|---|---|---|---|---|
| fixed 1 ps, buffers (CI) | 3.7544 GHz | 1.7676 rad/pC | +0.1548 rad/pC | 161 s |
| fixed 2 ps, resistors | 3.7540 GHz | 1.7670 rad/pC | +0.1532 rad/pC | 61 s |

The budget run below reads 1.7672 and +0.1529 rad/pC. The cycle mean moves by 1.2 %, well inside its own uncertainty of about 15 % (note "Noise budget at the typical corner", section Checks of the method), and it sets only the ring's flicker share of 0.07 ps.

## Tried and not kept

These variants of the tone run were tried with ngspice outside the bench on 20 ns runs of the tt deck from its operating point (schematic), compared edge by edge with a fixed 1 ps run:

| Step | Period error rms | Output delay error rms | CPU for 20 ns |
|---|---|---|---|
| fixed 2 ps (kept) | 1.7 fs | 4 fs | 21 s |
| fixed 3 ps | 4.5 fs | 35 fs | 14 s |
| truncation error, up to 5 ps | 10.6 fs | 85 fs | 18 s |
| truncation error, up to 10 ps | 14.5 fs | 228 fs | 18 s |

The tones move the period by about 20 fs and the output delay by 190 to 280 fs, so only the fixed 2 ps step was kept. The deck's reltol of 1e-4 is kept too. A whole tone run of the ff_cold deck with ngspice's default reltol, outside the bench, moved the figure by 1.0 % (0.741 against 0.749 ps) and the fit's miss from 5.5 to 5.2 %, and it saved 12 % of the CPU in the 20 ns run at ss_hot.

A shorter wait was tried on the CI run's own tone data by starting the 100 ns window earlier. A wait of 60 ns moved the figure by +3.1 % at ss_hot and -3.3 % at ff_cold, 50 ns raised the fit's miss at ss_hot to 8.2 %, and 40 ns failed the fit check at ss_hot (18.8 %) and ff_cold (11.1 %). The restorers' self-bias and the ring's period still settle with time constants of about 10 to 15 ns after the start, so the wait stays at 70 ns.

## Results

The runs below were made with `signoff sim signoff/maistep.toml supply --corner CORNER -j 1` and `signoff sim signoff/maistep.toml budget --corner tt -j 1` on the working tree of 2026-12-21 (schematic, model fed by the bench), one at a time under `/usr/bin/time -v` on the shared machine. The ring bank of `benches/blocks.py` is unchanged in them and takes about 100 to 130 s of each supply run and about 200 s of the budget run.

| Bench and corner | Figure, CI run | Figure now | Fit's miss, CI run and now | ngspice CPU, CI run | ngspice CPU now | User and system now | Wall time now |
|---|---|---|---|---|---|---|---|
| supply, tt | 2.947 ps at 3.57 MHz | 2.951 ps at 3.57 MHz | 1.29 %, 1.29 % | 576 s | 313 s | 320 s | 5.5 min |
| supply, ss_hot | 2.756 ps at 4.51 MHz | 2.745 ps at 4.51 MHz | 0.89 %, 0.89 % | 572 s | 271 s | 277 s | 4.6 min |
| supply, ff_cold | 0.770 ps at 10 MHz (tone) | 0.749 ps at 10 MHz (tone) | 5.52 %, 5.53 % | 579 s | 338 s | 344 s | 5.8 min |
| budget, tt (jitter_ps) | 2.0256 ps | 2.0256 ps | | 452 s | 331 s | 337 s | 5.7 min |
| budget, tt (jitter_flicker10_ps) | 2.0693 ps | 2.0693 ps | | | | | |

The run folders are build/work/supply/final_CORNER and build/work/supply/final_budget_tt. Every row (supply_jitter, supply_jitter_stretch, jitter and jitter_stretch) is met with its margin. The regulator's rejection at 1, 3, 10, 30 and 100 MHz is unchanged, because its AC run is unchanged.

The figure moved by +0.13 % at tt, -0.39 % at ss_hot and -2.9 % at ff_cold. Taking the CI run's tone data with the new sensitivities and the new tone data with the CI run's sensitivities in the same fit shows where each part comes from:

| Corner | Tone run alone | Divider and detector alone |
|---|---|---|
| tt | +0.19 % | -0.04 % |
| ss_hot | +0.14 % | -0.57 % |
| ff_cold | -0.20 % | -2.6 % |

The detector's share is the correction of the fixed 1 ps step described above. The ring bank took 103 to 131 s of wall time in the supply runs and 203 s in the budget run, and the tone run took 134 to 175 s, on a machine with a load of 8 to 9 on its 8 cores.
