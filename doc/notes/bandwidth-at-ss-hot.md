# Loop bandwidth above 20 MHz at ss_hot

The first run of the model bench at ss_hot gave a closed-loop bandwidth of 16.3 to 20.7 MHz, with 9 of its 72 values above the 20 MHz limit (N = 8 and 12, every rscale and cscale), and peaking up to 1.86 dB. tt (13.8 to 18.2 MHz) and ff_cold (11.3 to 14.2 MHz) were inside.

There were two causes. The regulator's closed-loop bandwidth at ss_hot is 35.6 MHz (fn 116 MHz, zeta 1.77), against 138.6 MHz at tt and 303.9 MHz at ff_cold, and its phase lag at the loop's crossover raises both the peaking and the -3 dB bandwidth. With an ideal regulator the same loop gave at most 17.4 MHz. The pump table also gave the fast bands more current, as the ring's lower Kvco / f there needs at tt. ss_hot reaches a given N in faster bands than tt (band 10 against band 18 at N = 8), so it got that extra current too.

The regulator was tried first, at all three corners with the ring's fitted load (AC runs of the regulator alone, schematic):

| Attempt | tt | ss_hot | ff_cold |
|---|---|---|---|
| As built (Rgain 20 kohm, 300 uA tail) | 138.6 MHz | 35.6 MHz | 303.9 MHz |
| Rgain 40 kohm | 183.9 MHz | 42.2 MHz | 344.2 MHz, zeta 0.40 |
| Tail and input pair doubled | 135.9 MHz | 24.7 MHz, offset 24 mV | 393.9 MHz |
| Both doubled and Rgain 10 kohm | 102.3 MHz | 22.1 MHz, offset 27 mV | 297.6 MHz |

None brings ss_hot near 100 MHz without making ff_cold peakier or moving vring off vctrl. The pass device runs in weak inversion, so its gm follows the ring current over the thermal voltage, and the amplifier's gain falls at ss_hot. A regulator whose bandwidth holds 100 to 150 MHz at every corner needs a new bias scheme, and it stays on the open list.

The pump table was then centred on the model's bandwidth at the three corners. Entries 1 and 3 to 5 are one code lower (7, 6, 5, 5, 5, 5, then 5 throughout). The model bench then gave 14.96 to 18.49 MHz at ss_hot, 11.44 to 15.94 MHz at tt and 9.85 to 14.23 MHz at ff_cold, with peaking up to 1.90, 1.65 and 1.68 dB (`signoff sim` of the model bench, one corner a run). The peaking at ss_hot is set by the regulator's lag, so it leaves only 0.1 dB of margin.

Two faults in the model bench were then mended (the note on the regulator's gain counted twice, and the regulator's line taken through the fitted point rather than vctrl plus its offset there). The model's vring at the preset moved 12 to 18 mV up, the search picked slower bands for some N, and the peaking at ss_hot rose to 1.97 dB at N = 12 (band 4, code 5), where the loop gain was lowest. The peaking rises as the gain falls, because the crossover then moves towards the filter's zero. Entries 2 and 3 of the table (bands 4 to 7) were raised to 6, giving 7, 6, 6, 6, then 5 throughout. From the block fits of one run at each corner (the model bench's fit, schematic, loop equations evaluated on those fits), the bandwidth is then 12.50 to 15.60 MHz at tt, 15.71 to 19.33 MHz at ss_hot and 9.75 to 14.75 MHz at ff_cold, with peaking up to 1.58, 1.87 and 1.69 dB.

The detector bench then showed that the gain of detector and pump within 2 ps of zero phase error is 108 to 110 % of the DC pump current at every corner (the note "Detector gain near zero phase error"). That gain sets the loop in lock, and with it the table above gave up to 21.2 MHz at ss_hot. The model bench now runs the detector bench's deck at each corner and scales the pump current in the loop's equations by the measured ratio (near_gain_pct). The table was lowered to 6, 6, 5, then 5 throughout, so bands 0 and 1 go from code 7 to 6 and bands 4 to 7 from 6 to 5. With `signoff sim` of the model bench at each corner on the schematic (the working tree before the commit that made this change), the bandwidth is 12.20 to 17.38 MHz at tt, 15.07 to 19.53 MHz at ss_hot and 10.64 to 16.39 MHz at ff_cold, with peaking up to 1.60, 1.90 and 1.60 dB. The loop bench at ss_hot, which locks in band 0, then read 2.53 ps of residual, 3.1 ppm, a correction of 3.23 ps and 14.3 % between the model's settling time and the transistors'.
