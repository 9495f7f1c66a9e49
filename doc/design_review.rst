Design review
=============

The architecture plan was reviewed before any circuit was designed. Each reviewer had only the specification, the plan and the locked limits, and reported faults that could be shown with a concrete failing case. The plan was then changed. A second set of cases, found by reading the plan and the specification, was added later and is listed from R-10 on. The first closed loop was then reviewed from its netlists, decks and waveforms, and its cases are listed from R-13 on. The complete loop and the revised plan were reviewed in the same way, and their cases are R-22 to R-31. Faults that the project's own runs found later are listed from R-32 on. No limit was eased.

Severity is *blocks* where the case makes a signed-off row fail, and *risk* where it can make the loop misbehave without a row failing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The preset drove vctrl only. C1 sits behind R and was still 20 mV (tt) to 52 mV (ss_hot) low when the loop closed, so lock at ss_hot took 2.03 to 2.25 us. A tap of vdd misses 0.45 V by 22 mV at the supply extremes.
     - blocks lock_time
     - The filter brings out vc1, and maistep_preset drives vc1 and vctrl together from a bias-referenced source of 100 ohm or less. It is off in lock.
     - Preset run of the loop bench and of the model bench at every corner (both nodes within 10 mV of 0.45 V in 80 ns), and lock_time.
   * - R-2
     - With C1 = 80 pF the slow closed-loop pole was 180 to 270 ns, so a 600 ns loop run ended with 73 to 147 ps of residual, and a whole band step left by the search took up to 1.29 us to settle.
     - blocks the closed-loop rows
     - C1 = 50 pF. The loop bench starts at the lock point (within 1 mV) with the feedback edge 200 ps late and runs 800 ns. The search keeps the nearer band and the divider restarts next to a reference edge.
     - Loop bench (lock_typical_phase, lock_typical_freq, and the lock_corners rows at every corner). Its transistor run holds the divider for 20 ns and releases it. lock_time, from the model around the real logic at every N.
   * - R-3
     - A quarter-step calibration limit flagged targets that lie inside the extreme band (226 counts against 240 at ss_hot, N = 15), and at N = 8 the count's quantisation alone could trip it.
     - blocks lock at extreme N
     - cal_fail only when the search ends at an extreme band and the count misses 16 N by more than the rest of the window can move it (a register field, reset value 13 % of 16 N).
     - Logic bench cases inside_band0 (must lock), count_off_n8 (must lock) and beyond_band0 (cal_fail, held open).
   * - R-4
     - A stopped reference leaves lock asserted, because the lock detector runs on the reference clock.
     - risk
     - A watchdog on the ring side clears lock and turns the pump off, and sets lol when the reference returns. R-10 moves its clock.
     - Logic bench cases stop_high, stop_low and runt.
   * - R-5
     - The ripple's TSPC state leaks while its gate is closed, so a read 8 ns later can be off by up to 7 counts at 110 C.
     - risk
     - The ripple clears as its gate opens and holds its state statically while the gate is closed.
     - ripple_hold: the ripple bench reads the count 40 ns after the gate closes, with the ring at its fastest, at -20 and 110 C and both supply extremes of every corner. The loop bench reads the ripple 8 ns after the gate closes.
   * - R-6
     - At -27 dB of regulator rejection, 10 mV of ripple at 3 to 4 MHz gave 31 to 37 ps of jitter from that path alone.
     - blocks supply_jitter
     - Rejection of -30 dB from 1 to 10 MHz, falling to -8 dB at 100 MHz, with 28 ps allocated to that path.
     - supply_jitter (supply bench, which prints the regulator's rejection at each ripple frequency).
   * - R-7
     - The model swept R alone on top of the corner's rscale, which gave 22.8 to 23.9 MHz of bandwidth against 20 MHz.
     - blocks bandwidth
     - The model sweeps rscale and cscale from 0.8 to 1.2 in place of the corner's own, with Icp following rscale as the bias measures it.
     - bandwidth and peaking (model bench, every N with rscale and cscale each at 0.8, 1.0 and 1.2).
   * - R-8
     - The regulator's dropout was rated at 6 mA at tt, against a ring that draws 12 mA at 0.50 V, so at ss_hot the band bench would measure a clipped regulator.
     - risk
     - The ring is budgeted at 3 mW and the dropout at 150 mV or less at 10 mA, ss_hot and 0.665 V.
     - band_cover and band_overlap, whose bands bench runs the regulator with the ring's real load at 0.665 V, and the supply bench at every corner.
   * - R-9
     - At N = 15 and ss_hot a band one step fast plus the top of the window gives 4.55 to 4.59 GHz, above the divider's rating. A dropped edge makes the loop run away.
     - risk
     - The divider and ripple stay exact up to the ring's fastest (band 0 at 0.55 V) at every corner.
     - divider_fast (divider bench at N = 8 and 15) and ripple_hold (ripple bench), both with the ring at band 0 and vctrl 0.55 V, at -20 and 110 C and both supply extremes of every corner.
   * - R-10
     - The reference stops while the ripple gate is closed. The gate is driven from the reference clock, so q2 never toggles and a watchdog on q2 never fires. The feedback divider still runs, so the detector latches dn and the ring stops while lock stays high.
     - risk
     - maistep_core brings the feedback clock out (fb), and the watchdog counts feedback edges, which run whenever the loop is closed.
     - Logic bench cases stop_count, stop_read and stop_settle.
   * - R-11
     - The ripple stages and the logic's upper counter had no agreed direction or edge. With down-counting toggles read as an up count, 241 reads as 255 and lock is declared lost.
     - risk
     - q2..q0 count up and the upper counter advances on each falling q2, held clear while the stages clear. The loop bench decodes the ripple the same way.
     - Decode tests at 16 N - 1, 16 N and 16 N + 1 (tests/test_search.py), and the logic bench's decode cases at the same counts for N = 8 and 15. The ripple bench replays the transistor ripple's edges into maistep_ctrl in Icarus at the same counts, and ripple_hold judges each decode.
   * - R-12
     - The 13 % calibration limit uses the hot gain, so at ss and -20 C a band that reaches 3.75 GHz inside its window still counts 14.6 % short at the preset, and the logic would refuse it.
     - blocks lock at N = 15 cold
     - Every N must lie within 13 % of some band's preset frequency at every bands-bench point, and the bands bench must count an N that the logic would refuse as uncovered.
     - band_cover: the bands bench prints a negative margin for an N that lies more than 13 % from every band's preset frequency.
   * - R-13
     - The settling run's fitted oscillator was driven by vring less the lock point's vctrl, while the regulator holds vring a few mV above vctrl. The held feedback period was 3.969 ns (tt), 3.930 ns (ss_hot) and 3.985 ns (ff_cold), so the phase step came with a frequency step of 0.4 to 1.8 %, and the overshoot blamed on the loop came from the bench.
     - blocks model_peak_error and model_settling
     - The oscillator is fitted against the vring that the tuning runs measure, and its load on the regulator follows vring. Before the step, the settling run checks the held feedback period against 4 ns and fails outside 500 ppm.
     - settle_start_ppm, printed by the loop bench at every corner. model_peak_error and model_settling.
   * - R-14
     - The loop bench printed the count and the sign of the correction of its transistor run, but no row judged them, so a divider that drops a ring edge could sign off.
     - blocks the transistor lock rows
     - Two rows at every corner: loop_count (count_error 0) and loop_correction (1 ps or more pulled in over the first six pumped cycles).
     - loop_count and loop_correction.
   * - R-15
     - The divider cells and ripple stages are static master-slave flops, against the TSPC cells of the specification, and their 400 extra devices slow every run of the core. A TSPC rebuild counted right from an ideal clock and miscounted in the loop.
     - departs from the specification, risk to CI time
     - TSPC cells of lvt devices, with keepers where a state must hold, proven by ripple and divider benches driven from the transistor ring and restorer at the ring's fastest. Every TSPC stage is clocked from a full-swing static gate or inverter, because a stage whose clock lingers between the thresholds oscillates at several gigahertz. The synchronisers, clock gates and retiming flop stay static.
     - ripple_hold and divider_fast at every corner, and loop_count and the lock rows of the loop bench, which counts and closes the loop with the TSPC cells.
   * - R-16
     - The regulator's closed-loop bandwidth is 41 MHz at ss_hot and 271 MHz at ff_cold against 100 to 150 MHz, and vring sits up to 11.9 mV above vctrl.
     - risk to peaking and supply_jitter
     - The model carries the regulator's response and offset as fitted at each corner, so the bandwidth and peaking rows judge the loop with it.
     - bandwidth and peaking (model bench, which prints reg_bw_mhz and reg_offset_mv), and supply_jitter (supply bench).
   * - R-17
     - A start check of 100 ppm on the settling run would trip on the disabled pump's leakage alone (11 to 15 nA at ss_hot, up to about 115 ppm).
     - would block every loop row at ss_hot
     - The start check is 500 ppm, which still catches the smallest off-frequency start of R-13 eight times over.
     - settle_start_ppm.
   * - R-18
     - A watchdog that waits 16 feedback edges after the reference stops drains C1 by about 51 mV, so the held frequency is about 14 % low.
     - risk to hold-over and relock
     - The watchdog turns the pump off at the fourth feedback edge without a reference edge.
     - Logic bench reference-stop cases, which check that vc1 moves by 15 mV or less in the model.
   * - R-19
     - The watchdog's registers run on fb, as fast as q2. A flow that declares only clk_ref and q2 leaves them untimed, and q2's frequency taken from the bands bench is 15 % low.
     - risk to the logic's slack rows
     - fb and q2 are both declared as clocks at the ring's fastest over 8, as the ripple bench measures it at band 0 and 0.55 V.
     - logic_setup_slack and logic_hold_slack (flow not built yet, listed as open).
   * - R-20
     - A transistor ring run for a whole period at each supply-ripple frequency costs about 52 CPU minutes a corner, 33 of them at 1 MHz.
     - risk to CI time
     - The transistor ring runs once with five tones of 10 mV peak-to-peak (10 to 90 MHz) in one 100 ns window, and the regulator's rejection from 1 to 100 MHz comes from an AC sweep with the ring as its fitted load.
     - supply_jitter (supply bench).
   * - R-21
     - A logic held in its locked state through the transistor run's start would enable the pump and run the divider before the first reference edge, and vctrl would fall from 0.447 to 0.36 V.
     - would block every lock row
     - The transistor run keeps its bench-driven start. Only the lock detector's window, which is the logic's part in lock, is carried onto the gate input.
     - loop_count, loop_correction and the lock rows at every corner.
   * - R-22
     - The band is chosen once, at the search. At ss and 0.665 V the ring runs about 10 % slower at 110 C than at -20 C, so a part calibrated cold needs vring near 0.51 V once hot, where the regulator's bandwidth falls to 28.8 MHz and the loop's peaking at ss_hot with rscale and cscale 0.8 reads 2.11 dB (2.44 dB at 0.53 V).
     - blocks peaking after warm-up
     - The preset follows the lock point's own drift with temperature (about +0.26 mV/C), the control window stays 0.40 to 0.50 V, and the loop is judged at the lock point reached after calibrating at one end of the temperature range and running at the other.
     - Not built yet: drift_bandwidth and drift_peaking (model bench) and drift_supply_jitter (supply bench). Listed on the open list (drift_rows).
   * - R-23
     - The supply bench sampled the ripple at 1, 3, 10, 20, 30, 50 and 100 MHz, while the ring path's weight peaks between samples, near 6 MHz at the crossing ss, 110 C, 0.665 V with passives at 0.8.
     - blocks supply_jitter at a crossing
     - The supply bench finds the worst frequency on a response fitted to five transistor tones and swept at 100 points a decade, prints it (supply.worst_mhz), and fails when the fit misses a tone by more than 10 % of its peak.
     - supply_jitter at every corner. The drifted lock point is not built yet (drift_supply_jitter, drift_rows).
   * - R-24
     - vring sits 17 to 19 mV above vctrl at ss, 110 C, 0.665 V with passives at 0.8, and 14 mV at ss_hot with a 3 mA load, against the regulator's 10 mV budget, and the open list did not name it.
     - risk to the lock point and the band choice
     - Listed until the regulator is redesigned. The model carries the fitted line.
     - The model bench's reg_offset_mv at every corner. Listed on the open list (budget_regulator_offset).
   * - R-25
     - The kit draws gates of 20 nm only (ASAP7 Design Rule Manual, rule GATE.W.1), and its cards are fitted at 21 nm, while the ring, ripple, pump, DAC, bias, preset and regulator use l = 30 to 300 nm for matching, output resistance and flicker noise.
     - blocks every analog figure of those blocks
     - Every transistor at l = 20n, with a long device drawn as a series stack of 20 nm gates or more fins, chosen by measurement.
     - Not built yet: a unit test that fails on any other length, and every row rerun. Listed on the open list (layout_gate_length).
   * - R-26
     - The regulator's 1.8 nF output capacitor is 86 % of the macro's 0.21 mm2 and is ideal in every run. As a thin-oxide MOS capacitor it would leak through its gate oxide, which loads vring and is in no figure.
     - risk to area, power and the regulator's offset
     - Cout of 15 to 25 pF with the amplifier's pole dominant (R-28), and a total area of 0.04 mm2 or less.
     - Not built yet: the regulator's redesign, its fit at every corner, and the area estimate (doc/area.md). Listed on the open list (regulator_cap_leakage).
   * - R-27
     - The ASAP7 cards set no noise parameter, so every .noise result uses BSIM-CMG's default coefficients, and the budget did not say so.
     - risk to the jitter figure
     - The budget bench states the default coefficients in its output and prints the jitter with every device's flicker density raised tenfold (budget.jitter_flicker10_ps) as a sensitivity that gates nothing.
     - jitter (budget bench at tt), with the sensitivity printed beside it.
   * - R-28
     - The ring loads vring with about 25 ohm, so a 200 pF output capacitor puts the output pole at 22 to 53 MHz, and no compensation then reaches the regulator's 100 to 150 MHz.
     - would break the regulator at every corner
     - Cout of 15 to 25 pF, the amplifier's pole dominant with its compensation capacitor from the pass gate to vdd, and the output pole above twice the regulator's bandwidth at every corner.
     - Not built yet: the regulator's fit over the window at every corner, bandwidth, peaking and supply_jitter. Listed on the open list (budget_regulator_bandwidth, regulator_cap_leakage).
   * - R-29
     - At vring 0.533 V and vdd 0.665 V, 110 C, the pass device has about 4 kT/q left, the regulator's rejection falls to -23 dB, and the pump at code 15 with rscale 0.8 gives 49.5 uA up against 74.6 uA down.
     - blocks drift_supply_jitter after a cold calibration
     - The control window stays 0.40 to 0.50 V everywhere, and a drifted lock point outside it fails. The pump must keep its balance up to 0.50 V at ss_hot with rscale 0.8.
     - The model bench's pump fit (budget_pump_mismatch on the open list). Not built yet: the drift rows (drift_rows).
   * - R-30
     - The sign-off took 67 minutes on 8 cores, about 400 CPU minutes by the review's count, so a 2-core machine would pass CI's 120-minute limit.
     - blocks every landing on a 2-core machine
     - Each bench carries only the blocks that its figure needs, at the longest time step that keeps its figure within a checked tolerance: the loop bench takes its band from the bank equation, starts its transistor run from the tuning runs' state and ends its settling runs at 300 ns, the bands bench steps at about 50 steps a cycle, the detector's step follows its truncation error, the ripple, divider and bands benches carry only the counter or ring under test, with the bias held at its level and the loads beside the ring path stood in for by their input gates, the duty seeds start settled, the supply bench runs its tones in one transient, and the flow builds clock trees for clk_ref and fb only. The ripple and divider rows can't share a run, because the sign-off tool's benches share no results.
     - The clean-clone CI run's CPU time with each bench's share (doc/notes/ci-time.md). Not met yet after three recorded attempts: the run of ae4f2c6 took 506 CPU minutes and 79 minutes on 8 cores, the runs of 13c8d09 and a16ba34 288 and 267 CPU minutes and 49 and 44 minutes, and the runs of 5e43cb9 and 8a7763f, the same simulations, 220 and 188 CPU minutes and 39 and 34 minutes, 94 to 110 minutes on 2 cores, and both stand on the open list (budget_bench_cpu, ci_wall_time).
   * - R-31
     - The model reused the corner's own regulator fit at its rscale and cscale points, while at ss, 110 C, 0.665 V and vctrl 0.48 V the regulator rejects -27.3 dB with passives at 0.8 against -44.7 dB at 1.2.
     - blocks supply_jitter at a legal crossing
     - The model bench fits the regulator at every rscale and cscale that it sweeps, and the supply row gains a point at ss, 110 C, 0.665 V with passives at 0.8.
     - Not built yet: bandwidth, peaking and supply_jitter with that fit and point. Listed on the open list (regulator_fit_passives).
   * - R-32
     - The gain of detector and pump within 2 ps of zero phase error is 108 to 110 % of the DC pump current at every corner, because the reset NOR slows whichever latch falls second. The model took the DC current, so with the pump table of the time the locked loop's bandwidth at ss_hot was up to 21.2 MHz (loop equations on the bench's fit) while the model printed 19.3 MHz.
     - blocks bandwidth
     - The model bench runs the detector bench's deck at each corner and scales the pump current in the loop's equations by the measured ratio. The pump table is lowered to 6, 6, 5, then 5 throughout.
     - bandwidth and peaking (model bench, which prints near_gain_pct), and detector_gain.
   * - R-33
     - A detector without its reset delay pumps no charge within 2 ps of zero phase error (4 ps at ss_hot), so the locked loop's gain collapses, and no row judged the detector's gain near lock.
     - risk
     - A detector bench measures the gain near zero against the gain at 10 to 20 ps, and a row of the project's own holds it to 85 % or more, which keeps the lowest bandwidth above 8 MHz.
     - detector_gain, and the planted fault that removes the reset delay.
