# Detector reset pulse at slow and cold

The detector's reset pulse is 118.6 ps (up) and 119.0 ps (dn) with ss transistors at -20 C and 0.665 V, against the detector's 40 to 60 ps target in "Maistep architecture" (block table). It is 57 to 58 ps at ss_hot and 39.0 to 39.6 ps with ff transistors at 110 C and 0.665 V, the other crossing, so that crossing sits 0.4 to 1 ps below the window. The figures come from the model bench's detector fit (schematic) in build/crossings/slow_cold/model and build/crossings/fast_hot_low_supply/model.

## Cause

One stage of the reset delay has its pull-down starved by a diode-connected rvt device (Nmn_ds), so it runs near threshold, where heat speeds it up. That offsets the slow process at ss_hot and the fast process at ff_cold, which is how the three sign-off corners were brought into the window (the note "Detector reset pulse spread 41 to 70 ps"). At a crossing, process and temperature push the same way. With slow transistors and cold, the starved stage alone roughly doubles the pulse. With fast transistors and heat it shortens the pulse slightly.

## Effect

The model bench takes the measured pulse as its detector fit, and every loop row still holds at slow and cold (bandwidth 12.5 to 16.7 MHz, peaking 1.64 dB, lock 1.28 us). A longer pulse keeps both pump sources on for longer each cycle, so up/down mismatch and the pump's switching charge act for twice as long. The spur bench gives -88.4 dBc at this crossing (schematic, build/crossings/slow_cold/spur), so the longer pulse costs no row there.

## Proposed fix

The delay must not rest on a near-threshold device whose speed follows both process and temperature. Two options can be tried by the detector's owner:

1. Starve the stage from a mirror of ibias instead of a diode. The beta-multiplier current is set by a kit resistor and rises with temperature, so the delay follows rscale and the load capacitance rather than the threshold.
2. Make most of the 50 ps with plain lvt stages and keep the starved stage for a small share, so that its spread over the crossings stays inside the window.

Neither has been simulated. Either must be checked at the three corners and at both crossings above.
