Design review
=============

The architecture plan was reviewed before any circuit was designed. Each reviewer had only the specification, the plan and the locked limits, and reported faults that could be shown with a concrete failing case. The plan was then changed. A second set of cases, found by reading the plan and the specification, was added later and is listed from R-10 on. No limit was eased.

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
     - Preset run of the loop bench at tt (both nodes within 10 mV of 0.45 V in 80 ns). The corners and lock_time are open.
   * - R-2
     - With C1 = 80 pF the slow closed-loop pole was 180 to 270 ns, so a 600 ns loop run ended with 73 to 147 ps of residual, and a whole band step left by the search took up to 1.29 us to settle.
     - blocks the closed-loop rows
     - C1 = 50 pF. The loop bench starts at the lock point (within 1 mV) with the feedback edge 200 ps late and runs 800 ns. The search keeps the nearer band and the divider restarts next to a reference edge.
     - Loop bench (lock_typical_phase, lock_typical_freq, and the lock_corners rows at every corner). Its transistor run holds the divider for 20 ns and releases it. lock_time is open.
   * - R-3
     - A quarter-step calibration limit flagged targets that lie inside the extreme band (226 counts against 240 at ss_hot, N = 15), and at N = 8 the count's quantisation alone could trip it.
     - blocks lock at extreme N
     - cal_fail only when the search ends at an extreme band and the count misses 16 N by more than the rest of the window can move it (a register field, reset value 13 % of 16 N).
     - Logic bench cases (not built yet, listed as open).
   * - R-4
     - A stopped reference leaves lock asserted, because the lock detector runs on the reference clock.
     - risk
     - A watchdog on the ring side clears lock and turns the pump off, and sets lol when the reference returns. R-10 moves its clock.
     - Logic bench cases (not built yet, listed as open).
   * - R-5
     - The ripple's TSPC state leaks while its gate is closed, so a read 8 ns later can be off by up to 7 counts at 110 C.
     - risk
     - The ripple clears as its gate opens and holds its state statically while the gate is closed.
     - ripple_hold (bench not built yet, listed as open). The loop bench reads the ripple 8 ns after the gate closes.
   * - R-6
     - At -27 dB of regulator rejection, 10 mV of ripple at 3 to 4 MHz gave 31 to 37 ps of jitter from that path alone.
     - blocks supply_jitter
     - Rejection of -30 dB from 1 to 10 MHz, falling to -8 dB at 100 MHz, with 28 ps allocated to that path.
     - supply_jitter (bench not built yet, listed as open).
   * - R-7
     - The model swept R alone on top of the corner's rscale, which gave 22.8 to 23.9 MHz of bandwidth against 20 MHz.
     - blocks bandwidth
     - The model sweeps rscale and cscale from 0.8 to 1.2 in place of the corner's own, with Icp following rscale as the bias measures it.
     - bandwidth and peaking (model not built yet, listed as open).
   * - R-8
     - The regulator's dropout was rated at 6 mA at tt, against a ring that draws 12 mA at 0.50 V, so at ss_hot the band bench would measure a clipped regulator.
     - risk
     - The ring is budgeted at 3 mW and the dropout at 150 mV or less at 10 mA, ss_hot and 0.665 V.
     - band_cover and band_overlap at 0.665 V, supply bench at ss_hot (not built yet, listed as open).
   * - R-9
     - At N = 15 and ss_hot a band one step fast plus the top of the window gives 4.55 to 4.59 GHz, above the divider's rating. A dropped edge makes the loop run away.
     - risk
     - The divider and ripple stay exact up to the ring's fastest (band 0 at 0.55 V) at every corner.
     - divider_fast and ripple_hold (benches not built yet, listed as open).
   * - R-10
     - The reference stops while the ripple gate is closed. The gate is driven from the reference clock, so q2 never toggles and a watchdog on q2 never fires. The feedback divider still runs, so the detector latches dn and the ring stops while lock stays high.
     - risk
     - maistep_core brings the feedback clock out (fb), and the watchdog counts feedback edges, which run whenever the loop is closed.
     - Logic bench cases with the reference stopped in the count, read and settle phases (not built yet, listed as open).
   * - R-11
     - The ripple stages and the logic's upper counter had no agreed direction or edge. With down-counting toggles read as an up count, 241 reads as 255 and lock is declared lost.
     - risk
     - q2..q0 count up and the upper counter advances on each falling q2, held clear while the stages clear. The loop bench decodes the ripple the same way.
     - Decode tests at 16 N - 1, 16 N and 16 N + 1 (tests/test_search.py). The logic's own decode is not built yet and is listed as open.
   * - R-12
     - The 13 % calibration limit uses the hot gain, so at ss and -20 C a band that reaches 3.75 GHz inside its window still counts 14.6 % short at the preset, and the logic would refuse it.
     - blocks lock at N = 15 cold
     - Every N must lie within 13 % of some band's preset frequency at every bands-bench point, and the bands bench must count an N that the logic would refuse as uncovered.
     - band_cover (bench not built yet, listed as open).
