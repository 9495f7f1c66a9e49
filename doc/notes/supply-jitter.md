# Supply-induced jitter

The supply row is judged on the loop model, fed by transistor runs of the regulator and ring (bench supply, `python3 -m benches.supply`). Each corner is run at the lock point for N = 15. The band is the one that the search rule picks from the bank equation of the ring bench, and vctrl is the one at which the bank equation gives 3.75 GHz. The regulator's line from vctrl to vring is referred to the preset, where its offset is measured (see below).

## Paths

A ripple of 10 mV peak-to-peak on vdd reaches the output clock by six paths. Each is measured at the corner and carried through the loop's response (model/supply.py, with the open loop of the model bench at the corner's pump current, filter, regulator fit and ring gain).

| Path | Measured by | Through the loop |
|---|---|---|
| Ring | ring frequency modulation from its edges, regulator and ring on transistors with five tones on vdd | 1 / (1 + L), high-pass |
| Restorer and buffer | delay from ring_out to clk_out in the same run | straight to the output |
| Count restorer | delay from ring_out to count_clk in the same run | -L / (1 + L), low-pass |
| Divider | delay from its clock to fb at vdd and 5 mV either side | -L / (1 + L) |
| Detector | up pulse less dn pulse with ref and fb aligned, same supply steps | -L / (1 + L) |
| Pump | charge into vctrl a reference cycle, less the detector's share, as a delay at Icp | -L / (1 + L) |

The first three paths come from the same run as the supply ripple, so they are summed as phasors. The divider, detector and pump come from supply steps, so their phase is not known, and they are added by magnitude on top. The figure is twice the result, at the worst ripple frequency.

## Transistor run

The regulator and ring run once, with five tones of 10 mV peak-to-peak each on vdd at 10, 30, 50, 70 and 90 MHz. They are odd multiples of 10 MHz, so the sum or difference of any two lands on an even multiple, away from every tone, and a 100 ns window holds whole periods of each. Their phases are set so that the sum stays at 24 mV peak-to-peak. A least-squares fit of the five tones, a mean and a slope gives each tone's phasor of vdd, vring, the ring's frequency and both restorer delays.

In the run, vc1 is held through 100 kohm (5 us with C1), so vctrl floats on the filter as it does in lock with the pump off. The run starts from an operating point with ring_out held at half of vring and waits 70 ns before its window. After the ring starts, vring and the restorers' self-bias settle for several tens of nanoseconds, and the ring's period drifts with them. At ss_hot the period was still 12 fs short at 45 ns, against a 10 MHz tone that moves it by about 20 fs. With a 45 ns wait the 10 MHz tone's jitter missed the fitted response by 0.32 ps, 11 % of the fitted peak, and the bench failed its check (same command at ss_hot with the wait at 45 ns and a constant direct response, build/work/supply/supply_ss_hot).

## Fitted response and worst frequency

The worst frequency is found on a response fitted to the tones, which is swept from 1 to 100 MHz at 100 points a decade:

- The regulator's rejection comes from an AC sweep of the regulator with the ring's fitted load, a current that follows vring with the slope of the bank runs.
- The ring's deviation is the bank equation's ring gain times vring, plus a direct response per volt of vdd that does not pass through vring. The direct response is what the five tones' deviations leave once the gain times the swept vring at each tone is removed, fitted as a0 + a2 f^2 in its real part and b1 f + b3 f^3 in its imaginary part. Like every real response it is even in its real part and odd in its imaginary part, so it flattens towards DC.
- Each restorer delay is one pole, high + step / (1 + j f / pole), fitted to the five tones. The pole comes out at 10 to 22 MHz, which is where the self-bias stops following vdd, so the delay reverses its sign at low frequency.
- The divider, detector and pump keep their supply-step sensitivities at every frequency.

The jitter of every point of the sweep is computed as above. A parabola in log frequency through the largest point and its two neighbours places the peak (fit_peak_pp_ps). The figure, jitter_pp_ps, is that peak, or a tone's own jitter from the ring run where that is larger, and worst_mhz is its frequency.

Each tone's jitter is also computed from the ring run's own phasors and compared with the fitted response at the same frequency. The worst difference is printed as fit_error_ps and as a share of the fitted peak (fit_error_pct). The bench fails when it exceeds 10 % of the fitted peak, because beyond that the fitted response no longer stands for the transistors near the peak.

A constant direct response, the mean over the tones, failed this check at ff_cold. There the direct response and the part through vring nearly cancel at 10 MHz, and the direct response grows by about 12 % from 10 to 90 MHz, so the fit missed the 10 MHz tone by 0.090 ps, 13 % of its 0.681 ps peak (same command at ff_cold with the constant, build/work/supply/final_ff_cold). The even and odd fit meets the tones of the runs below within 5.5 %.

## Results

You run the bench at one corner with `signoff sim signoff/maistep.toml supply --corner tt`. It prints jitter_pp_ps, worst_mhz, the fit's check, each tone's jitter from the ring run, the regulator's rejection at 1, 3, 10, 30 and 100 MHz and its own CPU time in ngspice, and it logs every path's share at the worst frequency and at each tone on stderr.

The results below are schematic runs of `signoff sim signoff/maistep.toml supply --corner CORNER -j 1` on the working tree of 2026-12-21 (on top of commit 535203c), one corner a run, in build/work/supply/run_CORNER. The figure is the model fed by those runs.

| Corner | Ring at lock | Loop bandwidth | Worst ripple | Jitter pk-pk | Ring path there | Fit's worst miss | CPU |
|---|---|---|---|---|---|---|---|
| tt | 3.764 GHz, band 3 | 13.45 MHz | 3.57 MHz | 2.95 ps | 2.99 ps | -0.038 ps (1.3 %) | 8.6 min |
| ss_hot | 3.707 GHz, band 0 | 15.68 MHz | 4.51 MHz | 2.76 ps | 2.94 ps | +0.025 ps (0.9 %) | 8.8 min |
| ff_cold | 3.758 GHz, band 8 | 10.17 MHz | 10 MHz (tone) | 0.77 ps | 0.69 ps | -0.040 ps (5.5 %) | 8.7 min |

The row (40 ps) and its stretch (25 ps) are met at every corner. The CPU column is User plus System time of the whole `signoff sim` command under `/usr/bin/time`, on a machine shared with other runs. In the clean-clone CI run of commit 13c8d09, after the cuts of the note "CPU of the supply and budget benches", the bench gave 2.95 ps at 3.57 MHz (tt), 2.75 ps at 4.51 MHz (ss_hot) and 0.75 ps at its 10 MHz tone (ff_cold), with the fit missing the tones by 1.3, 0.9 and 6.2 %, in about 4.3 CPU minutes a corner. In the clean-clone CI run of commit 5e43cb9, with the ring bank's inner bands shortened and the tone run's wait run on its own (the note "Shorter ring bank, detector deck and supply wait"), it gave 2.95 ps at 3.57 MHz (tt), 2.75 ps at 4.52 MHz (ss_hot) and 0.74 ps at its 10 MHz tone (ff_cold), with the fit missing the tones by 1.3, 0.9 and 4.7 %, in about 3.5 CPU minutes a corner. The README and the datasheet give the figures of that run.

| Regulator rejection (dB) | 1 MHz | 3 MHz | 10 MHz | 30 MHz | 100 MHz |
|---|---|---|---|---|---|
| tt | -58.9 | -58.1 | -53.5 | -45.5 | -37.2 |
| ss_hot | -45.2 | -45.2 | -44.6 | -42.7 | -41.7 |
| ff_cold | -51.1 | -51.0 | -50.2 | -46.2 | -37.3 |

These values come from the AC sweep with the fitted load. At the five tones the fitted load and the transistor ring agree within 0.4 dB at tt, 0.1 dB at ss_hot and 0.2 dB at ff_cold.

The restorer and buffer delay moves about 0.05 ps per mV of vdd above the pole, and the count restorer about 0.06 ps per mV, so the two cancel inside the loop's bandwidth. The divider's output is retimed by its input clock, and it moves less than 0.003 ps per mV. The detector and pump are below 0.01 ps per mV as a feedback delay.

## Earlier figures

Before the sweep, the bench sampled 1, 3, 10, 20, 30, 50 and 100 MHz and took the largest, with the direct response taken from a single-tone run at 10 MHz and the restorer delays held at their 10 MHz phasors below 10 MHz. The same command at tt on commit 535203c, with the bench's two parallel runs set to one (build/work/supply/supply_base), gave 2.67 ps at 3 MHz. The sweep above reads about 2.92 ps at 3 MHz and 2.95 ps at its peak at 3.57 MHz. The peak between the old samples therefore adds about 1 % at tt and 2 % at ss_hot, and the rest of the change comes from the direct response fitted to five tones and from the restorer delays' pole, which reverses their sign at low frequency. The earlier ss_hot and ff_cold figures (2.08 ps and 0.69 ps) were not rerun with the old bench.

## Band switches on the supply

At tt the ring path is larger than the vring ripple explains. The direct response is 0.067 MHz per mV of vdd from 1 to 10 MHz, in antiphase with vdd, against 0.024 MHz per mV through vring at 10 MHz. It comes from the band switches, whose gates sit at the logic's supply. A higher vdd lowers their on-resistance, the switched capacitors load the ring more, and the ring slows. At ff_cold, in band 8, the direct response is 0.038 MHz per mV and nearly cancels the part through vring at 10 MHz. At ss_hot, in band 0, it stays below 0.001 MHz per mV up to 10 MHz and vring carries the path.

This path sets the figure at tt, and it is the first thing to change if the supply row loses its margin. The band bits can be held in latches on a filtered supply, or the switches can be made wide enough that their on-resistance no longer matters against the capacitors at 3.75 GHz.

## Regulator gain and offset in the model

The regulator bench gives reg_offset_v as vring - vctrl at the preset and reg_gain as the small-signal gain, while the loop equations and the real-number regulator use vring = reg_gain x vctrl + intercept. Taken as the intercept, the offset would put vring (1 - reg_gain) x 0.45 V low, and the lock point would run the transistor ring well above 3.75 GHz. The regulator's fit therefore gives the intercept as well (reg_line_v), and the supply bench takes it. The bench passes the ring's gain against vring to the open loop, which applies reg_gain itself.
