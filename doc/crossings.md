# Corner crossings

The three sign-off corners tie process to the other conditions. ss_hot puts slow transistors with heat, low supply and passives 20 % high, and ff_cold puts fast transistors with cold, high supply and passives 20 % low. The specification's ranges also allow the crossed cases, so before the corners count as closed each block's shortest bench is run once, outside CI, at four crossings:

| Crossing | Process | vdd (V) | Temp (C) | rscale, cscale | Command |
|---|---|---|---|---|---|
| slow_cold | ss | 0.665 | -20 | 1.2 | `signoff sim signoff/maistep.toml BENCH --corner ss_hot --at temp=-20` |
| fast_hot_low_supply | ff | 0.665 | 110 | 0.8 | `signoff sim signoff/maistep.toml BENCH --corner ff_cold --at temp=110 --at vdd=0.665` |
| ss_passives_low | ss | 0.665 | 110 | 0.8 | `signoff sim benches/crossings.toml BENCH --corner ss_passives_low` |
| ff_passives_high | ff | 0.735 | -20 | 1.2 | `signoff sim benches/crossings.toml BENCH --corner ff_passives_high` |

Every call adds `--out build/crossings/CROSSING/BENCH`. You run them all with `make crossings`, which runs the benches model, bands, divider, spur, duty, ripple and supply at each crossing in turn. signoff prints each row's result and leaves spec/table.md and spec/values.csv in each run folder, from which the tables below were written.

## How the conditions reach the benches

`--at NAME=VALUES` replaces only that name's list in a row's own `at`. The bands, divider and ripple rows sweep temp and vdd over both ends (`at = {temp = [-20, 110], vdd = [0.665, 0.735]}`), so `--at temp=-20` at ss_hot still runs both supplies, and the passive crossings run all four temp and vdd points. The slow_cold and fast_hot_low_supply points of these three benches are therefore points that the ss_hot and ff_cold rows already hold in every sign-off run.

signoff refuses `--at rscale=0.8` for a deck bench whose own lines never name rscale, even though its cells use it (`the deck of bench divider never uses {cscale}`). benches/crossings.toml therefore includes signoff/maistep.toml and adds the corners ss_passives_low and ff_passives_high, each a copy of its sign-off corner with the passives moved. The model, spur, duty and supply benches see the same values through SIGNOFF_TEMP, SIGNOFF_VDD, SIGNOFF_RSCALE and SIGNOFF_CSCALE, and through the `.temp` and `.param` lines of header.spice, which their own decks include. For the runs below, each point's deck (run.sp of a deck bench, header.spice of a command bench) was read for its `.temp`, vdd, rscale and cscale, and each matched its crossing.

## Runs

The runs started on commit 1caa952 while the changes that became commits 794f2ca to 6b736db were still uncommitted in the working tree. Every run read the SPICE cells, deck benches and bench scripts exactly as they stand in 6b736db (and in 6023a11, which changes none of them). Every figure is from the schematic, except bandwidth, peaking and lock time, which come from the model fitted to schematic block runs at the same crossing. None is a sign-off figure.

The pump table and the model's loop gain then changed (commit 981a918: the model takes the detector's gain near zero phase error, and bands 0, 1 and 4 to 7 use one pump code less). The model bench was run again on that commit at slow_cold and ss_passives_low, into build/crossings2/slow_cold/model and build/crossings2/ss_passives_low/model, and its rows in the table are from those runs. The earlier runs gave 12.51 to 16.69 MHz, 1.64 dB and 1.28 us at slow_cold, and up to 17.24 MHz, 1.89 dB and 0.81 us at ss_passives_low. The model bench was not run again at the two fast crossings, where it stops at its preset check.

The first slow_cold model run stopped on a line of the lock testbench's output ("garbled line 'search 1e-12 16'"), because the testbench and its reader in benches/model.py were changed while the run was under way. The run was repeated into the same folder, and the figures below are from the repeat.

## Results

| Crossing | Bench | Row | Worst | Limit | Status |
|---|---|---|---|---|---|
| slow_cold | model | bandwidth | 16.08 MHz (13.13 to 16.08) | 8 to 20 MHz | met |
| slow_cold | model | peaking | 1.60 dB | 2 dB or less | met |
| slow_cold | model | lock_time | 1.28 us | 2 us or less | met |
| slow_cold | bands | band_cover | 41.9 % | 0 % or more | met |
| slow_cold | bands | band_overlap | 77.7 % | 25 % or more | met |
| slow_cold | divider | divider_fast | 0 | 0 | met |
| slow_cold | spur | ref_spur | -88.4 dBc | -35 dBc or less | met |
| slow_cold | duty | duty_cycle | 51.31 % (49.98 to 51.31, 30 seeds) | 45 to 55 % | met |
| slow_cold | ripple | ripple_hold | 0 (0.665 V only, ring at 5.12 GHz) | 0 | met |
| slow_cold | supply | supply_jitter | 2.74 ps | 40 ps or less (25 ps stretch) | met |
| fast_hot_low_supply | model | bandwidth, peaking, lock_time | not measured | | the bench stops at the preset check |
| fast_hot_low_supply | bands | band_cover | 32.3 % | 0 % or more | met |
| fast_hot_low_supply | bands | band_overlap | 82.1 % | 25 % or more | met |
| fast_hot_low_supply | divider | divider_fast | 0 | 0 | met |
| fast_hot_low_supply | spur | ref_spur | -74.4 dBc | -35 dBc or less | met |
| fast_hot_low_supply | duty | duty_cycle | 52.17 % (50.43 to 52.17, 30 seeds) | 45 to 55 % | met |
| fast_hot_low_supply | supply | supply_jitter | 5.75 ps | 40 ps or less (25 ps stretch) | met |
| ss_passives_low | model | bandwidth | 19.08 MHz (14.26 to 19.08) | 8 to 20 MHz | met |
| ss_passives_low | model | peaking | 1.85 dB | 2 dB or less | met |
| ss_passives_low | model | lock_time | 0.81 us | 2 us or less | met |
| ss_passives_low | bands | band_cover | 41.0 % | 0 % or more | met |
| ss_passives_low | bands | band_overlap | 78.9 % | 25 % or more | met |
| ss_passives_low | divider | divider_fast | 0 (4 points) | 0 | met |
| ss_passives_low | spur | ref_spur | -97.4 dBc | -35 dBc or less | met |
| ss_passives_low | duty | duty_cycle | 51.98 % (50.20 to 51.98, 30 seeds) | 45 to 55 % | met |
| ss_passives_low | ripple | ripple_hold | 0 (-20 C only, ring at 5.46 and 5.48 GHz) | 0 | met |
| ss_passives_low | supply | supply_jitter | 18.65 ps | 40 ps or less (25 ps stretch) | met |
| ff_passives_high | model | bandwidth, peaking, lock_time | not measured | | the bench stops at the preset check |
| ff_passives_high | bands | band_cover | 42.5 % | 0 % or more | met |
| ff_passives_high | bands | band_overlap | 76.7 % | 25 % or more | met |
| ff_passives_high | divider | divider_fast | 0 (4 points) | 0 | met |
| ff_passives_high | spur | ref_spur | -92.0 dBc | -35 dBc or less | met (spur bench with the bracketed placement, working tree of 2026-12-21) |
| ff_passives_high | duty | duty_cycle | 51.52 % (50.29 to 51.52, 30 seeds) | 45 to 55 % | met |
| ff_passives_high | supply | supply_jitter | 0.72 ps | 40 ps or less (25 ps stretch) | met |

The model bench's block fits give the figures that the loop model takes. Those that move at a crossing are listed here, with the block targets of "Maistep architecture" (its block table and budgets).

| Figure | slow_cold | fast_hot_low_supply | ss_passives_low | ff_passives_high | Target |
|---|---|---|---|---|---|
| Detector reset pulse, up and dn (ps) | 118.6, 119.0 | 39.0, 39.6 | 57.3, 57.8 | 42.8, 43.5 | 40 to 60 |
| Preset end voltage (mV) | 453.8 | 435.9 | 454.6 | 436.0 | 450 ± 10 |
| Preset settling to 10 mV (ns) | 38.2 | never | 36.3 | never | 80 or less |
| Regulator bandwidth (MHz) | 107.6 | 97.5 | 39.4 | 229.3 | 100 to 150 |
| Worst pump up/down mismatch (%) | +8.9 | -8.4 | -26.4 | -8.1 | 5 |

The regulator bandwidth and the pump mismatch miss their targets at the sign-off corners too, and both stand on the open list. The preset and the detector's reset pulse at the crossings stand there as well.

## Findings

**Preset with fast transistors.** At fast_hot_low_supply and ff_passives_high the preset settles at 435.9 and 436.0 mV, 14 mV below 0.45 V, so the model bench raises "the preset never brought both filter nodes within 10 mV" and the loop rows are not measured. The preset's end voltage follows process, supply and rscale by similar amounts, and the sign-off corners pair them so that they cancel. The note "Preset 14 mV low with fast transistors" has the sweep and two ways out. To see whether the loop itself holds, the model bench was run once more at each of the two crossings with its preset check widened to 20 mV (a temporary configuration, diagnostic only):

| Crossing | Bandwidth (MHz) | Peaking (dB) | Lock time (us) | Run |
|---|---|---|---|---|
| fast_hot_low_supply | 11.39 to 17.70 | 1.70 | 0.812 | build/dev_crossings_wide_preset |
| ff_passives_high | 10.92 to 14.10 | 1.61 | 1.056 | build/dev_crossings_wide_preset_ff_high |

Every loop row would hold with the preset 14 mV low.

**Detector reset pulse at slow and cold.** The reset pulse is 118.6 ps at slow_cold against the 40 to 60 ps target, and 39.0 ps at fast_hot_low_supply. The starved stage of the reset delay was tuned so that heat offsets the slow process, and at the crossings the two push the same way. The loop rows and the reference spur still hold at slow_cold. The note "Detector reset pulse at slow and cold" has the cause and a proposed fix.

**Spur bench at ff_passives_high.** The spur bench once missed its 0.5 ps placement tolerance here. The cause was the charge measurement (meas integ's Simpson rule and the 2 ps step grid), not the circuit (the note "Spur bench placement at ff_passives_high"). With an integrating capacitor, a step set by the truncation error and a bracketed search it balances in one step and reads -90.9 dBc (the note "Spur bench step set by the truncation error", working tree of 2026-12-21, schematic). The project's own row ref_spur_passives_high judges the case in CI. The other crossings were not rerun with the new spur bench, so their spur figures above come from the old one.

**Supply rejection at ss_passives_low.** The supply jitter reaches 18.65 ps at ss_passives_low, inside the 40 ps limit and the 25 ps stretch, against 2.7 ps or less at the three corners in the sign-off run of 6ad3ae9. The regulator rejects 3 MHz by only 30.6 dB there, and the ring path alone gives 18.6 ps of it. The loop locks in band 2 with vring at 475 mV, 190 mV below vdd, and the regulator's bandwidth is 39.4 MHz. The row holds, so no note was written, but the margin to the stretch row is 6 ps. These supply figures come from the supply bench before it found the worst frequency between its samples, and the crossings have not been run with the present bench. ss_passives_low is the first to rerun, because the ring path's weight peaks near 6 MHz there.

## What was not run

The ripple bench takes about 7 CPU minutes a point, so it was run at the two crossings where the ring is fastest against the slowest counter: ss_passives_low at -20 C (both supplies), where the 20 % lower bank capacitance speeds the ring while the counter stays slow, and slow_cold at 0.665 V (its 0.735 V point was not run). Its fast_hot_low_supply point is the ff_cold row's own point, and at ff_passives_high the ring runs slower than at ff_cold, so neither was run.

The loop bench, the longest of all, was not run at any crossing. The budget bench was not run because its rows hold the typical corner only, and the logic bench has no transistor corner.
