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

Each block is one hand-written subcircuit in `spice/`, and `spice/maistep_core.sp` joins them. The control logic, maistep_ctrl (`rtl/maistep_ctrl.sv`), runs the start-up sequence, the band search, the pump table, lock detection, the reference-loss watchdog and the registers. Each analog block also has a real-number SystemVerilog model in `model/`, fitted at each corner from block runs on transistors, and the models run around the real logic in Icarus.

## Results

The figures below come from one run, the clean-clone CI run of commit 5e43cb9 (`bash .ci/run`, which runs `signoff run signoff/maistep.toml` at every corner). A clean-clone CI run of 8a7763f, whose code reads the settled states of the duty and supply benches in one place and gives the lock search a first reach, gave every figure unchanged. doc/datasheet.md lists the runs behind its plots under Runs behind the figures. The loop, settling, bands, ripple, divider, detector, spur, duty and power figures are from the schematic. The bandwidth, peaking, lock time and supply jitter are from the model, fed by block runs on the schematic at the same corner, and the integrated jitter is an estimate from the noise budget. The logic's slack and routing figures are from the routed layout of the stock flow. No analog figure comes from an extracted layout, which does not exist.

| Figure | Source | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Reference-to-feedback edge error, last 10 reference cycles (residual_ps) | schematic | 2.91 ps | 2.49 ps | 3.07 ps | 10 ps or less |
| Output frequency error, same cycles (freq_error_ppm) | schematic | 19.3 ppm | 13.9 ppm | 63.6 ppm | 100 ppm or less |
| Supply power, same cycles (power_mw) | schematic | 4.88 mW | 3.92 mW | 6.63 mW | 20 mW or less (tt) |
| Ring cycles per feedback edge, minus N (count_error) | schematic | 0 | 0 | 0 | 0 |
| Error pulled in over the first six pumped cycles (correction_ps) | schematic | 4.14 ps | 2.31 ps | 5.55 ps | 1 ps or more |
| Preset, both filter nodes within 10 mV of 0.45 V (model bench's preset_settle_ns) | schematic | 23.1 ns | 50.5 ns | 11.4 ns | 80 ns or less |
| Band chosen by the search rule on the bank equation (band) | schematic | 3 | 0 | 8 |  |
| Pump code from the table (icp_code) | schematic | 6 | 6 | 5 |  |
| Lock point (vctrl_lock_mv) | schematic | 446.99 mV | 451.37 mV | 448.92 mV | 0.40 to 0.50 V |
| Ring gain at the lock point (kvco_ghz_per_v) | schematic | 10.66 GHz/V | 8.44 GHz/V | 11.29 GHz/V |  |
| Worst margin of N = 8 to 15 inside a band, 4 points (cover_margin_pct) | schematic | 41.8 % | 40.4 % | 30.3 % | 0 % or more |
| Least overlap of adjacent bands, 4 points (overlap_pct) | schematic | 77.4 % | 73.2 % | 82.2 % | 25 % or more |
| Ripple count and logic decode error, ring at its fastest, 4 points (ripple count_error) | schematic | 0 | 0 | 0 | 0 |
| Ring at its fastest, band 0 and vctrl 0.55 V, 4 points (ring_ghz) | schematic | 4.90 to 5.68 GHz | 4.44 to 5.16 GHz | 5.15 to 5.96 GHz |  |
| Divider count error at N = 8 and 15, 4 points (divider count_error) | schematic | 0 | 0 | 0 | 0 |
| Reference spur (spur_dbc) | schematic | -90.5 dBc | -101.4 dBc | -84.2 dBc | -35 dBc or less |
| Reference spur with rscale and cscale at 1.2 (ref_spur_passives_high, the project's own row) | schematic |  |  | -90.9 dBc | -35 dBc or less |
| Output duty cycle, 30 mismatch seeds (duty_pct) | schematic | 50.15 to 51.82 % | 50.19 to 52.02 % | 50.16 to 51.68 % | 45 to 55 % |
| Supply-induced jitter, 10 mV peak-to-peak, worst of 1 to 100 MHz (jitter_pp_ps, at worst_mhz) | model | 2.95 ps (3.57 MHz) | 2.75 ps (4.52 MHz) | 0.74 ps (10 MHz) | 40 ps or less (stretch 25) |
| Integrated jitter, 100 kHz to 125 MHz at 3.75 GHz (jitter_ps) | estimate (BSIM-CMG default noise coefficients) | 2.03 ps |  |  | 4 ps or less (stretch 3.5) |
| Same, every device's flicker density raised tenfold (jitter_flicker10_ps) | estimate, a sensitivity | 2.07 ps |  |  | none |
| Closed-loop bandwidth, every N, rscale and cscale (bw_mhz) | model | 12.19 to 17.37 MHz | 15.07 to 19.53 MHz | 10.70 to 16.51 MHz | 8 to 20 MHz |
| Closed-loop peaking, same points (peaking_db) | model | 1.60 dB | 1.90 dB | 1.60 dB | 2 dB or less |
| Lock from enable, band search included, every N (lock_us) | model | 0.88 to 0.98 us | 0.90 to 1.30 us | 0.73 to 0.86 us | 2 us or less |
| Regulator bandwidth, fitted (reg_bw_mhz) | schematic | 138.6 MHz | 35.5 MHz | 303.8 MHz | 100 to 150 MHz (budget) |
| Detector-and-pump gain within 2 ps of zero, as % of the gain at 10 to 20 ps (gain_near_zero_pct) | schematic | 107.4 % | 109.7 % | 107.6 % | 85 % or more (the project's own row) |
| Up and down current of the detector and pump at code 5 (up_gain_ua, dn_gain_ua) | schematic | 24.51, 24.72 uA | 26.28, 26.57 uA | 26.43, 26.81 uA | 20.4 to 27.6 uA (the project's own rows) |
| Failed checks of the logic testbench, 28 cases (logic.failures) | logic and model | 0 | | | 0 |
| Output bits unknown after reset (logic.unknown_outputs) | logic | 0 | | | 0 |
| Worst setup slack of the routed logic, slow and fast libraries, 5 % derate (flow.setup_slack_ns) | routed layout | 0.430 ns | | | 0 or more |
| Worst hold slack, same (flow.hold_slack_ns) | routed layout | 0.021 ns | | | 0 or more |
| Routing violations (flow.violations) | routed layout | 0 | | | 0 |

The settling run of the loop bench applies a 200 ps phase step at the lock point and runs 300 ns, with the ring and divider fitted at the corner. Before the step it checks the feedback period with the reference held, which must be 4 ns within 500 ppm. The model's settling run starts from the same vctrl and vc1, is aimed the same way, and is measured the same way.

| Settling figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Held feedback period against 4 ns (settle_start_ppm) | +26.3 ppm | -135.8 ppm | -29.0 ppm | 500 ppm or less |
| Peak error after the first zero crossing, transistors (peak_error_ps) | 23.21 ps | 23.13 ps | 32.23 ps |  |
| Same, model (model_peak_error_ps) | 22.40 ps | 21.84 ps | 33.12 ps |  |
| Difference (peak_error_diff_pct) | 3.5 % | 5.6 % | 2.8 % | 20 % or less |
| Time until the error stays within 10 ps, transistors (settle_ns) | 180 ns | 164 ns | 184 ns |  |
| Same, model (model_settle_ns) | 184 ns | 184 ns | 184 ns |  |
| Difference (settle_diff_pct) | 2.2 % | 12.2 % | 0.0 % | 20 % or less |

The settling time at ss_hot is the thinnest of the model's agreements. Its 10 ps crossing comes late on a slow tail, so a small difference moves it by several cycles. With doubled wire loads the same comparison read 34.4 % with the pump table of the time (doc/wire_loads.md). The peaking at ss_hot (1.90 dB, N = 12) comes from the regulator's lag, whose bandwidth at ss_hot is 35.5 MHz against the 100 to 150 MHz of its budget. The model takes the pump current in its loop equations times the detector's measured gain near zero phase error (near_gain_pct, 108 to 110 %), because that gain sets the loop in lock.

The logic's rows run in Icarus or in the flow at no transistor corner, so their figures stand in the tt column. The flow's figures come from the flow bench of the same run. The open list in `signoff/pending` holds the budgets that the measurements missed and the cases of the corner crossings.

## Using it

You need the tools of the machine: ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13, Verilator, Yosys with read_slang, Python 3 with NumPy, SciPy, Matplotlib and pytest, and `signoff`, the project's sign-off tool. The tool judges every row of the specification at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the loop bench at the typical corner, printing its progress and then its figures |
| `make test` | runs the unit tests and the lint, then `signoff run signoff/maistep.toml` at every corner, then prints the open list and the failed items that are not on it (this is what CI runs; about 34 to 39 minutes on 8 cores and 188 to 220 CPU minutes, as the note "CI time on 8 and on 2 cores" in doc/notes gives) |
| `make unit` | runs the unit tests of the measurement code alone |
| `make model` | runs the model bench at the typical corner: the block fits, bandwidth, peaking and lock time |
| `make logic` | runs the logic's reset test and its testbench around the models |
| `make lint` | lints the logic with Verilator and reads it with Yosys |
| `make bands`, `make ripple`, `make divider`, `make detector`, `make spur`, `make duty`, `make supply`, `make budget` | runs one circuit bench at the typical corner |
| `make tuning` | runs the bands bench at tt, 25 C and 0.70 V for the tuning plot |
| `make plots` | redraws the lock, tuning, phase noise and lock-from-enable plots from the last runs at the typical corner |
| `make flow` | takes the logic through the stock OpenROAD flow and prints its slack, violations and area (flow/README.md) |
| `make logic-layout` | draws the routed logic from the last flow run |
| `make crossings` | runs each block's shortest bench at the corner crossings, outside CI (doc/crossings.md) |
| `make area` | writes the area estimate (doc/area.md) from the cells and the logic's core area (LOGIC_UM2, LOGIC_RUN) |
| `make wire-loads` | reruns every row with doubled wire loads (`-D cwire=0.3f`) and compares it with the last sign-off run (doc/wire_loads.md) |
| `make failed` | lists the items of the last sign-off run that failed and are not on the open list |

Every target that runs a bench prints the bench's progress while it runs. signoff keeps each run's progress in its log (command.log of a command bench, the deck's own lines in run.log), and `benches/follow.py` prints what those logs gain until signoff returns, each line behind its corner or point. The loop bench takes about 16 minutes of wall time a corner on 2 cores.

`signoff sim signoff/maistep.toml loop --corner tt` runs the loop bench at one corner while you work, without the progress. Its decks, logs and waveforms stay in `build/signoff/`.

## Loop bench

`benches/fit.py` is the command bench `loop`. At each corner it runs these steps, printing progress as it goes:

1. It finds the band from the bank equation, as the spur and duty benches find it (`benches/modelfit.py`): short runs of the ring alone at bands 0, 6, 16 and 31 and vring 0.40, 0.45 and 0.50 V (band 21 as a check), and the regulator's fit at the preset. The band is the one that the logic's search rule picks from counts of the bank equation at the preset (the model's `loop.searched_band`), and the equation's root in that band is the first estimate of the lock point. The count on transistors is judged by the bands, ripple and divider benches and by loop_count.
2. It sets the pump code from the band's four upper bits through the default pump table.
3. It finds the lock point, the vctrl at which the ring gives exactly N x 250 MHz, on open-loop runs of the ring path on transistors (bias, preset, filter, regulator, ring, restorers, buffer and ripple). Each round runs two points 1 mV either side of the estimate, 30 ns each, and takes the root of the line through them, until the root lies within that span. The first root is kept up to 1.41 mV from the estimate, and later ones within the span of their pair. Each run also prints the ring path's nodes at its last point. Each run also records the ring's mean supply voltage (vring) and current, and straight lines through the points within 20 mV give the ring's frequency and current against vring at the lock point.
4. The settling run, beside the transistor run: the detector, pump, DAC, bias, filter, preset and regulator on transistors, with the ring and divider as XSPICE models fitted to the tuning runs of step 3. The oscillator's frequency is the lock point's straight line in vring, and its load on the regulator is a current that follows vring. It starts at the lock point and first runs with the reference held, and fails unless the feedback period is 4 ns within 500 ppm (settle_start_ppm). It then applies the first feedback edge 200 ps late and runs 300 ns. It gives the peak phase error after the first zero crossing (peak_error_ps) and the settling time to 10 ps (settle_ns), and fails unless the error has settled before its last 10 reference cycles (260 to 300 ns).
5. The transistor run: the whole core on transistors at N = 15, started at the lock point with 2 ps steps. The ring path starts from the last points of the tuning runs nearest the lock point (the bias, preset and regulator nodes interpolated to the lock point, the others from the nearest run). The pump and DAC start from a 5 ns run of the disabled pump, and the filter and vring at the lock point. The divider is held for 2 ns and then released. ngspice stops at the first feedback edge after the release, and the control script starts the reference there, aimed 5 ps ahead of the third feedback edge. The first reference edge meets the second feedback edge and only resets the detector, and the pump is enabled 1 ns after it. The ripple's gate then follows the lock detector's window, as the logic drives it in lock: a short Icarus run of maistep_ctrl (tb/maistep_window_tb.sv) gives its timing, 3 reference cycles after the edge that enables the pump, open for 16 cycles of every 21, so the ripple counts during the run as it does in the product. The run then goes on for 16 reference cycles, shorter than one whole window, so no count is judged there. It gives the ring cycles per feedback edge (count_error, the difference from N), the change in the error over the first six pumped cycles (correction_ps, positive when the first error was late and shrank), and over the last 10 reference cycles residual_ps (the largest reference-to-feedback edge error), freq_error_ppm (the output frequency error) and power_mw (the core's supply power, regulator and buffer included).
6. The model's settling run, beside the transistor run after the settling run: the detector, pump and regulator are fitted at the corner as in the model bench, the ring is the lock point's straight line, and the core model starts from the settling run's vctrl and vc1 in Icarus. It runs 300 ns, is aimed and measured as the settling run is, and gives model_peak_error_ps, model_settle_ns, and their differences from the transistor figures in % (peak_error_diff_pct and settle_diff_pct).

The bench runs at most two ngspice or Icarus runs at once, so it needs two cores. The transistor run takes one of them for most of the bench's time, and the settling run, the model's block fits and its Icarus run take the other. The preset's settling time (preset_settle_ns) comes from the model bench, which runs the same preset deck.

The specification allows the settling and transistor runs in place of one whole-loop run wherever that run would take over 30 minutes a corner. The whole core on transistors would need close to two hours a corner for 800 ns, as the note "The whole loop on transistors is too slow for one run" in doc/notes explains. The note "The loop bench spent most of its CPU on the band counts" gives the bench's CPU.

In the loop bench's own decks the reference and every control bit that switches in a run reach the circuit through 50 ohm and a kit buffer cell (BUFx2_ASAP7_75t_R). In the transistor run and the preset run a bit that stays static (reg_en, preset_en, the band, icp and nsel bits) is held through the buffer's output resistance, as the note "Static control lines and the preset step in the loop bench" explains. With `--stand-in ring,pfd,...` the bench replaces the named blocks with the behavioural stand-ins in `benches/standin/`, which closed the loop before the transistor blocks existed.

## Model bench

`benches/fit.py model` is the command bench `model`. At each corner it measures the blocks on transistors (`benches/blocks.py`): the detector's reset pulse and its gain near zero phase error, both from one run of the detector bench's deck, the pump's up and down currents at every code over vctrl 0.40 to 0.50 V at rscale 0.8, 1.0 and 1.2, the ring's period at bands 0, 6, 16 and 31 and vring 0.40, 0.45 and 0.50 V as a bank equation (with its error printed on band 21, which the fit does not use, and the bands between 0 and 31 run for 18 periods of the line through the end bands), the regulator's response from vctrl to vring with the ring's current as its load, and the preset's settling. It writes the fit into its run folder (`model_fit.txt`) and then gives, at every N from 8 to 15, the band that the search rule picks from the bank equation, the closed-loop bandwidth and peaking from the loop's equations (`model/loop.py`) with rscale and cscale each at 0.8, 1.0 and 1.2, and the lock time of the models around the real logic in Icarus, from reg_en to the last exit from 10 ps of phase error. In these block runs a control bit that stays static through a whole run (the band bits of the ring bank, every line of the pump sweeps, and the enables and pump code of the detector runs) comes from its source through the kit buffer's on-resistance at tt (1340 ohm high, 970 ohm low), while ref and fb keep their kit buffers. The note "The block fits spent most of the model bench's CPU" gives the ring bank's time steps and their check against 1 ps runs, and the note "Shorter ring bank, detector deck and supply wait" the runs of the bands between the end bands and the reset pulse taken from the detector deck.

## Circuit benches

Each circuit row of the specification has its own bench, which carries only the blocks that its figure needs. The deck benches (bands, ripple, divider) run at the four points of each corner (-20 and 110 C, 0.665 and 0.735 V), and the command benches once a corner.

| Bench | What it runs | Figures |
|---|---|---|
| bands (`benches/bands.sp`, `benches/bands.py`) | regulator and ring, with the bias run only in the first start and ibias then held at its level, and one restorer of twice the size standing in for both restorers as the ring's load, every band at vctrl 0.40, 0.45 and 0.50 V as a chain of short transients, each started from the last point of the one before, with the band bits stepped in Gray order and each band timed over four whole cycles after a measured settling wait, band 0 at 5, 4 and 3.5 ps steps and the other bands at 54 to 58 steps a cycle, no step over 16 ps | cover_margin_pct for each N from 8 to 15 (the margin to the nearer edge of the best band as a % of its span, negative for an N that lies more than 13 % from every band's preset frequency), overlap_pct for each adjacent pair of bands |
| ripple (`benches/ripple.sp`, `benches/ripple_decode.py`) | the regulator and ring at band 0 and vctrl 0.55 V into the count restorer and the ripple, with ibias held at the bias's level through its output resistance (both found first at an operating point of the bias alone), and the held divider's clock input and the output buffer's input gates as the other loads, a 64 ns gate window at 3 ps steps read 40 ns after it closes, the hold run as a second transient at 6 ps from the window's last point, then the ripple's edges replayed into maistep_ctrl in Icarus | count_error of the window and of the logic's decode at 16 N - 1, 16 N and 16 N + 1 for N = 8 and 15, ring_ghz |
| divider (`benches/divider.sp`) | the same ring path, with ibias held the same way, into the divider, loaded by the ripple's clock input and the detector's fb input, at N = 8 and then 15, with N set once the held chain's clock gate has shut, released from its hold, stopping at the last counted feedback edge | count_error at each N |
| detector (`benches/detector.sp`, `benches/detector.py`) | detector, DAC, bias and pump at code 5 into vctrl held at 0.45 V, fb lagging ref by 0, ±1, ±2, ±10 and ±20 ps in turn, the charge of each cycle integrated | gain_near_zero_pct (the slope of charge against lag within 2 ps as a % of the slope at 10 to 20 ps, the lower side), up_gain_ua and dn_gain_ua; the rows detector_gain (85 % or more, against a dead zone), pump_up_gain and pump_dn_gain (20.4 to 27.6 uA, the DAC's 24 uA at code 5 within the 15 % that the bandwidth budget allows Icp) are the project's own |
| spur (`benches/spur.py`) | detector, pump, DAC, bias, filter, preset and regulator in lock at N = 15, fb placed by a bracketed search at the static phase offset that holds vctrl, the regulator loaded by the ring's fitted current | spur_dbc, the largest sideband of the vring ripple through the ring's gain as narrow-band FM |
| duty (`benches/duty.py`) | ring, output restorer and buffer into 10 fF at 3.75 GHz, 30 fixed seeds of delvtrand (sigma_vt1 / sqrt(nfin)) on every device, each started from the last point of a 60 ns settling run without offsets, its output restorer's bias kicked twice to its own settled level, then read over 24 cycles | duty_pct for every seed |
| supply (`benches/supply.py`, `model/supply.py`) | regulator and ring with five tones of 10 mV peak-to-peak on vdd at once (10, 30, 50, 70 and 90 MHz), a 70 ns wait at 3 ps and then a 100 ns window at 2 ps started from the wait's last point, an AC sweep of the regulator with the ring's fitted load from 1 to 100 MHz, the delay and pump paths from supply steps, then a response fitted to the tones and swept through the loop's response at 100 points a decade | jitter_pp_ps at the worst ripple frequency, found between the sweep's points (worst_mhz), and the fit's worst miss of the tones (fit_error_pct, 10 % of the fitted peak or less, or the bench fails) (model fed by the bench) |
| budget (`benches/budget.py`, `model/budget.py`, tt only) | the ring's impulse sensitivity from 30 paired charge kicks, .noise at 8 points of the cycle, and .noise of the pump, regulator and filter, carried through the loop's transfer functions | jitter_ps, an estimate with BSIM-CMG's default noise coefficients, with each source's share, and jitter_flicker10_ps with every device's flicker density raised tenfold (a sensitivity that gates nothing) |

The spur, duty, supply and budget benches find the lock point for N = 15 in one way (`benches/modelfit.py`), from a bank equation fitted to short ring runs at the corner, and the spur and duty benches then correct vring on the ring itself until it runs within 0.1 % of 3.75 GHz. `make bands` (and ripple, divider, detector, spur, duty, supply, budget) runs one bench at the typical corner.

## Control logic

`rtl/README.md` gives maistep_ctrl's ports, registers and cycle timing, and `doc/datasheet.md` the register map and start-up sequence. `tb/README.md` lists the testbench's cases. `python3 -m benches.logic` is the command bench `logic`.

## Planted faults

Four slips that a designer could make are kept as patches in `tests/faults/`. signoff's faults check applies each to a copy of the project and reruns the row that must catch it at every corner. The flow's fault reruns the whole flow once. The pump's fault once failed the model bench's bandwidth row, and is now caught by the detector bench's pump_up_gain row, which judges the same slip in a fifth of the CPU. With the patch the detector bench read 12.32 uA up and 12.47 uA down at tt (`signoff sim signoff/maistep.toml detector --corner tt` on a patched copy of the working tree of 2026-12-21, schematic).

| Patch | Slip | Row that fails |
|---|---|---|
| pump_mirror_ratio.patch | the pump's output mirrors drawn at 8 fins against their diodes' 16, so Icp halves | pump_up_gain (detector bench) |
| pfd_no_reset_delay.patch | the detector's reset NOR drives the latches directly, without the delay, so the detector has a dead zone | detector_gain (detector bench) |
| logic_search_wrong_bit.patch | the band search keeps the trial bit when the count is below 16 N instead of above it | logic_bench (logic bench) |
| flow_period_ns.patch | q2's period written in ns (1.34) in the ps constraints | logic_setup_slack (flow bench) |

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, with their fixes and the runs that cover them.
- `doc/wire_loads.md`: every row at the specification's wire load and at twice it, with the change in each margin.
- `doc/crossings.md`: each block's shortest bench at the corner crossings, failures included.
- `doc/area.md`: the area estimate by block, generated by `benches/area.py`.
- `flow/README.md`: the logic's flow, its constraints and their reasons.
- `doc/notes/`: design failures met on the way, each with its cause and fix.
- `signoff/pending`: every row, block bench, part and fault that is not met or not built yet, with its reason.
