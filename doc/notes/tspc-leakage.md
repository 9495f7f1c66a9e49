# TSPC stages leaked with slvt devices

The first divider cell was a TSPC 2/3 cell of slvt devices. In the second cell the first-stage node floats while that cell's clock is high, and it charged through the off clocked PMOS in about 170 ps at tt. The output flipped and edges were dropped at 4 GHz. The synchroniser flops had the same exposure.

Every flop of the divider and the ripple counter was changed to a static C2MOS master-slave flop with clocked feedback. That cost about 400 devices, which slows every run of the core. A rebuild as TSPC stages of lvt devices with keepers (97 devices for the divider and 45 for the ripple counter) passed its own testbenches but miscounted in the loop bench, as the note "Cut-down ripple counter miscounted in the band search" describes, so the static flops stayed for a while.

The divider cells and the ripple stages are now TSPC stages of lvt devices again, with keepers where a state must hold, and the divider and ripple benches prove them at the ring's fastest at every corner (the notes "TSPC divider cells" and "TSPC ripple counter"). The synchronisers, clock gates and retiming flop stay static.
