# The whole loop on transistors is too slow for one run

The plan priced the 800 ns closed-loop run at about 12 CPU minutes, from 11 us per device and time step. The first whole core had about 680 devices (18 of them kit buffers for the reference and the control bits), and ngspice took about three Newton iterations a time step at 4 ps a step. 100 ns of the closed loop took 14 minutes at tt, so 800 ns would have taken close to two hours a corner.

The specification allows two runs in place of one where the whole loop takes over 30 minutes a corner, and the loop bench now makes both:

- The settling run has the detector, pump, DAC, bias, filter, preset and regulator on transistors. The ring and divider are XSPICE models whose frequency and gain are fitted at the same corner from the tuning runs on transistors, and whose load on the regulator is the measured ring current. It starts 200 ps late and runs 800 ns.
- The transistor run has the whole core on transistors, started at the lock point with the feedback edge 5 ps late, for 16 reference cycles. It shows the count (ring cycles per feedback edge) and the sign of the correction, and the last 10 cycles give the residual, the frequency error and the power.

A cut-down divider and ripple counter would shorten both the band search and the transistor run, but the cut-down counter miscounted in the loop bench and is not in place (the note "Cut-down ripple counter miscounted in the band search").

The first full sign-off run took 55 to 60 minutes on 8 cores, almost all of it in the loop bench at ff_cold, where ngspice finds no operating point and every run started from uic after a failed attempt. The bench was changed in these ways:

- Each new band trial is counted together with the two trials that can follow it, so the search takes three rounds of three parallel runs. Every count starts from uic.
- The lock point is found in two or three rounds of parallel tuning runs.
- A short probe, run beside the search, finds out once whether ngspice has an operating point at the corner, and the tuning runs start from uic where it has none.
- The reference is aligned inside the transistor run, so the separate alignment run is gone, and the transistor run covers 16 reference cycles.
- Every run uses the KLU solver, which was 8 % faster on a count run at tt.

With these changes the loop bench took 25.3 minutes at tt, 24.6 at ss_hot and 25.5 at ff_cold, with the three corners run side by side on 8 cores. The transistor run of the whole core took about 14 minutes of that, and the preset, search and tuning about 11. The settling run now runs beside the transistor run and ends before it (10 minutes at tt).

A clean-clone CI run of the whole sign-off took 1801 s on 8 cores without the settling run in the loop bench, and 1997 s with it. A single count deck at tt took 3.3 minutes in the second run against 2.2 minutes in an earlier run of the same code, so part of that difference is the machine. The 30-minute aim is not met, and the open list holds it.

The settle bench then went, because the loop bench runs the settling run itself, and the model and logic benches came in. A clean-clone CI run of commit 01c938f with an empty HOME took 1273 s on 8 cores, of which the sign-off's spec check took 1258 s. Its benches run side by side, and by the times of their logs the loop bench took 1204 to 1258 s at the three corners, the model bench 170 to 197 s and the logic bench 73 s.

The divider cells and ripple stages then became TSPC stages (36 devices a divider cell against 50, and 128 devices in the ripple counter against 133, whose synchroniser and clock gate stay static). A loop bench run at tt (`signoff sim signoff/maistep.toml loop --corner tt -j 3`, with other benches running on the machine) took 891 s, against 919 s for the loop bench at tt in the clean-clone CI run of commit 344a606. The band counts still take about 2 minutes each, because the ring path around the counter, not the counter, sets their cost.
