# Long steps stalled the bands bench at its 50 ohm inputs

The bands bench runs each band's settling wait at a longer step than its timed window. With the wait at twice the window's step, the run at ff_cold, -20 C and 0.735 V stopped with "timestep too small" in the start at 10 ps and in a later wait at 10.4 ps. With 1.5 times the step and no upper limit it stopped at 12.7 ps in the waits of bands 16 and above, and with a limit of 11 ps it stopped again in two waits at 0.45 V. The nodes named were vctrl, reg_en, xbias.enb, xreg.tail and ring_out. vctrl and reg_en are driven through 50 ohm, and their time constants are a few ps or less, so trapezoidal steps many times longer let each kick from the ring's edges ring from step to step until the step control gave up.

Every step of the bench is now held to 8 ps or less, and the waits take 1.5 times the window's step within that limit. All 12 points of the sign-off then ran through without a stall. Damping trap with xmu = 0.45 was tried as well and read the ring 0.14 to 0.20 % fast against the 1 ps run, so it was not kept. A stalled run still exits 0, and the deck reports the time that each run reached, so the post script fails the band. Once reg_en came through the buffer's resistance and the bias was held, every point ran through at steps of up to 16 ps, which is now the limit (the note "Devices and steps of the bands bench").
