# Detector reset pulse spread 41 to 70 ps

A plain rvt inverter chain in the detector's reset path gave 41 ps at ff_cold and 70 ps at ss_hot, a ratio of 1.7, against the 40 to 60 ps window. One stage of the chain now has its pull-down starved by a diode-connected device, so it runs near threshold, where heat speeds it up and offsets the slow process. The pulse is now 42.5 to 58.3 ps over the three corners.
