# Supply-induced jitter

The supply row is judged on the loop model, fed by transistor runs of the regulator and ring (bench supply, `python3 -m benches.supply`). Each corner is run at the lock point for N = 15. The band is the one that the search rule picks from the bank equation of the ring bench, and vctrl is the one at which the bank equation gives 3.75 GHz. The regulator's line from vctrl to vring is referred to the preset, where its offset is measured (see below).

## Paths

A ripple of 10 mV peak-to-peak on vdd reaches the output clock by six paths. Each is measured at the corner and carried through the loop's response (model/supply.py, with the open loop of the model bench at the corner's pump current, filter, regulator fit and ring gain).

| Path | Measured by | Through the loop |
|---|---|---|
| Ring | ring frequency modulation from its edges, regulator and ring on transistors at 10, 20, 30, 50 and 100 MHz | 1 / (1 + L), high-pass |
| Restorer and buffer | delay from ring_out to clk_out in the same runs | straight to the output |
| Count restorer | delay from ring_out to count_clk in the same runs | -L / (1 + L), low-pass |
| Divider | delay from its clock to fb at vdd and 5 mV either side | -L / (1 + L) |
| Detector | up pulse less dn pulse with ref and fb aligned, same supply steps | -L / (1 + L) |
| Pump | charge into vctrl a reference cycle, less the detector's share, as a delay at Icp | -L / (1 + L) |

The first three paths come from the same runs as the supply ripple, so they are summed as phasors. The divider, detector and pump come from supply steps, so their phase is not known, and they are added by magnitude on top. The figure is twice the result, at the worst ripple frequency.

The transistor ring costs about 0.7 CPU seconds a nanosecond (tt), so whole periods at 1 and 3 MHz would add about 16 CPU minutes to a bench budgeted at 10. At those frequencies the regulator runs with the ring as a current that follows vring with the slope of the bank runs, and the ring gain of the bank equation turns the vring ripple into frequency. The ring's own response to vdd, which does not pass through vring, is taken from the 10 MHz run (its deviation less the ring gain times its vring ripple) and added. The delay paths at 1 and 3 MHz also take their 10 MHz phasors.

In the ripple runs vc1 is held through 100 kohm (5 us with C1), so vctrl floats on the filter as it does in lock with the pump off. Each run starts from an operating point with ring_out held at half of vring, and waits 45 ns, because the restorers' self-bias settles with a time constant of about 10 ns after the ring starts. A 15 ns wait moved the restorer delay's phasor at 10 MHz by 40 % (tt).

## Results

You run the bench at one corner with `signoff sim signoff/maistep.toml supply --corner tt`. It prints jitter_pp_ps (the model fed by the bench), the worst ripple frequency, the regulator's rejection at each frequency and its own CPU time in ngspice, and it logs every path's share at each frequency on stderr. The results below are schematic runs of the bench, one corner a run.

| Corner | Ring at lock | Loop bandwidth | Worst ripple | Jitter pk-pk | Set by | CPU |
|---|---|---|---|---|---|---|
| tt | 3.764 GHz, band 3 | 13.5 MHz | 3 MHz | 2.67 ps | ring, 2.78 ps | 6.7 to 7.4 min |
| ss_hot | 3.707 GHz, band 0 | 17.9 MHz | 3 MHz | 1.83 ps | ring, 2.03 ps | 6.9 to 8.0 min |
| ff_cold | 3.758 GHz, band 8 | 10.2 MHz | 10 MHz | 0.69 ps | ring, 0.60 ps | 6.2 to 8.5 min |

The row (40 ps) and its stretch (25 ps) are met at every corner. The CPU column is the ngspice time of two runs of each corner on a shared machine.

| Regulator rejection (dB) | 1 MHz | 3 MHz | 10 MHz | 20 MHz | 30 MHz | 50 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|
| tt | -58.9 | -58.1 | -53.5 | -48.5 | -45.4 | -41.5 | -37.2 |
| ss_hot | -45.2 | -45.3 | -44.8 | -43.5 | -42.7 | -41.9 | -41.7 |
| ff_cold | -51.1 | -51.0 | -50.1 | -48.2 | -46.1 | -42.7 | -37.3 |

Values at 1 and 3 MHz are from the fitted load. At 10 MHz the fitted load and the transistor ring agree within 0.1 dB at every corner.

The restorer and buffer delay moves 0.03 to 0.06 ps per mV of vdd, and the count restorer about as much, so the two cancel inside the loop's bandwidth. The divider's output is retimed by its input clock, and it moves less than 0.003 ps per mV. The detector and pump are below 0.01 ps per mV as a feedback delay.

## Band switches on the supply

The ring path is larger than the vring ripple explains. At 10 MHz and tt, vring carries 10.6 uV, which the ring gain makes 0.12 MHz, while the ring's deviation is 0.26 MHz. The rest (0.32 MHz, in antiphase with vdd) comes from the band switches, whose gates sit at the logic's supply. A higher vdd lowers their on-resistance, the switched capacitors load the ring more, and the ring slows. A run of the same deck with the band bits driven from a clean 0.7 V left 0.017 MHz of it (tt, 10 MHz, outside the bench).

This path sets the figure at tt and ss_hot, and it is the first thing to change if the supply row loses its margin. The band bits can be held in latches on a filtered supply, or the switches can be made wide enough that their on-resistance no longer matters against the capacitors at 3.75 GHz.

## Check of the 1 and 3 MHz method

One transistor run of the regulator and ring at 3 MHz (tt, 378 ns, 4 CPU minutes, outside the bench) gave -57.8 dB of rejection against -58.1 dB with the fitted load, and a deviation of 0.274 MHz against 0.259 MHz from the bench's method. Its three phased paths sum to 2.81 ps, against 2.67 ps for the bench's whole figure at 3 MHz. The bench therefore reads about 10 % low at 3 MHz. The restorers' delays at 3 MHz were 20 to 40 % below the 10 MHz phasors that the bench uses there.

## Regulator gain and offset in the model

The regulator bench gives reg_offset_v as vring - vctrl at the preset and reg_gain as the small-signal gain, while the loop equations and the real-number regulator use vring = reg_gain x vctrl + intercept. Taken as the intercept, the offset put vring (1 - reg_gain) x 0.45 V low, about 14 mV at tt and 18 mV at ss_hot, and a lock point taken that way ran the transistor ring at 3.906 GHz at tt, not 3.75 GHz. The regulator's fit now gives the intercept as well (reg_line_v), and the supply bench takes it. The bench passes the ring's gain against vring to the open loop, which applies reg_gain itself.
