# TSPC ripple counter

maistep_ripple counts the ring with three TSPC divide-by-2 stages of lvt devices. Stage 0 toggles on each rising edge of the gated clock, and stages 1 and 2 are each clocked by an inverter from the bit before, so a bit toggles when the bit below it falls and q2..q0 count up. The logic adds 8 for each fall of q2 once q2 has risen in the window. The gate's two-flop synchroniser, the one-cycle clear and the clock gate stay static C2MOS of slvt devices, because the gate arrives at any phase of the ring and a regenerative latch resolves a near miss where a dynamic node would hold a mid-rail level.

The clear runs for the ring cycle between the two synchroniser stages, while the gated clock is still low. It pulls qb high in every stage and b low in stages 1 and 2, which leaves each stage in the state that its next clock edge toggles correctly whatever level its clock has.

## Hold while the gate is closed

The gated clock stays low while the gate is closed, but the clocks of stages 1 and 2 stay at whatever level the count left them. Every node that would float is held statically:

| Node | Floats while | Held by |
|---|---|---|
| qb, every stage | its clock is low | weak inverter from q (lvt, l = 100 nm) |
| b, stages 1 and 2 | their clock is high | weak inverter from a sensing inverter (lvt, l = 100 nm) |
| a, stages 1 and 2 | their clock is high and qb is low | NMOS pair gated by the clock and by a sensing inverter, on only while a is already low |

The keeper on a was added after the first build lost a count at ss_hot and 110 C (the note on the ripple stage's floating node).

## Cause of the earlier miscount

A 45-device TSPC cut counted right from an ideal clock but read 431 and 631 at bands 16 and 26 (ss_hot) in the loop bench, against about 150 and 90 ring cycles, and ngspice found no operating point of the ring path around it at tt. That cut was not kept, so it can't be rerun. The ripple bench and a bare TSPC stage locate the mechanism.

The count restorer is not at fault once its bias has settled. Its output swings rail to rail with sharp edges at every point measured (runs outside sign-off, schematic):

| Corner, temperature, supply | Band, vctrl | Ring | count_clk swing | 20-80 % rise, fall |
|---|---|---|---|---|
| ss_hot, 110 C, 0.665 V | 0, 0.55 V | 4.45 GHz | 0 to 0.665 V | 12.1 ps, 11.0 ps |
| ss_hot, 110 C, 0.665 V | 26, 0.45 V | 1.27 GHz | 0 to 0.665 V | 17.6 ps, 15.3 ps |
| ff_cold, 110 C, 0.735 V | 0, 0.55 V | 5.20 GHz | 0 to 0.737 V | 9.6 ps, 9.5 ps |
| ff_cold, -20 C, 0.735 V | 0, 0.55 V | 5.97 GHz | 0 to 0.741 V | 7.5 ps, 7.7 ps |

Started as the loop bench's count runs start (uic, restorer bias not preset, band 16, vctrl 0.45 V, ss_hot, 110 C), count_clk also crossed 20 % and 80 % of vdd on every cycle from the first nanosecond, so the restorer's start-up is not at fault either. A bare TSPC divide-by-2 clocked straight from the restorer at band 26 toggled 38 times for 38 clock edges. The same stage fails as soon as its clock lingers between the thresholds, because all three of its sections then conduct and form a loop of three inverting stages (ss_hot, 110 C, 0.665 V, clock from an ideal source):

| Clock | Toggles of q | Clock rises |
|---|---|---|
| 20 ps edges | 3 | 3 |
| 300 ps edges | 6 | 3 |
| held at vdd / 2 for 4.5 ns | 62 | 1 |
| high level of vdd - 0.25 V | 22 | 2 |

The loop oscillates near 7 GHz. The cut's excess of 281 and 541 counts in the 64 ns window is 4 to 8 GHz of such toggling, and it grew as the band slowed, which is the signature of a stage whose clock spends part of every cycle between the thresholds. The same loop has no stable DC solution with its clock at mid-rail, which explains the missing operating point. Because the restorer's own edges are sharp, the slow or reduced-swing clock most likely came from inside the cut, for example from a pass-device clock gate or a stage clocked from a dynamic node. This could not be confirmed on the cut itself.

The fix is that no TSPC stage sees a clock that a full-swing static gate has not just restored. Stage 0 is clocked by the static NAND clock gate and its inverter, stages 1 and 2 by an inverter from q, and the precharge device of b is kept small, so that b rises only after the clock has fallen.

## Results

The ripple bench (row ripple_hold) was run at the three corners, schematic, one corner a run. Every point counted its window exactly and every decode by the logic read exactly 16 N - 1, 16 N and 16 N + 1, so all seven values of count_error are 0 at every point:

| Corner | Temperature, supply | Ring cycles in the window | ring_ghz |
|---|---|---|---|
| tt | -20 C, 0.665 V | 360 | 5.633 |
| tt | -20 C, 0.735 V | 364 | 5.683 |
| tt | 110 C, 0.665 V | 314 | 4.902 |
| tt | 110 C, 0.735 V | 317 | 4.943 |
| ss_hot | -20 C, 0.665 V | 328 | 5.120 |
| ss_hot | -20 C, 0.735 V | 330 | 5.161 |
| ss_hot | 110 C, 0.665 V | 285 | 4.452 |
| ss_hot | 110 C, 0.735 V | 287 | 4.487 |
| ff_cold | -20 C, 0.665 V | 379 | 5.912 |
| ff_cold | -20 C, 0.735 V | 382 | 5.967 |
| ff_cold | 110 C, 0.665 V | 330 | 5.155 |
| ff_cold | 110 C, 0.735 V | 333 | 5.198 |

At ss_hot, -20 C and 0.665 V the gate's fall crossed 8 ps before a clock edge and was taken one edge later. The post script first refused that as a synchroniser fault, and that point was rerun alone once the script accepted a gate edge taken up to a period and a quarter after its crossing.

The ring's fastest is 5.97 GHz (ff_cold, -20 C, 0.735 V), so q2 and fb run at up to 746 MHz at N = 8.

## Running the ripple bench

You run the bench (benches/ripple.sp with the post script benches/ripple_decode.py) as row ripple_hold. It runs bias, regulator, ring at band 0 and vctrl 0.55 V, both restorers, the output buffer and the ripple, with the held divider's clock input lumped as a load, with q0..q2 loaded as the logic's inputs. The gate comes through 50 ohm and an inverter pair of kit devices, opens at 4 ns for 64 ns, and the count is read 40 ns after it closes. The ring cycles of the window are the rising count_clk edges from the one at which the synchroniser's first stage took the gate's rise up to, but not including, the one at which it took the fall. The post script prints ripple.count_error for the window first, then ripple.ring_ghz, then one ripple.count_error for each decode by maistep_ctrl in Icarus (N = 8 at 127, 128 and 129 cycles, then N = 15 at 239, 240 and 241). Its log on stderr names each value.

For each decode, tb/maistep_ripple_replay_tb.sv starts the logic by writing n and enable, and replays the recorded q0..q2 edges from the logic's own gate rise. The edges are cut where a gate closed after that many counted cycles would leave them: q0 at the next rising edge of the gated clock, and each later bit at the first dropped fall of the bit below it. The logic's count registers (0x0F, 0x10) are then compared with the cycles.

ngspice found no operating point of this ring path at tt, with the static ripple counter as with the TSPC one, so the deck starts from uic with vctrl, vc1, vring, the ring output and both restorer bias nodes preset, and the counter starts idle with q0 to q2 high, so that the record holds the clear's fall of q2. The run time is in the note "Ripple and divider benches cut to their figures".
