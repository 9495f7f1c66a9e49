# Shorter ring bank, detector deck and supply wait

The ring bank of `benches/blocks.py` and the detector deck were cut once more, the model bench no longer runs the detector's reset run, and the supply bench's tone run waits at a longer step. Every figure is measured from the same circuit, lags, tones and checks as before.

## Ring bank

The bank runs each band from uic for 1 ns and 20 rough periods. The rough period has to cover the slowest corner, so at tt and ff_cold most runs carry cycles that no measurement needs. The end bands of each vring (0 and 31 for the model, loop, spur, duty and budget benches, 0 and 16 for the supply bench) still run first on the rough period. The bands between them then run as a second ngspice run at the same vring, each for 1 ns and 18 periods of the line through the end bands' periods (`RING_INNER_CYCLES`), never longer than the rough run. The start-up and the 10 measured cycles need 16 periods, so a band can run 12 % slower than its line before its run falls short, and a run that falls short fails the fit as before. The bank equation is that line in band, and it misses the check band by 0.2 to 1.0 % at the sign-off corners.

| Bank | tt | ss_hot | ff_cold |
|---|---|---|---|
| Model, loop, spur, duty and budget (5 bands, 3 vrings), simulated time | 181 to 154 ns (-15 %) | 181 to 177 ns (-2 %) | 181 to 137 ns (-25 %) |
| Supply (4 bands, 3 vrings), simulated time | 106 to 95 ns (-10 %) | 106 to 103 ns (-3 %) | 106 to 89 ns (-16 %) |

The period of a band is the mean over every whole cycle after the start-up, so the bands between the ends are now averaged over about 12 cycles, where they were averaged over 15 to 20. Their periods moved by up to 0.006 % and the check band's error by up to 0.004 points (supply bench at tt, +0.355 to +0.359 % at 0.40 V), well inside the 0.5 % that the settled check allows between the two halves of a run. The lock point of N = 15 moved by 0.004 to 0.010 mV of vctrl.

## Detector deck

Every cycle of the detector deck costs about the same, about 1200 time points at tt, most of them at the rising and falling edges. The figures take only the lags within 2 ps of zero and from 10 to 20 ps, so the cycles at +4 and -4 ps were dropped. The deck now runs the warm-up cycle, the lags 0, +1, -1, +2, -2, +10, -10, +20 and -20 ps, and zero again for the drift check. The history of the later cycles changes with the dropped ones, and their charges moved by at most 0.03 aC at any corner.

The deck also writes up and dn (`detector_pulses.txt`). Its warm-up cycle and its first zero-lag cycle are two edge pairs one reference period apart, as in the reset run of `blocks.detector_reset`. The model bench therefore takes the reset pulse from the zero-lag cycle of its own run of the deck, and the reset run is left out. The cycles at +20 and -20 ps must show up less dn within 10 ps of the lag, or the fit fails, as the reset run's check with fb 100 ps late did. The loop and budget benches still make the reset run, because they have no run of the deck.

The deck's steps are set by the truncation error and come down to about 0.1 ps at the edges, where the reset run's fixed 1 ps step reads the crossings a few hundredths of a ps off. pfd_reset_ps therefore moves by +0.05 ps at tt, +0.001 ps at ss_hot and +0.08 ps at ff_cold. At tt the deck reads 53.39 ps up and 53.88 ps down against 53.32 and 53.84 ps, and the reset run itself with the deck's step control reads 53.35 and 53.88 ps.

## Supply tone run

The tone run waits 70 ns before its 100 ns window, because vring and the restorers' self-bias settle for tens of ns. The wait now runs on its own at 3 ps and writes every node at its last point (`settle_state.txt`). The window then starts from there, with every node held at the wait's last point through `.ic` and each tone's phase advanced by 70 ns, so the two runs follow one waveform. The window keeps its 2 ps step and its reltol of 1e-4. The bench refuses a window whose first point lies more than 1 % of vdd from the wait's last point on vdd, vring, vctrl, ring_out, clk_out or count_clk. In the runs below they agree within 1e-12 V. The tone run now takes 73,300 steps in place of 85,000. At tt the wait took 42 s at 3 ps, where the window ran at 1.6 ms a step, so the wait at 2 ps would have taken about 57 s.

The split alone moves the figure by less than 0.07 %. The runs with the new ring bank and the wait at 2 ps (build/work/supply/final2_supply_CORNER) and at 3 ps (build/work/supply/final_supply_CORNER) read:

| Corner | CI run | Ring bank, wait at 2 ps | Ring bank, wait at 3 ps | Split alone |
|---|---|---|---|---|
| tt | 2.9492 ps | 2.9502 ps | 2.9501 ps | -0.003 % |
| ss_hot | 2.7539 ps | 2.7432 ps | 2.7451 ps | +0.07 % |
| ff_cold | 0.7493 ps (10 MHz tone) | 0.7409 ps (10 MHz tone) | 0.7410 ps (10 MHz tone) | +0.02 % |

Note that the figure moved by -0.4 % at ss_hot and -1.1 % at ff_cold with the ring bank alone, for a lock point that moved by 5 and 4 uV of vctrl. At ss_hot the pump path fell from 0.02 to 0.01 ps, because the charge a cycle changed its slope from +0.03 to +0.02 aC/mV, below the 0.4 aC to which the detector's step control holds a charge. At ff_cold the 50 and 90 MHz tones moved by -1.6 and +1.5 % and the 10 MHz tone by -1.1 %. The tone run thus resolves its figure to about 1 % at ff_cold. The note "CPU of the supply and budget benches" met the same 0.741 against 0.749 ps when it tried the default reltol.

## Tried and not kept

In these decks a longer step costs more Newton iterations a step, so the CPU follows the simulated time and the number of edges more than the step. Each variant below was run with ngspice alone on the bench's own deck at tt, on the working tree of 21 December 2026 (schematic), on the shared machine.

| Variant | CPU | Kept run |
|---|---|---|
| Supply tone run's wait at 5 ps | 45 s | 42 s at 3 ps |
| Supply divider runs at 3 ps | 19 s | 19 s at 2 ps |
| Detector deck with steps of up to 100 ps | 70 s, 6 % fewer iterations, charges within 0.023 aC | 70 s with up to 20 ps |
| Detector reset run with the deck's step control | 29 s | 25 s at a fixed 1 ps |

## Results

Every figure below is from `signoff sim signoff/maistep.toml BENCH --corner CORNER -j 1` on the working tree of 21 December 2026 (schematic, the model and estimate rows fed by it), against the clean-clone CI run of a16ba34. The model bench ran with its fits held to one ngspice or Icarus run at a time. The faults ran on copies of the working tree with each patch applied. CPU is user plus system time under `/usr/bin/time -v`, on the shared 8-core machine with a load of 7 to 8, where the same run took up to a third longer at one time than at another. Where the old code was run on the same machine beside the new, both are given.

| Bench | Corner | Figure, CI run | Figure now | CPU before (same machine) | CPU now |
|---|---|---|---|---|---|
| detector | tt | 107.3685 %, 24.5092 and 24.7227 uA | 107.3562 %, 24.5121 and 24.7231 uA | 74 s | 47 s |
| detector | ss_hot | 109.669 %, 26.283 and 26.5655 uA | 109.6645 %, 26.283 and 26.5666 uA | | 41 s |
| detector | ff_cold | 107.5954 %, 26.4297 and 26.8113 uA | 107.595 %, 26.4297 and 26.8114 uA | | 50 s |
| detector, pfd_no_reset_delay | tt, ss_hot, ff_cold | | -0.0135, 0.0189 and -0.0101 % (detector_gain fails) | | 38, 35 and 42 s |
| detector, pump_mirror_ratio | tt, ss_hot, ff_cold | | 12.32, 13.51 and 13.23 uA up (pump_up_gain fails) | | 48, 47 and 68 s |
| model | tt | bw 12.193 to 17.371 MHz, peaking 1.5996 dB, lock 0.880 to 0.972 us, pfd_reset_ps 53.58 | bw 12.193 to 17.371 MHz, peaking 1.5996 dB, lock 0.880 to 0.976 us, pfd_reset_ps 53.63 | 239 s | 157 and 178 s |
| model | ss_hot | bw 15.073 to 19.531 MHz, peaking 1.8966 dB, lock 0.904 to 1.296 us, pfd_reset_ps 57.49 | bw 15.075 to 19.532 MHz, peaking 1.8966 dB, lock 0.904 to 1.296 us, pfd_reset_ps 57.49 | | 202 s |
| model | ff_cold | bw 10.696 to 16.512 MHz, peaking 1.5985 dB, lock 0.728 to 0.860 us, pfd_reset_ps 43.15 | bw 10.696 to 16.512 MHz, peaking 1.5985 dB, lock 0.728 to 0.860 us, pfd_reset_ps 43.23 | 288 s | 228 s |
| supply | tt | 2.94923 ps at 3.57 MHz, fit's miss 1.31 % | 2.95014 ps at 3.57 MHz, 1.30 % | 303 s | 271 s (201 s at a lighter load) |
| supply | ss_hot | 2.75388 ps at 4.51 MHz, 0.88 % | 2.74505 ps at 4.52 MHz, 0.94 % | | 274 s |
| supply | ff_cold | 0.74931 ps at 10 MHz (tone), 6.25 % | 0.74101 ps at 10 MHz (tone), 4.69 % | | 276 s |
| budget | tt | 2.02511 ps, flicker tenfold 2.06891 ps | 2.0252 ps, flicker tenfold 2.069 ps | | 192 s |
| spur (ref_spur_passives_high) | ff_cold, rscale and cscale 1.2 | -90.877 dBc | -90.8768 dBc | | 192 s |

No bandwidth moved by more than 0.0013 MHz and no peaking by more than 0.0002 dB. The lock time of one N moved by one to four reference cycles (N = 11 at tt by +16 ns, N = 13 at ss_hot by +12 ns, one N at ff_cold by 4 ns). The lock time is the last exit from 10 ps, so a small change of the fit moves it by whole cycles of the loop's ringing, as the note "The block fits spent most of the model bench's CPU" found. Here the change is the reset pulse from the finer steps of the deck and the lock point of the ring bank.

The detector bench's charges moved by at most 0.03 aC and its gains by at most 0.012 points, well inside the 0.4 aC to which its step control was checked. Both faults are still caught at every corner. The spur bench was run at its passives-high point to check the ring bank on another bench. Its bank's lock point moved by 0.011 mV, and the vring that it then finds on the ring and its sideband are unchanged.
