# Maistep

Maistep is a 2.00 to 3.75 GHz integer-N clock PLL for the forwarded-clock transmitter of a die-to-die link. It multiplies a 250 MHz reference by N = 8 to 15 and drives the lane driver's 10 fF clock input. The ring oscillator runs from its own regulator, which copies the loop filter voltage onto the ring supply, so the ring is isolated from the busy core supply. A counting band search picks one of 32 bank settings, and the band code also sets the pump current, which holds the loop bandwidth steady across bands. The design is transistor-level on the ASAP7 predictive FinFET models at 0.7 V (plus or minus 5 %) and -20 to 110 C, simulated in ngspice.

## Block diagram

```
 ref_in ──► PFD ──up/dn──► pump ──► filter ──vctrl──► regulator ──vring──► ring ──► restorer ──► buffer ──► clk_out (10 fF)
             ▲              ▲ icp[3:0]    ▲ preset        ▲ reg_en          ▲ band[4:0]   │
             │      bias ──► DAC          │               │                 │             └──► restorer ─┬─► divider /N ──► fb
             │                                                                                           └─► ripple /8 ──► q[2:0]
             └── fb ◄── divider                      control logic: sequencer, band search, lock detect, registers
```

Each block is one hand-written subcircuit in `spice/`, and `spice/maistep_core.sp` joins them. The control logic is not built yet. Until it is, the loop bench applies the band search and pump-current rule itself.

## Results

The figures below come from the loop bench (`benches/fit.py loop`) on the schematic: the transistor run of the whole core at N = 15 and its preset, search and tuning runs. Each corner was run as that bench with the sign-off tool's corner header and cell netlist, the three corners side by side on 8 cores, as `signoff run` runs them in CI. None comes from the model, which is not built yet, or from an extracted layout, which does not exist.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Reference-to-feedback edge error, last 10 reference cycles (residual_ps) | 2.35 ps | 2.42 ps | 6.31 ps | 10 ps or less |
| Output frequency error, same cycles (freq_error_ppm) | 48.8 ppm | 9.4 ppm | 20.3 ppm | 100 ppm or less |
| Supply power, same cycles (power_mw) | 4.89 mW | 3.93 mW | 6.64 mW | 20 mW or less (tt) |
| Ring cycles per feedback edge, minus N (count_error) | 0 | 0 | 0 | 0 |
| First pumped error after the 5 ps step (first_error_ps) | 4.34 ps | 1.23 ps | 1.77 ps |  |
| Error pulled in over the first six pumped cycles (correction_ps) | 5.36 ps | 3.30 ps | 7.17 ps | positive |
| Preset, both filter nodes within 10 mV of 0.45 V (preset_settle_ns) | 23.1 ns | 50.5 ns | 11.4 ns | 80 ns or less |
| Band chosen by the search (band) | 3 | 0 | 8 |  |
| Pump code from the table (icp_code) | 7 | 7 | 6 |  |
| Lock point (vctrl_lock_mv) | 446.99 mV | 451.36 mV | 448.92 mV | 0.40 to 0.50 V |
| Ring gain at the lock point (kvco_ghz_per_v) | 10.49 GHz/V | 8.27 GHz/V | 11.15 GHz/V |  |
| Ring current at the lock point (ring_current_ma) | 6.39 mA | 5.29 mA | 8.42 mA |  |

The first pumped error differs from the 5 ps step because the reference is aimed from the feedback edge one period earlier, and the whole core runs a little off the ring path's tuned frequency. The error then settles to the static offset of the detector and pump (about -2.3 ps at tt), and the frequency error is read while it is still settling.

The settling run applies the 200 ps step at the lock point and runs 800 ns, with the ring and divider fitted at the corner. Its figures are printed for the model comparison to come, and no row judges them yet.

| Settling run figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| First error (settle_first_error_ps) | 199.8 ps | 198.0 ps | 200.2 ps |
| Peak error after the first zero crossing (peak_error_ps) | 135.2 ps | 347.3 ps | 86.8 ps |
| Time until the error stays within 10 ps (settle_ns) | 324 ns | 568 ns | 200 ns |
| Error over the last 10 reference cycles (settle_residual_ps) | 0.09 ps | 2.21 ps | 0.73 ps |

The tt figures first came from the loop bench run at tt with the band given as 3, and the ss_hot and ff_cold figures from the settle bench (`benches/fit.py settle`) with the band given as the one that the search picked there (0 and 8). A clean-clone sign-off run (`make test`), with the settling run inside the loop bench and the band searched, printed the same figures at all three corners. The overshoot at ss_hot is more than the step itself, so the loop is poorly damped there, and the open list holds it until the model's peaking row judges it.

Every other row of the specification (bands, ripple and divider benches, bandwidth, peaking, lock time, jitter, supply jitter, spur, duty cycle, the model's agreement and the logic's rows) is not built yet and stands on the open list in `signoff/pending`.

## Using it

You need the tools of the machine: ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. The tool judges every row of the specification at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the loop bench at the typical corner and prints its figures |
| `make test` | runs the unit tests, then `signoff run signoff/maistep.toml` at every corner, then prints the open list and the failed items that are not on it (this is what CI runs) |
| `make unit` | runs the unit tests of the measurement code alone |
| `make settle` | runs the settling run alone at the typical corner (the search, tuning and settling runs of the loop bench) |
| `make failed` | lists the items of the last sign-off run that failed and are not on the open list |

`signoff sim signoff/maistep.toml loop --corner tt` runs the loop bench at one corner while you work. Its decks, logs and waveforms stay in `build/signoff/`.

## Loop bench

`benches/fit.py` is the command bench `loop`. At each corner it runs these steps, printing progress as it goes:

1. It brings both filter nodes from 0 V to the preset with the transistor bias, preset, filter and regulator, and prints the settling time to 10 mV (preset_settle_ns).
2. It counts the ring over 16 reference cycles through the transistor regulator, ring, restorers and ripple counter, with the preset holding both filter nodes at 0.45 V, and compares the count with 16 N. Five binary-search steps and one step that keeps the nearer of the two final bands give the band. Each count run starts from uic and opens its window six reference cycles later, once the restorer has found its bias. Each new trial is counted together with the trials that can follow it, three runs at a time, so the search takes three rounds. The rule and the band are the same as one count at a time.
3. It sets the pump code from the band's four upper bits through the default pump table.
4. It finds the lock point, the vctrl at which the ring gives exactly N x 250 MHz, on open-loop runs of the same ring path. Runs at 0.45 and 0.46 V give a first estimate. Each round then runs the estimate and points 0.2 mV either side of it and takes the root of the line through them, until the root lies within that span.
5. The settling run, beside the transistor run: the detector, pump, DAC, bias, filter, preset and regulator on transistors, with the ring and divider as XSPICE models fitted to the tuning runs of step 4 (frequency, gain and ring current at this corner). It starts at the lock point with the first feedback edge 200 ps late and runs 800 ns. It gives the peak phase error after the first zero crossing (peak_error_ps) and the settling time to 10 ps (settle_ns).
6. The transistor run: the whole core on transistors at N = 15, started at the lock point with 2 ps steps. The divider is held for 20 ns and then released. ngspice stops at the first feedback edge after the release, and the control script starts the reference there, aimed 5 ps ahead of the third feedback edge. The first reference edge meets the second feedback edge and only resets the detector, and the pump is enabled 1 ns after it. The run then goes on for 16 reference cycles. It gives the ring cycles per feedback edge (count_error, the difference from N), the change in the error over the first six pumped cycles (correction_ps, positive when the first error was late and shrank), and over the last 10 reference cycles residual_ps (the largest reference-to-feedback edge error), freq_error_ppm (the output frequency error) and power_mw (the core's supply power, regulator and buffer included).

The specification allows these two runs in place of one whole-loop run wherever that run would take over 30 minutes a corner. The whole core on transistors would need close to two hours a corner for 800 ns, as doc/notes/loop-run-time.md explains.

The reference and every control bit reach the circuit through 50 ohm and a kit buffer cell (BUFx2_ASAP7_75t_R). With `--stand-in ring,pfd,...` the bench replaces the named blocks with the behavioural stand-ins in `benches/standin/`, which closed the loop before the transistor blocks existed.

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, with their fixes and the runs that cover them.
- `doc/notes/`: design failures met on the way, each with its cause and fix.
- `signoff/pending`: every row, block bench, part and fault that is not met or not built yet, with its reason.
