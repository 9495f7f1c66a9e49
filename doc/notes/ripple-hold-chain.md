# Ripple hold as a second transient

The ripple bench (row ripple_hold) counts a 64 ns window and reads the count 40 ns after the gate has closed. It now runs as two chained transients. The window runs at 3 ps from the start until 1 ns after the gate closes (66.5 ns), and the hold runs from there to the end of the record at 6 ps. During the hold the gate is low and the counter does not switch, so only the ring, the restorers and the clock gate's inputs move. The hold starts from an operating point in which every node of the circuit (114 of them) is held at the last point of the window through `.ic`, so the two runs follow one waveform, as in the bands bench. The hold's gate source is a DC 0 V source.

The post script reads ripple.txt (the window) and ripple_hold.txt (the hold) and joins them into one record, shifting the hold by the window's last time. It refuses a hold that does not start at 0 or whose first point is more than 1 % of vdd away from the window's last point on any signal, so a hold run from the wrong state fails the row. Every check of the single record stays as it was. `tests/test_ripple_decode.py` checks the join on a known record, a hold that starts from the wrong level or time, a missing or garbled hold file, a q2 fall in the hold (which must read as a miscount of 8), and that the deck carries every node of its cells into the hold.

## Step of the hold

| hold_step | Result at ff_cold, -20 C and 0.735 V |
|---|---|
| 8 ps | "timestep too small" at 17.9 ns into the hold (xbias.sx) |
| 6 ps | ran to the end, 7507 time points with 619 rejected |

The window keeps its 3 ps, because longer steps stop once the counter switches (the note "Counter benches at 3 ps steps").

## Check against the single run

The check compares `signoff sim signoff/maistep.toml ripple --corner ff_cold --at temp=-20 --at vdd=0.735 --at hold_step=6p -j 1` with the single 3 ps run of the same point from the note "Counter benches at 3 ps steps", on the schematic at the working tree of 21 December 2026. The window's part of the record is the same run, so the gate's edges and the count match exactly.

| Figure | Single run, 3 ps | Chained, 3 and 6 ps | Largest difference |
|---|---|---|---|
| Ring cycles in the window, counted | 382, 382 | 382, 382 | 0 |
| Decodes at 127 to 129 and 239 to 241 | exact | exact | 0 |
| ring_ghz | 5.9634 GHz | 5.9634 GHz | 0 |
| Gate rise and fall at mid-rail | 1.520520, 65.521260 ns | 1.520520, 65.521260 ns | 0 |
| q0, q1, q2 at the read (105.521 ns) | 0.000000, 0.735000, 0.735000 V | 0.000000, 0.735000, 0.735000 V | 1 uV |
| q0, q1, q2, range in the hold | within 4 uV of the rail | within 6 uV of the rail | 6 uV |
| Edges of q0, q1, q2 after 66.5 ns | 0, 0, 0 | 0, 0, 0 | 0 |
| Rising edges of the gated clock after 66.5 ns | 0 | 0 | 0 |
| Synchroniser's first stage, highest in the hold | 2.4 mV | 2.4 mV | 0.04 mV |
| Count clock in the hold | 5.9628 GHz | 5.9479 GHz | -0.25 % |
| Mean vring in the hold | 0.547764 V | 0.547770 V | 6 uV |

The held count's nodes agree within 6 uV, far inside the half-step comparison of the note "Counter benches at 3 ps steps" (up to 1 ps on an edge). At 6 ps (28 steps a cycle) the ring in the hold reads 0.25 % slow, which no figure uses, because ring_ghz is measured over the window.

## CPU

| Run at ff_cold, -20 C and 0.735 V | Window (s) | Hold (s) | User and system (s) | Wall (s) |
|---|---|---|---|---|
| Single run, 3 ps | 284.6 | | | |
| Chained, 3 and 6 ps | 149.1 | 56.0 | 208.2 | 207.5 |

The first two columns are ngspice's analysis time and the others come from `/usr/bin/time -v` around the sign-off command. Run one at a time on the working tree of 21 December 2026 (build/work/ripple2/final), every one of the 12 points counted its window and every decode exactly, with the same ring cycles and ring_ghz as the single 3 ps deck, in 169 to 257 CPU seconds a point (2339 s for the 11 points that also have a single-run time, against 2798 s). The machine was shared, and the same window took 123 to 189 s from point to point, so a single point's time carries about 20 % of noise. The clean-clone CI run gives each bench's CPU in the note "CI time on 8 and on 2 cores".

## Running the bench

The hold's step is the parameter hold_step and the margin after the gate closes is settle, so `--at hold_step=8p` repeats the failed run above. A node added to a cell must be added to the deck's lists of held nodes, which the test above checks.
