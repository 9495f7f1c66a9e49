# The settling run started off frequency

The settling run's fitted oscillator was controlled by v(vring) less the lock point's vctrl, and its regulator load was a resistor of vctrl over the ring current. The regulator holds vring a few mV above vctrl, so the oscillator started fast. With the reference held, the feedback period was 3.969 ns at tt, 3.930 ns at ss_hot and 3.985 ns at ff_cold, and the 200 ps phase step came with a frequency step of 0.4 to 1.8 %. The overshoot of 135 ps at tt and 347 ps at ss_hot came from that frequency step, not from the loop.

The tuning runs now save v(vring), and the lock point is fitted against it: the oscillator's frequency is a straight line in the measured vring through the lock point, and its load is a current that follows vring along the ring current's line. Before the step, the settling run measures the held feedback period over four periods and fails when it is more than 500 ppm from 4 ns (settle_start_ppm). The limit is not tighter because the disabled pump's leakage alone moves the start by up to about 115 ppm at ss_hot.

In the sign-off run of commit 2eb19f5 (schematic, the pump table of the note "Loop bandwidth above 20 MHz at ss_hot"), the held period was +25.5 ppm at tt, -131.8 ppm at ss_hot and -26.9 ppm at ff_cold from 4 ns. The peak error after the first zero crossing was 23.4, 24.3 and 32.5 ps, and the error stayed within 10 ps after 180, 144 and 184 ns. The loop is well damped at every corner, and the overshoot of more than the step at ss_hot is gone.
