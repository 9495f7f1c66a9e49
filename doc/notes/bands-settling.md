# Band changes settle slowly after a switch turns off

The bands bench once timed each band in the last 70 % of a slot of 8 nominal periods, about 2.4 periods after the band changed. After a switch turns off, its capacitor's plate floats and charges up through the switch's junction over tens of ns, so the ring's frequency approaches its settled value from above. At ss_hot, 110 C, 0.665 V and vctrl 0.50 V the ring ran 0.38 % fast in the first cycle after band 28 changed to band 20 (the weight-8 switch turning off), 0.09 % fast 2 ns later and 0.02 % fast after 9 ns, so the old window, from 1.7 to 5.8 ns after the change, would have read band 20 at this point about 0.06 % high. The halves of each window still agreed within the 0.1 % that the post script allows.

The waits of the bench are now measured, not scaled from the period. Each wait is 1.2 to 1.3 times the longest time that the ring took to come within 0.02 % of its settled frequency at ss_hot, 0.665 V and vctrl 0.50 V, rounded up to 0.25 ns. A window of 5.5 periods then follows, which gives the four whole cycles that the post script needs wherever the window opens.

| Event | 110 C | -20 C | Wait |
|---|---|---|---|
| Start from the operating point, band 0 | 20.4 ns | 4.8 ns | 25 ns |
| A switch turns on, any weight | 1.18 ns | 1.44 ns | 1.75 ns |
| Weight 1 turns off | 1.21 ns | 0.00 ns | 1.5 ns |
| Weight 2 turns off | 1.35 ns | 0.98 ns | 1.75 ns |
| Weight 4 turns off | 2.35 ns | 1.48 ns | 3 ns |
| Weight 8 turns off | 4.10 ns | 4.30 ns | 5.25 ns |

The times come from transients of the bench's circuit (bias, regulator, ring and both restorers) on the schematic with 2 ps steps, run outside signoff with the corner's header on the working tree of 21 December 2026. At 110 C one run stepped every band in Gray order with 6 ns slots. At both temperatures another run held bands 0, 1, 3, 7 and 15 for 6 to 30 ns and then bands 7, 3, 1 and 0 for 12 to 25 ns, so that each switch of weight 8 to 1 turned off from a settled state. The settled frequency is the mean over the last 2 ns of each hold. The start is slow at 110 C because the regulator (35.6 MHz at ss_hot) begins 8.5 mV below its running point, since the ring held low draws more current than the running ring. The restorers' self-bias moves by up to 30 mV with a time constant of about 20 ns after a band change, but the restorer's input loads the ring through 100 fF in series with a gate of a few fins, and the ring's frequency showed no part of that time constant.

At ff_cold, -20 C, 0.735 V and vctrl 0.50 V the same holds took at most 3.1 ns (start) and 1.7 ns (weight 8 off) to come within 0.02 %. At tt, -20 C and 0.665 V the ring was within 0.02 % by 3.1 ns after the weight-8 switch turned off.

With these waits and the bench's time steps (the note "Time steps of the bands bench"), the halves of every window agreed within 0.02 % at 11 of the 12 points of the sign-off. At ss_hot, -20 C and 0.735 V band 1 at 0.40 V, the second band after the start, read 0.039 % faster in its second half. That is inside the 0.1 % that the post script allows, and whether it comes from settling or from the 5 ps steps was not run down.
