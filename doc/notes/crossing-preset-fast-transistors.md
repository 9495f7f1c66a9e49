# Preset 14 mV low with fast transistors

With ff transistors the preset settles 14 mV below its 0.45 V target at two crossings. The model bench then stops at its preset check (10 mV), so the bandwidth, peaking and lock time rows are not measured there.

| Case | Process | vdd (V) | Temp (C) | rscale | Preset end (mV) | Run |
|---|---|---|---|---|---|---|
| fast_hot_low_supply | ff | 0.665 | 110 | 0.8 | 435.9 | build/crossings/fast_hot_low_supply/model |
| ff_passives_high | ff | 0.735 | -20 | 1.2 | 436.0 | build/crossings/ff_passives_high/model |
| ff_cold corner | ff | 0.735 | -20 | 0.8 | 446.7 | model bench of the sign-off run of 6ad3ae9 |
| slow_cold | ss | 0.665 | -20 | 1.2 | 453.8 | build/crossings/slow_cold/model |
| ss_passives_low | ss | 0.665 | 110 | 0.8 | 454.6 | build/crossings/ss_passives_low/model |

Every figure is the end value of the model bench's preset run (schematic, bias and preset with the filter and regulator as load).

## Cause

The reference is m Vgs + P, where Vgs belongs to Nmul and P is the drop of the Nsk2 current on R2. The same preset run was swept at rscale 1.0 over process, supply and temperature (schematic, build/dev_crossings_preset). Together with the runs above it gives these sensitivities:

| Change | Preset shift (mV) |
|---|---|
| ff to ss transistors | +23 to +29 |
| vdd 0.665 to 0.735 V | +8 to +18 |
| rscale 0.8 to 1.2 (ff, -20 C, 0.735 V) | -10.7 |
| -20 to 110 C | -4 to +4 |

The temperature term is small, as the cell intends. The sign-off corners pair ss transistors with low supply and high rscale, and ff transistors with high supply and low rscale, so the three large terms cancel there and the corners land within 3.3 mV of 0.45 V. At a crossing they add. The supply term comes from the currents. Between 0.665 and 0.735 V at ff and 25 C, the ibias mirror gate (tgate) rose by 1.1 mV, which raises the Nsk2 current, and P rose by 3.8 mV. The node vx rose by 3.4 mV as more current reached Nmul through Nrs, whose drain sits only 0.23 V below vdd at 0.665 V. The rscale term comes from the Nmul current, which follows ibias and falls as the resistors grow.

Extrapolated from the sweep, the preset spans roughly 425 mV (ff, 0.665 V, 110 C, rscale 1.2) to 477 mV (ss, 0.735 V, 110 C, rscale 0.8) over the whole range. The process term alone is wider than the ±10 mV target.

## Proposed fix

The preset's owner must choose one:

1. Keep the ±10 mV target and remove the supply and rscale terms, by a higher output resistance in the reference mirror and a Nmul current that does not follow the resistors. The process term of about ±13 mV then remains, so a trim would still be needed.
2. Widen the preset target to about ±30 mV, since the search only needs the preset inside the 0.40 to 0.50 V window, and widen the model bench's check to match. With the check widened to 20 mV, every loop row holds at both crossings (document "Corner crossings").

Neither change has been made or simulated.
