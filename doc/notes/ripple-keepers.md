# Ripple counter keepers fought their stages

Three faults were met while the ripple counter was cut from 133 to 45 devices:

- The keeper that holds a state node high shared the clocked node with the sample stage. After a toggle the sample node stays stale until the clock returns to idle, and at that moment the keeper won and flipped the state back, so the counter did not count. That keeper is now an unclocked, weak rvt device that loses to the stage.
- A keeper of l = 100 nm held a state node at 0.57 V until the clock fell. The weak keepers are now l = 200 nm, and the state-node drivers are stronger.
- When gate rose while clk was high, the enable node jumped 0.2 to 0.3 V through the gate capacitance of the clock gate, and the stage 1 clear lost to a strong keeper. The enable node now carries 2 fF (its bump is 45 mV or less at ss_hot), the keepers are one-fin rvt devices and the clear PMOS has three fins.

The cut-down counter was not put in place, because it miscounted in the loop bench (the note "Cut-down ripple counter miscounted in the band search"). The TSPC counter now in place is a later design (the note "TSPC ripple counter").
