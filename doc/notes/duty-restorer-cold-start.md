# Duty cycle read 38.7 % from a cold start

The first duty bench run at tt started the ring, both restorers and the buffer from uic, with ring_out kicked to vring as in the ring bank runs, and measured clk_out from 10 to 30 ns. It read 38.7 %, while the ring itself ran at 49.0 %. The restorer's bias node starts at 0 V, and its self-bias (200 kohm into 100 fF) pulls it to the slicer's trip point with a time constant of about 12 ns near the end. The duty cycle at clk_out came within 0.1 % of its settled 51.1 % only after about 70 ns.

Each run of the duty bench now starts from its operating point with ring_out held below its running mean. The bias then starts at the slicer's own trip point, with that seed's offsets. The hold level comes from one 60 ns run without offsets, so that the coupling capacitor starts with its settled charge. The restorer still moves by up to 0.09 % between the two halves of the measured window in some seeds at tt, and the bench fails a seed that moves by more than 0.2 %.

In the product the restorer starts with the ring at regulator enable, some 600 ns before the loop closes, so the slow start does not reach the locked clock. The restorer's comment that the bias settles in about 8 ns holds for its first toggling edges, not for the duty cycle.

The seeds now start from the settling run's last point with their own restorer bias kicked to its settled level (the note "Duty seeds started settled and their bias kicked to its own level").
