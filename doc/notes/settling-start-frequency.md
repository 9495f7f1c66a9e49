# The settling run started off frequency

The settling run's fitted oscillator was controlled by v(vring) less the lock point's vctrl, and its regulator load was a resistor of vctrl over the ring current. The regulator holds vring a few mV above vctrl, so the oscillator started fast. With the reference held, the feedback period was 3.969 ns at tt, 3.930 ns at ss_hot and 3.985 ns at ff_cold, and the 200 ps phase step came with a frequency step of 0.4 to 1.8 %. The overshoot of 135 ps at tt and 347 ps at ss_hot came from that frequency step, not from the loop.

The tuning runs now save v(vring), and the lock point is fitted against it: the oscillator's frequency is a straight line in the measured vring through the lock point, and its load is a current that follows vring along the ring current's line. Before the step, the settling run measures the held feedback period over four periods and fails when it is more than 500 ppm from 4 ns (settle_start_ppm). The limit is not tighter because the disabled pump's leakage alone moves the start by up to about 115 ppm at ss_hot.

In a run of the settling run alone at tt with band 3 (`signoff sim` of a local configuration, schematic), the held period was 3.99990 ns (+25.5 ppm), the peak error after the first zero crossing was 21.7 ps and the error stayed within 10 ps after 164 ns.
