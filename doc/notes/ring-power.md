# Ring power over budget at the first cut

The first cut of the ring reached 3.75 GHz only in band 3 at vring = 0.46 V, where it draws 7.0 mA, so the ring took 3.2 mW against 3 mW. The fixed load was trimmed so that band 3 gives 3.75 GHz at 0.45 V, and the inverters went from 800 to 780 fins. The ring now draws 6.39 mA (2.88 mW) at 3.75 GHz at tt.
