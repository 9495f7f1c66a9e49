# Cut-down ripple counter miscounted in the band search

The ripple counter cut to 45 devices counted exactly in its own testbench, which drives clk from an ideal source. In the band search of the loop bench, fed by the transistor restorer, it read 431 at band 16 and 631 at band 26 at ss_hot against about 150 and 90 ring cycles, and at tt ngspice found no operating point for the ring path around it. The cause was not found in the time available. The 133-device counter of static flops, which counted correctly in the same runs, is back in place, and the cut-down divider was set aside with it, because it has not been run in the loop. The search's count runs take about 3.5 CPU minutes each with the larger counter.

The counters that replaced the static ones later are TSPC again and are described in the notes "TSPC divider cells" and "TSPC ripple counter". The 45-device cut itself was not kept, so its fault could only be inferred from the new benches.
