# The pump drained vctrl before the first edge

The closed-loop runs start from uic, so the detector's latches started at 0 V, and with the pump enabled the detector came up with dn asserted. The pump sank its current into C2 for the 20 ns before the first edge, and vctrl fell from 0.447 V to 0.36 V, so the settling run started far from lock.

The loop bench now first runs the detector alone through one reference and feedback edge pair, takes its node voltages with both inputs low, and starts every closed-loop run from that reset state. The control logic must do the same in the product: the pump must be enabled only with the detector in reset.
