# Divider bench with its static lines held

The divider bench (row divider_fast) drove reg_en and the band bits through 50 ohm and a kit buffer each. Neither line moves in the run, so each now comes from its source through the kit buffer's on-resistance (1340 ohm high for reg_en, 970 ohm low for the shared band line), with its own wire load, as in the other benches. This removes two buffers (8 devices) and their input nodes. The hold and nsel lines switch during the run, so they keep their buffers. The bench still starts from uic and steps at 3 ps.

An earlier attempt with the same held lines at a 4 ps step stopped at 1.06 ns (the note "Counter benches at 3 ps steps"). At 3 ps the deck runs through.

## Results

The run is `signoff sim signoff/maistep.toml divider --corner ff_cold --at temp=-20 --at vdd=0.735 -j 1` on the schematic at the working tree of 21 December 2026, against the run of the same point in the note "Counter benches at 3 ps steps". The other 11 points were not run with this deck.

| Figure at ff_cold, -20 C and 0.735 V | Buffers | Held lines |
|---|---|---|
| count_error, N = 8 and 15 | 0, 0 | 0, 0 |
| ring_ghz, N = 8 and 15 | 5.9640, 5.9629 GHz | 5.9639, 5.9628 GHz |
| Restored clock rise and fall, 20 to 80 %, N = 8 | 7.98, 8.69 ps | 8.00, 8.70 ps |
| Same, N = 15 | 7.95, 8.50 ps | 7.99, 8.68 ps |
| ngspice analysis time | 108 s | 89 s |
| User and system time of the command | | 92.0 s |

The ring moves by 0.002 %. The clock's edge times are read between 3 ps steps, so they move within the 0.5 ps that the note "Counter benches at 3 ps steps" gives for that reading.
