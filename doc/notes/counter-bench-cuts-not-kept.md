# Counter bench cuts that were not kept

The cuts below were tried on the ripple and divider benches beside those of the note "Counter benches with the bias line held", and were not kept. Every run was on the schematic, on the working tree of 21 December 2026, at ff_cold, -20 C and 0.735 V (the fastest point) unless another point is named.

## Longer window steps

The ripple window was run at 3.5 ps with the hold at 7 ps (`signoff sim signoff/maistep.toml ripple --corner ff_cold --at temp=-20 --at vdd=0.735 --at tstep=3.5p --at hold_step=7p -j 1`). It stopped with "timestep too small" at 4.76 ns, 3.2 ns after the gate opened. Short copies of the sign-off deck, run to 3 ns or 12 ns with the gate at 1.5 ns, gave these results.

| Method and step | Stopped at |
|---|---|
| trap, 4 ps | 2.87 ns |
| trap, 4 ps, default solver instead of KLU | 2.87 ns |
| trap with xmu = 0.45, 4 ps | 2.24 ns |
| trap, 4 ps, itl4 = 50 | 2.87 ns, at the same step as with the default 10 |
| gear (order 2), 4 ps | 4.58 ns |
| gear, 5 ps | 1.79 ns |
| gear, 6 ps | 1.53 ns |
| gear, order 1, 4 ps | ran to 3 ns, at five times the CPU of trap at 3 ps |

Every stop follows a run of steps cut below 1e-23 s. With KLU, ngspice reports a singular matrix shortly before, most often at an inner drain node (#di) of one of the held divider's lumped gates, whose drain and source are one net. A copy without those four gates stopped too (trap, 4 ps, at 1.86 ns), after singular matrices at nodes inside the ripple. The runs at 3 ps report the same warnings a few times and recover. The window therefore stays at 3 ps, as the note "Counter benches at 3 ps steps" found for 4 to 8 ps.

## Divider from an operating point

The divider deck was started from an operating point instead of uic, with the ring kicked as before and the divider's hold synchroniser, enable latch and retiming flop held in their held state through `.ic`, and the first release at 0.5 ns (`--at release8=0.5n`). The operating point converged after gmin stepping, and the run counted exactly at N = 8 and 15. The TSPC cells of the chain were not held, though, and the operating point left them out of the end-of-cycle state. The enable latch therefore opened the clock gate at 0.12 ns, before the release, and the chain was still running when it was released, so the first count no longer followed a release from a held chain. Holding the chain in its end-of-cycle state needs every node of the three 2/3 cells in the `.ic`, and would save at most the 1.3 ns that the chain now takes to stop after a start from uic. The deck keeps its start from uic.

## Sizing stage with more than the bias

The first sizing stage held the bias and the regulator, so that the level found would include the regulator's load. With the ring left out, the regulator's output is unloaded, and the operating point failed at tt, -20 C and 0.735 V ("Transient op failed, timestep too small", at vctrl). The deck's range check then stopped the run, as it should.

The divider's first sizing stage with the bias alone still carried the kit buffers of hold and nsel, whose outputs were then unloaded. Its operating point failed at ss_hot, -20 C and 0.735 V (gmin and source stepping failed, at reg_en) in `signoff sim signoff/maistep.toml divider -j 2`, and that point gave no count, while the other 11 counted exactly. With the buffers and the vctrl path moved into the bench's branch, the stage holds only the supplies, the held reg_en and band lines and the bias, and its operating point converged at all 12 points. In both decks the stage now holds the bias alone, and the resistor carries the regulator's small leakage.
