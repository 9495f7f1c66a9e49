# The whole loop on transistors is too slow for one run

The plan priced the 800 ns closed-loop run at about 12 CPU minutes, from 11 us per device and time step. The first whole core had about 680 devices (18 of them kit buffers for the reference and the control bits), and ngspice took about three Newton iterations a time step at 4 ps a step. 100 ns of the closed loop took 14 minutes at tt, so 800 ns would have taken close to two hours a corner.

The specification allows two runs in place of one where the whole loop takes over 30 minutes a corner, and the loop bench now makes both:

- The settling run has the detector, pump, DAC, bias, filter, preset and regulator on transistors. The ring and divider are XSPICE models whose frequency and gain are fitted at the same corner from the tuning runs on transistors, and whose load on the regulator is the measured ring current. It starts 200 ps late and runs 800 ns.
- The transistor run has the whole core on transistors, started at the lock point with the feedback edge 5 ps late, for 16 reference cycles. It shows the count (ring cycles per feedback edge) and the sign of the correction, and the last 10 cycles give the residual, the frequency error and the power.

A cut-down divider and ripple counter would shorten both the band search and the transistor run, but the cut-down counter miscounted in the loop bench and is not in place (ripple-cut-reverted.md).
