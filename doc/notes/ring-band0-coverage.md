# Band 0 coverage failed with an ideal fixed capacitor

With an ideal capacitor as the whole fixed load of the ring, the 20 % capacitor spread stacked on the drive spread. Band 0 reached only 3.71 GHz at ss_hot and 0.50 V, below the 3.75 GHz target, and band 31 stayed at 2.24 GHz at fast process, 110 C and 0.40 V, above the 2.00 GHz target. Covering both needed a band 0 to band 31 ratio above 3.1, which a binary bank with steps of 6 % or less cannot give.

Most of the band 0 load is now MOS gate capacitance (an NMOS and a PMOS of 3410 fins, 100 nm long, on each node), which shrinks and grows with the drive. Every target lies inside a band at tt, ss_hot, ff_cold, ss at -20 C and ff at 110 C. The cost is a lower gain: Kvco/f is 2.93 per volt at 3.75 GHz instead of 3.7, so the pump table was set from the measured gain.
