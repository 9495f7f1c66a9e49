# Spur bench placement at ff_passives_high

The spur bench places fb by one secant step between trial phases of -4 and +4 ps and then requires the placed phase to net no more than 0.5 ps of charge a cycle. At the crossing ff_passives_high (ff transistors, -20 C, 0.735 V, rscale and cscale at 1.2) the step leaves 1.10 ps, so the bench stops before it measures the spur (make crossings, schematic).

## Cause

Within a few ps of zero the detector's gain is 8 to 10 % higher than at 4 ps (the note "Detector gain near zero phase error"), so a secant through -4 and +4 ps misses the root by about 1 ps when the root lies away from the middle.

## Attempt

A second secant step was added, from the charge measured over two cycles at the first placement. At tt, ss_hot and ff_passives_high it left 0.26, 0.35 and 0.04 ps, but at ff_cold it left 0.57 ps, where the single step had left less than 0.5 ps. The charge of two cycles just after a phase change is not yet steady to better than about 15 aC (0.5 ps of phase at ff_cold): at ff_cold the first placement read +4.1 aC at +0.82 ps and the second -15.6 aC at +0.67 ps, a slope five times the detector's. The change was taken back. A fix must measure the charge over more cycles after each move, which lengthens the run, or place fb by a search that tolerates that scatter.

The runs were `signoff sim` of the spur bench at tt, ss_hot and ff_cold (build/dev_spur2_CORNER) and at ff_passives_high (build/crossings2/ff_passives_high/spur), with the second step in the working tree, on the schematic.
