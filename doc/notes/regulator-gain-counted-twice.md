# The loop equations counted the regulator's gain twice

The model bench gave the loop's equations a ring gain already multiplied by the regulator's fitted gain (vring against vctrl, 0.96 to 0.97), and the regulator's response inside the open-loop gain applied that gain again. The loop gain was therefore 2.6 % (tt) to 4.1 % (ss_hot) low, and the bandwidth and peaking were read from a loop a little slower than the circuit. It was found while the noise budget was written, because the budget passes the ring's gain against vring as the loop equations expect.

The model bench now passes the ring's gain against vring. A run of the model bench at ss_hot (`signoff sim signoff/maistep.toml model --corner ss_hot`) moved the bandwidth from 14.96 to 18.49 MHz to 15.70 to 19.31 MHz and the peaking from 1.90 to 1.87 dB, so both rows still hold there, with 0.69 MHz of bandwidth margin left at the slow corner.
