# No operating point for the whole core

ngspice could not find an operating point for the whole core (gmin and source stepping failed at the detector and preset nodes), nor for the settling path. A supply ramped from 0 V under uic then stopped the settling run with "timestep too small" at the first edge after the ramp.

The ring path (bias, preset, filter, regulator, ring, restorers, ripple) does solve from an operating point with the supplies at their DC value. The tuning runs start from it and print it, and the transistor loop run starts from that operating point, the detector's reset state and the lock point under uic, with the supplies at their DC value from the start.
