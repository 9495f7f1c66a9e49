# Supply tone run's wait kept at 70 ns

The tone run of the supply bench waits 70 ns at 3 ps from the operating point before its 100 ns window. Shorter waits were tried to bring the bench to 3 CPU minutes a corner, and none was kept. The 10 MHz tone still carries the ring's start-up at the end of a shorter wait, and the figure moves by more than its resolution or the fit check fails.

## What settles during the wait

The bench's own wait deck at tt was run with ngspice alone, with the restorers' bias nodes and the bank's plates saved over the whole 70 ns. The band at tt is 3, so bank bits 2 to 4 are off and their plates float.

| Interval | Output restorer's bias, mean | Plate of bit 4 on ring_out, mean | Same plate, lowest point in the last ns |
|---|---|---|---|
| 0 to 10 ns | 331.4 mV | 48.6 mV | -142 mV |
| 10 to 20 ns | 338.2 mV | 80.0 mV | -124 mV |
| 30 to 40 ns | 339.3 mV | 101.9 mV | -106 mV |
| 60 to 70 ns | 337.3 mV | 116.4 mV | -92 mV |

The means carry the tones, so the bias reads within a few mV of its settled level after about 20 ns. The floating plates on ring_out and on n3 dip below ground on every cycle, and their lowest point still rises by about 0.4 mV/ns at 70 ns. The plates on n2 start level with their node, because the operating point holds n2 low, and they hardly move. The count restorer's bias follows the output restorer's within 0.1 mV, and vring settles within 10 ns.

## Waits of 40 and 100 ns

The bench was run with the wait at 40 ns and at 100 ns, each at tt and ff_cold. The window, its step and every check were unchanged.

| Corner | Wait | jitter_pp_ps | worst_mhz | fit_error_pct | 10 MHz tone of the ring run |
|---|---|---|---|---|---|
| tt | 40 ns | 2.9407 ps | 3.597 | 2.13 % | 2.0423 ps |
| tt | 70 ns | 2.9501 ps | 3.572 | 1.30 % | 2.1347 ps |
| tt | 100 ns | 2.9314 ps | 3.569 | 0.46 % | 2.0945 ps |
| ff_cold | 40 ns | fails the fit check (+0.083 ps, more than 10 % of the 0.701 ps peak) | | | 0.617 ps |
| ff_cold | 70 ns | 0.74101 ps | 10 (tone) | 4.69 % | 0.74101 ps |
| ff_cold | 100 ns | 0.74101 ps | 10 (tone) | 4.79 % | 0.74101 ps |

The 70 ns rows are the bench as it stands, and they give the figures of the note "Shorter ring bank, detector deck and supply wait" (2.745 ps at 4.52 MHz and 0.94 % at ss_hot). The responses to the tones of 30 to 90 MHz moved by 1.3 % or less with every start below. The 10 MHz tone is one period of the window, so a start-up residual that decays over tens of ns falls mostly on it. The table below gives the ring run's responses to that tone against the 70 ns wait of the same corner, read by the bench's own phasor code from each run's window.

| Corner | Start | Deviation | Output delay | Count delay |
|---|---|---|---|---|
| tt | 40 ns wait | -4.4 % | -8.4 % | -7.3 % |
| tt | 100 ns wait | -1.6 % | +1.1 % | +0.7 % |
| tt | plates and biases preset, 20 ns wait | -3.9 % | +0.9 % | +1.2 % |
| ff_cold | 40 ns wait | -16.7 % | -1.7 % | +0.6 % |
| ff_cold | 100 ns wait | +0.1 % | +2.6 % | -0.7 % |
| ff_cold | plates and biases preset, 20 ns wait | -7.4 % | +0.3 % | +1.1 % |

In the preset rows, every floating plate and both restorers' biases were set at the operating point to their offsets from their own node at the end of the 70 ns wait at tt and of the 100 ns wait at ff_cold, and the wait then ran for 20 ns with the tones advanced by 20 ns. These runs were made with ngspice alone on the bench's decks and show what a start near the settled state can give. The presets bring the delays within 1.2 % of the 70 ns wait, but the ring's deviation at 10 MHz is still 4 to 7 % off, so another part of the ring's start-up also settles slowly. A bias kick as in the duty bench would not be enough by itself.

Note that the 10 MHz deviation differs by 1.6 % between the 70 and 100 ns waits at tt, where the figure moves by 0.6 %. The figure thus carries a spread of about 0.6 % at tt from the length of the wait, besides the 1 % at ff_cold from the fit.

## CPU

At tt the bench's runs took the following wall time, one ngspice process at a time, in the 70 ns run of the table (run folder build/work/supply2/before_tt, 266.8 s of user plus system time and 4 min 30 s of wall time).

| Run | Wall time |
|---|---|
| Ring bank and regulator of the lock point | 42 s |
| Wait, 70 ns at 3 ps | 56 s |
| Window, 100 ns at 2 ps | 110 s |
| Divider runs | 29 s |
| Detector and pump runs | 27 s |
| Buffer, pump line and rejection sweep | 1 s |

The wait costs about 0.8 s/ns, so even a wait of 20 ns would leave the bench near 225 s at this load. The window sets its own length, because the phasor fit needs one whole period of the 10 MHz tone.

## Runs

Every run was made on the schematic in the working tree of 21 and 22 December 2026, whose code is that of commit 7a84059, on the shared 8-core machine. The bench runs were `signoff sim signoff/maistep.toml supply --corner CORNER -j 1` under `/usr/bin/time -v`, with the wait set at 40 or 100 ns for the trial runs only.

| Run folder under build/work/supply2 | Corner | Wait | User plus system | Wall time |
|---|---|---|---|---|
| before_tt | tt | 70 ns | 266.8 s | 4 min 30 s |
| wait40_tt | tt | 40 ns | 241.5 s | 4 min 02 s |
| wait40_ff_cold | ff_cold | 40 ns | 260.3 s (failed) | 4 min 22 s |
| wait100_tt | tt | 100 ns | 246.1 s | 4 min 06 s |
| wait100_ff_cold | ff_cold | 100 ns | 266.6 s | 4 min 26 s |
| final_ss_hot | ss_hot | 70 ns | 234.4 s | 3 min 54 s |
| final_ff_cold | ff_cold | 70 ns | 240.4 s | 4 min 00 s |

The 100 ns run at tt took less CPU than the 70 ns run, because the load of the machine changed between them. The saved nodes of the wait are in build/work/supply2/probe, and the preset runs are in build/work/supply2/preset_tt and build/work/supply2/preset_ff_cold.
