# No operating point for one duty seed at ff_cold

The duty bench at ff_cold stopped at its fifth run (seed 2), where ngspice found no operating point: gmin and source stepping both failed, after warnings of a singular matrix at the band bits and at the bank's capacitor plates. With a band switch off, its plate is held at DC only by the switch's leakage, so the ring's operating point is poorly conditioned, and the held ring_out that starts each run leaves the inverters at high gain.

The duty deck now sets rshunt to 1 Tohm, which ties every node to ground at a current far below the switches' leakage. The same five runs then found every operating point without gmin stepping, and the duty cycles of the runs that had passed moved by 1e-5 %.
