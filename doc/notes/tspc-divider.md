# TSPC divider cells

Each 2/3 cell of the feedback divider is now two TSPC flops of lvt devices, clocked on the rising edge. The output flop's next state is NOR(out, p and modout), and the end-of-cycle flop's next state is modin and out, as in the static cell that they replace, so the end-of-cycle state and the hold logic of the divider are unchanged. The logic sits in each flop's sample stage, and every clocked device of a sample or output stage is placed next to its node, so that no internal node shares its charge with it. A cell has 36 devices, against 50 in the static cell.

The output stage of each flop floats while clk is low, which is the state in which the divider stops cell 0's clock during a hold (cells 1 and 2 then see div0 and div1 low). Each output stage therefore has a keeper pair, a PMOS stack gated by clk and the buffered output and an NMOS gated by the buffered output in series with the stage's own precharged-node device. Both legs are off while clk is high, so the keeper never fights the stage. The sample and precharge nodes are dynamic only while clk is high, for at most one period of the previous cell's output. At ss and 110 C an off lvt PMOS leaks about 4 nA a fin at 0.7 V, against 24 nA for slvt, so these nodes move by some tens of millivolts in the longest high phase and need no keeper.

The synchronisers of hold, the enable latch and the retiming flop stay static C2MOS, so that they hold their state with no keeper when the ring is stopped, and the synchronisers keep the regenerative loop that resolves the asynchronous hold. The clock gate of cell 0 (a NAND and an inverter) squares the restorer's edges before they reach the TSPC cells.

## Results

The divider bench runs bias, regulator, ring at band 0 and vctrl 0.55 V, both restorers and the output buffer, with the count restorer loaded by the divider, the ripple counter (gate low) and the detector's fb input. It releases the hold at N = 8, counts ring cycles between the first and the fifth feedback edge, holds the chain again, sets N = 15 while it is held, releases it and counts between the first and the fourth edge. The run starts from uic with the ring kicked and both restorers' bias at vdd/2, because the static flops have no operating point at -20 C.

| Corner | temp (C) | vdd (V) | Ring (GHz) | count_error, N = 8 | count_error, N = 15 | Restored clock swing (V) | 20-80 % rise / fall (ps) |
|---|---|---|---|---|---|---|---|
| tt | -20 | 0.665 | 5.638 | 0 | 0 | 0.677 | 7.8 / 8.3 |
| tt | -20 | 0.735 | 5.683 | 0 | 0 | 0.745 | 7.9 / 8.4 |
| tt | 110 | 0.665 | 4.905 | 0 | 0 | 0.669 | 10.5 / 10.3 |
| tt | 110 | 0.735 | 4.941 | 0 | 0 | 0.738 | 10.3 / 10.2 |
| ss_hot | -20 | 0.665 | 5.125 | 0 | 0 | 0.678 | 8.9 / 9.2 |
| ss_hot | -20 | 0.735 | 5.160 | 0 | 0 | 0.746 | 8.8 / 9.2 |
| ss_hot | 110 | 0.665 | 4.453 | 0 | 0 | 0.669 | 11.9 / 11.2 |
| ss_hot | 110 | 0.735 | 4.483 | 0 | 0 | 0.738 | 11.6 / 11.1 |
| ff_cold | -20 | 0.665 | 5.914 | 0 | 0 | 0.677 | 7.2 / 7.8 |
| ff_cold | -20 | 0.735 | 5.967 | 0 | 0 | 0.745 | 7.2 / 8.0 |
| ff_cold | 110 | 0.665 | 5.157 | 0 | 0 | 0.668 | 9.5 / 9.6 |
| ff_cold | 110 | 0.735 | 5.197 | 0 | 0 | 0.737 | 9.4 / 9.7 |

The figures are from the schematic, in sign-off runs of the divider bench at each corner. The ring's frequency is taken over the N = 8 window, and the N = 15 window agrees within 0.2 %. The bench now loads the divider with the ripple's clock input and the detector's fb input, lumped, and holds and releases the divider at its own feedback edges. The run time is in the note "Ripple and divider benches cut to their figures".

## The earlier miscount

The cut-down counters of lvt TSPC stages counted right from an ideal clock and miscounted in the loop bench's band counts (431 against about 150 at band 16 and 631 against about 90 at band 26, ss_hot), and at tt ngspice found no operating point for the ring path around them. Their netlists were not kept, so they could not be run again. Slow or mid-rail clock edges from the restorer were the first suspect, and the runs below rule them out.

The restorer's output is not slow while the ring runs. In the divider bench it swings rail to rail with 20-80 % edges of 7 to 12 ps at band 0 at every corner (table above). In runs made from the divider bench at ss_hot (110 C, 0.665 V) with vctrl at 0.45 V, the ring runs at 1.73 GHz at band 16 and 1.27 GHz at band 26, and the restorer still swings 0.666 V with edges of 16 to 20 ps. A TSPC cell wired as a toggle (p low) and clocked straight from the restorer, without the clock gate, divided exactly by two in both runs.

The restorer does not sit at mid-rail at the start either. Started as the band counts start (uic, vctrl, vc1 and vring set, the ring not kicked, the restorer's bias at 0 V), the restored clock swings rail to rail within 2 ns at band 16 and band 26, and the toggle divides exactly from its first edges, far ahead of a count window that opens after 24 ns.

A TSPC stage does fail on slow or mid-rail clocks, but only far outside what the restorer gives. The toggle, clocked at 1.7 GHz from a source with 50 ohm, divided exactly with 0-100 % edges of 20 and 100 ps at ss_hot and ff_cold. With 200 ps edges (120 ps from 20 to 80 %) it toggled 13 times for 19 clock edges at ss_hot and 19 times at ff_cold, and with 280 ps edges about once a clock edge at both. With its clock held at vdd/2 it oscillated at 8 GHz (ss_hot) and 12 GHz (ff_cold). The running restorer therefore has a margin of about six in edge time.

The cause of the earlier miscount is therefore not the restorer's clock. Its extra counts (about 280 at band 16 and 540 at band 26) grew as the ring slowed, which fits a stage whose own clock spent part of every cycle between the thresholds, or a node that floated through a long clock phase, both inside the cut-down counter. The TSPC ripple counter note reaches the same result from the ripple bench (its section on the cause of the earlier miscount), and its note on the ripple stage's floating node records a sample node that leaked through a clock phase held high after the gate closed. Neither can be confirmed on the cut-down counter without its netlist. The missing operating point at tt does not single out the cut either. ngspice finds none for this ring path with the present counter and divider as well (the TSPC ripple counter note, section Running the ripple bench), and at the operating point the ring rests at its metastable level and the restorer at its trip point, where a TSPC toggle oscillates and has no DC solution.

## Fix

No TSPC stage of the divider sees a clock that a full-swing static gate has not just restored. Cell 0 is clocked by the clock gate's NAND and inverter, and cells 1 and 2 by the output inverters of the cells before them. Every clock of the chain stops low, in the end-of-cycle state, so a sample node floats for at most one high phase of its clock, and each output stage, which floats while its clock is low, has its keeper. The cells were proven from the transistor restorer, loaded as in the core, at the ring's fastest at every corner (table above), and at ss_hot, 110 C and 0.665 V at band 31 with vctrl at 0.40 V, where the clock phases are longest. There the ring runs at 0.94 GHz, cell 2's clock stays high for up to 2.2 ns, and N = 15 counted 15 ring cycles in each of four feedback periods (a run made from the divider bench, outside sign-off, schematic).
