# Bank equation 2.5 % fast at band 0 at ss_hot

At ss_hot the search rule picks band 0 for N = 15, and the bank equation puts 3.75 GHz there at vring 448.9 mV. The duty bench's ring ran at 3.655 GHz at that vring, 2.5 % slow, and failed its frequency check. The bank equation is a straight line in band through bands 0, 6, 16 and 31, and at ss_hot the measured period at band 0 lies 2.5 % above that line, because most of the band 0 load is gate capacitance that does not follow the switched bank. The check band (21) sits where the line fits well and reads within 0.58 %.

The spur and duty benches now run the ring at the bank equation's lock point and correct vring by the bank's Kvco until the ring runs within 0.1 % of 3.75 GHz. At ss_hot two corrections move vring from 448.9 to 459.4 mV, close to the 459.8 mV that the loop bench's tuning runs found.

Note that the model takes its ring from the same straight line, so its lock point at the low bands can be off by the same amount.
